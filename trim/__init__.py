"""Matrim VREF trim."""


class TrimError(Exception):
    """Raised when the trim cannot give a trustworthy code."""
