import sys
from collections import Counter
from pathlib import Path

import numpy as np
import klayout.db as kdb
import pytest

from readback import CONDUCTORS, LABELS, ReadbackError, read

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "cdac.gds"
sys.path.insert(0, str(ROOT / "blocks" / "cdac"))
from groups import COLUMNS, GROUPS, ROWS, SIDES, bottom_net  # noqa: E402

TOP_LAYERS = {"met5", "capm2", "via4"}


@pytest.fixture(scope="module")
def units():
    return read(GDS).units


# MEASURES

def pitch(units):
    spacings = [np.diff(np.unique([getattr(unit, axis) for unit in units])) for axis in "xy"]
    values, counts = np.unique(np.round(np.concatenate(spacings), 3), return_counts=True)
    return values[counts.argmax()]


def by_side(units):
    """Units of each side; a dummy goes with the nearer active block."""
    centres = {side: np.mean([(u.x, u.y) for u in units if u.top == spec["top"]], axis=0)
               for side, spec in SIDES.items()}
    sides = {side: [] for side in SIDES}
    for unit in units:
        side = min(centres, key=lambda name: np.hypot(*(centres[name] - (unit.x, unit.y))))
        sides[side].append(unit)
    return sides


def counts(units):
    return {side: Counter((u.top, u.bottom) for u in part) for side, part in by_side(units).items()}


def expected(side):
    table = Counter({(SIDES[side]["top"], bottom_net(side, name)): count for name, count in GROUPS})
    table[("VSS", "VSS")] = 2 * (ROWS + COLUMNS) + 4
    return table


def offsets(units, side):
    active = [u for u in units if u.top == SIDES[side]["top"]]
    centre = np.mean([(u.x, u.y) for u in active], axis=0)
    groups = {}
    for unit in active:
        groups.setdefault(unit.bottom, []).append((unit.x, unit.y))
    return {net: np.hypot(*(np.mean(points, axis=0) - centre)) for net, points in groups.items()}


def largest(offsets):
    net = max(offsets, key=offsets.get)
    return net, offsets[net]


def ring_faults(units, side):
    """Ring sites with no dummy, and dummies off the ring."""
    step, part = pitch(units), by_side(units)[side]
    x0, y0 = min(u.x for u in units), min(u.y for u in units)

    def sites(chosen):
        return {(round((u.x - x0) / step), round((u.y - y0) / step)) for u in chosen}
    active = sites(u for u in part if u.top == SIDES[side]["top"])
    dummies = sites(u for u in part if u.top == u.bottom == "VSS")
    columns, rows = zip(*active)
    ring = {(column, row) for column in range(min(columns) - 1, max(columns) + 2)
            for row in range(min(rows) - 1, max(rows) + 2)
            if not (min(columns) <= column <= max(columns) and min(rows) <= row <= max(rows))}
    return ring - dummies, dummies - ring


# LAYOUT CHECKS

@pytest.mark.parametrize("side", SIDES)
def test_group_and_dummy_counts(units, side):
    assert counts(units)[side] == expected(side)


@pytest.mark.parametrize("side", SIDES)
def test_groups_share_the_centre(units, side):
    net, offset = largest(offsets(units, side))
    assert offset <= pitch(units), f"{net} is {offset:.2f} um off centre"


@pytest.mark.parametrize("side", SIDES)
def test_dummy_ring_closed(units, side):
    assert ring_faults(units, side) == (set(), set())


@pytest.mark.parametrize("side", SIDES)
def test_top_plate_layers(side):
    assert read(GDS).layers[SIDES[side]["top"]] <= TOP_LAYERS


# CHECKS OF THE CHECKER

def edited(tmp_path, change):
    layout = kdb.Layout()
    layout.read(str(GDS))
    change(layout, layout.cell("cdac"))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def shapes(layout, cell, layer):
    return cell.shapes(layout.find_layer(*CONDUCTORS[layer]))


def remove_unit(unit):
    def change(layout, cell):
        point = kdb.DPoint(unit.x, unit.y).to_itype(layout.dbu)
        for layer in ("capm2", "via4"):
            container = shapes(layout, cell, layer)
            container.erase(next(s for s in container.each() if s.bbox().contains(point)))
    return change


def test_largest_offset_either_order():
    assert largest({"BP6": 0.5, "BP0": 4.5}) == ("BP0", 4.5)
    assert largest({"BP0": 4.5, "BP6": 0.5}) == ("BP0", 4.5)


def test_checker_finds_missing_unit(tmp_path, units):
    unit = next(u for u in units if u.bottom == bottom_net("P", "6"))
    case = read(edited(tmp_path, remove_unit(unit))).units
    assert counts(case)["P"][("CTOPP", "BP6")] == 63
    assert counts(case)["P"] != expected("P")


def test_checker_finds_ring_gap(tmp_path, units):
    unit = min((u for u in units if u.top == "VSS"), key=lambda u: (u.x, u.y))
    case = read(edited(tmp_path, remove_unit(unit))).units
    gaps, strays = ring_faults(case, "P")
    assert len(gaps) == 1 and not strays


def test_checker_finds_top_plate_on_met4(tmp_path):
    def change(layout, cell):
        pin = next(s.text.trans.disp for s in cell.shapes(layout.find_layer(*LABELS["met5"])).each()
                   if s.text.string == "CTOPP")
        shapes(layout, cell, "met4").insert(kdb.Box(pin.x - 400, pin.y - 400, pin.x + 400, pin.y + 5600))
        shapes(layout, cell, "via4").insert(kdb.Box(pin.x - 400, pin.y - 400, pin.x + 400, pin.y + 400))
    layers = read(edited(tmp_path, change)).layers["CTOPP"]
    assert "met4" in layers and not layers <= TOP_LAYERS


def test_checker_finds_group_off_centre(tmp_path, units):
    # Swap the via3 drops of the upper BP1 unit and the lowest active unit of its column.
    moved = max((u for u in units if u.bottom == "BP1"), key=lambda u: u.y)
    other = min((u for u in units if u.x == moved.x and u.top == "CTOPP"), key=lambda u: u.y)
    half = pitch(units) / 2

    def change(layout, cell):
        via3 = shapes(layout, cell, "via3")
        drops = [next(s for s in via3.each() if abs(s.dbbox().center().x - u.x) < half
                      and abs(s.dbbox().center().y - u.y) < half) for u in (moved, other)]
        shift = drops[1].bbox().center().x - drops[0].bbox().center().x
        via3.transform(drops[0], kdb.Trans(shift, 0))
        via3.transform(drops[1], kdb.Trans(-shift, 0))
    case = read(edited(tmp_path, change)).units
    assert counts(case)["P"] == expected("P")
    net, offset = largest(offsets(case, "P"))
    assert net == "BP1" and offset > pitch(case)


def test_reader_raises_on_bad_input(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(GDS.read_bytes()[:2000])
    no_capm2 = edited(tmp_path, lambda layout, cell: shapes(layout, cell, "capm2").clear())
    for path, top in ((tmp_path / "missing.gds", "cdac"), (garbled, "cdac"), (GDS, "sar"), (no_capm2, "cdac")):
        with pytest.raises(ReadbackError):
            read(path, top)


def test_reader_raises_on_unlabelled_plate(tmp_path):
    def change(layout, cell):
        labels = cell.shapes(layout.find_layer(*LABELS["met4"]))
        labels.erase(next(s for s in labels.each() if s.text.string == "BP0"))
    with pytest.raises(ReadbackError, match="no label"):
        read(edited(tmp_path, change))
