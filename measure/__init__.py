"""Matrim measurements on ngspice wrdata records."""


class MeasureError(Exception):
    """Raised when a record cannot give the measurement."""
