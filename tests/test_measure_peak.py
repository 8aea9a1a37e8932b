"""Wake peak measurement tests."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.peak import peak_after_release

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIME = np.arange(0.0, 10e-6 + 0.5e-9, 1e-9)
EDGE = 1e-6


def pd_falling(time=TIME, edge=EDGE):
    return np.interp(time, [0.0, edge, edge + 1e-9, 1.0], [1.8, 1.8, 0.0, 0.0])


def ringing(time=TIME, overshoot=0.3):
    """VREF rising from 0 V after the edge to 1.2 V, ringing down from 1.2 + overshoot."""
    settled = time - EDGE - 0.5e-6
    rise = np.clip((time - EDGE) / 0.5e-6, 0.0, 1.0) * (1.2 + overshoot)
    ring = 1.2 + overshoot * np.exp(-settled / 0.4e-6) * np.cos(2 * np.pi * settled / 1e-6)
    return np.where(time < EDGE, 0.0, np.where(settled < 0, rise, ring))


def write_record(path, time, vref, pd):
    path.write_text("".join(f" {t:.12e} {v:.12e} {t:.12e} {p:.12e}\n" for t, v, p in zip(time, vref, pd)))
    return path


def run_peak(path):
    return subprocess.run([sys.executable, "-m", "measure", "peak", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_known_overshoot():
    result = peak_after_release(TIME, ringing(overshoot=0.3), pd_falling())
    print(f"peak with 0.3 V of overshoot: {result:.4f} V")
    assert result == pytest.approx(1.5, abs=1e-3)


def test_no_overshoot_is_the_final_value():
    vref = np.where(TIME < EDGE, 0.0, 1.2 * (1 - np.exp(-(TIME - EDGE) / 0.3e-6)))
    assert peak_after_release(TIME, vref, pd_falling()) == pytest.approx(1.2, abs=1e-4)


def test_spike_before_the_edge_is_not_counted():
    vref = ringing(overshoot=0.05)
    vref[(TIME > 0.2e-6) & (TIME < 0.3e-6)] = 1.9
    assert peak_after_release(TIME, vref, pd_falling()) == pytest.approx(1.25, abs=1e-3)


def test_rising_pd_is_no_release():
    with pytest.raises(MeasureError):
        peak_after_release(TIME, ringing(), 1.8 - pd_falling())


def test_larger_overshoot_reads_larger():
    small = peak_after_release(TIME, ringing(overshoot=0.1), pd_falling())
    large = peak_after_release(TIME, ringing(overshoot=0.4), pd_falling())
    assert large - small == pytest.approx(0.3, abs=2e-3)


def test_command_line(tmp_path):
    done = run_peak(write_record(tmp_path / "wake.dat", TIME, ringing(overshoot=0.3), pd_falling()))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().startswith("vref_peak_v = 1.5")


def test_missing_record_fails(tmp_path):
    done = run_peak(tmp_path / "absent.dat")
    assert done.returncode != 0 and done.stdout == ""


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text(" 0.0 1.2 0.0 1.8\n 1e-9 garbage 1e-9 1.8\n 2e-9 1.2 2e-9 0.0\n")
    done = run_peak(path)
    assert done.returncode != 0 and done.stdout == ""
