"""Guimon measurement code: input levels, record reading and code checks for the
6-bit coarse-fine monitor converter's benches (numpy only)."""

__all__ = ["levels", "measure"]
