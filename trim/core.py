"""Core operating point."""

import numpy as np

from . import TrimError

TOLERANCE = 1e-13
ITERATIONS = 100


class PnpLaw:
    """VBE of one pnp_05v5_W3p40L3p40 unit at one temperature.

    VBE = vbe_at_unit + slope u + curvature u^2 + resistance I, with u = ln(I / unit_amps).
    The curvature follows the fall of the current gain at low current, and
    the resistance is the emitter and base series resistance.
    """

    def __init__(self, vbe_at_unit, slope, unit_amps=5e-6, curvature=0.0, resistance=0.0):
        self.vbe_at_unit = float(vbe_at_unit)
        self.slope = float(slope)
        self.unit_amps = float(unit_amps)
        self.curvature = float(curvature)
        self.resistance = float(resistance)

    def voltage(self, current):
        u = np.log(current / self.unit_amps)
        return self.vbe_at_unit + self.slope * u + self.curvature * u * u + self.resistance * current

    def resistance_at(self, current):
        """Small-signal dVBE/dI of one unit."""
        u = np.log(current / self.unit_amps)
        return (self.slope + 2.0 * self.curvature * u) / current + self.resistance


# Law of the production trim: the model bench's fit at 27 C, tt, from 0.1 to
# 10 uA. The tester has no simulator, so it is typed in here.
TRIM_PNP = PnpLaw(0.721492, 0.0260685, 5e-6, -1.3933e-5, 73.91)


def branch(vref, series, shunt, units, pnp):
    """Emitter voltage, transistor current and dVREF/dV of one branch: vref = v + series (i + v / shunt).

    Newton runs on the log of the transistor current and starts from the
    side above the root, where all of the branch current flows in the
    transistor; the exponential term keeps every step on that side.
    """
    load = 1.0 + series / shunt
    log_current = np.log(np.maximum(vref / series, 1e-15) / units)
    for _ in range(ITERATIONS):
        current = np.exp(log_current)
        voltage = pnp.voltage(current)
        error = voltage * load + series * units * current - vref
        if np.all(np.abs(error) < TOLERANCE):
            return voltage, units * current, 1.0 + series * (units / pnp.resistance_at(current) + 1.0 / shunt)
        slope = pnp.resistance_at(current) * current * load + series * units * current
        log_current = log_current - np.minimum(error / slope, 5.0)
    raise TrimError("branch current did not converge")


def operating_point(network, vref, pnp=TRIM_PNP):
    """Emitter voltages and the slopes dVREF/dV of both branches at each VREF."""
    vref = np.asarray(vref, dtype=float)
    q1_units, q2_units = network.units
    va, _, slope_a = branch(vref, network.ra, network.rp1, q1_units, pnp)
    ve2, _, slope_b = branch(vref, network.rb, network.rp2, q2_units, pnp)
    return va, ve2, slope_a, slope_b


def offset_for(network, vref, alpha, pnp=TRIM_PNP):
    """Input offset (tap less VA) that holds the loop at vref with the given tap division."""
    va, ve2, _, _ = operating_point(network, vref, pnp)
    return ve2 + alpha * (vref - ve2) - va


def feedback(network, vref, alpha, pnp=TRIM_PNP):
    """Net feedback factor d(tap - VA)/dVREF of the two branches."""
    _, _, slope_a, slope_b = operating_point(network, vref, pnp)
    return (1.0 - alpha) / slope_b + alpha - 1.0 / slope_a


def vref_for(network, offset, alpha, pnp=TRIM_PNP, gain=np.inf, vref_at_offset=1.2):
    """VREF at each tap division for one input offset.

    With a finite amplifier gain the offset is the one read at vref_at_offset,
    and it falls by (VREF - vref_at_offset) / gain elsewhere.
    """
    alpha = np.asarray(alpha, dtype=float)
    vref = np.full(alpha.shape, 1.2)
    for _ in range(ITERATIONS):
        va, ve2, slope_a, slope_b = operating_point(network, vref, pnp)
        held = offset - (vref - vref_at_offset) / gain
        error = ve2 + alpha * (vref - ve2) - va - held
        slope = (1.0 - alpha) / slope_b + alpha - 1.0 / slope_a
        if np.any(slope <= 0):
            raise TrimError("loop has no stable operating point near VREF")
        step = np.clip(error / (slope + 1.0 / gain), -0.1, 0.1)
        vref = vref - step
        if np.all(np.abs(step) < 1e3 * TOLERANCE):
            return vref
    raise TrimError("VREF did not converge")
