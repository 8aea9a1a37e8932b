"""Spread bench: copies of the PNP unit and of every core and ladder resistor geometry, each its own mismatch draw."""

import json
import sys

import numpy as np

from benches import deck
from benches.model import CORE_ACROSS_V, LADDER_ACROSS_V, LADDER_LOW_V, PNP_MODEL, geometry, instance_lines

COPIES = 40
PNP_AMPS = (1.6e-6, 0.2e-6)


def measure():
    resistors = geometry()
    lines = instance_lines()

    # one copy set per distinct model and parameters
    kinds = {}
    for name, _, _, kind, *_ in resistors:
        kinds.setdefault(lines[name], (name, kind))
    body, probes = [], []
    for group, ((model, parameters), (name, kind)) in enumerate(kinds.items()):
        low = LADDER_LOW_V if kind == "xhigh" else 0.0
        across = LADDER_ACROSS_V if kind == "xhigh" else CORE_ACROSS_V
        body.append(f"VH{group} h{group} 0 {low + across}")
        for copy in range(COPIES):
            body += [f"VL{group}_{copy} l{group}_{copy} 0 {low}",
                     f"X{group}_{copy} h{group} l{group}_{copy} 0 {model} {parameters}"]
            probes.append((f"r{group}_{copy}", f"{across} / i(vl{group}_{copy})"))
    for level, current in enumerate(PNP_AMPS):
        for copy in range(COPIES):
            body += [f"IQ{level}_{copy} 0 e{level}_{copy} {current}", f"XQ{level}_{copy} 0 0 e{level}_{copy} {PNP_MODEL}"]
            probes.append((f"q{level}_{copy}", f"v(e{level}_{copy})"))
    control = [".control", "op"] + [f"let {key} = {value}" for key, value in probes]
    control += [f"print {' '.join(key for key, _ in probes[start:start + 40])}" for start in range(0, len(probes), 40)]
    control.append(".endc")
    values = deck.simulate("spread", deck.compose("Matrim records: mismatch spread", "\n".join(body + control)))

    # relative spread per resistor group, and the VBE spread of one unit
    spread = {"resistors": {}, "pnp_v": {}}
    for group, ((model, parameters), (name, kind)) in enumerate(kinds.items()):
        found = np.array([values.get(f"r{group}_{copy}", [np.nan])[-1] for copy in range(COPIES)])
        if not np.all(found > 0):
            raise deck.BenchError(f"spread: resistor group of {name} read incompletely")
        spread["resistors"][f"{model} {parameters}"] = float(np.std(found, ddof=1) / np.mean(found))
    for level, current in enumerate(PNP_AMPS):
        found = np.array([values.get(f"q{level}_{copy}", [np.nan])[-1] for copy in range(COPIES)])
        if not np.all(np.isfinite(found)):
            raise deck.BenchError(f"spread: PNP units at {current * 1e6:g} uA read incompletely")
        spread["pnp_v"][f"{current:g}"] = float(np.std(found, ddof=1))
    (deck.run_folder() / "spread.json").write_text(json.dumps(spread, indent=1))
    return {"pnp_sigma_mv": max(spread["pnp_v"].values()) * 1e3,
            "resistor_sigma_pct": max(spread["resistors"].values()) * 100}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
