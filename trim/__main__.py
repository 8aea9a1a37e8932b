"""Trim command line."""

import argparse
import sys

from . import TrimError
from .netlist import load_network
from .procedure import TARGET_V, choose, nominal_table


def _read_vref(arguments):
    if arguments.vref is not None:
        return arguments.vref
    try:
        with open(arguments.vref_file) as handle:
            return handle.read()
    except OSError as error:
        raise TrimError(f"cannot read {arguments.vref_file}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Matrim VREF trim")
    commands = parser.add_subparsers(dest="command", required=True)

    chooser = commands.add_parser("choose", help="pick the trim code from VREF measured at code 16")
    source = chooser.add_mutually_exclusive_group(required=True)
    source.add_argument("--vref", help="VREF at code 16, 27 C, 1.8 V, in volts")
    source.add_argument("--vref-file", help="file holding that number")
    chooser.add_argument("--netlists", default="build", help="folder with core.spice and ladder.spice")

    table = commands.add_parser("table", help="print the nominal VREF per code")
    table.add_argument("--netlists", default="build", help="folder with core.spice and ladder.spice")

    arguments = parser.parse_args(argv)
    try:
        network = load_network(arguments.netlists)
        if arguments.command == "choose":
            code, predicted, _ = choose(network, _read_vref(arguments))
            lines = [f"code = {code}", f"predicted_mv = {(predicted - TARGET_V) * 1e3:.3f}"]
        else:
            lines = ["code  vref_v    step_mv"]
            for code, vref, step in nominal_table(network):
                step_text = "" if code == 0 else f"{step * 1e3:7.3f}"
                lines.append(f"{code:4d}  {vref:.5f}  {step_text}".rstrip())
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
