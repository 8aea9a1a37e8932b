"""Model tests: PNP law, kit body law, noise sums and the part's equations."""

import math
import pathlib
import subprocess

import numpy as np
import pytest

from benches.noise import group, totals
from benches.rawfile import RawError, read_ascii
from model import ModelError
from model.kit import BodyLaw, models_file
from model.noise import BOLTZMANN, body_noise, output_density
from model.pnp import PnpModel
from model.reference import Part, network_at
from trim.core import TRIM_PNP, PnpLaw, feedback
from trim.netlist import load_network, resistor_geometry
from trim.procedure import AMPLIFIER_GAIN, MID_CODE, TARGET_V, choose, predict

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLISTS = CASES / "trim_netlists"
# An ngspice ASCII raw file of a one-point noise run, two devices
BREAKDOWN = """Title: * noise breakdown case
Date: Fri Dec 25 12:00:00  2026
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xdut.xamp.x3.msky130_fd_pr__nfet_01v8_lvt\tvoltage-density
\t3\tonoise.m.xdut.xamp.x3.msky130_fd_pr__nfet_01v8_lvt.1overf\tvoltage-density
\t4\tonoise_q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40\tvoltage-density
Values:
 0\t1.000000000e+03
\t5.000000000e-07
\t3.000000000e-07
\t2.000000000e-07
\t4.000000000e-07
"""
CURRENTS = np.array([0.1, 0.2, 0.5, 1, 2, 5, 10]) * 1e-6


def synthetic_points(laws):
    currents, temps, vbe = [], [], []
    for celsius, law in laws.items():
        currents += list(CURRENTS)
        temps += [celsius] * len(CURRENTS)
        vbe += list(law.voltage(CURRENTS))
    return currents, temps, vbe


class OneLaw:
    """A PNP model with the production trim's law at every temperature."""

    def __init__(self, law=TRIM_PNP):
        self.chosen = law

    def law(self, celsius):
        return self.chosen


def test_pnp_fit_recovers_a_known_law():
    print("fitting two temperatures of a known law")
    laws = {-40.0: PnpLaw(0.8367, 0.0202, 5e-6, -1.5e-5, 54.0), 105.0: PnpLaw(0.5784, 0.0329, 5e-6, -8e-6, 102.0)}
    model = PnpModel.fit(*synthetic_points(laws))
    for celsius, law in laws.items():
        fitted = model.law(celsius)
        assert fitted.vbe_at_unit == pytest.approx(law.vbe_at_unit, abs=1e-9)
        assert fitted.slope == pytest.approx(law.slope, rel=1e-6)
        assert fitted.resistance == pytest.approx(law.resistance, rel=1e-4)
    assert model.residual < 1e-9
    assert model.ideality(-40.0) == pytest.approx(0.0202 / (8.617333262e-5 * 233.15), rel=1e-6)


def test_pnp_fit_refuses_a_law_it_cannot_hold():
    print("fitting points with a 1 mV jump")
    currents, temps, vbe = synthetic_points({27.0: TRIM_PNP})
    vbe[3] += 1e-3
    with pytest.raises(ModelError, match="misses"):
        PnpModel.fit(currents, temps, vbe)


@pytest.mark.parametrize("garble", ["nan", "few", "negative"])
def test_pnp_fit_fails_on_garbled_points(garble):
    print(f"fitting garbled points: {garble}")
    currents, temps, vbe = synthetic_points({27.0: TRIM_PNP})
    if garble == "nan":
        vbe[2] = float("nan")
    elif garble == "few":
        currents, temps, vbe = currents[:4], temps[:4], vbe[:4]
    else:
        currents[0] = -1e-6
    with pytest.raises(ModelError):
        PnpModel.fit(currents, temps, vbe)


def test_pnp_model_has_no_law_between_its_temperatures():
    model = PnpModel.fit(*synthetic_points({27.0: TRIM_PNP}))
    with pytest.raises(ModelError):
        model.law(30.0)


@pytest.mark.parametrize("sheet, tc1", [(2000.0, -2.47e-3), (2200.0, -2.57e-3)])
def test_body_law_read_from_the_kit_file(sheet, tc1):
    print(f"reading the res_xhigh_po body law at {sheet} ohm/sq")
    law = BodyLaw.read(CASES / "model" / "resistors.spice", sheet)
    assert law.tc1 == pytest.approx(tc1)
    assert law.tc2 == pytest.approx(2.7e-6)
    assert law.tnom == 25.0
    assert law.factor(105.0) == pytest.approx(1 + tc1 * 80 + 2.7e-6 * 6400)
    assert law.factor(-40.0) > 1 > law.factor(105.0)


@pytest.mark.parametrize("change", ["no_body", "bad_expression", "no_tnom"])
def test_body_law_fails_on_a_garbled_file(tmp_path, change):
    print(f"reading a garbled kit file: {change}")
    text = (CASES / "model" / "resistors.spice").read_text()
    text = {"no_body": text.replace(".model resbody", "* .model resbody"),
            "bad_expression": text.replace("-1.47e-3-5e-7*", "exp(1)*"),
            "no_tnom": text.replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6")}[change]
    path = tmp_path / "resistors.spice"
    path.write_text(text)
    with pytest.raises(ModelError):
        BodyLaw.read(path, 2000.0)


def test_models_file_is_found_in_a_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /kit/models_fet.spice\n.include /kit/models_resistors.spice\n")
    assert str(models_file(header)) == "/kit/models_resistors.spice"
    header.write_text("* tt\n.include /kit/models_fet.spice\n")
    with pytest.raises(ModelError):
        models_file(header)


def test_body_noise_of_a_divider():
    print("body noise of one resistor in a divider")
    ohms = 10e3
    resistors = [("R1", "VREF", "TAP", ohms), ("R2", "TAP", "VSS", ohms), ("RA", "VREF", "VA", ohms),
                 ("RQ", "VA", "VSS", ohms)]
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / ohms) * ohms / 2
    assert body_noise(resistors, {"R2": ohms}, {}, "TAP", 27.0) == pytest.approx(expected, rel=1e-9)

    # a body on the VA side reaches the output with the same size, and both add in power
    both = body_noise(resistors, {"R2": ohms, "RQ": ohms}, {}, "TAP", 27.0)
    assert both == pytest.approx(math.sqrt(2) * expected, rel=1e-9)

    # a PNP conductance in parallel halves the resistance at VA
    shunted = body_noise(resistors, {"RQ": ohms}, {"VA": 1 / ohms}, "TAP", 27.0)
    assert shunted == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / ohms) * ohms / 3, rel=1e-9)


def test_output_density_adds_in_power_over_the_feedback():
    assert output_density(0.5, 3e-9, 4e-9) == pytest.approx(10e-9)
    with pytest.raises(ModelError):
        output_density(0.0, 1e-9)


def typical_part(offset=0.0):
    network = load_network(NETLISTS)
    return Part(OneLaw(), {27.0: network}, {27.0: offset}, AMPLIFIER_GAIN), network


def test_part_at_zero_offset_is_the_trim_prediction():
    part, network = typical_part()
    assert np.allclose(part.vref(27.0), predict(network, 0.0), atol=1e-9)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_moves_vref_by_offset_over_feedback(offset):
    print(f"moving the offset by {offset * 1e3:+.0f} mV")
    part, network = typical_part(offset)
    base, _ = typical_part()
    moved = part.vref(27.0, np.array([MID_CODE]))[0] - base.vref(27.0, np.array([MID_CODE]))[0]
    beta = feedback(network, base.vref(27.0, np.array([MID_CODE])), network.alpha[MID_CODE])[0]
    assert moved == pytest.approx(offset / beta, rel=0.02)


def test_finite_gain_holds_vref_at_the_offset_point():
    network = load_network(NETLISTS)
    ideal = Part(OneLaw(), {27.0: network}, {27.0: 2e-3})
    finite = Part(OneLaw(), {27.0: network}, {27.0: 2e-3}, gain=100.0, vref_at_offset=1.2)
    ideal_vref = ideal.vref(27.0, np.array([MID_CODE]))[0]
    finite_vref = finite.vref(27.0, np.array([MID_CODE]))[0]
    assert abs(finite_vref - 1.2) < abs(ideal_vref - 1.2)


@pytest.mark.parametrize("offset", [-2e-3, 1.5e-3])
def test_part_trim_is_the_production_trim(offset):
    print(f"trimming a part with {offset * 1e3:+.1f} mV of offset")
    part, network = typical_part(offset)
    code, trimmed, measured = part.trim(network, 27.0)
    expected_code, _, _ = choose(network, f"{measured:.6f}")
    assert code == expected_code
    steps = np.diff(part.vref(27.0))
    assert abs(trimmed - TARGET_V) <= 0.5 * np.max(np.abs(steps)) + 0.5e-3


def test_silicon_network_scales_only_the_bodies():
    geometry = resistor_geometry(NETLISTS / "core.spice", "core") + resistor_geometry(NETLISTS / "ladder.spice",
                                                                                         "ladder")
    network = load_network(NETLISTS)
    ohms = {name: value for name, _, _, value in network.resistors}
    law = BodyLaw(-2.47e-3, 0.0, 25.0)
    shares = {name: 0.5 for name, _, _, kind, *_ in geometry if kind == "xhigh"}
    silicon = network_at(geometry, network.units, ohms, law, shares, 105.0)
    for (name, _, _, value), (_, _, _, hot) in zip(network.resistors, silicon.resistors):
        expected = value * (0.5 + 0.5 * (1 - 2.47e-3 * 80)) if name in shares else value
        assert hot == pytest.approx(expected)


def write_breakdown(folder):
    path = folder / "breakdown.raw"
    path.write_text(BREAKDOWN)
    return path


def test_raw_file_and_breakdown_groups(tmp_path):
    print("reading a noise breakdown")
    raw = read_ascii(write_breakdown(tmp_path))
    assert raw["frequency"] == [1e3]
    found = totals(raw)
    assert found == {"m.xdut.xamp.x3.msky130_fd_pr__nfet_01v8_lvt": 3e-7,
                     "q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 4e-7}
    roles = {"xdut.xamp.x3": "input pair"}
    assert group("m.xdut.xamp.x3.msky130_fd_pr__nfet_01v8_lvt", roles) == "input pair"
    assert group("q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", roles) == "PNPs"
    assert group("r.xdut.xcore.xra.x0.rbody", roles) == "core resistors"
    assert group("m.xdut.xamp.x30.msky130_fd_pr__nfet_01v8_lvt", roles) == "amplifier, other"
    total = sum(value ** 2 for value in found.values())
    assert total == pytest.approx(raw["onoise_spectrum"][0] ** 2)


@pytest.mark.parametrize("change", ["count", "truncated", "text", "missing"])
def test_raw_file_fails_when_garbled(tmp_path, change):
    text = BREAKDOWN
    path = tmp_path / "breakdown.raw"
    if change == "count":
        text = text.replace("No. Variables: 5", "No. Variables: 6")
    elif change == "truncated":
        text = text.rsplit("\n", 2)[0] + "\n"
    elif change == "text":
        text = text.replace("4.000000000e-07", "four")
    if change != "missing":
        path.write_text(text)
    with pytest.raises(RawError):
        read_ascii(path)


def test_ladder_fault_moves_the_model_step(tmp_path):
    print("applying the ladder fault to a copy of the generator")
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name in ("ladder_sch.py", "ladder.sch"):
        (folder / name).write_text((ROOT / "xschem" / name).read_text())
    patch = ROOT / "tests" / "cases" / "faults" / "ladder_unit_double_length.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    subprocess.run(["python3", str(folder / "ladder_sch.py"), str(tmp_path / "regenerated.sch")], check=True,
                   capture_output=True)
    assert (tmp_path / "regenerated.sch").read_text() == (folder / "ladder.sch").read_text()

    # the patched schematic draws RU15 at twice its length
    clean = (ROOT / "xschem" / "ladder.sch").read_text()
    planted = (folder / "ladder.sch").read_text()
    length = lambda text: float(text.split("name=RU15 L=")[1].split()[0])
    assert length(planted) == pytest.approx(2 * length(clean), abs=0.006)
