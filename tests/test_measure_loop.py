"""Loop gain and phase margin measurement tests."""

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import loop_gain, margin, read_run, worst_margin

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "loop" / "toy_loop.cir"

# element values of the toy deck, one output capacitance per run
GM, ROUT, RTOP, RBOTTOM, RFILT, CFILT = 0.1, 10e3, 1e3, 1e3, 1e3, 159.15e-9
COUTS = (477e-12, 954e-12, 238.5e-12)


def analytic_gain(frequency, cout):
    req = 1.0 / (1.0 / ROUT + 1.0 / (RTOP + RBOTTOM))
    s = 2j * np.pi * np.asarray(frequency)
    return GM * RBOTTOM / (RTOP + RBOTTOM) * req / (1 + s * req * cout) / (1 + s * RFILT * CFILT)


def analytic_margin(cout):
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(analytic_gain(middle, cout)) > 1 else (low, middle)
    return 180.0 + np.degrees(np.angle(analytic_gain(low, cout))), low


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    """Run the toy deck once; it writes a voltage and a current run per capacitance."""
    assert shutil.which("ngspice"), "ngspice is needed for the loop test"
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(DECK, folder / DECK.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice on the toy loop deck")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    pairs = [(folder / f"voltage_run{run}.txt", folder / f"current_run{run}.txt") for run in range(3)]
    for pair in pairs:
        assert all(path.exists() for path in pair), result.stdout
    return pairs


def run_loop(*paths):
    return subprocess.run([sys.executable, "-m", "measure", "loop", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("run", [0, 1, 2])
def test_toy_loop_matches_analytic(records, run):
    frequency, voltage_run, current_run = read_run(*records[run])
    gain = loop_gain(voltage_run, current_run)
    np.testing.assert_allclose(gain, analytic_gain(frequency, COUTS[run]), rtol=1e-4)

    expected_margin, expected_crossover = analytic_margin(COUTS[run])
    margin_deg, crossover = margin(frequency, gain)
    print(f"run {run}: {margin_deg:.2f} deg at {crossover:.0f} Hz, "
          f"analytic {expected_margin:.2f} deg at {expected_crossover:.0f} Hz")
    assert margin_deg == pytest.approx(expected_margin, abs=1.0)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_single_voltage_injection_is_wrong_here(records):
    # show that -v(x)/v(y) alone misses the crossover behind the low-impedance load
    frequency, voltage_run, _ = read_run(*records[0])
    _, crossover = margin(frequency, -voltage_run[0] / voltage_run[1])
    _, expected = analytic_margin(COUTS[0])
    print(f"voltage injection alone: crossover {crossover:.0f} Hz against {expected:.0f} Hz")
    assert crossover > 1.5 * expected


def test_smallest_margin_in_both_orders(records):
    runs = [read_run(*pair) for pair in records]
    expected = min(analytic_margin(cout)[0] for cout in COUTS)
    forward = worst_margin(runs)
    backward = worst_margin(runs[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(expected, abs=1.0)
    assert forward[0] == pytest.approx(analytic_margin(COUTS[1])[0], abs=1.0)


def test_command_prints_smallest_margin(records):
    expected_margin, expected_crossover = analytic_margin(COUTS[1])
    for order in (records, records[::-1]):
        result = run_loop(*[path for pair in order for path in pair])
        assert result.returncode == 0, result.stderr
        values = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert set(values) == {"pm_deg", "f_cross_hz"}
        assert float(values["pm_deg"]) == pytest.approx(expected_margin, abs=1.0)
        assert float(values["f_cross_hz"]) == pytest.approx(expected_crossover, rel=0.02)


def test_swapped_runs_fail(records):
    voltage_path, current_path = records[0]
    with pytest.raises(MeasureError):
        read_and_measure(current_path, voltage_path)
    result = run_loop(current_path, voltage_path)
    assert result.returncode != 0
    assert result.stdout == ""


def read_and_measure(voltage_path, current_path):
    frequency, voltage_run, current_run = read_run(voltage_path, current_path)
    return margin(frequency, loop_gain(voltage_run, current_run))


def test_no_crossing_fails(records):
    frequency, voltage_run, current_run = read_run(*records[0])
    gain = loop_gain(voltage_run, current_run)
    below = frequency < 10e3
    with pytest.raises(MeasureError, match="never falls through 1"):
        margin(frequency[below], gain[below])
    above = frequency > 1e6
    with pytest.raises(MeasureError, match="below 1"):
        margin(frequency[above], gain[above])


def test_positive_feedback_fails(records):
    frequency, voltage_run, current_run = read_run(*records[0])
    with pytest.raises(MeasureError, match="positive feedback"):
        margin(frequency, -loop_gain(voltage_run, current_run))


def truncate(source, target, rows):
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(lines[:rows]))
    return target


def test_truncated_record_fails(records, tmp_path):
    # cut the record below the crossover
    voltage_path, current_path = records[0]
    short_voltage = truncate(voltage_path, tmp_path / "v.txt", 100)
    short_current = truncate(current_path, tmp_path / "i.txt", 100)
    result = run_loop(short_voltage, short_current)
    assert result.returncode != 0
    assert result.stdout == ""

    # pair runs with different frequency lists
    result = run_loop(short_voltage, current_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("content", [
    "",
    "some words\n",
    " 1e2 1 0 1e2 2 0\n 1e3 1 0 1e3 2 0\n",
    " 1e2 nan 0 1e2 1 0 1e2 1e-3 0\n 1e3 1 0 1e3 1 0 1e3 1e-3 0\n",
])
def test_bad_record_fails(records, tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    for pair in ((path, records[0][1]), (records[0][0], path)):
        result = run_loop(*pair)
        assert result.returncode != 0
        assert result.stdout == ""


def test_missing_or_odd_records_fail(records, tmp_path):
    for paths in ((tmp_path / "absent.txt", records[0][1]), (records[0][0],), records[0] + records[1][:1]):
        result = run_loop(*paths)
        assert result.returncode != 0
        assert result.stdout == ""
