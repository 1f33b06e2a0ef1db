import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import numpy as np
import pytest

from domino.primitives import resistor_string
from domino.tech import TechError
from readback_string import ReadbackError, read_string, walk

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "resistor_string"
LENGTH = 10.0


@pytest.fixture(scope="module")
def string32(tmp_path_factory):
    path = tmp_path_factory.mktemp("string") / "resistor_string.gds"
    resistor_string.write_string(path, LENGTH, 32)
    return read_string(path)


def refused(tmp_path, match, *args):
    path = tmp_path / "string.gds"
    with pytest.raises(TechError, match=match):
        resistor_string.write_string(path, *args)
    assert not path.exists()


# ORDER

def test_order_interleaves_the_halves():
    placed = resistor_string.order(32)
    assert placed[:6] == [0, 31, 1, 30, 2, 29]
    assert placed[-2:] == [15, 16]
    assert sorted(placed) == list(range(32))
    assert resistor_string.order(4) == [0, 3, 1, 2]
    assert resistor_string.order(2) == [0, 1]


def test_each_half_is_centred():
    placed = resistor_string.order(32)
    middle = (len(placed) - 1) / 2
    for half in (range(16), range(16, 32)):
        positions = [placed.index(segment) for segment in half]
        assert np.mean(positions) == pytest.approx(middle, abs=0.5)


@pytest.mark.parametrize("count", [3, 31, 1, 0])
def test_order_refuses_odd_or_empty_counts(count):
    with pytest.raises(TechError, match="even count"):
        resistor_string.order(count)


# PLAN

def test_plan_of_32_segments():
    layout = resistor_string.plan(LENGTH, 32)
    assert layout.pitch == 1890
    assert (layout.width, layout.height) == (64180, 15280)
    assert sorted(layout.taps) == list(range(33))
    for tap, spec in layout.taps.items():
        assert spec.side == ("bottom" if tap % 2 == 0 else "top")
        expected = "" if tap in (0, 32) else ("met2" if tap > 16 else "met1")
        assert spec.jumper == expected


def test_pins_of_one_side_are_apart():
    layout = resistor_string.plan(LENGTH, 32)
    for side in resistor_string.SIDES:
        xs = sorted(spec.x for spec in layout.taps.values() if spec.side == side)
        assert min(np.diff(xs)) >= resistor_string.JUMPER + 140


def test_bar_gap_takes_the_larger_rule(monkeypatch):
    values = {"poly.9": 480, "npc.2": 270, "rpm.5": 95, "li.3": 170, "m1.2": 140}
    monkeypatch.setattr(resistor_string, "rule_nm", lambda name: values[name])
    assert resistor_string.bar_gap() == 480
    values["rpm.5"] = 200
    assert resistor_string.bar_gap() == 670


def test_outline_takes_the_farther_edge(monkeypatch):
    # The met1 band sets the top and bottom edges unless the rpm margin reaches farther.
    assert resistor_string.plan(LENGTH, 4).body_y == 2080 + 140 + resistor_string.JUMPER
    real = resistor_string.rule_nm
    monkeypatch.setattr(resistor_string, "rule_nm", lambda name: 1000 if name == "rpm.3" else real(name))
    assert resistor_string.plan(LENGTH, 4).body_y == 2080 + 1000


def test_shortest_body_is_drawn(tmp_path):
    assert resistor_string.min_length() == 510
    resistor_string.write_string(tmp_path / "short.gds", 0.51, 2)
    read = read_string(tmp_path / "short.gds")
    assert {bar.length for bar in read.bars} == {510}


def test_smallest_string_is_drawn(tmp_path):
    resistor_string.write_string(tmp_path / "two.gds", LENGTH, 2)
    assert len(read_string(tmp_path / "two.gds").walk) == 2


# REFUSED PARAMETERS

def test_odd_count(tmp_path):
    refused(tmp_path, "even count", LENGTH, 5)


def test_count_zero(tmp_path):
    refused(tmp_path, "even count", LENGTH, 0)


def test_length_below_the_body_rule(tmp_path):
    refused(tmp_path, r"P\+ poly\.1a", 0.505, 4)


def test_length_off_grid(tmp_path):
    refused(tmp_path, "manufacturing grid", 10.002, 4)


def test_no_dummies(tmp_path):
    refused(tmp_path, "dummy", LENGTH, 4, 0)


# DRAWING

def test_pins_sit_on_the_outline():
    layout = resistor_string.plan(LENGTH, 32)
    origin = (1000, 2000)
    design = lo.Design(name="probe", libname="domino")
    pins, dummies = resistor_string.draw(design, layout, origin=origin)
    assert len(dummies) == 2
    for tap, box in pins.items():
        spec = layout.taps[tap]
        (x0, y0), (x1, y1) = box
        assert (x0 + x1) // 2 == origin[0] + spec.x
        if spec.side == "bottom":
            assert y0 == origin[1]
        else:
            assert y1 == origin[1] + layout.height


def test_origin_off_grid():
    design = lo.Design(name="probe", libname="domino")
    with pytest.raises(TechError, match="manufacturing grid"):
        resistor_string.draw(design, resistor_string.plan(LENGTH, 4), origin=(2, 0))


# READ-BACK

def test_bars_are_alike(string32):
    assert len(string32.bars) == 34
    assert {bar.length for bar in string32.bars} == {10000}
    assert {bar.width for bar in string32.bars} == {resistor_string.BAR_WIDTH}
    assert {bar.poly_width for bar in string32.bars} == {resistor_string.BAR_WIDTH}
    assert set(np.diff([bar.x for bar in string32.bars])) == {1890}


def test_one_dummy_at_each_end(string32):
    assert string32.dummies == [0, 33]
    for index in string32.dummies:
        bar = string32.bars[index]
        assert bar.bottom == bar.top == "DUM"


def test_walk_follows_the_order(string32):
    layout = resistor_string.plan(LENGTH, 32)
    assert string32.walk == [layout.segment_slot(segment) for segment in range(32)]
    assert [string32.walk.index(slot) for slot in range(1, 33)] == resistor_string.order(32)
    assert string32.nets == [f"T{tap}" for tap in range(33)]


def test_walk_finds_a_chain():
    heads = [("DUM", "DUM"), ("A", "B"), ("C", "D"), ("B", "C"), ("DUM", "DUM")]
    assert walk(heads, "A") == ([1, 3, 2], ["A", "B", "C", "D"])


def test_walk_refuses_a_branch():
    with pytest.raises(ReadbackError, match="branches"):
        walk([("A", "B"), ("B", "C"), ("B", "D")], "A")


def test_walk_refuses_a_shorted_bar():
    with pytest.raises(ReadbackError, match="both heads"):
        walk([("A", "B"), ("B", "B")], "A")


def test_walk_needs_its_start():
    with pytest.raises(ReadbackError, match="no bar"):
        walk([("A", "B")], "T0")


def test_readback_of_a_missing_file(tmp_path):
    with pytest.raises(ReadbackError, match="no GDS"):
        read_string(tmp_path / "absent.gds")


def test_readback_of_a_garbled_file():
    with pytest.raises(ReadbackError, match="cannot read"):
        read_string(CASES / "garbled.bin")


def test_readback_without_a_resistor(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("wires")
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 140))
    layout.write(str(tmp_path / "wires.gds"))
    with pytest.raises(ReadbackError, match="no resistor"):
        read_string(tmp_path / "wires.gds")


# SCHEMATICS

def test_schematics_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "schematic.py"), "--out", str(tmp_path)], check=True,
                   env={**os.environ, "PYTHONPATH": str(ROOT)})
    for count in (4, 32):
        name = f"resistor_string_{count}.spice"
        assert (tmp_path / name).read_text() == (CASES / name).read_text()
