"""Highest VREF after PD falls."""

import argparse
import sys

import numpy as np

from . import MeasureError, cli, wrdata
from .settling import falling_edge, wake_waveform


def peak_after_release(time, vref, pd):
    """Highest VREF from the PD fall to the end of the record."""
    time, vref, pd = wake_waveform(time, vref, pd)
    start = falling_edge(time, pd)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("the record ends at the PD fall")
    return float(vref[after].max())


def measure(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure peak",
        description="Highest VREF after PD falls, from 'wrdata FILE v(vref) v(pd)' of a transient run.")
    parser.add_argument("record", help="wrdata file: time, VREF and PD on one time base")
    arguments = parser.parse_args(argv)
    time, (vref, pd) = wrdata.read(arguments.record, 2, minimum_rows=3)
    return [("vref_peak_v", peak_after_release(time, vref, pd))]


def main(argv=None):
    return cli.run("peak", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
