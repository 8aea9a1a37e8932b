"""Design files: the generated ladder and the trim table of the built netlists."""

import pathlib
import subprocess
import sys

import numpy as np

from trim.netlist import load_network
from trim.procedure import nominal_table

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_ladder_schematic_matches_its_generator(tmp_path):
    print("regenerating xschem/ladder.sch")
    output = tmp_path / "ladder.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "ladder_sch.py"), str(output)],
                   check=True, capture_output=True)
    assert output.read_text() == (ROOT / "xschem" / "ladder.sch").read_text()


def test_built_netlists_give_the_planned_steps():
    print("reading build/core.spice and build/ladder.spice")
    table = nominal_table(load_network(ROOT / "build"))
    vref = np.array([row[1] for row in table])
    steps = np.diff(vref) * 1e3
    assert np.all(steps > 4.0) and np.all(steps < 4.6), steps
    assert 1.18 < vref[16] < 1.22
    assert (vref[16] - vref[0]) * 1e3 > 62 and (vref[31] - vref[16]) * 1e3 > 62
