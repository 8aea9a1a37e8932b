"""Loop gain and phase margin by Middlebrook double injection."""

import argparse
import sys

import numpy as np

from . import MeasureError, cli, wrdata

INJECTION_TOLERANCE = 1e-6


def loop_gain(voltage_run, current_run):
    """Loop gain T(f) from the two runs, each (v(x), v(y), i(Vinj)).

    Voltage return ratio Tv = -v(x)/v(y). Current return ratio
    Ti = i_amp/i_load, where i_load = -i(Vinj) leaves x towards y and
    i_amp = 1 + i(Vinj) leaves x into the amplifier (ngspice gives
    i(Vinj) from y through the source to x). T > 0 at low frequency
    for a negative-feedback loop.
    """
    vx_v, vy_v, _ = (np.asarray(item, dtype=complex) for item in voltage_run)
    vx_i, vy_i, current = (np.asarray(item, dtype=complex) for item in current_run)

    # check the injections to catch a swapped pair of runs
    if np.abs(vy_v - vx_v - 1.0).max() > INJECTION_TOLERANCE:
        raise MeasureError("voltage run does not show v(y) - v(x) = 1")
    if np.abs(vy_i - vx_i).max() > INJECTION_TOLERANCE * max(1.0, np.abs(vx_i).max()):
        raise MeasureError("current run shows a voltage across Vinj")
    if np.any(vy_v == 0) or np.any(current == 0):
        raise MeasureError("a run has zero response at the break")

    voltage_ratio = -vx_v / vy_v
    current_ratio = (1.0 + current) / -current
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of loop gain T(f)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must rise from above 0 Hz")
    magnitude = np.abs(gain)
    if magnitude[0] < 1.0:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at the first frequency, below 1")

    # unwrap from low frequency, where T must be near positive real
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"T has phase {phase[0]:.1f} deg at the first frequency; positive feedback or a sign error")

    below = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if below.size == 0:
        raise MeasureError("|T| never falls through 1 in the record")
    index = below[0]

    # interpolate on log scales
    log_f = np.log(frequency[index:index + 2])
    log_t = np.log(magnitude[index:index + 2])
    share = log_t[0] / (log_t[0] - log_t[1])
    crossover = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180.0 + phase_at), crossover


def worst_margin(runs):
    """Smallest (margin, crossover) over runs of (frequency, voltage_run, current_run)."""
    if not runs:
        raise MeasureError("no runs given")
    results = [margin(frequency, loop_gain(voltage_run, current_run))
               for frequency, voltage_run, current_run in runs]
    return min(results, key=lambda result: result[0])


def read_run(voltage_path, current_path):
    """Read one pair of AC runs written by 'wrdata FILE v(x) v(y) i(Vinj)'.

    x is the amplifier side of the break and y the load side. The voltage
    run has Vinj y x dc 0 ac 1 with Iinj 0 x ac 0, the current run has
    Vinj ac 0 with Iinj ac 1.
    """
    frequency, voltage_run = wrdata.read(voltage_path, 3, complex_values=True)
    current_frequency, current_run = wrdata.read(current_path, 3, complex_values=True)
    if not np.array_equal(frequency, current_frequency):
        raise MeasureError(f"{voltage_path} and {current_path} have different frequencies")
    return frequency, voltage_run, current_run


def measure(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure loop",
        description="Phase margin from pairs of AC runs 'wrdata FILE v(x) v(y) i(Vinj)', "
                    "the voltage-injection run first. Several pairs give the smallest margin.")
    parser.add_argument("records", nargs="+", help="VOLTAGE_RUN CURRENT_RUN [VOLTAGE_RUN CURRENT_RUN ...]")
    arguments = parser.parse_args(argv)
    if len(arguments.records) % 2:
        raise MeasureError("records must come in pairs: voltage run, then current run")
    pairs = zip(arguments.records[0::2], arguments.records[1::2])
    margin_deg, crossover = worst_margin([read_run(*pair) for pair in pairs])
    return [("pm_deg", margin_deg), ("f_cross_hz", crossover)]


def main(argv=None):
    return cli.run("loop", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
