"""Analog layout primitives for the IHP SG13G2 1.2 V devices."""

__version__ = "0.1.0"
