import json
import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import numpy as np
import pytest

from blockfiles import load

from domino import gds

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "sar_analog.gds"
SIZING = ROOT / "build" / "sizing" / "sizing.json"


netlist = load("sar_analog", "netlist")
report = load("sar_analog", "report")
bench = load("sar_analog", "linearity")


@pytest.fixture(scope="module")
def rdac():
    return json.loads(SIZING.read_text())["rdac"]


# SCHEMATIC

def test_committed_netlist_is_current(rdac):
    assert (ROOT / "blocks" / "sar_analog" / "sar_analog.spice").read_text() == netlist.netlist(rdac)


def test_tap_outputs_are_the_lsb_bottom_plates(rdac):
    text = netlist.netlist(rdac)
    ports = text.splitlines()[1].split()[2:]
    assert len(ports) == len(set(ports))
    assert "OUTP" not in ports and "OUTN" not in ports
    rdac_line = next(line for line in text.splitlines() if line.startswith("Xrdac"))
    assert rdac_line.split()[5:7] == ["BPL", "BNL"]
    assert " m=" not in text.lower()


# LAYOUT

def test_layout_places_both_cells_and_labels_only_the_top():
    layout = kdb.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    assert top.name == "sar_analog"
    assert sorted(layout.cell(index).name for index in top.each_child_cell()) == ["cdac", "rdac"]
    for name in ("cdac", "rdac"):
        cell = layout.cell(name)
        assert not any(True for index in layout.layer_indexes() for _shape in cell.shapes(index).each(kdb.Shapes.STexts))


def test_every_port_is_a_pin_of_the_top_cell():
    ports = bench.subckt_ports((ROOT / "blocks" / "sar_analog" / "sar_analog.spice").read_text())
    assert set(gds.read_pins(GDS)) == set(ports)


def small_cell(path, labels):
    design = lo.Design(name="probe", libname="domino")
    design.append(lo.Pin(xy=np.array([[0, 0], [400, 400]]), layer=["met4", "pin"], name="A", netname="A"))
    for text, xy in labels:
        design.append(lo.Text(xy=np.array(xy), layer=["met4", "label"], text=text))
    return gds.write(design, path, "probe")


def test_a_label_away_from_any_pin_is_not_a_pin(tmp_path):
    pins = gds.read_pins(small_cell(tmp_path / "probe.gds", [("B", [5000, 5000])]))
    assert list(pins) == ["A"]
    assert pins["A"] == ("met4", [[0, 0], [400, 400]])


def test_a_pin_labelled_twice_is_refused(tmp_path):
    with pytest.raises(ValueError, match="labelled twice"):
        gds.read_pins(small_cell(tmp_path / "probe.gds", [("A", [100, 100])]))


def test_placing_into_a_missing_cell_is_refused(tmp_path):
    path = small_cell(tmp_path / "probe.gds", [])
    with pytest.raises(ValueError, match="no cell nokit"):
        gds.place_cells(path, "nokit", [])


# TOP-PLATE SUM

def write_netlist(path, lines):
    path.write_text("\n".join([".subckt sar_analog CTOPP CTOPN BP6 VSS"] + lines + [".ends"]) + "\n")
    return path


def test_top_plate_sum_by_hand(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", [
        "X1 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 w=4 l=4",
        "X2 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 w=4 l=4",
        "C1 BP6 CTOPP 2f", "C2 CTOPP VSS 3.0e-15", "C3 CTOPN VSS 9f", "C4 CTOPN CTOPP 1f",
        "X3 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
    figures = report.top_plate(*report.read_netlist(path), "P", 10e-15)
    assert figures["units"] == 2
    assert figures["array"] == pytest.approx(22e-15)
    assert figures["parasitic"] == pytest.approx(3e-15)
    assert figures["coupling"] == pytest.approx(1e-15)


@pytest.mark.parametrize("coupling", [0.0, 10e-15])
def test_differential_ratio_by_hand(coupling):
    # Equal sides: the full scale shrinks by C / (C + Cp + 2 Cx).
    side = {"array": 1000e-15, "parasitic": 30e-15, "coupling": coupling}
    assert report.differential_ratio(side, dict(side)) == pytest.approx((30e-15 + 2 * coupling) / 1000e-15)


def test_unequal_sides_take_the_mean_of_their_sums():
    p = {"array": 1000e-15, "parasitic": 20e-15, "coupling": 0.0}
    n = {"array": 1000e-15, "parasitic": 60e-15, "coupling": 0.0}
    assert report.differential_ratio(p, n) == pytest.approx(2 / (1 / 1.02 + 1 / 1.06) - 1)


def test_a_netlist_without_the_top_plate_fails(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", ["C1 BP6 VSS 2f"])
    with pytest.raises(report.ReportError, match="no top-plate net CTOPP"):
        report.top_plate(*report.read_netlist(path), "P", 10e-15)


@pytest.mark.parametrize("line", ["C1 CTOPP VSS 2 fF", "L1 CTOPP VSS 1n", "X9 CTOPP VSS nokit_cap w=1"])
def test_an_unparsed_netlist_line_fails(tmp_path, line):
    with pytest.raises(report.ReportError, match="unparsed"):
        report.read_netlist(write_netlist(tmp_path / "cell.spice", [line]))


def test_bench_ratio_equals_the_extracted_sum(tmp_path):
    """The bench's Cp / C from AC weights against the sum of the extracted capacitances, at tt."""
    done = subprocess.run(["signoff", "extract", "signoff/sar_core.toml", "sar_analog"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    extracted = ROOT / "build" / "extracted" / "sar_analog.spice"
    header = tmp_path / "header.spice"
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    header.write_text(f".lib {library} tt\n.temp 27\n")
    result = bench.run(header, extracted, tmp_path, 1.8)
    c_unit = json.loads(SIZING.read_text())["c_unit_ff"]["nom"] * 1e-15
    plates = [report.top_plate(*report.read_netlist(extracted), side, c_unit) for side in ("P", "N")]
    assert result["parasitic_ratio"] == pytest.approx(report.differential_ratio(*plates), rel=2e-3)
