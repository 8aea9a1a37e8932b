"""Production trim bench: measure at code 16, 27 C and 1.8 V, trim, then VREF at the point's supply."""

import sys

from trim import TrimError
from trim.netlist import load_network
from trim.procedure import MID_CODE, TARGET_V, choose

from . import deck

MEASURE_VDD = 1.8
MEASURE_TEMP = 27


def operating_point(name, code, vdd, temp):
    """VREF and VA at one code, supply and temperature, from one operating point."""
    body = f"""
.temp {temp}
VDD vdd 0 {vdd}
VPD pd 0 0
{deck.code_sources(code, vdd)}
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref matrim
CLOAD vref 0 10p
.control
op
let vref = v(vref)
let va = v(xdut.va)
print vref va
.endc
"""
    values = deck.simulate(name, deck.compose(f"Matrim {name}", body))
    if not deck.started(values):
        raise deck.BenchError(f"{name}: core not started (VREF {values['vref']:.4f} V, VA {values['va']:.4f} V)")
    return values["vref"]


def trimmed_code():
    """Run the production trim on this sample and return its code."""
    measured = operating_point("measure", MID_CODE, MEASURE_VDD, MEASURE_TEMP)
    try:
        code, predicted, offset = choose(load_network(deck.ROOT / "build"), measured)
    except TrimError as error:
        raise deck.BenchError(f"trim: {error}") from None
    print(f"measured {measured:.5f} V at code {MID_CODE}, offset {offset * 1e3:.3f} mV, "
          f"code {code}, predicted {predicted:.5f} V", file=sys.stderr)
    return code


def measure():
    code = trimmed_code()
    vdd = float(deck.environment("SIGNOFF_VDD"))
    vref = operating_point("trimmed", code, vdd, MEASURE_TEMP)
    return {"trim_code": code, "vref_error_mv": abs(vref - TARGET_V) * 1e3}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
