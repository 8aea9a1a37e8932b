"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLY = ROOT / "spice" / "matrim.spice"
OPOINT = ROOT / "benches" / "opoint.inc"
CODE_BITS = 5
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|Too (few|many) parameters|could not find", re.I)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def code_sources(code, high="{vdd}"):
    """The TRIM pin sources for one code, each through 1 kohm."""
    if not 0 <= code < 2 ** CODE_BITS:
        raise BenchError(f"trim code {code} is out of range")
    lines = []
    for bit in reversed(range(CODE_BITS)):
        level = high if code >> bit & 1 else "0"
        lines.append(f"VT{bit} t{bit}_drive 0 {level}")
        lines.append(f"RT{bit} t{bit}_drive trim{bit} 1k")
    return "\n".join(lines)


def code_alters(code, high):
    """The .control lines that move the TRIM sources to another code."""
    return "\n".join(f"alter VT{bit} dc = {high if code >> bit & 1 else 0}" for bit in reversed(range(CODE_BITS)))


def compose(title, body, assembly=None):
    """A whole deck: the signoff header and cells, the assembly, the nodesets and the body."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    assembly = assembly or ASSEMBLY.read_text()
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', assembly,
                      OPOINT.read_text(), body, ".end", ""])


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
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values


def started(values, vref="vref", va="va"):
    """Whether the core has started: VREF between 1.1 and 1.3 V and VA above 0.5 V."""
    if vref not in values or va not in values:
        raise BenchError(f"the deck printed no {vref} or {va}")
    return 1.1 < values[vref] < 1.3 and values[va] > 0.5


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
