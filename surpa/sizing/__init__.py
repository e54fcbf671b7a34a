"""Sizing: the delay model, hand sizing, the mismatch fit and the area search."""
