"""Wake-up time after PD falls."""

import argparse
import sys

import numpy as np

from . import MeasureError, cli, wrdata

FINAL_RANGE_V = (1.15, 1.25)
BAND = 1e-3
SETTLED_SHARE = 0.1


def falling_edge(time, signal):
    """Time of the first fall of signal through half its high level."""
    half = 0.5 * signal.max()
    if half <= 0:
        raise MeasureError("PD never goes high")
    for index in range(1, signal.size):
        if signal[index - 1] >= half > signal[index]:
            share = (signal[index - 1] - half) / (signal[index - 1] - signal[index])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError("PD has no falling edge")


def wake_waveform(time, vref, pd):
    """Time, VREF and PD as float arrays, checked for one time base of at least 3 finite, rising points."""
    time, vref, pd = (np.asarray(item, dtype=float) for item in (time, vref, pd))
    if not (time.shape == vref.shape == pd.shape) or time.size < 3:
        raise MeasureError("time, VREF and PD need the same length, at least 3 points")
    if not all(np.all(np.isfinite(item)) for item in (time, vref, pd)):
        raise MeasureError("waveform contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise steadily")
    return time, vref, pd


def wake_time(time, vref, pd):
    """Seconds from the PD fall to the last exit of VREF from a 0.1 % band."""
    time, vref, pd = wake_waveform(time, vref, pd)
    start = falling_edge(time, pd)

    # check the end value first to keep a dead or stuck core from giving a figure
    final = vref[-1]
    low, high = FINAL_RANGE_V
    if not low <= final <= high:
        raise MeasureError(f"VREF ends at {final:.4f} V, outside {low} to {high} V")

    # find the last sample outside the band after the edge
    band = BAND * final
    after = np.flatnonzero(time >= start)
    outside = after[np.abs(vref[after] - final) > band]
    if outside.size == 0:
        raise MeasureError("VREF never leaves the band after PD falls; no wake-up in the record")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("VREF is outside the band at the end of the record")

    # interpolate the exit
    edge = final + band if vref[last] > final else final - band
    share = (vref[last] - edge) / (vref[last] - vref[last + 1])
    exit_time = time[last] + share * (time[last + 1] - time[last])

    if time[-1] - exit_time < SETTLED_SHARE * (time[-1] - start):
        raise MeasureError("VREF is not settled: in band for less than the last 10 % of the record")
    return float(exit_time - start)


def measure(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure settling",
        description="Wake-up time from 'wrdata FILE v(vref) v(pd)' of a transient run.")
    parser.add_argument("record", help="wrdata file: time, VREF and PD on one time base")
    arguments = parser.parse_args(argv)
    time, (vref, pd) = wrdata.read(arguments.record, 2, minimum_rows=3)
    return [("t_wake_us", wake_time(time, vref, pd) * 1e6)]


def pulse_record(text):
    """Split 'WIDTH=RECORD' into the pulse width in ns and the record's path."""
    width, separator, path = text.partition("=")
    if not separator or not path or not width.isdigit() or int(width) == 0:
        raise argparse.ArgumentTypeError(f"expected WIDTH_NS=RECORD with a whole width, got {text!r}")
    return width, path


def slowest(wakes):
    """The (width, seconds) pair with the longest wake-up."""
    if not wakes:
        raise MeasureError("no pulse records")
    return max(wakes, key=lambda wake: wake[1])


def measure_pulses(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure pulses",
        description="Wake-up time and peak after each PD pulse, each from 'wrdata FILE v(vref) v(pd)' "
                    "of a run that starts after the first wake-up, the slowest wake and the highest peak.")
    parser.add_argument("records", nargs="+", type=pulse_record, metavar="WIDTH_NS=RECORD",
                        help="pulse width in ns and the wrdata file of that run")
    parser.add_argument("--toggle", metavar="RECORD",
                        help="wrdata file of a run that starts inside the wake window, where PD "
                             "rises and falls again before VREF has settled")
    arguments = parser.parse_args(argv)
    widths = [width for width, _ in arguments.records]
    if len(set(widths)) != len(widths):
        raise MeasureError("a pulse width is given twice")

    # measure each pulse from its own PD fall
    wakes = []
    peaks = []
    for width, path in arguments.records:
        seconds, peak = recovery(path, f"{width} ns pulse")
        wakes.append((width, seconds))
        peaks.append((f"peak_{width}ns_v", peak))
        print(f"{width} ns pulse: {seconds * 1e6:.4f} us, peak {peak:.4f} V", file=sys.stderr)

    results = [(f"t_{width}ns_us", seconds * 1e6) for width, seconds in wakes]
    results.append(("t_wake_us", slowest(wakes)[1] * 1e6))

    # the toggle inside the window counts towards the peak, not the slowest pulse
    if arguments.toggle:
        seconds, peak = recovery(arguments.toggle, "toggle")
        print(f"toggle: {seconds * 1e6:.4f} us, peak {peak:.4f} V", file=sys.stderr)
        results.append(("t_toggle_us", seconds * 1e6))
        peaks.append(("peak_toggle_v", peak))
    results.extend(peaks)
    results.append(("vref_peak_v", max(peak for _, peak in peaks)))
    return results


def recovery(path, label):
    """Wake-up time and peak from a record that starts with PD low."""
    # imported here: measure.peak imports this module for falling_edge and wake_waveform
    from .peak import peak_after_release

    time, (vref, pd) = wrdata.read(path, 2, minimum_rows=3)

    # refuse a record that starts in power-down, whose first PD fall would be taken
    if pd[0] >= 0.5 * pd.max():
        raise MeasureError(f"{label}: PD is high at the start of {path}; "
                           "the record must start with PD low")
    try:
        return wake_time(time, vref, pd), peak_after_release(time, vref, pd)
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


def main(argv=None):
    return cli.run("settling", measure, argv)


def pulses_main(argv=None):
    return cli.run("pulses", measure_pulses, argv)


if __name__ == "__main__":
    sys.exit(main())
