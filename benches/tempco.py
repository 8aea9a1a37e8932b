"""Tempco bench: production trim at 27 C, then VREF from -40 to 105 C at the corner's supply."""

import sys

from measure import MeasureError
from measure.tempco import tempco_ppm

from . import deck
from .trim import trimmed_code

TEMPERATURES = (-40, -25, -10, 0, 10, 20, 27, 35, 50, 65, 80, 95, 105)


def measure():
    code, _ = trimmed_code()
    vdd = deck.corner_vdd()
    body = f"""
{deck.testbench(code, vdd, release=True)}
{deck.NO_NEWTON_START}
.control
save v(vref) v(xdut.va)
foreach celsius {' '.join(str(temp) for temp in TEMPERATURES)}
  option temp=$celsius
  tran 10n {deck.SETTLE_US}u
  meas tran vref_end avg v(vref) from={deck.SETTLE_US - 0.5}u to={deck.SETTLE_US}u
  meas tran va_end avg v(xdut.va) from={deck.SETTLE_US - 0.5}u to={deck.SETTLE_US}u
  destroy all
end
.endc
"""
    values = deck.simulate("sweep", deck.compose("Matrim tempco: wake at each temperature", body))
    vref, va = values.get("vref_end", []), values.get("va_end", [])
    if len(vref) != len(TEMPERATURES) or len(va) != len(TEMPERATURES):
        raise deck.BenchError(f"expected {len(TEMPERATURES)} temperatures, measured {len(vref)}")
    for temp, vref_t, va_t in zip(TEMPERATURES, vref, va):
        print(f"{temp:5d} C  VREF {vref_t:.5f} V", file=sys.stderr)
        if not deck.started(vref_t, va_t):
            raise deck.BenchError(f"core not started at {temp} C (VREF {vref_t:.4f} V)")
    try:
        tc = tempco_ppm(TEMPERATURES, vref)
    except MeasureError as error:
        raise deck.BenchError(str(error)) from None
    return {"trim_code": code, "box_mv": (max(vref) - min(vref)) * 1e3, "tc_ppm": tc}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
