"""Model parts on mismatch draws: untrimmed error, production trim and tempco after trim."""

import json

import numpy as np

from measure.tempco import tempco_ppm
from trim.core import PnpLaw
from trim.procedure import MID_CODE, TARGET_V

from . import ModelError
from .kit import BodyLaw
from .reference import Part, network_at

TRIM_TEMP = 27.0


class Laws:
    """PNP laws read back from a model record."""

    def __init__(self, laws):
        self.laws = {float(celsius): PnpLaw(vbe, slope, 5e-6, curvature, resistance)
                     for celsius, (vbe, slope, curvature, resistance) in laws.items()}

    def law(self, celsius):
        try:
            return self.laws[float(celsius)]
        except KeyError:
            raise ModelError(f"no PNP law at {celsius} C") from None


def read_record(path):
    """The nominal model that the model bench kept in its run folder."""
    try:
        record = json.loads(open(path).read())
        return {"pnp": Laws(record["pnp"]),
                "ohms": {name: {float(t): value for t, value in values.items()} for name, values in record["ohms"].items()},
                "offsets": {float(t): value for t, value in record["offsets"].items()},
                "gain": float(record["gain"]), "shares": record["shares"],
                "body_law": BodyLaw(**record["body_law"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"cannot read model record {path}: {error}") from None


def draw(record, geometry, units, groups, spread, amplifier_sigma, count, seed):
    """Yield (ngspice part, silicon part) for count mismatch draws.

    groups maps a resistor name to its key in spread["resistors"]. The
    amplifier offset is one draw per part, held over temperature. The PNP
    draw is the mean VBE of Q1's units against the mean of the Q2 units.
    """
    generator = np.random.default_rng(seed)
    pnp_sigma = spread["pnp_v"]
    unit_sigma = float(np.mean(list(pnp_sigma.values())))
    temps = sorted(record["offsets"])
    for _ in range(count):
        scale = {name: 1.0 + spread["resistors"][groups[name]] * generator.standard_normal() for name in groups}
        amplifier = amplifier_sigma * generator.standard_normal()
        shift = unit_sigma * np.sqrt(1.0 / units[0] + 1.0 / units[1]) * generator.standard_normal()
        parts = []
        for silicon in (False, True):
            networks = {}
            for celsius in temps:
                ohms = {name: record["ohms"][name][celsius] * scale[name] for name in groups}
                if silicon:
                    networks[celsius] = network_at(geometry, units, ohms, record["body_law"], record["shares"], celsius)
                else:
                    networks[celsius] = network_at(geometry, units, ohms)
            offsets = {celsius: record["offsets"][celsius] + amplifier for celsius in temps}
            parts.append(Part(record["pnp"], networks, offsets, record["gain"], pnp_shift=shift))
        yield tuple(parts)


def judge(part, trim_network, temperatures):
    """Untrimmed error, code, error after trim at 27 C, and the box tempco at that code."""
    code, trimmed, measured = part.trim(trim_network, TRIM_TEMP)
    curve = np.array([float(part.vref(celsius, np.array([code]))[0]) for celsius in temperatures])
    tempco = tempco_ppm(temperatures, curve)
    return {"untrimmed_mv": (measured - TARGET_V) * 1e3, "code": code, "error_mv": (trimmed - TARGET_V) * 1e3,
            "tc_ppm": tempco}
