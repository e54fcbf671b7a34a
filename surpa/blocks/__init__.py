"""Blocks assembled from primitives."""
