"""Blocks built from the primitives: the current reference and, later, the generator."""
