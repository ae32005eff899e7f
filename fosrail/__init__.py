"""Sizing, drawing and proof of a power-rail ESD clamp on IHP SG13G2."""

__version__ = "0.1.0"
