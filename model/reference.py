"""VREF of a model part against code and temperature."""

import numpy as np

from trim import TrimError
from trim.core import branch, feedback, vref_for
from trim.netlist import Network, TAP_COUNT
from trim.procedure import TARGET_V, choose

from . import ModelError

CODES = np.arange(TAP_COUNT)


def network_at(geometry, units, ohms, body_law=None, body_share=None, celsius=None):
    """The branch network from simulated resistances, optionally with the silicon body law of res_xhigh_po.

    ngspice holds the res_xhigh_po body at its nominal value at every
    temperature, so the silicon network scales each body by the kit's law.
    """
    resistors = []
    for name, a, b, kind, *_ in geometry:
        value = ohms[name]
        if body_law is not None and kind == "xhigh":
            body = value * body_share[name]
            value = value - body + body * body_law.factor(celsius)
        resistors.append((name, a, b, value))
    try:
        return Network(resistors, units)
    except TrimError as error:
        raise ModelError(f"resistor network: {error}") from None


class Part:
    """One part: its networks, PNP law and amplifier at a set of temperatures.

    networks and offsets map a temperature in C to a Network and to the
    amplifier's input offset (tap less VA) read at vref_at_offset.
    """

    def __init__(self, pnp, networks, offsets, gain=np.inf, vref_at_offset=TARGET_V, pnp_shift=0.0):
        self.pnp = pnp
        self.networks = dict(networks)
        self.offsets = dict(offsets)
        self.gain = float(gain)
        self.vref_at_offset = float(vref_at_offset)
        self.pnp_shift = float(pnp_shift)
        missing = sorted(set(self.networks) ^ set(self.offsets))
        if missing:
            raise ModelError(f"part lacks a network or an offset at {missing} C")

    def temperatures(self):
        return sorted(self.networks)

    def _check(self, celsius):
        if celsius not in self.networks:
            raise ModelError(f"part has no parameters at {celsius} C")

    def vref(self, celsius, codes=CODES):
        """VREF = VBE1 + G dVBE, solved with the shunts, offset and gain at each code."""
        self._check(celsius)
        network = self.networks[celsius]
        law = self.pnp.law(celsius)

        # PNP mismatch acts as an extra offset between Q1 and the Q2 array
        offset = self.offsets[celsius] + self.pnp_shift
        try:
            return vref_for(network, offset, network.alpha[codes], law, self.gain, self.vref_at_offset)
        except TrimError as error:
            raise ModelError(f"VREF at {celsius} C: {error}") from None

    def branches(self, celsius, vref):
        """VA, E2 and the small-signal conductance of Q1 and of the Q2 array at one VREF."""
        network = self.networks[celsius]
        law = self.pnp.law(celsius)
        q1_units, q2_units = network.units
        va, iq1, _ = branch(vref, network.ra, network.rp1, q1_units, law)
        ve2, iq2, _ = branch(vref, network.rb, network.rp2, q2_units, law)
        return (va, ve2, q1_units / law.resistance_at(iq1 / q1_units), q2_units / law.resistance_at(iq2 / q2_units))

    def feedback(self, celsius, code):
        """Net feedback factor d(tap - VA)/dVREF at one code."""
        network = self.networks[celsius]
        vref = self.vref(celsius, np.array([code]))
        return float(feedback(network, vref, network.alpha[code], self.pnp.law(celsius))[0])

    def trim(self, trim_network, celsius=27.0):
        """Run the production trim on this part's VREF at code 16 and return (code, VREF there)."""
        measured = float(self.vref(celsius, np.array([16]))[0])
        try:
            code, _, _ = choose(trim_network, f"{measured:.6f}")
        except TrimError as error:
            raise ModelError(f"trim: {error}") from None
        return code, float(self.vref(celsius, np.array([code]))[0]), measured
