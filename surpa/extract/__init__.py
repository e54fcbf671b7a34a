"""Own SG13G2 wire R and C extractor."""
