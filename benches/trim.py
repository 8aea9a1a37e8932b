"""Production trim bench: measure at code 16, 27 C and 1.8 V, trim, then VREF at the point's supply."""

import sys

from trim import TrimError
from trim.netlist import load_network
from trim.procedure import MID_CODE, TARGET_V, choose

from . import deck

MEASURE_VDD = 1.8
TRIM_TEMP = 27


def trimmed_code(name="measure", assembly=None):
    """Run the production trim on this sample and return its code and the measurement."""
    measured, _ = deck.settle(name, MID_CODE, MEASURE_VDD, TRIM_TEMP, assembly)
    try:
        code, predicted, offset = choose(load_network(deck.ROOT / "build"), measured)
    except TrimError as error:
        raise deck.BenchError(f"trim: {error}") from None
    print(f"measured {measured:.5f} V at code {MID_CODE}, offset {offset * 1e3:.3f} mV, "
          f"code {code}, predicted {predicted:.5f} V", file=sys.stderr)
    return code, measured


def measure():
    code, measured = trimmed_code()
    vref, _ = deck.settle("trimmed", code, deck.corner_vdd(), TRIM_TEMP)
    return {"untrimmed_mv": (measured - TARGET_V) * 1e3, "trim_code": code,
            "vref_error_mv": abs(vref - TARGET_V) * 1e3}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
