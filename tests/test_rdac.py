import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from blockfiles import load
from readback_string import read_string

from domino.analysis.settle import SettleError
from domino.primitives import resistor_string

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "rdac.gds"
SIZING = ROOT / "build" / "sizing" / "sizing.json"
sys.path.insert(0, str(ROOT / "blocks" / "rdac"))
import bench  # noqa: E402
import settle_post  # noqa: E402
from taps import SEGMENTS, ports, select_pins, tap_kinds  # noqa: E402


netlist = load("rdac", "netlist")


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def string():
    return read_string(GDS, "rdac")


# STRING IN THE CELL

def test_string_segments_and_dummies(string, sizing):
    rdac = sizing["rdac"]
    assert len(string.bars) == SEGMENTS + 2
    assert string.dummies == [0, SEGMENTS + 1]
    for index in string.dummies:
        assert (string.bars[index].bottom, string.bars[index].top) == ("VSS", "VSS")
    assert {bar.length for bar in string.bars} == {round(rdac["segment_l_um"] * 1000)}
    assert {bar.width for bar in string.bars} == {1410}


def test_string_order_is_interdigitated(string):
    positions = resistor_string.order(SEGMENTS)
    expected = [positions.index(segment) + 1 for segment in range(SEGMENTS)]
    assert string.walk == expected
    assert string.nets == [f"T{tap}" for tap in range(SEGMENTS + 1)]


# SCHEMATIC

def test_schematic_matches_the_tap_kinds(sizing):
    rdac = sizing["rdac"]
    text = (ROOT / "blocks" / "rdac" / "rdac.spice").read_text()
    kinds = tap_kinds(rdac)
    header = re.search(r"^\.subckt rdac (.*)$", text, re.M).group(1).split()
    assert header == ports(kinds)
    switches = re.findall(r"^XMS([PN])(B?)(\d+) (\S+) \S+ T(\d+) (\S+)", text, re.M)
    assert len(switches) == sum(len(select_pins(side, tap, kind)) for side in "PN" for tap, kind in kinds.items())
    for side, inverted, tap, output, source, body in switches:
        assert tap == source and output == f"OUT{side}"
        assert body == ("VDDA" if inverted else "VSS")


def test_transistor_count(sizing):
    # Two power-down switches and the one-hot tap switches of both outputs.
    text = netlist.netlist(sizing["rdac"])
    count = len(re.findall(r"^XM", text, re.M))
    assert count == sizing["rdac"]["transistors"]
    assert count <= 80


def test_unknown_tap_kind_is_refused(sizing):
    rdac = dict(sizing["rdac"])
    rdac["tap_kind"] = dict(rdac["tap_kind"], **{"5": "x"})
    with pytest.raises(ValueError, match="tap 5"):
        netlist.netlist(rdac)


# BENCH

def test_selects_are_one_hot(sizing):
    kinds = tap_kinds(sizing["rdac"])
    for side in ("P", "N"):
        for time in np.arange(0.0, bench.STOP_NS, 0.5):
            active = [tap for tap in kinds for on, off in bench.select_intervals(side, tap) if on < time < off]
            assert len(active) <= 1, (side, time, active)


def test_string_is_off_whenever_the_outputs_are_held():
    for hold_on, hold_off in bench.hold_intervals():
        for phase in bench.PHASES:
            assert hold_off < phase["wake"] or hold_on > phase["end"]


def test_bench_drives_every_select(sizing):
    text = bench.deck(sizing["rdac"], sizing)
    for pin in ports(tap_kinds(sizing["rdac"]))[6:-2]:
        assert re.search(rf"^V{pin} {pin.lower()} 0 PWL", text, re.M), pin


# SETTLING POST-PROCESSOR

def write_record(folder, outputs, taps, times):
    names = ["v(outp)", "v(outn)"] + [f"v(xdut.t{tap})" for tap in bench.probed_taps()]
    rows = [" ".join(names)]
    for index, time in enumerate(times):
        values = [outputs["P"][index], outputs["N"][index]] + [taps[tap][index] for tap in bench.probed_taps()]
        rows.append(" ".join(f"{value:.9e}" for value in [time] + values))
    (folder / "settle.dat").write_text("time " + "\n".join(rows) + "\n")


def exponential_record(tau_ns, vdd=1.8, stuck=None):
    """Outputs that approach each phase's tap from the one before with one time constant."""
    times = np.arange(0.0, bench.STOP_NS + 0.05, 0.05) * 1e-9
    step = vdd / SEGMENTS
    taps = {tap: np.full(times.shape, tap * step) for tap in bench.probed_taps()}
    outputs = {}
    for side in ("P", "N"):
        wave = np.full(times.shape, vdd / 2)
        for phase in bench.PHASES:
            start, end = phase["start"] * 1e-9, phase["end"] * 1e-9
            before = phase["before"].get(side)
            initial = vdd / 2 if before is None or stuck == side else before * step
            if before is not None:
                wake = phase["wake"] * 1e-9
                wave[(times >= wake) & (times < start)] = initial
            inside = (times >= start) & (times <= end)
            final = phase["after"][side] * step
            wave[inside] = final + (initial - final) * np.exp(-(times[inside] - start) / (tau_ns * 1e-9))
        outputs[side] = wave
    return outputs, taps, times


def test_post_measures_an_exponential(tmp_path):
    outputs, taps, times = exponential_record(2.0)
    write_record(tmp_path, outputs, taps, times)
    figures = settle_post.measure(tmp_path, 1.8)
    # A step of n taps into a band of a quarter tap takes tau ln(4 n).
    for value in figures["settle_ns"].values():
        assert value == pytest.approx(2.0 * np.log(32), rel=0.01)
    assert figures["settle_mid_ns"] == pytest.approx({"p15": 2.0 * np.log(4), "n17": 2.0 * np.log(4)}, rel=0.01)
    assert figures["settle_four_ns"] == pytest.approx({"p20": 2.0 * np.log(16), "n12": 2.0 * np.log(16)}, rel=0.01)


def test_post_refuses_a_move_from_a_tap_never_reached(tmp_path):
    outputs, taps, times = exponential_record(2.0, stuck="N")
    write_record(tmp_path, outputs, taps, times)
    with pytest.raises(SettleError, match="output N"):
        settle_post.measure(tmp_path, 1.8)


def test_post_refuses_a_record_that_never_settles(tmp_path):
    outputs, taps, times = exponential_record(60.0)
    write_record(tmp_path, outputs, taps, times)
    with pytest.raises(SettleError):
        settle_post.measure(tmp_path, 1.8)


def test_post_refuses_a_missing_record(tmp_path):
    with pytest.raises(SettleError):
        settle_post.measure(tmp_path, 1.8)


# REPORT

report = load("rdac", "report")


def test_report_picks_the_worst_run_in_either_order():
    rdac = {"c_load_ff": {"total": 100.0, "wiring": 20.0},
            "settle_ns": {corner: {temp: 10.0 for temp in report.TEMPERATURES} for corner in report.CORNERS}}
    slow = {"settle_ns": 30.0, "settle_mid_ns": 5.0, "settle_four_ns": 7.0}
    fast = {"settle_ns": 20.0, "settle_mid_ns": 9.0, "settle_four_ns": 3.0}
    wiring = {"OUTP": 50.0, "OUTN": 40.0}
    for first, second in ((slow, fast), (fast, slow)):
        runs = {("tt", "27"): first, ("slow_hot", "-40"): second}
        text = report.render(rdac, runs, wiring)
        assert "worst 8-tap move takes 30.0 ns" in text
        assert "worst one-tap move 9.0 ns" in text
        assert "Their worst, 7.0 ns" in text
        assert "100.0 fF to 150.0 fF" in text


def test_report_refuses_missing_and_garbled_runs(tmp_path):
    with pytest.raises(report.ReportError, match="no post-processor output"):
        report.read_post(tmp_path / "post.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("settle_ns = 12.0\nsettle_mid_ns twelve\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.read_post(garbled)
    short = tmp_path / "short.log"
    short.write_text("settle_ns = 12.0\nsettle_mid_ns = 3.0\n")
    with pytest.raises(report.ReportError, match="settle_four_ns"):
        report.read_post(short)


def test_report_needs_both_outputs_in_the_extraction(tmp_path):
    path = tmp_path / "rdac.spice"
    path.write_text("* extracted\nC1 OUTP VSS 2.5f\nC2 t3 VSS 1.0f\n")
    with pytest.raises(report.ReportError, match="OUTN"):
        report.output_wiring(path)
    path.write_text("C1 OUTP VSS 2.5f\nC2 OUTN VSS lots\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.output_wiring(path)
    path.write_text("C1 OUTP VSS 2.5f\nC2 OUTN OUTP 1e-15\n")
    assert report.output_wiring(path) == pytest.approx({"OUTP": 3.5, "OUTN": 1.0})
