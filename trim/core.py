"""Core operating point."""

import numpy as np

from . import TrimError

# PNP law of one sky130_fd_pr__pnp_05v5_W3p40L3p40 at 27 C, tt, fitted
# from 1 to 8 uA
VBE_AT_UNIT = 0.72187
UNIT_AMPS = 5e-6
SLOPE = 0.02632
Q2_UNITS = 8

TOLERANCE = 1e-13
ITERATIONS = 100


def _emitter_voltage(vref, series, shunt, units):
    """Solve vref = v + series * (i(v) + v / shunt) for the emitter voltage v.

    Newton starts from the side above the root where all the current
    flows in the transistor. The function is convex and rising, so every
    step lands closer from the same side.
    """
    scale = units * UNIT_AMPS
    current = np.maximum(vref / series, 1e-15)
    voltage = VBE_AT_UNIT + SLOPE * np.log(current / scale)
    voltage = np.maximum(voltage, vref * 1e-3)
    for _ in range(ITERATIONS):
        transistor = scale * np.exp((voltage - VBE_AT_UNIT) / SLOPE)
        error = voltage + series * (transistor + voltage / shunt) - vref
        slope = 1.0 + series * (transistor / SLOPE + 1.0 / shunt)
        step = error / slope
        voltage = voltage - step
        if np.all(np.abs(step) < TOLERANCE):
            return voltage, slope
    raise TrimError("branch current did not converge")


def operating_point(network, vref):
    """Emitter voltages and tap-to-VA difference (without offset) at each VREF."""
    vref = np.asarray(vref, dtype=float)
    va, slope_a = _emitter_voltage(vref, network.ra, network.rp1, 1)
    ve2, slope_b = _emitter_voltage(vref, network.rb, network.rp2, Q2_UNITS)
    return va, ve2, slope_a, slope_b


def offset_for(network, vref, alpha):
    """Input offset that holds the loop at vref with the given tap division."""
    va, ve2, _, _ = operating_point(network, vref)
    return ve2 + alpha * (vref - ve2) - va


def vref_for(network, offset, alpha):
    """VREF at each tap division for one input offset."""
    alpha = np.asarray(alpha, dtype=float)
    vref = np.full(alpha.shape, 1.2)
    for _ in range(ITERATIONS):
        va, ve2, slope_a, slope_b = operating_point(network, vref)
        error = ve2 + alpha * (vref - ve2) - va - offset
        gain = (1.0 - alpha) / slope_b + alpha - 1.0 / slope_a
        if np.any(gain <= 0):
            raise TrimError("loop has no stable operating point near VREF")
        step = np.clip(error / gain, -0.1, 0.1)
        vref = vref - step
        if np.all(np.abs(step) < 1e3 * TOLERANCE):
            return vref
    raise TrimError("VREF did not converge")
