"""PSRR bench: VDD to VREF at 10 kHz, code 16, 10 pF load."""

import math
import sys

from . import deck

# dec 10 from 10 Hz puts 10 kHz at point 30
ANALYSIS = """
ac dec 10 10 10meg
let f_point = real(frequency[30])
let gain_point = mag(v(vref))[30]
print f_point gain_point
wrdata psrr.dat mag(v(vref))
"""


def measure():
    values = deck.linear_run("psrr", "Matrim PSRR at code 16", deck.MID_CODE, deck.corner_vdd(), ANALYSIS, ac_supply=True)
    return {"psrr_10k_db": -20 * math.log10(deck.point(values, "gain", 1e4))}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
