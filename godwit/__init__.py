"""Godwit: sizing and sign-off of micropower regulators."""

__version__ = "0.0.1"
