"""Resistor laws that ngspice drops, read from the kit's model files."""

import ast
import operator
import re
from pathlib import Path

from . import ModelError

XHIGH_SUBCKT = "sky130_fd_pr__res_xhigh_po"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
BODY_MODEL = re.compile(r"^\.model\s+resbody\s+r\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def _evaluate(text, names):
    """Value of an arithmetic kit expression with the given parameter values."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ModelError(f"cannot evaluate kit expression {text!r}")
    try:
        return walk(ast.parse(text.strip("{} "), mode="eval"))
    except SyntaxError:
        raise ModelError(f"cannot parse kit expression {text!r}") from None


def models_file(header):
    """The models_resistors.spice that a signoff header includes."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"^\.include\s+\"?(\S+models_resistors\.spice)\"?", line.strip(), re.IGNORECASE)
        if match:
            return Path(match[1])
    raise ModelError(f"{header} includes no models_resistors.spice")


class BodyLaw:
    """Temperature law of the res_xhigh_po body: R(T) = R(tnom) (1 + tc1 dT + tc2 dT^2)."""

    def __init__(self, tc1, tc2, tnom):
        self.tc1, self.tc2, self.tnom = float(tc1), float(tc2), float(tnom)

    def factor(self, celsius):
        rise = celsius - self.tnom
        return 1.0 + self.tc1 * rise + self.tc2 * rise * rise

    @classmethod
    def read(cls, path, sheet_ohms):
        """Read the body's .model line inside the res_xhigh_po subckt, at the corner's sheet resistance."""
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error.strerror}") from None
        inside = False
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                inside = words[1].lower() == XHIGH_SUBCKT
            elif words and words[0].lower() == ".ends":
                inside = False
            elif inside and BODY_MODEL.match(line.strip()):
                fields = {key.lower(): value for key, value in ASSIGNMENT.findall(BODY_MODEL.match(line.strip())[1])}
                missing = {"tc1", "tc2", "tnom"} - set(fields)
                if missing:
                    raise ModelError(f"{path}: res_xhigh_po body lacks {', '.join(sorted(missing))}")
                names = {SHEET_PARAMETER: float(sheet_ohms)}
                return cls(*(_evaluate(fields[key], names) for key in ("tc1", "tc2", "tnom")))
        raise ModelError(f"{path}: no res_xhigh_po body model")
