"""PSRR bench: VDD to VREF at 10 kHz, code 16, 10 pF load."""

import math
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
ac dec 10 1k 100k
let gain = mag(v(vref))
* dec 10 from 1 kHz puts 10 kHz at point 10
let f_point = real(frequency[10])
let gain_point = gain[10]
print f_point gain_point
.endc
"""
    values = deck.simulate("psrr", deck.compose("Matrim PSRR at code 16", body))
    vref, va = values.get("vref_op", [0])[-1], values.get("va_op", [0])[-1]
    if not deck.started(vref, va):
        raise deck.BenchError(f"operating point not started (VREF {vref:.4f} V)")
    frequency, gain = values.get("f_point", [0])[-1], values.get("gain_point", [0])[-1]
    if abs(frequency - 1e4) > 1 or not gain > 0:
        raise deck.BenchError(f"no gain at 10 kHz (frequency {frequency}, gain {gain})")
    return {"psrr_10k_db": -20 * math.log10(gain)}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
