"""Shared command line handling."""

import sys

from . import MeasureError


def run(name, measure, argv):
    """Print name = value lines from measure(argv), or fail with nothing on stdout."""
    try:
        results = measure(argv)
    except MeasureError as error:
        print(f"measure {name}: error: {error}", file=sys.stderr)
        return 1
    for key, value in results:
        print(f"{key} = {value:.6g}")
    return 0
