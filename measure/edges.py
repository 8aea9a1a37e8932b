"""Falling edges of START after PD falls."""

import argparse
import sys

import numpy as np

from . import MeasureError, cli, wrdata
from .settling import falling_edge

# Logic thresholds as shares of PD's high level, which is the supply
LOW_SHARE = 0.3
HIGH_SHARE = 0.7


def falls_after_release(time, start, pd):
    """Number of START falls from above 70 % to below 30 % of the supply after the PD fall.

    The two thresholds give hysteresis, so a slow edge counts once and a
    dip that stays between them counts not at all.
    """
    time, start, pd = (np.asarray(item, dtype=float) for item in (time, start, pd))
    if not (time.shape == start.shape == pd.shape) or time.size < 3:
        raise MeasureError("time, START and PD need the same length, at least 3 points")
    if not all(np.all(np.isfinite(item)) for item in (time, start, pd)):
        raise MeasureError("waveform contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise steadily")
    release = falling_edge(time, pd)
    after = start[time >= release]
    if after.size < 2:
        raise MeasureError("the record ends at the PD fall")

    # walk the record with hysteresis
    supply = pd.max()
    low, high = LOW_SHARE * supply, HIGH_SHARE * supply
    state_high = after[0] > high
    falls = 0
    for value in after[1:]:
        if state_high and value < low:
            state_high = False
            falls += 1
        elif not state_high and value > high:
            state_high = True
    if state_high:
        raise MeasureError("START is still high at the end of the record")
    return falls


def measure(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure edges",
        description="START falling edges after PD falls, from 'wrdata FILE v(start) v(pd)' of a transient run.")
    parser.add_argument("record", help="wrdata file: time, START and PD on one time base")
    arguments = parser.parse_args(argv)
    time, (start, pd) = wrdata.read(arguments.record, 2, minimum_rows=3)
    return [("start_falls", falls_after_release(time, start, pd))]


def main(argv=None):
    return cli.run("edges", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
