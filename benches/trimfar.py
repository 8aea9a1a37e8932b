"""Trim of parts far from centre: a forced amplifier offset puts VREF about 40 mV off before trim."""

import re
import sys

from trim.procedure import TARGET_V

from . import deck
from .trim import TRIM_TEMP, trimmed_code

# About +-40 mV at VREF through the loop gain of about 11.4 from the input
OFFSETS_MV = (3.5, -3.5)


def offset_assembly(offset_mv):
    """The assembly with a source in series with the amplifier's VA input, standing for its input offset."""
    text = deck.ASSEMBLY.read_text()
    text, count = re.subn(r"(?im)^(xamp(?:\s+\S+){4}\s+)VA\b", r"\1VA_OFFSET", text)
    if count != 1:
        raise deck.BenchError("spice/matrim.spice has no single xamp instance with VA as its fifth node")
    return re.sub(r"(?im)^(\.ends matrim)", f"VOFFSET VA_OFFSET VA {offset_mv}m\n\\1", text)


def measure():
    figures = {}
    errors = []
    for index, offset_mv in enumerate(OFFSETS_MV):
        assembly = offset_assembly(offset_mv)
        code, measured = trimmed_code(f"measure{index}", assembly)
        vref, _ = deck.settle(f"trimmed{index}", code, deck.corner_vdd(), TRIM_TEMP, assembly)
        side = "high" if offset_mv > 0 else "low"
        figures[f"untrimmed_{side}_mv"] = (measured - TARGET_V) * 1e3
        figures[f"code_{side}"] = code
        errors.append(abs(vref - TARGET_V) * 1e3)
    figures["vref_error_mv"] = max(errors)
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(measure))
