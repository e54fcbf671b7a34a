"""Layout primitives and comparator blocks for SKY130 and IHP SG13G2."""
