"""Loop bench: phase margin of the bandgap loop broken at VREF, codes 0, 16 and 31.

It also prints where the nulling zero sits against the output pole
(measure/nulling.py) and the start-up comparator's margin VA - VR.

M6, MZ and Cc are found in the amplifier's netlist by model and nets, not
by name: Magic's extraction numbers its devices and splits M6 into fingers,
so each value is summed over the pieces found.
"""

import re
import sys
from pathlib import Path

from measure import MeasureError, nulling
from measure.loop import read_run, worst_margin
from trim import TrimError
from trim.netlist import subckt_instances

from . import deck

CODES = (0, 16, 31)
# the amplifier's first-stage output, the gate of M6
OUT1 = "xdut.xamp.out1"
# the internal supply behind the header
SUPPLY = "xdut.vddi"
# well below the nulling branch's own corner 1/(2 pi Cc RZ), near 3 MHz
ADMITTANCE_HZ = 100e3
AMPLIFIER = "erramp"
PREFIX = "xdut.xamp"
# Vector, model, the nets at the device's ends and the probe of its inner device
PROBED = (
    ("gm6", "sky130_fd_pr__pfet_01v8", {"vref", "vddi"}, "@m.{}.msky130_fd_pr__pfet_01v8[gm]"),
    ("gz", "sky130_fd_pr__nfet_01v8_lvt", {"cz", "out1"}, "@m.{}.msky130_fd_pr__nfet_01v8_lvt[gds]"),
    ("cc", "sky130_fd_pr__cap_mim_m3_1", {"cz", "vref"}, "@c.{}.c1[capacitance]"),
)


def amplifier_devices(text):
    """(name, nodes, model) of every instance in the amplifier's subcircuit, all in lower case."""
    try:
        instances = subckt_instances(text, AMPLIFIER)
    except TrimError as error:
        raise deck.BenchError(f"the {AMPLIFIER} netlist: {error}") from None
    return [(name.lower(), [node.lower() for node in nodes], model.lower())
            for name, nodes, model, _ in instances or []]


def ends(nodes):
    """Drain and source of a MOS, or both plates of a capacitor."""
    return {nodes[0], nodes[2]} if len(nodes) == 4 else set(nodes)


def probes(text):
    """ngspice lines that sum gm6 over M6's fingers, and MZ's gds and Cc over their pieces."""
    devices = amplifier_devices(text)
    lines = []
    for vector, model, nets, probe in PROBED:
        names = [name for name, nodes, kind in devices if kind == model and ends(nodes) == nets]
        if not names:
            raise deck.BenchError(f"the {AMPLIFIER} netlist has no {model} between {' and '.join(sorted(nets))}")
        lines.append(f"let {vector} = 0")
        lines += [f"let {vector} = {vector} + " + probe.format(f"{PREFIX}.{name}") for name in names]
    return "\n".join(lines)


def broken_assembly():
    """The assembly with the core's VREF brought out as VREF_CORE, so that the bench can break the loop there."""
    text = deck.ASSEMBLY.read_text()
    text, heads = re.subn(r"(?im)^(\.subckt matrim .*\bVREF)\s*$", r"\1 VREF_CORE", text)
    text, cores = re.subn(r"(?im)^(xcore\s+)VREF\b", r"\1VREF_CORE", text)
    if heads != 1 or cores != 1:
        raise deck.BenchError("spice/matrim.spice has no single matrim subcircuit with an xcore instance on VREF")
    return text


def injection_runs(code, vdd):
    """Double injection at the break: vref on the amplifier side with the load, vref_core on the core side."""
    name = f"code{code}"
    analysis = f"""
{probes(Path(deck.environment("SIGNOFF_NETLIST")).read_text())}
let start_margin = (v(xdut.va) - v(xdut.xstart.vr)) * 1e3
print gm6 gz cc start_margin
ac dec 20 100 100meg
wrdata {name}_voltage.dat v(vref) v(vref_core) i(Vinj)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 100 100meg
wrdata {name}_current.dat v(vref) v(vref_core) i(Vinj)
alter Iinj ac = 0
alter CG2 = 1
alter CG3 = 1
alter I1 ac = 1
ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}
let y1_re = real(1 / v({OUT1}))
let y1_im = imag(1 / v({OUT1}))
print y1_re y1_im
alter CG2 = 1e-18
alter CG1 = 1
alter I1 ac = 0
alter Iinj ac = 1
ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}
let y2_re = real(1 / v(vref))
let y2_im = imag(1 / v(vref))
print y2_re y2_im
"""
    # the admittance runs hold one node at AC ground with 1 F, which the
    # loop runs see as 1e-18 F, and drive the other with a test current
    # VDDI is held too: with VREF held, M6's whole gm current would move VDDI
    # through the header, and M4 would feed it back to OUT1 as a lagging
    # negative conductance that reads as negative capacitance
    injection = "\n".join(["Vinj vref_core vref dc 0 ac 1", "Iinj 0 vref dc 0 ac 0", f"CG1 {OUT1} 0 1e-18",
                           "CG2 vref 0 1e-18", f"CG3 {SUPPLY} 0 1e-18", f"I1 0 {OUT1} dc 0 ac 0"])
    values = deck.linear_run(name, f"Matrim loop gain at code {code}", code, vdd, analysis, extra=injection,
                             ports="vref vref_core", assembly=broken_assembly())
    folder = deck.run_folder()
    return read_run(folder / f"{name}_voltage.dat", folder / f"{name}_current.dat"), small_signal(name, values)


def small_signal(name, values):
    """RZ gm6, the start-up comparator's margin and z / p2 from the values that one run printed.

    z / p2 takes gm6, RZ and Cc at the operating point and the node
    capacitances of OUT1 and VREF from the admittance runs.
    """
    try:
        gm6, gz, cc, start_margin = (values[key][-1] for key in ("gm6", "gz", "cc", "start_margin"))
        y1, y2 = (complex(values[f"{node}_re"][-1], values[f"{node}_im"][-1]) for node in ("y1", "y2"))
    except KeyError as missing:
        raise deck.BenchError(f"{name}: the run printed no {missing}") from None
    if not gz > 0:
        raise deck.BenchError(f"{name}: MZ conducts nothing (gds {gz:g} S)")
    rz = 1 / gz
    try:
        c1 = nulling.node_capacitance(ADMITTANCE_HZ, y1, cc, rz)
        c2 = nulling.node_capacitance(ADMITTANCE_HZ, y2, cc, rz)
        ratio = nulling.zero_pole_ratio(gm6, rz, cc, c1, c2)
    except MeasureError as error:
        raise deck.BenchError(f"{name}: {error}") from None
    return {"rz_gm6": gm6 * rz, "start_margin_mv": start_margin, "zero_pole": ratio}


def measure():
    vdd = deck.corner_vdd()
    runs, extras = zip(*(injection_runs(code, vdd) for code in CODES))
    try:
        margin_deg, crossover = worst_margin(list(runs))
    except MeasureError as error:
        raise deck.BenchError(str(error)) from None
    def over_codes(key):
        return [extra[key] for extra in extras]
    # Nulling on the output pole needs RZ gm6 = (Cc + C1)(Cc + C2)/Cc^2, about 14 here
    return {"pm_deg": margin_deg, "f_cross_hz": crossover,
            "rz_gm6_min": min(over_codes("rz_gm6")), "rz_gm6_max": max(over_codes("rz_gm6")),
            "zero_pole_min": min(over_codes("zero_pole")), "zero_pole_max": max(over_codes("zero_pole")),
            "start_margin_mv": min(over_codes("start_margin_mv"))}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
