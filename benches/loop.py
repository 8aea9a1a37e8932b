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
    analysis = f"""
ac dec 20 100 100meg
wrdata {name}_voltage.dat v(vref) v(vref_core) i(Vinj)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 100 100meg
wrdata {name}_current.dat v(vref) v(vref_core) i(Vinj)
"""
    injection = "Vinj vref_core vref dc 0 ac 1\nIinj 0 vref dc 0 ac 0"
    deck.linear_run(name, f"Matrim loop gain at code {code}", code, vdd, analysis, extra=injection,
                    ports="vref vref_core", assembly=broken_assembly())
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
