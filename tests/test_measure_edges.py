"""START edge count tests."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import falls_after_release

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIME = np.arange(0.0, 5e-6 + 0.5e-9, 1e-9)
EDGE = 1e-6


def pd_falling(time=TIME):
    return np.interp(time, [0.0, EDGE, EDGE + 1e-9, 1.0], [1.8, 1.8, 0.0, 0.0])


def pulse(start, stop, level=1.75, time=TIME):
    """START high from start to stop (seconds), with 2 ns edges."""
    return level * np.clip(np.minimum((time - start) / 2e-9, (stop - time) / 2e-9), 0.0, 1.0)


def write_record(path, time, start, pd):
    path.write_text("".join(f" {t:.12e} {s:.12e} {t:.12e} {p:.12e}\n" for t, s, p in zip(time, start, pd)))
    return path


def run_edges(path):
    return subprocess.run([sys.executable, "-m", "measure", "edges", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_clean_start_falls_once():
    count = falls_after_release(TIME, pulse(1.01e-6, 1.8e-6), pd_falling())
    print(f"clean START: {count} fall(s)")
    assert count == 1


def test_glitch_counts_as_a_second_fall():
    start = pulse(1.005e-6, 1.02e-6) + pulse(1.1e-6, 1.8e-6)
    assert falls_after_release(TIME, start, pd_falling()) == 2


def test_dip_between_thresholds_is_not_an_edge():
    start = pulse(1.01e-6, 1.8e-6)
    start[(TIME > 1.3e-6) & (TIME < 1.32e-6)] = 0.9
    assert falls_after_release(TIME, start, pd_falling()) == 1


def test_edges_before_release_are_not_counted():
    start = pulse(0.2e-6, 0.4e-6) + pulse(1.01e-6, 1.8e-6)
    assert falls_after_release(TIME, start, pd_falling()) == 1


def test_start_that_never_rises_gives_zero():
    assert falls_after_release(TIME, np.zeros_like(TIME), pd_falling()) == 0


def test_start_stuck_high_fails():
    with pytest.raises(MeasureError):
        falls_after_release(TIME, pulse(1.01e-6, 10e-6), pd_falling())


def test_no_release_fails():
    with pytest.raises(MeasureError):
        falls_after_release(TIME, pulse(1.01e-6, 1.8e-6), np.full_like(TIME, 1.8))


def test_command_prints_the_count(tmp_path):
    record = write_record(tmp_path / "start.dat", TIME, pulse(1.005e-6, 1.02e-6) + pulse(1.1e-6, 1.8e-6),
                         pd_falling())
    result = run_edges(record)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "start_falls = 2"


def test_missing_trace_fails(tmp_path):
    record = tmp_path / "start.dat"
    record.write_text("".join(f" {t:.12e} {p:.12e}\n" for t, p in zip(TIME, pd_falling())))
    result = run_edges(record)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_record_fails(tmp_path):
    result = run_edges(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert result.stdout == ""
