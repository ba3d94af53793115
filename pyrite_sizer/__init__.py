"""Sizing of IHP SG13G2 analog blocks."""

__version__ = "0.1.0"
