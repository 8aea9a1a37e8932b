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
let rz_gm6 = @m.xdut.xamp.xm6.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.xamp.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
let start_margin = (v(xdut.va) - v(xdut.xstart.vr)) * 1e3
print rz_gm6 start_margin
ac dec 20 100 100meg
wrdata {name}_voltage.dat v(vref) v(vref_core) i(Vinj)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 100 100meg
wrdata {name}_current.dat v(vref) v(vref_core) i(Vinj)
"""
    injection = "Vinj vref_core vref dc 0 ac 1\nIinj 0 vref dc 0 ac 0"
    values = deck.linear_run(name, f"Matrim loop gain at code {code}", code, vdd, analysis, extra=injection,
                             ports="vref vref_core", assembly=broken_assembly())
    folder = deck.run_folder()
    extras = (values.get("rz_gm6", [float("nan")])[-1], values.get("start_margin", [float("nan")])[-1])
    return read_run(folder / f"{name}_voltage.dat", folder / f"{name}_current.dat"), extras


def measure():
    vdd = deck.corner_vdd()
    runs, extras = zip(*(injection_runs(code, vdd) for code in CODES))
    try:
        margin_deg, crossover = worst_margin(list(runs))
    except MeasureError as error:
        raise deck.BenchError(str(error)) from None
    rz_gm6 = [value for value, _ in extras]
    # Nulling near the output pole needs RZ gm6 = (Cc + C1)(Cc + C2)/Cc^2, about 15 here
    return {"pm_deg": margin_deg, "f_cross_hz": crossover, "rz_gm6_min": min(rz_gm6), "rz_gm6_max": max(rz_gm6),
            "start_margin_mv": min(margin for _, margin in extras)}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
