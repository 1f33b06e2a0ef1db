import json
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "cdac"))
import netlist  # noqa: E402



def test_committed_netlist_is_current(tmp_path):
    sizing = json.loads((ROOT / "build" / "sizing" / "sizing.json").read_text())
    assert (ROOT / "blocks" / "cdac" / "cdac.spice").read_text() == netlist.netlist(sizing["unit_w_um"])


def test_no_multiplier_on_units():
    text = netlist.netlist(4.0)
    assert " m=" not in text.lower()
    assert text.count("sky130_fd_pr__cap_mim_m3_2") == 2 * (128 + 52)
