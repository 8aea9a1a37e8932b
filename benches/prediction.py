"""Trim prediction check: the trim model against the transistor trim sweep at every code."""

import re
import sys
from pathlib import Path

import numpy as np

from trim import TrimError
from trim.netlist import TAP_COUNT, load_network
from trim.procedure import MID_CODE, fit_offset, predict

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^sweep_(\d+) = (\S+)\s*$")


def read_sweep(path):
    """VREF at every code from the 'sweep_N = value' lines of a trim sweep log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            code = int(match[1])
            if code in found:
                raise TrimError(f"code {code} appears twice in {path}")
            try:
                found[code] = float(match[2])
            except ValueError:
                raise TrimError(f"code {code} has no number in {path}: {match[2]!r}") from None
    if sorted(found) != list(range(TAP_COUNT)):
        raise TrimError(f"{path} holds {len(found)} of the {TAP_COUNT} codes")
    vref = np.array([found[code] for code in range(TAP_COUNT)])
    if not np.all(np.isfinite(vref)):
        raise TrimError(f"{path} holds a value that is not a number")
    return vref


def prediction_error(network, swept):
    """Worst error of the trim's prediction of VREF(code) - VREF(16), fitted on the sweep's code 16, in volts."""
    predicted = predict(network, fit_offset(network, swept[MID_CODE]))
    error = (predicted - predicted[MID_CODE]) - (swept - swept[MID_CODE])
    return float(np.max(np.abs(error))), error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m benches.prediction RUN_LOG", file=sys.stderr)
        return 2
    try:
        worst, error = prediction_error(load_network(ROOT / "build"), read_sweep(argv[0]))
    except (TrimError, OSError) as error:
        print(f"prediction: error: {error}", file=sys.stderr)
        return 1
    print("code error_mv: " + " ".join(f"{code}:{value * 1e3:.3f}" for code, value in enumerate(error)), file=sys.stderr)
    print(f"prediction_mv = {worst * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
