"""PNP unit law VBE(I, T)."""

import numpy as np

from trim.core import PnpLaw

from . import ModelError

BOLTZMANN_Q = 8.617333262e-5
KELVIN = 273.15
UNIT_AMPS = 5e-6

# A fit residual above this is a law that no longer holds, not noise
LARGEST_RESIDUAL_V = 20e-6


def thermal_voltage(celsius):
    return BOLTZMANN_Q * (np.asarray(celsius, dtype=float) + KELVIN)


class PnpModel:
    """VBE(I) = VBE(5 uA) + n VT u + c u^2 + rE I, u = ln(I / 5 uA), of one unit at each simulated temperature."""

    def __init__(self, laws, residual=0.0):
        self.laws = dict(laws)
        self.residual = float(residual)

    @classmethod
    def fit(cls, current, celsius, vbe):
        """Least-squares fit at each temperature to VBE read at forced emitter currents."""
        current, celsius, vbe = (np.asarray(x, dtype=float).ravel() for x in (current, celsius, vbe))
        if not len(current) == len(celsius) == len(vbe):
            raise ModelError("PNP points are of unequal length")
        if not np.all(np.isfinite(vbe)) or not np.all(current > 0):
            raise ModelError("PNP points hold a value that is not a positive finite number")
        laws, residual = {}, 0.0
        for temp in np.unique(celsius):
            chosen = celsius == temp
            if len(np.unique(current[chosen])) < 5:
                raise ModelError(f"PNP law at {temp:g} C needs five currents, has {len(np.unique(current[chosen]))}")
            u = np.log(current[chosen] / UNIT_AMPS)
            terms = np.column_stack([np.ones_like(u), u, u * u, current[chosen]])
            solution, *_ = np.linalg.lstsq(terms, vbe[chosen], rcond=None)
            residual = max(residual, float(np.max(np.abs(terms @ solution - vbe[chosen]))))
            if not solution[1] > 0:
                raise ModelError(f"PNP law at {temp:g} C has a slope of {solution[1]:g} V")
            laws[float(temp)] = PnpLaw(solution[0], solution[1], UNIT_AMPS, solution[2], solution[3])
        if residual > LARGEST_RESIDUAL_V:
            raise ModelError(f"PNP law misses a simulated VBE by {residual * 1e6:.0f} uV")
        return cls(laws, residual)

    def law(self, celsius):
        try:
            return self.laws[float(celsius)]
        except KeyError:
            raise ModelError(f"no PNP law at {celsius} C") from None

    def ideality(self, celsius):
        return self.law(celsius).slope / float(thermal_voltage(celsius))
