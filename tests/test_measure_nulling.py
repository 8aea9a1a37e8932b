"""Tests of the zero-to-output-pole ratio and the node capacitances that feed it."""

import math
import pathlib
import shutil
import subprocess

import pytest

from measure import MeasureError, wrdata
from measure.nulling import node_capacitance, zero_pole_ratio

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "nulling" / "node.cir"

# values of the toy deck
C_NODE, CC, RZ = 0.25e-12, 1e-12, 56e3


def admittance(frequency, c_node, cc, rz):
    s = 2j * math.pi * frequency
    return s * c_node + s * cc / (1 + s * cc * rz)


def test_ratio_known_answers():
    # (Cc + C1)(Cc + C2)/Cc^2 = 1.25 * 11.2 = 14, so gm6 RZ = 14 puts the zero on the pole
    gm6 = 250e-6
    assert zero_pole_ratio(gm6, 14 / gm6, 1e-12, 0.25e-12, 10.2e-12) == pytest.approx(1.0, rel=1e-9)
    # twice the excess over 1 halves the ratio: the zero falls to half the pole
    assert zero_pole_ratio(gm6, 27 / gm6, 1e-12, 0.25e-12, 10.2e-12) == pytest.approx(0.5, rel=1e-9)


def test_ratio_is_negative_with_the_zero_in_the_right_half_plane():
    # the nulling device shorted: RZ far below 1/gm6
    gm6 = 250e-6
    assert zero_pole_ratio(gm6, 0.5 / gm6, 1e-12, 0.25e-12, 10.2e-12) == pytest.approx(-26.0, rel=1e-9)
    assert zero_pole_ratio(gm6, 1 / gm6, 1e-12, 0.25e-12, 10.2e-12) == math.inf


def test_ratio_rises_with_load_and_falls_with_rz():
    gm6, cc, c1 = 250e-6, 1e-12, 0.25e-12
    assert zero_pole_ratio(gm6, 14 / gm6, cc, c1, 20e-12) > zero_pole_ratio(gm6, 14 / gm6, cc, c1, 10e-12)
    assert zero_pole_ratio(gm6, 20 / gm6, cc, c1, 10e-12) < zero_pole_ratio(gm6, 14 / gm6, cc, c1, 10e-12)


@pytest.mark.parametrize("frequency", [100e3, 1e6])
def test_node_capacitance_known_answer(frequency):
    # at 1 MHz omega Cc RZ is 0.35, so leaving out the RZ term would be 12 % of Cc off
    found = node_capacitance(frequency, admittance(frequency, C_NODE, CC, RZ), CC, RZ)
    assert found == pytest.approx(C_NODE, rel=1e-9)


def test_node_capacitance_on_an_ngspice_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the node admittance test"
    shutil.copy(DECK, tmp_path / DECK.name)
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, (y,) = wrdata.read(tmp_path / "node.dat", 1, complex_values=True)
    found = [node_capacitance(f, value, CC, RZ) for f, value in zip(frequency, y)]
    print("node capacitance from the ngspice run:", found)
    # R1 of 1 Gohm only adds a real part
    assert found == pytest.approx([C_NODE] * 3, rel=1e-3)


@pytest.mark.parametrize("bad", [
    dict(gm6=0.0), dict(gm6=float("nan")), dict(rz=-1.0), dict(cc=0.0), dict(c1=float("inf")), dict(c2=-1e-12)])
def test_ratio_refuses_garbled_values(bad):
    values = dict(gm6=250e-6, rz=56e3, cc=1e-12, c1=0.25e-12, c2=10e-12)
    values.update(bad)
    with pytest.raises(MeasureError):
        zero_pole_ratio(**values)


def test_node_capacitance_refuses_a_node_smaller_than_its_branch():
    # an admittance with only the Cc branch, less a little: the node would be negative
    frequency = 100e3
    with pytest.raises(MeasureError):
        node_capacitance(frequency, 0.99 * admittance(frequency, 0.0, CC, RZ), CC, RZ)


@pytest.mark.parametrize("bad", [complex("nan"), complex(0, float("inf"))])
def test_node_capacitance_refuses_a_garbled_admittance(bad):
    with pytest.raises(MeasureError):
        node_capacitance(100e3, bad, CC, RZ)
