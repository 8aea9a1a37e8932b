"""Measurement command line."""

import sys

from . import edges, loop, peak, settling, tempco

COMMANDS = {"tempco": tempco.main, "settling": settling.main, "pulses": settling.pulses_main,
            "loop": loop.main, "peak": peak.main, "edges": edges.main}

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print("usage: python3 -m measure {tempco,settling,pulses,loop,peak,edges} RECORD ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
