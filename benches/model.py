"""Model bench: the model built from block simulations at this corner, against the transistors at the trimmed code."""

import json
import sys

import numpy as np

from measure import MeasureError
from measure.tempco import tempco_ppm
from model import ModelError
from model.kit import BodyLaw, models_file
from model.noise import body_noise, output_density
from model.pnp import PnpModel
from model.reference import Part, network_at
from trim import TrimError
from trim.netlist import load_network, pnp_units, resistor_geometry, subckt_instances, tap_net, xhigh_po_parts
from trim.procedure import MID_CODE, TARGET_V

from . import deck
from .tempco import TEMPERATURES
from .trim import MEASURE_VDD, TRIM_TEMP

PNP_MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_CURRENTS = (0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6)
NOISE_HZ = 1e3
# A ladder unit sits near 0.7 V with a few millivolts across it
LADDER_LOW_V, LADDER_ACROSS_V = 0.7, 5e-3
CORE_ACROSS_V = 0.1


def temperatures():
    return sorted(set(TEMPERATURES) | {TRIM_TEMP, float(deck.environment("SIGNOFF_TEMP"))})


def geometry():
    try:
        return (resistor_geometry(deck.ROOT / "build" / "core.spice", "core")
                + resistor_geometry(deck.ROOT / "build" / "ladder.spice", "ladder"))
    except TrimError as error:
        raise deck.BenchError(str(error)) from None


def core_units():
    try:
        return pnp_units(deck.ROOT / "build" / "core.spice", "core")
    except TrimError as error:
        raise deck.BenchError(str(error)) from None


def instance_lines():
    """Each resistor of the core and ladder as in its netlist, with its model and parameters."""
    lines = {}
    for cell in ("core", "ladder"):
        text = (deck.ROOT / "build" / f"{cell}.spice").read_text()
        for name, _, model, parameters in subckt_instances(text, cell) or []:
            lines[name] = (model, " ".join(f"{key}={value}" for key, value in parameters.items()))
    return lines


def read_resistors(resistors, celsius_list):
    """Resistance of every core and ladder resistor at each temperature, and the res_xhigh_po sheet value."""
    lines = instance_lines()
    body = []
    for index, (name, _, _, kind, *_) in enumerate(resistors):
        model, parameters = lines[name]
        low = LADDER_LOW_V if kind == "xhigh" else 0.0
        across = LADDER_ACROSS_V if kind == "xhigh" else CORE_ACROSS_V
        body += [f"VH{index} h{index} 0 {low + across}", f"VL{index} l{index} 0 {low}",
                 f"X{name} h{index} l{index} 0 {model} {parameters}"]
    body.append("VSHEET sheet 0 1\nRSHEET sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}")
    control = [".control", "op", "let sheet_ohms = -1 / i(vsheet)", "print sheet_ohms"]
    for celsius in celsius_list:
        control += [f"option temp={celsius}", "op"]
        for index, (_, _, _, kind, *_) in enumerate(resistors):
            across = LADDER_ACROSS_V if kind == "xhigh" else CORE_ACROSS_V
            control.append(f"let r{index} = {across} / i(vl{index})")
        control.append("print " + " ".join(f"r{index}" for index in range(len(resistors))))
    control.append(".endc")
    values = deck.simulate("resistors", deck.compose("Matrim model: core and ladder resistors", "\n".join(body + control)))
    ohms = {}
    for index, (name, *_) in enumerate(resistors):
        found = values.get(f"r{index}", [])
        if len(found) != len(celsius_list) or not all(value > 0 for value in found):
            raise deck.BenchError(f"resistor {name}: {len(found)} of {len(celsius_list)} values read")
        ohms[name] = dict(zip(celsius_list, found))
    sheet = values.get("sheet_ohms", [0])[-1]
    if not sheet > 0:
        raise deck.BenchError("no res_xhigh_po sheet resistance read")
    return ohms, sheet


def read_pnp(celsius_list):
    """VBE of one PNP unit at each forced emitter current and temperature."""
    body = []
    for index, current in enumerate(PNP_CURRENTS):
        body += [f"I{index} 0 e{index} {current}", f"XQ{index} 0 0 e{index} {PNP_MODEL}"]
    control = [".control"]
    for celsius in celsius_list:
        control += [f"option temp={celsius}", "op"]
        control += [f"let vbe{index} = v(e{index})" for index in range(len(PNP_CURRENTS))]
        control.append("print " + " ".join(f"vbe{index}" for index in range(len(PNP_CURRENTS))))
    control.append(".endc")
    values = deck.simulate("pnp", deck.compose("Matrim model: PNP unit", "\n".join(body + control)))
    currents, temps, vbe = [], [], []
    for index, current in enumerate(PNP_CURRENTS):
        found = values.get(f"vbe{index}", [])
        if len(found) != len(celsius_list):
            raise deck.BenchError(f"PNP at {current * 1e6:g} uA: {len(found)} of {len(celsius_list)} values read")
        currents += [current] * len(found)
        temps += list(celsius_list)
        vbe += found
    try:
        return PnpModel.fit(currents, temps, vbe)
    except ModelError as error:
        raise deck.BenchError(str(error)) from None


def read_amplifier(levels, vdd, corner_temp):
    """The amplifier's offset (tap less VA) at each temperature, its DC gain, and its input noise at 1 kHz.

    The amplifier runs with the bias and power cells, its output at VREF's level
    and loaded as the core loads it. A VCVS closes the loop at DC through a
    large inductor, and a large capacitor holds the tap input at AC ground,
    so the AC and noise runs see the open-loop amplifier.
    """
    first = levels[corner_temp]
    body = f"""
VDD vdd 0 {vdd}
VPD pd 0 0
VSTART start 0 0
xpower vdd 0 pd pdb vddi vref power
xbias vddi 0 pd pdb nbias pbias bias
xamp vddi 0 nbias tap va start vddi vddi vref erramp
VINP va 0 dc {first['va']} ac 1
EFB tap_dc 0 vref 0 {first['va'] / TARGET_V}
LFB tap_dc tap 1e9
CFB tap 0 1
RLOAD vref 0 {first['load']}
CLOAD vref 0 10p
"""
    control = [".control", "op", "ac dec 10 1 1e6", "let gain_point = mag(v(vref)[0])", "print gain_point",
               f"noise v(vref) vinp dec 10 1 1e6", "setplot noise1", "let f_point = real(frequency[30])",
               "let density_point = inoise_spectrum[30]", "print f_point density_point", "setplot const"]
    for celsius, level in sorted(levels.items()):
        control += [f"option temp={celsius}", f"alter vinp dc={level['va']}", f"alter efb gain={level['va'] / TARGET_V}",
                    f"alter rload={level['load']}", "op", "let offset_v = v(tap) - v(va)", "let vref_v = v(vref)",
                    "print offset_v vref_v"]
    control.append(".endc")
    values = deck.simulate("amplifier", deck.compose("Matrim model: error amplifier alone", body + "\n".join(control)))
    offsets, outputs = values.get("offset_v", []), values.get("vref_v", [])
    if len(offsets) != len(levels) or len(outputs) != len(levels):
        raise deck.BenchError(f"amplifier: {len(offsets)} of {len(levels)} offsets read")
    for celsius, vref in zip(sorted(levels), outputs):
        if abs(vref - TARGET_V) > 0.05:
            raise deck.BenchError(f"amplifier output at {celsius} C is {vref:.4f} V, not near {TARGET_V} V")
    gain = values.get("gain_point", [0])[-1]
    if not gain > 10:
        raise deck.BenchError(f"amplifier DC gain reads {gain:g}")
    density = deck.point(values, "density", NOISE_HZ)
    return dict(zip(sorted(levels), offsets)), gain, density


def read_core_noise(code, vref, vdd):
    """Noise of the core and ladder at the amplifier's input (tap less VA) with VREF held, at 1 kHz."""
    body = f"""
VDDI vddi 0 {vdd}
VREFS vref 0 dc {vref} ac 1
xcore vref va stop sbot 0 core
xladder vddi 0 stop sbot tap trim4 trim3 trim2 trim1 trim0 ladder
{deck.code_sources(code, vdd)}
"""
    control = """
.control
op
noise v(tap, va) vrefs dec 10 100 100k
setplot noise1
let f_point = real(frequency[10])
let density_point = onoise_spectrum[10]
print f_point density_point
.endc
"""
    values = deck.simulate("core_noise", deck.compose("Matrim model: core and ladder noise", body + control))
    return deck.point(values, "density", NOISE_HZ)


def body_share(width, length):
    """Share of a res_xhigh_po's resistance that is body, from the kit's nominal head and body equations."""
    head, body = xhigh_po_parts(width, length)
    return body / (2.0 * head + body)


def build():
    """Simulate the blocks; return the part as ngspice sees it, its silicon twin and the block figures."""
    celsius_list = temperatures()
    corner_temp = float(deck.environment("SIGNOFF_TEMP"))
    resistors = geometry()

    # resistors and PNP unit at every temperature
    print("model: resistors and PNP unit", file=sys.stderr)
    ohms, sheet = read_resistors(resistors, celsius_list)
    pnp = read_pnp(celsius_list)
    try:
        body_law = BodyLaw.read(models_file(deck.environment("SIGNOFF_HEADER")), sheet)
    except ModelError as error:
        raise deck.BenchError(str(error)) from None
    shares = {name: body_share(width, length) for name, _, _, kind, width, length, _ in resistors if kind == "xhigh"}
    at = lambda celsius: {name: values[celsius] for name, values in ohms.items()}
    units = core_units()
    networks = {celsius: network_at(resistors, units, at(celsius)) for celsius in celsius_list}
    silicon_networks = {celsius: network_at(resistors, units, at(celsius), body_law, shares, celsius)
                        for celsius in celsius_list}

    # amplifier inputs and load where a part of zero offset sits at 1.2 V
    ideal = Part(pnp, networks, {celsius: 0.0 for celsius in celsius_list})
    levels = {}
    for celsius in celsius_list:
        va, ve2, _, _ = ideal.branches(celsius, np.array([TARGET_V]))
        network = networks[celsius]
        current = (TARGET_V - va[0]) / network.ra + (TARGET_V - ve2[0]) / network.rb
        levels[celsius] = {"va": float(va[0]), "load": TARGET_V / current}
    print("model: amplifier alone", file=sys.stderr)
    offsets, gain, amplifier_noise = read_amplifier(levels, deck.corner_vdd(), corner_temp)

    part = Part(pnp, networks, offsets, gain)
    silicon = Part(pnp, silicon_networks, offsets, gain)
    return {"part": part, "silicon": silicon, "pnp": pnp, "body_law": body_law, "shares": shares, "ohms": ohms,
            "sheet": sheet, "gain": gain, "offsets": offsets, "amplifier_noise": amplifier_noise,
            "corner_temp": corner_temp}


def noise_at(model, code, celsius):
    """Output density at 1 kHz: .noise of the amplifier and core, and the bodies that ngspice leaves silent."""
    part, silicon = model["part"], model["silicon"]
    vref = float(part.vref(celsius, np.array([code]))[0])
    core_noise = read_core_noise(code, vref, deck.corner_vdd())

    # res_xhigh_po bodies of the silicon network, with the PNPs' small-signal conductance
    network = silicon.networks[celsius]
    _, _, g_q1, g_q2 = silicon.branches(celsius, np.array([vref]))
    bodies = {name: ohms * model["shares"][name] * model["body_law"].factor(celsius)
              for name, _, _, ohms in network.resistors if name in model["shares"]}
    bodies_noise = body_noise(network.resistors, bodies, {"VA": g_q1[0], "E2": g_q2[0]},
                              tap_net(code), celsius)
    feedback = part.feedback(celsius, code)
    return {"feedback": feedback, "amplifier": model["amplifier_noise"], "core": core_noise, "bodies": bodies_noise,
            "spice": output_density(feedback, model["amplifier_noise"], core_noise),
            "total": output_density(feedback, model["amplifier_noise"], core_noise, bodies_noise)}


def record(model, figures):
    """Keep the model's parameters in the run folder, for the records and the plots."""
    part = model["part"]
    kept = {"pnp": {str(celsius): [law.vbe_at_unit, law.slope, law.curvature, law.resistance]
                    for celsius, law in model["pnp"].laws.items()},
            "body_law": {"tc1": model["body_law"].tc1, "tc2": model["body_law"].tc2, "tnom": model["body_law"].tnom},
            "sheet_ohms": model["sheet"], "gain": model["gain"], "shares": model["shares"],
            "units": list(part.networks[part.temperatures()[0]].units),
            "corner_temp": model["corner_temp"], "amplifier_noise": model["amplifier_noise"],
            "offsets": {str(celsius): value for celsius, value in model["offsets"].items()},
            "ohms": {name: {str(celsius): value for celsius, value in values.items()}
                     for name, values in model["ohms"].items()},
            "vref": {str(celsius): part.vref(celsius).tolist() for celsius in part.temperatures()},
            "silicon_vref": {str(celsius): model["silicon"].vref(celsius).tolist() for celsius in part.temperatures()},
            "figures": figures}
    (deck.run_folder() / "model.json").write_text(json.dumps(kept, indent=1))


def measure():
    try:
        model = build()
        part, silicon = model["part"], model["silicon"]

        # production trim of the model part, then the transistors at its code
        code, model_vref, untrimmed = part.trim(load_network(deck.ROOT / "build"), TRIM_TEMP)
        print(f"model: untrimmed {untrimmed:.5f} V, trim code {code}, {model_vref:.5f} V", file=sys.stderr)
        transistor_vref, _ = deck.settle("transistors", code, MEASURE_VDD, TRIM_TEMP)

        # tempco at that code, as ngspice and as silicon
        tempco = [float(part.vref(celsius, np.array([code]))[0]) for celsius in TEMPERATURES]
        silicon_tempco = [float(silicon.vref(celsius, np.array([code]))[0]) for celsius in TEMPERATURES]
        noise = noise_at(model, MID_CODE, model["corner_temp"])
        figures = {
            "code": code, "model_vref_v": model_vref, "transistor_vref_v": transistor_vref,
            "agree_mv": abs(model_vref - transistor_vref) * 1e3,
            "untrimmed_mv": (untrimmed - TARGET_V) * 1e3,
            "offset_mv": model["offsets"][TRIM_TEMP] * 1e3, "gain_db": 20 * np.log10(model["gain"]),
            "pnp_fit_uv": model["pnp"].residual * 1e6, "ideality": model["pnp"].ideality(TRIM_TEMP),
            "tc_ppm": tempco_ppm(TEMPERATURES, tempco), "tc_silicon_ppm": tempco_ppm(TEMPERATURES, silicon_tempco),
            "amp_nv": noise["amplifier"] * 1e9, "core_nv": noise["core"] * 1e9, "bodies_nv": noise["bodies"] * 1e9,
            "feedback": noise["feedback"], "vn_spice_uv": noise["spice"] * 1e6, "vn_1k_uv": noise["total"] * 1e6,
        }
    except (ModelError, MeasureError) as error:
        raise deck.BenchError(f"model: {error}") from None
    record(model, figures)
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(measure))
