"""Box-method temperature coefficient."""

import argparse
import sys

import numpy as np

from . import MeasureError, cli, wrdata

COLD_C = -40.0
HOT_C = 105.0
REACH_C = 1e-6


def tempco_ppm(temperature, vref):
    """Box tempco in ppm/C over a sweep that covers -40 to 105 C."""
    temperature = np.asarray(temperature, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temperature.shape != vref.shape or temperature.size < 2:
        raise MeasureError("temperature and VREF need the same length, at least 2 points")
    if not (np.all(np.isfinite(temperature)) and np.all(np.isfinite(vref))):
        raise MeasureError("temperature sweep contains NaN or infinite values")
    if temperature.min() > COLD_C + REACH_C or temperature.max() < HOT_C - REACH_C:
        raise MeasureError(
            f"sweep covers {temperature.min():g} to {temperature.max():g} C, "
            f"needs {COLD_C:g} to {HOT_C:g} C")

    # average over the sweep by trapezoids so uneven steps count fairly
    order = np.argsort(temperature, kind="stable")
    temperature, vref = temperature[order], vref[order]
    span = temperature[-1] - temperature[0]
    mean = np.sum((vref[1:] + vref[:-1]) * np.diff(temperature)) / (2.0 * span)
    if mean <= 0:
        raise MeasureError(f"mean VREF is {mean:g} V")
    return float((vref.max() - vref.min()) / mean / span * 1e6)


def measure(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure tempco",
        description="Box tempco from 'wrdata FILE v(vref)' of a DC temperature sweep.")
    parser.add_argument("record", help="wrdata file: temperature in C, VREF in V")
    arguments = parser.parse_args(argv)
    temperature, (vref,) = wrdata.read(arguments.record, 1)
    return [("tc_ppm", tempco_ppm(temperature, vref))]


def main(argv=None):
    return cli.run("tempco", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
