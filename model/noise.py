"""Output noise density of the loop."""

import numpy as np

from trim.netlist import GROUND

from . import ModelError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def thermal_current(ohms, celsius):
    """Current noise density 4kT/R of a resistor, in A^2/Hz."""
    return 4.0 * BOLTZMANN * (celsius + KELVIN) / ohms


def body_noise(resistors, bodies, shunts, tap, celsius):
    """Density (V/rtHz) at tap less VA from the thermal noise of the given resistor bodies.

    resistors are (name, net_a, net_b, ohms) with VREF held at AC ground,
    bodies maps a resistor's name to its body resistance, and shunts maps a
    net to the small-signal conductance of the PNPs on it. Each body's
    current noise 4kT/R flows across its resistor, and its share at the
    output is the transimpedance from that pair of nets.
    """
    grounded = {GROUND, "VREF"}
    nets = sorted({net for _, a, b, _ in resistors for net in (a, b)} - grounded)
    if tap not in nets or "VA" not in nets:
        raise ModelError(f"network has no {tap} or VA")
    index = {net: position for position, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    for _, a, b, ohms in resistors:
        for net, other in ((a, b), (b, a)):
            if net not in grounded:
                conductance[index[net], index[net]] += 1.0 / ohms
                if other not in grounded:
                    conductance[index[net], index[other]] -= 1.0 / ohms
    for net, value in shunts.items():
        conductance[index[net], index[net]] += value

    # transimpedance to the output from a unit current at every net
    probe = np.zeros(len(nets))
    probe[index[tap]], probe[index["VA"]] = 1.0, -1.0
    response = np.linalg.solve(conductance.T, probe)
    at = lambda net: 0.0 if net in grounded else response[index[net]]

    power = 0.0
    for name, a, b, _ in resistors:
        if name in bodies:
            power += thermal_current(bodies[name], celsius) * (at(a) - at(b)) ** 2
    return float(np.sqrt(power))


def output_density(feedback, *inputs):
    """VREF noise from densities at the amplifier's input, added in power, over the net feedback factor."""
    if not feedback > 0:
        raise ModelError(f"net feedback factor {feedback} is not positive")
    return float(np.sqrt(sum(value ** 2 for value in inputs))) / feedback
