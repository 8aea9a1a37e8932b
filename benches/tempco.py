"""Tempco bench: production trim at 27 C, then VREF from -40 to 105 C at the corner's supply."""

import sys

from measure import MeasureError
from measure.tempco import tempco_ppm

from . import deck
from .trim import trimmed_code


def measure():
    code = trimmed_code()
    vdd = float(deck.environment("SIGNOFF_VDD"))
    # Sweep out from 27 C both ways, so that each point starts from a running core.
    body = f"""
.temp 27
VDD vdd 0 {vdd}
VPD pd 0 0
{deck.code_sources(code, vdd)}
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref matrim
CLOAD vref 0 10p
.control
dc temp 27 105 1
wrdata sweep_hot.dat v(vref) v(xdut.va)
dc temp 27 -40 -1
wrdata sweep_cold.dat v(vref) v(xdut.va)
.endc
"""
    deck.simulate("sweep", deck.compose("Matrim tempco sweep", body))
    points = {}
    for name in ("sweep_hot.dat", "sweep_cold.dat"):
        for line in (deck.run_folder() / name).read_text().split("\n"):
            fields = line.split()
            if len(fields) == 4:
                points[round(float(fields[0]), 6)] = (float(fields[1]), float(fields[3]))
    if not points:
        raise deck.BenchError("the temperature sweep wrote no data")
    temperatures = sorted(points)
    dead = [temp for temp in temperatures if not (1.1 < points[temp][0] < 1.3 and points[temp][1] > 0.5)]
    if dead:
        raise deck.BenchError(f"core not started at {dead[0]:g} C")
    vref = [points[temp][0] for temp in temperatures]
    try:
        tc = tempco_ppm(temperatures, vref)
    except MeasureError as error:
        raise deck.BenchError(str(error)) from None
    return {"trim_code": code, "box_mv": (max(vref) - min(vref)) * 1e3, "tc_ppm": tc}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
