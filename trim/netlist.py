"""Netlist reading and resistor values."""

import pathlib
import re

import numpy as np

from . import TrimError

# Nominal res_xhigh_po values, typed in from the PDK's
# libs.tech/combined/continuous/models_resistors.spice (subckt
# sky130_fd_pr__res_xhigh_po) with sw_sky130_fd_pr__res_xhigh_po_rs = 2000
# (parameters_res_nom.spice), sw_poly_head_res = 1 and sw_polycd = 0 (tt).
SHEET_OHMS = 2000.0
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
CROWDING_UM = 0.0672
CROWDING_WIDTH_UM = 0.69

# Nominal res_high_po values, typed in from the same models_resistors.spice
# (subckt sky130_fd_pr__res_high_po) with sw_sky130_fd_pr__res_high_po_rs = 325
# (parameters_res_nom.spice), sw_poly_head_res = 1 and sw_polycd = 0 (tt).
# It has one head, rhead_ps / (weff + 0.1558), and a body whose tc1 and tc2
# (tc1sky130_fd_pr__res_generic_pobody, tc2sky130_fd_pr__res_generic_pobody)
# ngspice keeps, so the body is taken at the trim temperature.
HIGH_SHEET_OHMS = 325.0
HIGH_HEAD_OHMS = 345.8312
HIGH_HEAD_WIDTH_UM = 0.1558
HIGH_LENGTH_GAIN_UM = 0.247
HIGH_WIDTH_LOSS_UM = 0.001
HIGH_TC1 = 0.514e-3
HIGH_TC2 = 0.122e-5
HIGH_TNOM = 30.0
TRIM_TEMP = 27.0

TAP_COUNT = 32
GROUND = "VSS"
DRIVEN_NETS = ("VREF", "VA", "E2")
PNP_PATTERN = re.compile(r"^sky130_fd_pr__pnp_05v5_", re.IGNORECASE)
MODEL_PATTERN = re.compile(r"^sky130_fd_pr__res_(x?high)_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)
NUMBER_PATTERN = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def xhigh_po_parts(width_um, length_um):
    """Nominal (head, body) resistances of one res_xhigh_po at tt; the unit has two heads."""
    if width_um <= 0 or length_um <= LENGTH_LOSS_UM:
        raise TrimError(f"res_xhigh_po of W={width_um} L={length_um} has no resistance model")
    body_width = width_um - WIDTH_LOSS_UM - CROWDING_UM * max(CROWDING_WIDTH_UM - width_um, 0.0)
    head = HEAD_OHM_UM / (body_width + HEAD_WIDTH_UM)
    body = SHEET_OHMS * (length_um - LENGTH_LOSS_UM) / body_width
    return head, body


def xhigh_po_ohms(width_um, length_um):
    """Nominal resistance of one res_xhigh_po at tt.

    The voltage coefficient is left out. At 1 V across a 0p35 of L=3.5,
    ngspice reads 0.15 % below this value.
    """
    head, body = xhigh_po_parts(width_um, length_um)
    return 2.0 * head + body


def high_po_ohms(width_um, length_um, temp=TRIM_TEMP):
    """Nominal resistance of one res_high_po at tt and the given temperature."""
    body_width = width_um - HIGH_WIDTH_LOSS_UM - CROWDING_UM * max(CROWDING_WIDTH_UM - width_um, 0.0)
    if body_width <= 0 or length_um <= 0:
        raise TrimError(f"res_high_po of W={width_um} L={length_um} has no resistance model")
    head = HIGH_HEAD_OHMS / (body_width + HIGH_HEAD_WIDTH_UM)
    rise = temp - HIGH_TNOM
    body = HIGH_SHEET_OHMS * (length_um + HIGH_LENGTH_GAIN_UM) / body_width
    return head + body * (1.0 + HIGH_TC1 * rise + HIGH_TC2 * rise * rise)


RESISTANCE = {"xhigh": xhigh_po_ohms, "high": high_po_ohms}


def tap_net(code):
    if code == 0:
        return "STOP"
    if code == TAP_COUNT - 1:
        return "SBOT"
    return f"T{code}"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()

        # xschem comments out .subckt and .ends of the top cell, so keep them
        if re.match(r"^\*+\.(subckt|ends)\b", line, re.IGNORECASE):
            line = line.lstrip("*")
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        line = re.sub(r"'[^']*'|\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
        if line.startswith("+"):
            if not lines:
                raise TrimError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def _number(text, what):
    value = text.strip("'\"{}")
    if not NUMBER_PATTERN.match(value):
        raise TrimError(f"cannot read {what}={text}")
    return float(value)


def subckt_instances(text, subckt):
    """(name, nodes, model, parameters) of every X instance in subckt, or None if there is no such subckt.

    Names, nodes and the model keep the netlist's case, and parameter keys are lower case.
    """
    found = False
    inside = False
    instances = []
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == subckt.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue

        # split nodes, model and parameters
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
        if positional:
            instances.append((tokens[0], positional[:-1], positional[-1], parameters))
    return instances if found else None


def resistor_geometry(path, subckt):
    """Return (name, net_a, net_b, kind, width, length, count) for each res_xhigh_po and res_high_po in subckt.

    kind is "xhigh" or "high", and count is the ngspice instance multiplier m.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read netlist {path}: {error.strerror}") from None

    instances = subckt_instances(text, subckt)
    if instances is None:
        raise TrimError(f"{path}: no subckt {subckt}")
    resistors = []
    for name, nodes, model, parameters in instances:
        match = MODEL_PATTERN.match(model)
        if not match:
            continue
        if len(nodes) != 3:
            raise TrimError(f"{path}: {name} needs three nodes, has {len(nodes)}")

        # take the width from the model name, else from W=
        if match.group(2):
            width = float(f"{match.group(2)}.{match.group(3)}")
        elif "w" in parameters:
            width = _number(parameters["w"], f"{name} W")
        else:
            raise TrimError(f"{path}: {name} has no width")
        if "l" not in parameters:
            raise TrimError(f"{path}: {name} has no L")
        length = _number(parameters["l"], f"{name} L")

        # The kit uses mult only for mismatch, so m alone divides the resistance
        count = _number(parameters.get("m", "1"), f"{name} m")
        if count < 1 or count != int(count):
            raise TrimError(f"{path}: {name} has m={count}")
        resistors.append((name, nodes[0].upper(), nodes[1].upper(), match.group(1).lower(), width, length, int(count)))
    return resistors


def read_resistors(path, subckt):
    """Return (name, net_a, net_b, ohms) for each res_xhigh_po and res_high_po in subckt, at tt."""
    return [(name, a, b, RESISTANCE[kind](width, length) / count)
            for name, a, b, kind, width, length, count in resistor_geometry(path, subckt)]


def pnp_units(path, subckt):
    """Number of PNP units whose emitter is on VA (Q1) and on E2 (the Q2 array)."""
    path = pathlib.Path(path)
    try:
        instances = subckt_instances(path.read_text(), subckt)
    except OSError as error:
        raise TrimError(f"cannot read netlist {path}: {error.strerror}") from None
    if instances is None:
        raise TrimError(f"{path}: no subckt {subckt}")
    counts = {"VA": 0, "E2": 0}
    for name, nodes, model, parameters in instances:
        if not PNP_PATTERN.match(model):
            continue
        if len(nodes) != 3:
            raise TrimError(f"{path}: {name} needs three nodes, has {len(nodes)}")
        if _number(parameters.get("m", "1"), f"{name} m") != 1:
            raise TrimError(f"{path}: {name} has m, but each PNP unit must be its own instance")
        emitter = nodes[2].upper()
        if emitter in counts:
            counts[emitter] += 1
    if not counts["VA"] or not counts["E2"]:
        raise TrimError(f"{path}: needs PNP units on VA and on E2, has {counts['VA']} and {counts['E2']}")
    return counts["VA"], counts["E2"]


class Network:
    """Resistances of the two branches, the tap division of branch B and the PNP units of each branch."""

    def __init__(self, resistors, units):
        self.resistors = list(resistors)
        self.units = tuple(int(count) for count in units)
        if len(self.units) != 2 or min(self.units) < 1:
            raise TrimError(f"PNP units {units} are not two positive counts")
        nets = sorted({net for _, a, b, _ in self.resistors for net in (a, b)} - {GROUND})
        required = list(DRIVEN_NETS) + [tap_net(code) for code in range(TAP_COUNT)]
        missing = [net for net in required if net not in nets]
        if missing:
            raise TrimError("netlists lack net(s) " + ", ".join(missing))
        self._check_connected(nets)

        # build the conductance matrix with VSS as reference
        index = {net: position for position, net in enumerate(nets)}
        conductance = np.zeros((len(nets), len(nets)))
        for name, a, b, ohms in self.resistors:
            if a == b:
                continue
            for net, other in ((a, b), (b, a)):
                if net != GROUND:
                    conductance[index[net], index[net]] += 1.0 / ohms
                    if other != GROUND:
                        conductance[index[net], index[other]] -= 1.0 / ohms

        # reduce to VREF, VA and E2 (the taps draw no current)
        driven = [index[net] for net in DRIVEN_NETS]
        inner = [position for position in range(len(nets)) if position not in driven]
        g_dd = conductance[np.ix_(driven, driven)]
        g_di = conductance[np.ix_(driven, inner)]
        g_id = conductance[np.ix_(inner, driven)]
        g_ii = conductance[np.ix_(inner, inner)]
        transfer = -np.linalg.solve(g_ii, g_id) if inner else np.zeros((0, 3))
        admittance = g_dd + g_di @ transfer

        # read the branch resistances off the reduced admittance
        vref, va, e2 = 0, 1, 2
        scale = np.abs(admittance).max()
        if abs(admittance[va, e2]) > 1e-9 * scale:
            raise TrimError("branch A (VA) and branch B (E2) are joined by resistors")
        if admittance[vref, va] >= 0:
            raise TrimError("no resistor path from VREF to VA (RA)")
        if admittance[vref, e2] >= 0:
            raise TrimError("no resistor path from VREF to E2 (branch B)")
        to_ground_a = admittance[va].sum()
        to_ground_b = admittance[e2].sum()
        if to_ground_a <= 1e-12 * scale:
            raise TrimError("no resistor from VA to VSS (RP1)")
        if to_ground_b <= 1e-12 * scale:
            raise TrimError("no resistor from E2 to VSS (RP2)")
        self.ra = -1.0 / admittance[vref, va]
        self.rp1 = 1.0 / to_ground_a
        self.rb = -1.0 / admittance[vref, e2]
        self.rp2 = 1.0 / to_ground_b

        # find each tap division with VREF at 1 V and E2 at 0 V
        rows = [inner.index(index[tap_net(code)]) for code in range(TAP_COUNT)]
        taps = transfer[rows]
        if np.abs(taps[:, va]).max() > 1e-9 or np.abs(taps.sum(axis=1) - 1.0).max() > 1e-9:
            raise TrimError("ladder taps are not a plain division between VREF and E2")
        self.alpha = taps[:, vref].copy()

    def _check_connected(self, nets):
        neighbours = {net: set() for net in nets + [GROUND]}
        for _, a, b, _ in self.resistors:
            neighbours[a].add(b)
            neighbours[b].add(a)
        reached = set()
        pending = list(DRIVEN_NETS) + [GROUND]
        while pending:
            net = pending.pop()
            if net in reached:
                continue
            reached.add(net)
            pending.extend(neighbours[net] - reached)
        floating = [net for net in nets if net not in reached]
        if floating:
            raise TrimError("floating net(s) " + ", ".join(floating))


def load_network(folder):
    """Read build/core.spice and build/ladder.spice into a Network."""
    folder = pathlib.Path(folder)
    resistors = read_resistors(folder / "core.spice", "core")
    resistors += read_resistors(folder / "ladder.spice", "ladder")
    return Network(resistors, pnp_units(folder / "core.spice", "core"))
