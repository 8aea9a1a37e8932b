"""Wake-up time measurement tests."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.settling import wake_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = 1e-9
TIME = np.arange(0.0, 30e-6 + STEP / 2, STEP)
EDGE_START, EDGE_END = 1.000e-6, 1.010e-6
START = 1.005e-6
DELAY = 2e-6
TAU = 1e-6


def pd_falling(time=TIME):
    return np.interp(time, [0.0, EDGE_START, EDGE_END, 1.0], [1.8, 1.8, 0.0, 0.0])


def vref_exponential(time=TIME, final=1.2):
    return np.where(time > DELAY, final * (1.0 - np.exp(-(time - DELAY) / TAU)), 0.0)


def write_record(path, time, vref, pd, pd_time=None):
    pd_time = time if pd_time is None else pd_time
    rows = zip(time, vref, pd_time, pd)
    path.write_text("".join(f" {a:.12e} {b:.12e} {c:.12e} {d:.12e}\n" for a, b, c, d in rows))
    return path


def run_settling(path):
    return subprocess.run([sys.executable, "-m", "measure", "settling", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_exponential_known_answer():
    expected = DELAY + TAU * np.log(1000.0) - START
    result = wake_time(TIME, vref_exponential(), pd_falling())
    print(f"exponential: {result * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert result == pytest.approx(expected, abs=2e-9)


def test_ringing_exit_from_above():
    # ring so that the last exit comes from above the band
    envelope = np.exp(-(TIME - DELAY) / TAU)
    vref = np.where(TIME > DELAY, 1.2 * (1.0 - envelope * np.cos(2e6 * np.pi * (TIME - DELAY))), 0.0)

    # find the reference exit on a fine grid
    fine = np.arange(DELAY, 30e-6, 1e-11)
    fine_vref = 1.2 * (1.0 - np.exp(-(fine - DELAY) / TAU) * np.cos(2e6 * np.pi * (fine - DELAY)))
    final = vref[-1]
    outside = np.flatnonzero(np.abs(fine_vref - final) > 1e-3 * final)
    expected = fine[outside[-1]] - START
    assert fine_vref[outside[-1]] > final

    result = wake_time(TIME, vref, pd_falling())
    print(f"ringing: {result * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert result == pytest.approx(expected, abs=2e-9)


def test_falling_edge_taken_not_rising():
    pd = np.interp(TIME, [0.0, 0.4e-6, 0.41e-6, EDGE_START, EDGE_END, 1.0], [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    expected = DELAY + TAU * np.log(1000.0) - START
    assert wake_time(TIME, vref_exponential(), pd) == pytest.approx(expected, abs=2e-9)


def test_command_prints_wake_time(tmp_path):
    path = write_record(tmp_path / "wake.txt", TIME[::10], vref_exponential(TIME[::10]), pd_falling(TIME[::10]))
    result = run_settling(path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "t_wake_us"
    assert float(value) == pytest.approx((DELAY + TAU * np.log(1000.0) - START) * 1e6, abs=0.02)


@pytest.mark.parametrize("case, message", [
    ("stuck_core", "VREF ends at"),
    ("pd_never_falls", "no falling edge"),
    ("pd_only_rises", "no falling edge"),
    ("pd_low_throughout", "never goes high"),
    ("final_high", "VREF ends at"),
    ("final_low", "VREF ends at"),
    ("still_moving", "not settled"),
    ("short_record", "not settled"),
    ("already_settled", "never leaves the band"),
])
def test_bad_waveform_fails(tmp_path, case, message):
    vref, pd = vref_exponential(), pd_falling()
    if case == "stuck_core":
        vref = np.zeros_like(TIME)
    elif case == "pd_never_falls":
        pd = np.full_like(TIME, 1.8)
    elif case == "pd_only_rises":
        pd = 1.8 - pd
    elif case == "pd_low_throughout":
        pd = np.zeros_like(TIME)
    elif case == "final_high":
        vref = vref_exponential(final=1.3)
    elif case == "final_low":
        vref = vref_exponential(final=1.1)
    elif case == "still_moving":
        vref = np.interp(TIME, [0.0, DELAY, TIME[-1]], [0.0, 0.0, 1.2])
    elif case == "short_record":
        keep = TIME <= 9e-6
        vref, pd = vref[keep], pd[keep]
    elif case == "already_settled":
        vref = np.full_like(TIME, 1.2)
    time = TIME[:vref.size]
    with pytest.raises(MeasureError, match=message):
        wake_time(time, vref, pd)
    result = run_settling(write_record(tmp_path / "bad.txt", time[::10], vref[::10], pd[::10]))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("content", [
    "",
    "not a record\n",
    " 0.0 0.0 0.0 1.8\n 1e-6 nan 1e-6 0.0\n 2e-6 1.2 2e-6 0.0\n",
    " 0.0 0.0 0.0 1.8\n 1e-6 0.5 1e-6\n 2e-6 1.2 2e-6 0.0\n",
    " 0.0 0.0 1.8\n 1e-6 0.5 0.0\n 2e-6 1.2 0.0\n",
])
def test_bad_record_fails(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    result = run_settling(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_time_bases_must_match(tmp_path):
    time = TIME[::10]
    path = write_record(tmp_path / "skew.txt", time, vref_exponential(time), pd_falling(time), time + 1e-9)
    result = run_settling(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_record_fails(tmp_path):
    result = run_settling(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


PULSE_RISE = 1e-6


def pulse_record(path, width, delay, final=1.2):
    """A run from the settled state: PD pulse at 1 us, then VREF recovers after delay."""
    time = np.arange(0.0, 25e-6 + 5 * STEP, 5 * STEP)
    fall = PULSE_RISE + width
    pd = np.interp(time, [0.0, PULSE_RISE - 0.5e-9, PULSE_RISE + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9, 1.0],
                   [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    vref = np.where(time < PULSE_RISE, final, 0.0)
    recovery = time > fall + delay
    vref[recovery] = final * (1.0 - np.exp(-(time[recovery] - fall - delay) / TAU))
    return write_record(path, time, vref, pd)


def expected_pulse_us(delay):
    return (delay + TAU * np.log(1000.0)) * 1e6


def run_pulses(*records):
    return subprocess.run([sys.executable, "-m", "measure", "pulses", *records], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.strip().splitlines())}


@pytest.mark.parametrize("order", [(30, 100, 300), (300, 100, 30)])
def test_pulses_print_each_and_the_slowest(tmp_path, order):
    delays = {30: 3.0e-6, 100: 0.5e-6, 300: 1.0e-6}
    records = [f"{width}={pulse_record(tmp_path / f'pulse_{width}.dat', width * 1e-9, delays[width])}"
               for width in order]
    result = run_pulses(*records)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    print(f"pulses in order {order}: {values}")
    for width, delay in delays.items():
        assert values[f"t_{width}ns_us"] == pytest.approx(expected_pulse_us(delay), abs=0.02)
    assert values["t_wake_us"] == pytest.approx(expected_pulse_us(3.0e-6), abs=0.02)


@pytest.mark.parametrize("order", [(30, 300), (300, 30)])
def test_pulses_slowest_is_the_longest_pulse_too(tmp_path, order):
    delays = {30: 0.2e-6, 300: 2.0e-6}
    records = [f"{width}={pulse_record(tmp_path / f'pulse_{width}.dat', width * 1e-9, delays[width])}"
               for width in order]
    result = run_pulses(*records)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_wake_us"] == pytest.approx(expected_pulse_us(2.0e-6), abs=0.02)


def test_pulses_measure_from_the_pulse_fall(tmp_path):
    # a 2 us pulse moves the PD fall, and the figure must follow it, not the rise
    record = pulse_record(tmp_path / "pulse.dat", 2e-6, 1e-6)
    result = run_pulses(f"2000={record}")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_wake_us"] == pytest.approx(expected_pulse_us(1e-6), abs=0.02)


@pytest.mark.parametrize("case", ["dead_after_pulse", "missing", "garbled", "starts_in_power_down",
                                  "no_width", "width_not_whole", "zero_width", "twice"])
def test_pulses_bad_input_fails(tmp_path, case):
    good = pulse_record(tmp_path / "good.dat", 100e-9, 1e-6)
    records = [f"100={good}"]
    if case == "dead_after_pulse":
        records.append(f"30={pulse_record(tmp_path / 'dead.dat', 30e-9, 1e-6, final=0.74)}")
    elif case == "missing":
        records.append(f"30={tmp_path / 'absent.dat'}")
    elif case == "garbled":
        (tmp_path / "garbled.dat").write_text(" 0.0 1.2 0.0\n 1e-6 1.2 1e-6 1.8\n")
        records.append(f"30={tmp_path / 'garbled.dat'}")
    elif case == "starts_in_power_down":
        # the record of the first wake-up, PD high at its start
        time = TIME[::10]
        records.append(f"30={write_record(tmp_path / 'first.dat', time, vref_exponential(time), pd_falling(time))}")
    elif case == "no_width":
        records.append(str(good))
    elif case == "width_not_whole":
        records.append(f"30.5={good}")
    elif case == "zero_width":
        records.append(f"0={good}")
    elif case == "twice":
        records.append(f"100={good}")
    result = run_pulses(*records)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert result.stdout == ""


def overshooting_record(path, width, delay, peak, final=1.2):
    """A pulse record whose recovery passes through peak before it settles."""
    record = pulse_record(path, width, delay, final)
    data = np.loadtxt(record)
    time, vref = data[:, 0], data[:, 1]
    bump_at = PULSE_RISE + width + delay + 8e-6
    data[:, 1] = vref + (peak - final) * np.exp(-((time - bump_at) / 0.1e-6) ** 2)
    np.savetxt(record, data)
    return record


def test_pulses_print_each_peak_and_the_highest(tmp_path):
    records = [f"30={overshooting_record(tmp_path / 'p30.dat', 30e-9, 1e-6, 1.25)}",
               f"300={overshooting_record(tmp_path / 'p300.dat', 300e-9, 1e-6, 1.31)}"]
    result = run_pulses(*records)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    print(f"peaks: {values}")
    assert values["peak_30ns_v"] == pytest.approx(1.25, abs=0.01)
    assert values["peak_300ns_v"] == pytest.approx(1.31, abs=0.01)
    assert values["vref_peak_v"] == pytest.approx(1.31, abs=0.01)


def test_toggle_counts_towards_the_peak_not_the_slowest_pulse(tmp_path):
    pulse = pulse_record(tmp_path / "p30.dat", 30e-9, 0.5e-6)
    toggle = overshooting_record(tmp_path / "toggle.dat", 50e-9, 2.0e-6, 1.4)
    result = run_pulses(f"30={pulse}", "--toggle", str(toggle))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    print(f"toggle: {values}")
    assert values["t_wake_us"] == pytest.approx(expected_pulse_us(0.5e-6), abs=0.02)
    assert values["t_toggle_us"] > values["t_wake_us"]
    assert values["peak_toggle_v"] == pytest.approx(1.4, abs=0.01)
    assert values["vref_peak_v"] == pytest.approx(1.4, abs=0.01)


@pytest.mark.parametrize("case", ["dead", "missing", "starts_in_power_down"])
def test_bad_toggle_fails(tmp_path, case):
    good = pulse_record(tmp_path / "good.dat", 100e-9, 1e-6)
    if case == "dead":
        toggle = pulse_record(tmp_path / "dead.dat", 50e-9, 1e-6, final=0.3)
    elif case == "missing":
        toggle = tmp_path / "absent.dat"
    else:
        time = TIME[::10]
        toggle = write_record(tmp_path / "first.dat", time, vref_exponential(time), pd_falling(time))
    result = run_pulses(f"100={good}", "--toggle", str(toggle))
    print(f"{case}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert result.stdout == ""
