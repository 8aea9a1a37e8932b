"""Noise bench: VREF noise density at 1 kHz from .noise, code 16."""

import sys

from . import deck

# dec 10 from 100 Hz puts 1 kHz at point 10
ANALYSIS = """
noise v(vref) VDD dec 10 100 100k
setplot noise1
let f_point = real(frequency[10])
let density_point = onoise_spectrum[10]
print f_point density_point
"""


def measure():
    values = deck.linear_run("noise", "Matrim output noise at code 16", deck.MID_CODE, deck.corner_vdd(), ANALYSIS,
                             ac_supply=True)
    return {"vn_1k_uv": deck.point(values, "density", 1e3) * 1e6}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
