"""Kit-independent generators of matched devices and guard rings."""
