"""Guimon bench measurements."""

__all__ = ["levels", "measure"]
