import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import dac_netlist


def test_dac_netlist_matches_its_generator():
    assert (ROOT / "spice" / "dac.spice").read_text() == dac_netlist.netlist()


def test_dac_tree_reaches_every_tap_once():
    text = dac_netlist.netlist()
    sources = [line.split()[1] for line in text.splitlines() if line.startswith("xn0_")]
    assert sorted(sources) == sorted(["vsmid" if i == 32 else f"t{i}" for i in range(64)])
    assert sum(line.startswith("xn5_") for line in text.splitlines()) == 2
