"""Where the nulling zero sits against the output pole of the two-stage amplifier.

With the second-stage transconductance gm6, the compensation capacitor Cc,
the nulling resistance RZ in series with it, the first-stage output
capacitance C1 and the output capacitance C2:

    p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2))
    z  = 1 / (Cc (RZ - 1/gm6))

so that

    z / p2 = (C1 C2 + Cc (C1 + C2)) / (Cc^2 (gm6 RZ - 1))

which is 1 when RZ = (Cc + C1)(Cc + C2) / (Cc^2 gm6). A negative ratio
means that the zero is still in the right half-plane.

C1 and C2 come from node admittances in an AC run of the linearised
circuit: a test current into one node while the other is held at AC ground.
The imaginary part over omega then holds the node's own capacitance plus the
Cc branch, Im(Y)/omega = C + Cc / (1 + (omega Cc RZ)^2), and that branch is
taken off.
"""

import math

from . import MeasureError


def branch_capacitance(frequency, cc, rz):
    """Im(Y)/omega of Cc in series with RZ, seen from either end with the other at AC ground."""
    product = 2 * math.pi * frequency * cc * rz
    return cc / (1 + product * product)


def _require_positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")


def node_capacitance(frequency, admittance, cc, rz):
    """A node's capacitance from its admittance with the far end of the Cc branch at AC ground."""
    _require_positive(frequency=frequency, Cc=cc, RZ=rz)
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise MeasureError(f"admittance {admittance!r} is not a number")
    capacitance = admittance.imag / (2 * math.pi * frequency) - branch_capacitance(frequency, cc, rz)
    if not capacitance > 0:
        raise MeasureError(f"node capacitance {capacitance:.3g} F is not positive: the Cc branch is larger "
                           "than the whole node, so the run or its Cc is wrong")
    return capacitance


def zero_pole_ratio(gm6, rz, cc, c1, c2):
    """z / p2 for the values above; negative when the zero is in the right half-plane."""
    _require_positive(gm6=gm6, RZ=rz, Cc=cc, C1=c1, C2=c2)
    excess = gm6 * rz - 1
    if excess == 0:
        return math.inf
    return (c1 * c2 + cc * (c1 + c2)) / (cc * cc * excess)
