"""Trim procedure tests."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from trim import TrimError
from trim.core import operating_point
from trim.netlist import Network, high_po_ohms, load_network, pnp_units, xhigh_po_ohms
from trim.procedure import AMPLIFIER_GAIN, TARGET_V, UntrimmableError, choose, error_bound, fit_offset, nominal_table, predict

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_netlists"

# device law and values as drawn in tests/cases/trim_netlists
VBE_AT_UNIT, UNIT_AMPS, SLOPE, CURVATURE, RESISTANCE = 0.721492, 5e-6, 0.0260685, -1.3933e-5, 73.91


def unit_vbe(current):
    u = math.log(current / UNIT_AMPS)
    return VBE_AT_UNIT + SLOPE * u + CURVATURE * u * u + RESISTANCE * current


def unit_current(voltage):
    """Current of one unit at a VBE, by bisection on its log."""
    return math.exp(bisect(lambda log_current: unit_vbe(math.exp(log_current)) - voltage, math.log(1e-12),
                           math.log(1e-3)))


@pytest.fixture(scope="module")
def network():
    return load_network(CASES)


def hand_values():
    """Branch values of the test netlists by series and parallel sums."""
    unit = xhigh_po_ohms(5.73, 1.8)
    shunt = 1.0 / (1.0 / (high_po_ohms(2.85, 26.4) / 2) + 1.0 / (31 * unit))
    top = high_po_ohms(1.41, 254.08)
    bottom = high_po_ohms(1.41, 25.43)
    total = top + shunt + bottom
    alpha = np.array([(bottom + (31 - code) / 31 * shunt) / total for code in range(32)])
    return {
        "ra": 2 * high_po_ohms(1.41, 128.54),
        "rp1": high_po_ohms(0.35, 240.87),
        "rb": total,
        "rp2": high_po_ohms(0.35, 222.56),
        "alpha": alpha,
    }


def bisect(function, low, high):
    """Root of a rising function by plain bisection."""
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def reference_offset(values, vref, code):
    """Offset that holds VREF at vref on the given code, solved apart from trim.core."""
    def branch(series, shunt, units):
        def excess(voltage):
            transistor = units * unit_current(voltage)
            return voltage + series * (transistor + voltage / shunt) - vref
        return bisect(excess, 0.3, vref)

    va = branch(values["ra"], values["rp1"], 1)
    ve2 = branch(values["rb"], values["rp2"], 8)
    return ve2 + values["alpha"][code] * (vref - ve2) - va


def run_trim(*arguments):
    return subprocess.run([sys.executable, "-m", "trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# check resistor values

def test_resistance_formula_matches_ngspice():
    print("checking res_xhigh_po_0p35 against ngspice readings")
    assert xhigh_po_ohms(0.35, 3.5) == pytest.approx(25.56e3, rel=5e-3)
    assert xhigh_po_ohms(0.35, 35) == pytest.approx(257.9e3, rel=5e-3)


def test_high_po_formula_matches_ngspice():
    # ngspice readings of single res_high_po devices at tt
    print("checking res_high_po against ngspice readings at 27, -40 and 105 C")
    assert high_po_ohms(1.41, 100) == pytest.approx(23308.6, rel=1e-4)
    assert high_po_ohms(0.35, 100) == pytest.approx(100457.5, rel=1e-4)
    assert high_po_ohms(2.85, 40) == pytest.approx(4699.2, rel=1e-4)
    assert high_po_ohms(1.41, 100, temp=-40) == pytest.approx(22650.2, rel=1e-4)
    assert high_po_ohms(1.41, 100, temp=105) == pytest.approx(24394.1, rel=1e-4)


@pytest.mark.parametrize("width, length", [(0.0, 10.0), (1.41, 0.0), (1.41, -3.0)])
def test_high_po_without_model_stops(width, length):
    with pytest.raises(TrimError, match="no resistance model"):
        high_po_ohms(width, length)


def test_network_matches_hand_sums(network):
    expected = hand_values()
    print(f"RA {network.ra:.1f} RP1 {network.rp1:.1f} branch B {network.rb:.1f} RP2 {network.rp2:.1f}")
    assert network.ra == pytest.approx(expected["ra"], rel=1e-9)
    assert network.rp1 == pytest.approx(expected["rp1"], rel=1e-9)
    assert network.rb == pytest.approx(expected["rb"], rel=1e-9)
    assert network.rp2 == pytest.approx(expected["rp2"], rel=1e-9)
    np.testing.assert_allclose(network.alpha, expected["alpha"], rtol=1e-9)


def test_higher_code_gives_higher_vref(network):
    table = nominal_table(network)
    vref = np.array([row[1] for row in table])
    steps = np.array([row[2] for row in table[1:]])
    print(f"code 16 at {vref[16]:.5f} V, steps {steps.min() * 1e3:.2f} to {steps.max() * 1e3:.2f} mV")
    assert np.all(steps > 0)
    assert 3e-3 < steps[15] < 6e-3


# check the core equations

def test_operating_point_obeys_core_equations(network):
    offset = 2e-3
    vref = predict(network, offset)
    va, ve2, _, _ = operating_point(network, vref)

    # recompute every current from the device law and Ohm's law
    iq1 = np.array([unit_current(voltage) for voltage in va])
    iq2 = 8 * np.array([unit_current(voltage) for voltage in ve2])
    np.testing.assert_allclose(va + network.ra * (iq1 + va / network.rp1), vref, atol=1e-12)
    np.testing.assert_allclose(ve2 + network.rb * (iq2 + ve2 / network.rp2), vref, atol=1e-12)
    # the amplifier holds the offset less what its finite gain leaves at this VREF
    held = offset - (vref - TARGET_V) / AMPLIFIER_GAIN
    np.testing.assert_allclose(ve2 + network.alpha * (vref - ve2), va + held, atol=1e-12)


def test_fit_reproduces_measurement(network):
    for measured in (1.16, 1.2, 1.24):
        offset = fit_offset(network, measured)
        assert predict(network, offset)[16] == pytest.approx(measured, abs=1e-10)


@pytest.mark.parametrize("code", [6, 27])
def test_part_with_known_answer_gets_its_code(network, code):
    # find the offset that puts exactly 1.2 V on this code from the hand values
    offset = reference_offset(hand_values(), TARGET_V, code)
    measured = predict(network, offset)[16]
    chosen, predicted, fitted = choose(network, measured)
    print(f"offset {offset * 1e3:.3f} mV, VREF at 16 {measured:.5f} V, chose {chosen}")
    assert fitted == pytest.approx(offset, abs=1e-9)
    assert chosen == code
    assert predicted == pytest.approx(TARGET_V, abs=1e-7)


# trim parts with offset

@pytest.mark.parametrize("offset", [3.9e-3, -3.3e-3])
def test_offset_part_trimmed_where_table_misses(network, offset):
    truth = predict(network, offset)
    measured = truth[16]
    assert 35e-3 < abs(measured - TARGET_V) < 45e-3
    assert np.sign(measured - TARGET_V) == np.sign(offset)

    code, predicted, _ = choose(network, measured)
    step = truth[min(code + 1, 31)] - truth[max(code - 1, 0)]
    step /= min(code + 1, 31) - max(code - 1, 0)
    limit = 0.5 * step + 0.5e-3
    assert predicted == pytest.approx(truth[code], abs=1e-9)
    assert abs(truth[code] - TARGET_V) <= limit

    # scale a plain table, VBE fixed at its nominal code-16 value and dVBE times G(code) = 1/alpha
    nominal = predict(network, 0.0)
    _, vbe, _, _ = operating_point(network, nominal)
    gain = 1.0 / network.alpha
    table = vbe[16] + gain * (measured - vbe[16]) / gain[16]
    table_code = int(np.argmin(np.abs(table - TARGET_V)))
    print(f"off {(measured - TARGET_V) * 1e3:.1f} mV: model code {code} lands "
          f"{(truth[code] - TARGET_V) * 1e3:.2f} mV, table code {table_code} lands "
          f"{(truth[table_code] - TARGET_V) * 1e3:.2f} mV, limit {limit * 1e3:.2f} mV")
    assert abs(truth[table_code] - TARGET_V) > limit


# refuse parts outside the trim range

def range_edge(network, code, low, high):
    """VREF at code 16 where the error left at code equals half the largest step plus 0.5 mV."""
    sign = 1.0 if code == 0 else -1.0

    def excess(measured):
        predicted = predict(network, fit_offset(network, measured))
        bound = 0.5 * np.max(np.diff(predicted)) + 0.5e-3
        return sign * (predicted[code] - TARGET_V) - bound

    return bisect(lambda measured: sign * excess(measured), low, high)


@pytest.mark.parametrize("table", [[1.190, 1.194, 1.200], [1.200, 1.194, 1.190]])
def test_bound_takes_the_largest_step(table):
    print(f"bound of {table}")
    assert error_bound(np.array(table)) == pytest.approx(3.5e-3, abs=1e-9)


@pytest.fixture(scope="module")
def edges(network):
    top = range_edge(network, 0, 1.22, 1.35)
    bottom = range_edge(network, 31, 1.05, 1.18)
    print(f"trimmable from {bottom:.5f} to {top:.5f} V at code 16")
    return bottom, top


@pytest.mark.parametrize("vref, code", [(1.33, 0), (1.07, 31)])
def test_far_part_is_refused(network, vref, code):
    with pytest.raises(UntrimmableError, match=f"at code {code},"):
        choose(network, vref)
    result = run_trim("choose", "--vref", str(vref), "--netlists", str(CASES))
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot be trimmed" in result.stderr


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_part_just_inside_the_range_is_trimmed(network, edges, side):
    bottom, top = edges
    vref, code = (top - 0.2e-3, 0) if side == "top" else (bottom + 0.2e-3, 31)
    chosen, predicted, _ = choose(network, vref)
    print(f"{vref:.5f} V gets code {chosen}, {(predicted - TARGET_V) * 1e3:+.2f} mV")
    assert chosen == code
    result = run_trim("choose", "--vref", f"{vref:.6f}", "--netlists", str(CASES))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == f"code = {code}"


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_part_just_outside_the_range_is_refused(network, edges, side):
    bottom, top = edges
    vref = top + 0.2e-3 if side == "top" else bottom - 0.2e-3
    with pytest.raises(UntrimmableError):
        choose(network, vref)
    result = run_trim("choose", "--vref", f"{vref:.6f}", "--netlists", str(CASES))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot be trimmed" in result.stderr


# run the command line

def test_choose_command_prints_code_and_error(network):
    result = run_trim("choose", "--vref", "1.1873", "--netlists", str(CASES))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    code, predicted, _ = choose(network, 1.1873)
    assert lines == [f"code = {code}", f"predicted_mv = {(predicted - TARGET_V) * 1e3:.3f}"]
    assert code > 16


def test_choose_command_reads_vref_file(tmp_path):
    record = tmp_path / "vref.txt"
    record.write_text("1.2312\n")
    from_file = run_trim("choose", "--vref-file", str(record), "--netlists", str(CASES))
    direct = run_trim("choose", "--vref", "1.2312", "--netlists", str(CASES))
    assert from_file.returncode == 0, from_file.stderr
    assert from_file.stdout == direct.stdout
    assert int(from_file.stdout.split()[2]) < 16


def test_table_command(network):
    result = run_trim("table", "--netlists", str(CASES))
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()[1:]
    assert len(rows) == 32
    assert float(rows[16].split()[1]) == pytest.approx(predict(network, 0.0)[16], abs=1e-5)


@pytest.mark.parametrize("text", ["", "  ", "abc", "1.2.3", "nan", "inf", "0.99", "1.41", "-1.2"])
def test_bad_measurement_stops(text):
    result = run_trim("choose", "--vref", text, "--netlists", str(CASES))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_missing_measurement_stops(tmp_path):
    for arguments in (["choose", "--netlists", str(CASES)],
                      ["choose", "--vref-file", str(tmp_path / "absent.txt"), "--netlists", str(CASES)]):
        result = run_trim(*arguments)
        assert result.returncode != 0
        assert result.stdout == ""
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    result = run_trim("choose", "--vref-file", str(empty), "--netlists", str(CASES))
    assert result.returncode != 0
    assert result.stdout == ""


# feed broken netlists

def broken_copy(tmp_path, name, old, new):
    for file in ("core.spice", "ladder.spice"):
        shutil.copy(CASES / file, tmp_path / file)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("name, old, new, message", [
    ("core.spice", "XRA1 VREF NA", "*XRA1 VREF NA", "VREF to VA"),
    ("core.spice", "XRP1 VA VSS", "*XRP1 VA VSS", "VA to VSS"),
    ("core.spice", "XRP2 E2 VSS", "*XRP2 E2 VSS", "E2 to VSS"),
    ("core.spice", "XRB SBOT E2", "XRB SBOT E3", "E2"),
    ("core.spice", ".subckt core", ".subckt kernel", "no subckt core"),
    ("core.spice", "L=240.87", "L=long", "cannot read"),
    ("core.spice", "res_high_po W=1.41", "res_high_po", "has no width"),
    ("ladder.spice", "XR6 T6 T7", "XR6 TX TY", "floating"),
    ("ladder.spice", "XR6 T6 T7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.8 mult=1 m=1\n"
                     "XR7 T8 T7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.8 mult=1 m=1",
                     "XR6 T6 T8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.8 mult=1 m=1", "T7"),
    ("ladder.spice", "XINV0", "XLEAK T5 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=100\nXINV0",
                     "plain division"),
    ("ladder.spice", ".subckt ladder", ".subckt other", "no subckt ladder"),
])
def test_broken_netlist_stops(tmp_path, name, old, new, message):
    folder = broken_copy(tmp_path, name, old, new)
    with pytest.raises(TrimError, match=message):
        load_network(folder)
    result = run_trim("choose", "--vref", "1.2", "--netlists", str(folder))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["core.spice", "ladder.spice"])
def test_missing_netlist_stops(tmp_path, missing):
    for file in ("core.spice", "ladder.spice"):
        if file != missing:
            shutil.copy(CASES / file, tmp_path / file)
    with pytest.raises(TrimError, match=missing):
        load_network(tmp_path)
    result = run_trim("table", "--netlists", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


# check the PNP unit count

def test_pnp_units_read_from_the_emitters():
    print("counting PNP units of the test netlists")
    assert pnp_units(CASES / "core.spice", "core") == (1, 8)


@pytest.mark.parametrize("old, new, message", [
    ("XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40", "XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2", "own instance"),
    ("XQ1 VSS VSS VA", "XQ1 VSS VSS VB", "on VA and on E2"),
    ("XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40", "XQ1 VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40", "three nodes"),
])
def test_pnp_units_fail_on_a_garbled_core(tmp_path, old, new, message):
    text = (CASES / "core.spice").read_text()
    assert old in text
    (tmp_path / "core.spice").write_text(text.replace(old, new))
    with pytest.raises(TrimError, match=message):
        pnp_units(tmp_path / "core.spice", "core")


def test_more_units_lower_vref(network):
    print("scaling both PNP arrays by three")
    wider = Network(network.resistors, (3 * network.units[0], 3 * network.units[1]))
    drop = predict(network, 0.0)[16] - predict(wider, 0.0)[16]
    assert 0.015 < drop < 0.04
