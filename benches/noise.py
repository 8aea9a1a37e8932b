"""Noise bench: VREF noise density at 1 kHz from .noise, code 16."""

import sys

from . import deck


def measure():
    vdd = deck.corner_vdd()
    deck.settle("settle", deck.MID_CODE, vdd, deck.environment("SIGNOFF_TEMP"))
    body = f"""
{deck.testbench(deck.MID_CODE, vdd, release=False).replace(f"VDD vdd 0 {vdd}", f"VDD vdd 0 dc {vdd} ac 1")}
{deck.nodesets("settle")}
.control
op
let vref_op = v(vref)
let va_op = v(xdut.va)
print vref_op va_op
noise v(vref) VDD dec 10 100 100k
setplot noise1
* dec 10 from 100 Hz puts 1 kHz at point 10
let f_point = real(frequency[10])
let density_point = onoise_spectrum[10]
print f_point density_point
.endc
"""
    values = deck.simulate("noise", deck.compose("Matrim output noise at code 16", body))
    vref, va = values.get("vref_op", [0])[-1], values.get("va_op", [0])[-1]
    if not deck.started(vref, va):
        raise deck.BenchError(f"operating point not started (VREF {vref:.4f} V)")
    frequency, density = values.get("f_point", [0])[-1], values.get("density_point", [0])[-1]
    if abs(frequency - 1e3) > 0.1 or not density > 0:
        raise deck.BenchError(f"no noise density at 1 kHz (frequency {frequency}, density {density})")
    return {"vn_1k_uv": density * 1e6}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
