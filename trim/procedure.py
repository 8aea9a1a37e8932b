"""Production trim procedure."""

import math

import numpy as np

from . import TrimError
from .core import offset_for, vref_for
from .netlist import TAP_COUNT

TARGET_V = 1.2
MID_CODE = 16
PLAUSIBLE_V = (1.0, 1.4)

# Error budget of the trim computation, the model against the transistors
COMPUTATION_BUDGET_V = 0.5e-3

# The amplifier's DC gain from the model bench at tt (72.7 dB). Each code
# step moves VREF, and the gain turns that into a small input error, which
# tilts the steps by about 0.15 mV over the range.
AMPLIFIER_GAIN = 4300.0


class UntrimmableError(TrimError):
    """Raised for a part that no code brings within the trim's bound."""


def parse_measurement(text):
    """Turn the tester's reading of VREF at the mid code into volts."""
    if text is None or not str(text).strip():
        raise TrimError("no VREF measurement given")
    try:
        value = float(str(text).strip())
    except ValueError:
        raise TrimError(f"VREF measurement {str(text).strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"VREF measurement is {value}")
    low, high = PLAUSIBLE_V
    if not low <= value <= high:
        raise TrimError(f"VREF measurement {value} V is outside {low} to {high} V")
    return value


def fit_offset(network, measured_v):
    """Input offset, taken at VREF = 1.2 V, that puts the model's VREF at the mid code on the measurement."""
    held = float(offset_for(network, measured_v, network.alpha[MID_CODE]))
    return held + (measured_v - TARGET_V) / AMPLIFIER_GAIN


def predict(network, offset):
    """VREF at every code for one part."""
    return vref_for(network, offset, network.alpha, gain=AMPLIFIER_GAIN, vref_at_offset=TARGET_V)


def error_bound(predicted):
    """Largest predicted error a trimmed part may keep: half its largest step plus the computation budget."""
    return 0.5 * float(np.max(np.abs(np.diff(predicted)))) + COMPUTATION_BUDGET_V


def choose(network, measured_v):
    """Return (code, predicted VREF at that code, fitted offset)."""
    measured_v = parse_measurement(measured_v)
    offset = fit_offset(network, measured_v)
    predicted = predict(network, offset)
    code = int(np.argmin(np.abs(predicted - TARGET_V)))

    # Refuse a part outside the trim range
    error = float(predicted[code]) - TARGET_V
    bound = error_bound(predicted)
    if abs(error) > bound:
        raise UntrimmableError(f"part cannot be trimmed: VREF {measured_v} V at code {MID_CODE} leaves "
                               f"{error * 1e3:+.1f} mV at code {code}, beyond the {bound * 1e3:.2f} mV bound")
    return code, float(predicted[code]), offset


def nominal_table(network):
    """Nominal VREF per code and the step from the code below."""
    vref = predict(network, 0.0)
    steps = np.concatenate(([np.nan], np.diff(vref)))
    return [(code, float(vref[code]), float(steps[code])) for code in range(TAP_COUNT)]
