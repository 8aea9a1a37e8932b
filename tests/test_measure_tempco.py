"""Box tempco measurement tests."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.tempco import tempco_ppm

ROOT = pathlib.Path(__file__).resolve().parent.parent
SWEEP = np.arange(-40.0, 105.0 + 2.5, 5.0)


def write_record(path, temperature, vref, header=False):
    lines = [" temp-sweep      v(vref)"] if header else []
    lines += [f" {t: .8e}  {v: .8e}" for t, v in zip(temperature, vref)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_tempco(path):
    return subprocess.run([sys.executable, "-m", "measure", "tempco", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_parabola_known_answer():
    # peak at 1.2 V and 30 C, 5.625 mV down at 105 C
    curvature = 1e-6
    vref = 1.2 - curvature * (SWEEP - 30.0) ** 2
    mean = 1.2 - curvature * (75.0 ** 3 + 70.0 ** 3) / (3 * 145.0)
    expected = curvature * 75.0 ** 2 / mean / 145.0 * 1e6
    result = tempco_ppm(SWEEP, vref)
    print(f"parabola: {result:.4f} ppm/C, expected {expected:.4f}")
    assert result == pytest.approx(expected, rel=1e-3)


def test_sweep_order_does_not_matter():
    vref = 1.2 - 1e-6 * (SWEEP - 30.0) ** 2
    assert tempco_ppm(SWEEP[::-1], vref[::-1]) == pytest.approx(tempco_ppm(SWEEP, vref), rel=1e-12)


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_rising_and_falling_line(slope):
    # put the max after the min and then before it
    vref = 1.2 + slope * (SWEEP - 32.5)
    assert tempco_ppm(SWEEP, vref) == pytest.approx(20e-6 / 1.2 * 1e6, rel=1e-9)


def test_command_prints_tc(tmp_path):
    vref = 1.2 + 20e-6 * (SWEEP - 32.5)
    for header in (False, True):
        result = run_tempco(write_record(tmp_path / f"tc{header}.txt", SWEEP, vref, header))
        assert result.returncode == 0, result.stderr
        name, value = result.stdout.strip().split(" = ")
        assert name == "tc_ppm"
        assert float(value) == pytest.approx(16.6667, rel=1e-4)


@pytest.mark.parametrize("low, high", [(-40.0, 100.0), (-35.0, 105.0), (0.0, 27.0)])
def test_short_sweep_fails(tmp_path, low, high):
    temperature = np.linspace(low, high, 30)
    vref = np.full_like(temperature, 1.2)
    with pytest.raises(MeasureError, match="needs"):
        tempco_ppm(temperature, vref)
    result = run_tempco(write_record(tmp_path / "short.txt", temperature, vref))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("content", [
    "",
    "\n\n",
    "garbage in the record\n",
    " -4.0e+01  1.2\n 2.7e+01  abc\n 1.05e+02  1.2\n",
    " -4.0e+01  1.2\n 2.7e+01  nan\n 1.05e+02  1.2\n",
    " -4.0e+01  1.2\n 2.7e+01\n 1.05e+02  1.2\n",
    " -4.0e+01  1.2  0.0\n 1.05e+02  1.2  0.0\n",
    " 1.05e+02  1.2\n",
])
def test_bad_record_fails(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    result = run_tempco(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_record_fails(tmp_path):
    result = run_tempco(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
