"""Loop bench: phase margin of the bandgap loop broken at VREF, codes 0, 16 and 31."""

import re
import sys

from measure import MeasureError
from measure.loop import read_run, worst_margin

from . import deck

CODES = (0, 16, 31)


def broken_assembly():
    """The assembly with the core's VREF brought out as VREF_CORE, so that the bench can break the loop there."""
    text = deck.ASSEMBLY.read_text()
    text, heads = re.subn(r"(?im)^(\.subckt matrim .*\bVREF)\s*$", r"\1 VREF_CORE", text)
    text, cores = re.subn(r"(?im)^(xcore\s+)VREF\b", r"\1VREF_CORE", text)
    if heads != 1 or cores != 1:
        raise deck.BenchError("spice/matrim.spice has no single matrim subcircuit with an xcore instance on VREF")
    return text


def measure():
    vdd = float(deck.environment("SIGNOFF_VDD"))
    runs = []
    for code in CODES:
        runs.append(f"""
{deck.code_alters(code, vdd)}
alter Vinj ac = 1
alter Iinj ac = 0
op
let vref = v(vref)
let va = v(xdut.va)
print vref va
ac dec 20 100 100meg
wrdata code{code}_voltage.dat v(vref) v(vref_core) i(Vinj)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 100 100meg
wrdata code{code}_current.dat v(vref) v(vref_core) i(Vinj)
""")
    # Break between the amplifier side (vref, with the load) and the core side (vref_core).
    body = f"""
VDD vdd 0 {vdd}
VPD pd 0 0
{deck.code_sources(16, vdd)}
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref vref_core matrim
CLOAD vref 0 10p
Vinj vref_core vref dc 0 ac 1
Iinj 0 vref dc 0 ac 0
.control
{''.join(runs)}
.endc
"""
    deck.simulate("loop", deck.compose("Matrim loop gain", body, broken_assembly()))
    folder = deck.run_folder()
    log = (folder / "loop.log").read_text()
    points = [(float(a), float(b)) for a, b in re.findall(r"(?m)^vref = (\S+)\s*\nva = (\S+)", log)]
    if len(points) != len(CODES):
        raise deck.BenchError(f"expected {len(CODES)} operating points, found {len(points)}")
    for code, (vref, va) in zip(CODES, points):
        if not (1.1 < vref < 1.3 and va > 0.5):
            raise deck.BenchError(f"core not started at code {code} (VREF {vref:.4f} V)")
    try:
        margin_deg, crossover = worst_margin([read_run(folder / f"code{code}_voltage.dat", folder / f"code{code}_current.dat")
                                              for code in CODES])
    except MeasureError as error:
        raise deck.BenchError(str(error)) from None
    return {"pm_deg": margin_deg, "f_cross_hz": crossover}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
