"""Sizing, layout and sign-off of Q-enhanced LC tanks on IHP SG13G2."""

__version__ = "0.1.0"
