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


def injection_runs(code, vdd):
    """Double injection at the break: vref on the amplifier side with the load, vref_core on the core side."""
    name = f"code{code}"
    deck.settle(f"{name}_settle", code, vdd, deck.environment("SIGNOFF_TEMP"))
    body = f"""
{deck.testbench(code, vdd, release=False, ports="vref vref_core")}
Vinj vref_core vref dc 0 ac 1
Iinj 0 vref dc 0 ac 0
{deck.nodesets(f"{name}_settle")}
.control
op
let vref_op = v(vref)
let va_op = v(xdut.va)
print vref_op va_op
ac dec 20 100 100meg
wrdata {name}_voltage.dat v(vref) v(vref_core) i(Vinj)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 100 100meg
wrdata {name}_current.dat v(vref) v(vref_core) i(Vinj)
.endc
"""
    values = deck.simulate(f"{name}_loop", deck.compose(f"Matrim loop gain at code {code}", body, broken_assembly()))
    vref, va = values.get("vref_op", [0])[-1], values.get("va_op", [0])[-1]
    if not deck.started(vref, va):
        raise deck.BenchError(f"code {code}: operating point not started (VREF {vref:.4f} V, VA {va:.4f} V)")
    folder = deck.run_folder()
    return read_run(folder / f"{name}_voltage.dat", folder / f"{name}_current.dat")


def measure():
    vdd = deck.corner_vdd()
    try:
        margin_deg, crossover = worst_margin([injection_runs(code, vdd) for code in CODES])
    except MeasureError as error:
        raise deck.BenchError(str(error)) from None
    return {"pm_deg": margin_deg, "f_cross_hz": crossover}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
