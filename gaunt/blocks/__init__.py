"""Blocks built from the primitives, one module each."""
