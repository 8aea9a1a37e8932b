"""Matrim behavioural model."""


class ModelError(Exception):
    """Raised when a model parameter is missing, garbled or out of its law."""
