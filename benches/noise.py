"""Noise bench: VREF noise density at 1 kHz, code 16, by source, with the res_xhigh_po bodies put back.

The kit's res_xhigh_po body is a behavioural resistor that makes no noise
in ngspice. Each ladder unit's body noise current 4kT/R is therefore
driven across the unit by its own AC source, one run each, and its share
at VREF is added in power to the .noise figure.
"""

import sys

import numpy as np

from model.noise import thermal_current
from trim import TrimError
from trim.netlist import resistor_geometry, subckt_instances, xhigh_po_parts

from . import deck
from .rawfile import RawError, read_ascii

NOISE_HZ = 1e3
LADDER_PORTS = {"STOP": "xdut.stop", "SBOT": "xdut.sbot"}
PAIR_INPUTS = {"inm", "inp"}
AMPLIFIER = "erramp"
# Sum of the per-device densities against ngspice's own total, in power
LARGEST_SUM_ERROR = 0.01


def ladder_units():
    """(name, top node, bottom node, body ohms) of every res_xhigh_po unit of the ladder, nodes flattened."""
    try:
        geometry = resistor_geometry(deck.ROOT / "build" / "ladder.spice", "ladder")
    except TrimError as error:
        raise deck.BenchError(str(error)) from None
    units = []
    for name, a, b, kind, width, length, count in geometry:
        if kind != "xhigh":
            continue
        node = lambda net: LADDER_PORTS.get(net, f"xdut.xladder.{net.lower()}")
        units.append((name.lower(), node(a), node(b), xhigh_po_parts(width, length)[1] / count))
    if not units:
        raise deck.BenchError("the ladder holds no res_xhigh_po unit")
    return units


def amplifier_roles():
    """Input pair and mirror devices of the amplifier by model and gate net, as flattened instance names."""
    text = (deck.run_folder() / "cells.spice").read_text()
    try:
        instances = subckt_instances(text, AMPLIFIER) or []
    except TrimError as error:
        raise deck.BenchError(f"the {AMPLIFIER} netlist: {error}") from None
    roles = {}
    for name, nodes, model, _ in instances:
        model = model.lower()
        if model == "sky130_fd_pr__nfet_01v8_lvt" and len(nodes) == 4 and nodes[1].lower() in PAIR_INPUTS:
            roles[f"xdut.xamp.{name.lower()}"] = "input pair"
        elif model == "sky130_fd_pr__pfet_01v8_lvt":
            roles[f"xdut.xamp.{name.lower()}"] = "mirror"
    if not any(role == "input pair" for role in roles.values()):
        raise deck.BenchError("no input pair found in the amplifier's netlist")
    return roles


def group(device, roles):
    """Name of the group that a noisy device belongs to."""
    kind, _, path = device.partition(".")
    for prefix, role in roles.items():
        if path.startswith(prefix + "."):
            return role
    block = path.split(".")[1] if path.startswith("xdut.") else ""
    if block == "xcore":
        return "PNPs" if kind == "q" else "core resistors"
    return {"xamp": "amplifier, other", "xladder": "ladder heads and switches", "xbias": "bias",
            "xstart": "start-up", "xpower": "power"}.get(block, "testbench")


def totals(raw):
    """Each device's own density at the single frequency of a breakdown run."""
    found = {}
    for name, values in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        kind_path = name[len("onoise") + 1:]
        kind, _, path = kind_path.partition(".")
        if kind == "m" and path.split(".")[-1].startswith("msky130"):
            found[f"m.{path}"] = values[0]
        elif kind in ("q", "r") and not path.rsplit("_", 1)[-1] in ("1overf", "ib", "ic", "rb", "rc", "re", "thermal"):
            found[f"{kind}.{path}"] = values[0]
    return found


def analysis(units):
    lines = ["noise v(vref) VDD dec 10 100 100k", "setplot noise1", "let f_point = real(frequency[10])",
             "let density_point = onoise_spectrum[10]", "print f_point density_point",
             f"noise v(vref) VDD lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1", "set filetype=ascii", "write breakdown.raw",
             "alter VDD acmag=0"]

    # each ladder body alone, through its transimpedance to VREF
    for index in range(len(units)):
        lines += [f"alter @ib{index}[acmag]=1", f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                  f"let z{index} = mag(v(vref))", f"print z{index}", f"alter @ib{index}[acmag]=0"]
    return "\n".join(lines)


def measure():
    units = ladder_units()
    sources = "\n".join(f"IB{index} {top} {bottom} dc 0 ac 0" for index, (_, top, bottom, _) in enumerate(units))
    values = deck.linear_run("noise", "Matrim output noise at code 16", deck.MID_CODE, deck.corner_vdd(),
                             analysis(units), extra=sources, ac_supply=True)
    spice = deck.point(values, "density", NOISE_HZ)

    # breakdown by source from the run at 1 kHz
    try:
        raw = read_ascii(deck.run_folder() / "breakdown.raw")
    except RawError as error:
        raise deck.BenchError(f"noise breakdown: {error}") from None
    roles = amplifier_roles()
    groups = {}
    for device, density in totals(raw).items():
        name = group(device, roles)
        groups[name] = groups.get(name, 0.0) + density ** 2
    total = raw.get("onoise_spectrum", [0])[0]
    if not total > 0 or abs(sum(groups.values()) / total ** 2 - 1) > LARGEST_SUM_ERROR:
        raise deck.BenchError(f"noise breakdown sums to {np.sqrt(sum(groups.values())):.4g} V/rtHz "
                              f"against the total of {total:.4g}")
    if abs(total / spice - 1) > LARGEST_SUM_ERROR:
        raise deck.BenchError(f"noise at 1 kHz reads {total:.4g} and {spice:.4g} V/rtHz in two runs")

    # ladder bodies, from their transimpedance
    temp = float(deck.environment("SIGNOFF_TEMP"))
    bodies = 0.0
    for index, (name, _, _, ohms) in enumerate(units):
        found = values.get(f"z{index}", [])
        if len(found) != 1 or not found[0] >= 0:
            raise deck.BenchError(f"no transimpedance read for ladder unit {name}")
        bodies += thermal_current(ohms, temp) * found[0] ** 2
    groups["ladder bodies"] = bodies
    for name, power in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{name:28s} {np.sqrt(power) * 1e9:8.1f} nV/rtHz", file=sys.stderr)

    figures = {"vn_spice_uv": spice * 1e6, "bodies_uv": np.sqrt(bodies) * 1e6,
               "vn_1k_uv": np.sqrt(spice ** 2 + bodies) * 1e6}
    for key, name in (("pair_uv", "input pair"), ("mirror_uv", "mirror"), ("pnp_uv", "PNPs"),
                      ("resistors_uv", "core resistors")):
        figures[key] = np.sqrt(groups.get(name, 0.0)) * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(measure))
