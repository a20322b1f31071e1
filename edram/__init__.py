"""Measurement code of the gain-cell eDRAM macro."""
