"""Deck assembly and ngspice runs for the command benches.

A plain operating point of this circuit is not safe: from ngspice's all-zero
start, Newton can put the res_xhigh_po network on a false solution (a tap
below 0 V, or nodes at hundreds of volts), and a .nodeset on a few nodes does
not prevent it. So every bench first wakes the circuit in a transient, then
starts any operating point from the node voltages that the transient ended on.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLY = ROOT / "spice" / "matrim.spice"
CODE_BITS = 5
MID_CODE = 16
SETTLE_US = 8
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|Too (few|many) parameters|could not find|non-existent node|is not available", re.I)

# Skip the plain Newton start of the power-down operating point, for the same reason
NO_NEWTON_START = ".option noopiter"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def corner_vdd():
    return float(environment("SIGNOFF_VDD"))


def code_sources(code, high):
    """The TRIM pin sources for one code, each through 1 kohm."""
    if not 0 <= code < 2 ** CODE_BITS:
        raise BenchError(f"trim code {code} is out of range")
    lines = []
    for bit in reversed(range(CODE_BITS)):
        level = high if code >> bit & 1 else 0
        lines.append(f"VT{bit} t{bit}_drive 0 {level}")
        lines.append(f"RT{bit} t{bit}_drive trim{bit} 1k")
    return "\n".join(lines)


def testbench(code, vdd, release, ports="vref", ac_supply=False):
    """Supply, PD, code pins, the macro and its 10 pF load."""
    supply = f"VDD vdd 0 dc {vdd} ac 1" if ac_supply else f"VDD vdd 0 {vdd}"
    if release:
        pd = f"VPD pd_drive 0 pulse({vdd} 0 0.5u 1n 1n 1 2)\nRPD pd_drive pd 1k"
    else:
        pd = "VPD pd 0 0"
    return "\n".join([supply, pd, code_sources(code, vdd),
                      f"xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 {ports} matrim", "CLOAD vref 0 10p"])


def compose(title, body, assembly=None):
    """A whole deck: the signoff header and cells, the assembly and the body."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    assembly = assembly or ASSEMBLY.read_text()
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', assembly, body, ".end", ""])


def simulate(name, text):
    """Run one deck in the run folder and return its 'name = value' lines as floats."""
    folder = run_folder()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"running {deck.name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name}: {errors[:2] or done.returncode}; see {log}")
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                number = float(match[2])
            except ValueError:
                continue
            values.setdefault(match[1].lower(), []).append(number)
    return values


def started(vref, va):
    """Whether the core has started: VREF between 1.0 and 1.3 V and VA above 0.5 V.

    Code 0 at 105 C sits near 1.09 V on a running core, while the false
    states found so far park VREF near 0.75 V or at the supply.
    """
    return 1.0 < vref < 1.3 and va > 0.5


def settle(name, code, vdd, temp, assembly=None):
    """Wake the macro from power-down and return (VREF, VA) at the end, with the node voltages saved."""
    body = f"""
.temp {temp}
{testbench(code, vdd, release=True)}
{NO_NEWTON_START}
.control
save all
tran 10n {SETTLE_US}u
meas tran vref_end avg v(vref) from={SETTLE_US - 0.5}u to={SETTLE_US}u
meas tran va_end avg v(xdut.va) from={SETTLE_US - 0.5}u to={SETTLE_US}u
wrnodev {name}.ic
.endc
"""
    values = simulate(name, compose(f"Matrim {name}: wake and settle", body, assembly))
    try:
        vref, va = values["vref_end"][-1], values["va_end"][-1]
    except KeyError:
        raise BenchError(f"{name}: the settling run measured no VREF or VA") from None
    if not started(vref, va):
        raise BenchError(f"{name}: core not started (VREF {vref:.4f} V, VA {va:.4f} V)")
    return vref, va


def nodesets(name):
    """The macro's node voltages at the end of a settling run, as .nodeset lines."""
    path = run_folder() / f"{name}.ic"
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.ic v\((\S+)\)\s*=\s*(\S+)", line)
        if match and (match[1].lower().startswith("xdut.") or match[1].lower() == "vref"):
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if len(lines) < 10:
        raise BenchError(f"{path.name} holds too few node voltages")
    return "\n".join(lines)


def linear_run(name, title, code, vdd, analysis, extra="", ports="vref", assembly=None, ac_supply=False):
    """Settle, then an operating point from the settled nodes and the analysis; return the printed values."""
    deck_name = f"{name}_settle"
    settle(deck_name, code, vdd, environment("SIGNOFF_TEMP"))
    body = f"""
{testbench(code, vdd, release=False, ports=ports, ac_supply=ac_supply)}
{extra}
{nodesets(deck_name)}
.control
op
let vref_op = v(vref)
let va_op = v(xdut.va)
print vref_op va_op
{analysis}
.endc
"""
    values = simulate(name, compose(title, body, assembly))
    vref, va = values.get("vref_op", [0])[-1], values.get("va_op", [0])[-1]
    if not started(vref, va):
        raise BenchError(f"{name}: operating point not started (VREF {vref:.4f} V, VA {va:.4f} V)")
    return values


def point(values, name, frequency):
    """A value printed as name_point at the frequency printed as f_point."""
    found, value = values.get("f_point", [0])[-1], values.get(f"{name}_point", [0])[-1]
    if abs(found / frequency - 1) > 1e-3 or not value > 0:
        raise BenchError(f"no {name} at {frequency:g} Hz (frequency {found:g}, value {value:g})")
    return value


def main(measure):
    """Run a bench's measure, print its figures, and exit non-zero on any failure."""
    try:
        figures = measure()
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
