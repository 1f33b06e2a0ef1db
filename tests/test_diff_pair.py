from collections import Counter
from fractions import Fraction

import klayout.db as kdb
import pytest

from domino import gds
from domino.primitives import diff_pair, mos
from domino.tech import TechError, gds_layer, rule_nm
from readback import (ReadbackError, _open, assert_draw_checks, assert_inside_outline, assert_refused, diffusion_gap,
                      drawn_both_ways, stack_nets)
from test_mos import devices, summary

PINS = {"ga", "gb", "da", "db", "s"}
STACK = ("poly", "licon1", "li1", "mcon", "met1")
LABELS = {"met1": gds_layer("met1", "label")}
SPACINGS = {"poly": "poly.2", "licon1": "licon.2", "li1": "li.3", "mcon": "ct.2", "met1": "m1.2", "diff": "difftap.3"}


def refused(tmp_path, match, *args, **kwargs):
    assert_refused(diff_pair.write_pair, tmp_path / "pair.gds", match, *args, **kwargs)


# READ-BACK

def extract(path, cellname):
    """Nets of the poly to met1 stack of a written cell, named by their met1 labels, and the gates."""
    layout, cell, indices, l2n, regions, names = stack_nets(path, cellname, STACK, LABELS)
    diff = kdb.Region(cell.begin_shapes_rec(indices["diff"])).merged()
    poly = kdb.Region(cell.begin_shapes_rec(indices["poly"])).merged()
    return l2n, regions, names, poly & diff


def drawn_gates(path, cellname):
    """Each gate over the diffusion as (net of its poly, box)."""
    l2n, regions, names, channels = extract(path, cellname)
    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        net = l2n.probe_net(regions["poly"], box.center())
        if net is None or net.cluster_id not in names:
            raise ReadbackError(f"gate at {box} is on no labelled net")
        found.append((names[net.cluster_id], box))
    return found


def centroid(boxes):
    """Exact mean of the box centres, in nm."""
    count = len(boxes)
    return (Fraction(sum(box.left + box.right for box in boxes), 2 * count),
            Fraction(sum(box.bottom + box.top for box in boxes), 2 * count))


def cuts_per_net(path, cellname, layer):
    l2n, regions, names, _channels = extract(path, cellname)
    counts = {}
    for net in l2n.netlist().top_circuit().each_net():
        if net.cluster_id in names:
            counts[names[net.cluster_id]] = l2n.shapes_of_net(net, regions[layer], True).count()
    return counts


# PARAMETERS

@pytest.mark.parametrize("fingers", [3, 5, 7])
def test_odd_fingers(tmp_path, fingers):
    refused(tmp_path, "odd", "nfet", 1.0, 0.15, fingers)


@pytest.mark.parametrize("fingers", [1, 0, -2])
def test_fingers_below_2(tmp_path, fingers):
    refused(tmp_path, "fingers .* below 2", "nfet", 1.0, 0.15, fingers)


def test_width_below_diff_tap_2(tmp_path):
    refused(tmp_path, r"diff/tap\.2", "nfet", 0.415, 0.15, 4)
    refused(tmp_path, r"diff/tap\.2", "pfet", 0.415, 0.15, 2)


def test_length_below_poly_1a(tmp_path):
    refused(tmp_path, r"poly\.1a", "nfet", 1.0, 0.145, 4)


def test_least_width_length_and_fingers_are_drawn(tmp_path):
    path = diff_pair.write_pair(tmp_path / "least.gds", "pfet", 0.42, 0.15, 2, 1, "least")
    assert path.stat().st_size > 0


def test_off_grid_lengths(tmp_path):
    refused(tmp_path, "manufacturing grid", "nfet", 1.0013, 0.15, 4)
    refused(tmp_path, "manufacturing grid", "nfet", 1.0, 0.1512, 4)


@pytest.mark.parametrize("kind", ["nmos", "NFET", "", None])
def test_unknown_kind(tmp_path, kind):
    refused(tmp_path, "unknown device kind", kind, 1.0, 0.15, 4)


@pytest.mark.parametrize("fingers", ["4", 4.0, None, True, [4]])
def test_garbled_finger_count(tmp_path, fingers):
    refused(tmp_path, "fingers must be a whole number", "nfet", 1.0, 0.15, fingers)


@pytest.mark.parametrize("value", ["1.0", None, [1.0], True])
def test_garbled_width_and_length(tmp_path, value):
    refused(tmp_path, "not a length", "nfet", value, 0.15, 4)
    refused(tmp_path, "not a length", "pfet", 1.0, value, 4)


@pytest.mark.parametrize("dummies", [0, 1.0, None])
def test_bad_dummy_count(tmp_path, dummies):
    refused(tmp_path, "dummies", "nfet", 1.0, 0.15, 4, dummies)


def test_bad_gate_side_origin_and_prefix():
    assert_draw_checks(diff_pair.draw, diff_pair.plan("nfet", 1.0, 0.15, 4), (0, 7), (20000, 0))


def test_broken_centroid_is_refused(monkeypatch):
    # A B in whole units, the pattern that a pair count of 1 would give without the single-finger rule.
    monkeypatch.setattr(diff_pair, "pattern", lambda fingers: ("aabb", ["s", "da", "s", "db", "s"]))
    with pytest.raises(TechError, match="common centroid broken"):
        diff_pair.plan("nfet", 1.0, 0.15, 2)


def test_centroid_of_an_unknown_device():
    with pytest.raises(TechError, match="no device"):
        diff_pair.plan("nfet", 1.0, 0.15, 4).centroid("c")


# PATTERN

@pytest.mark.parametrize("fingers,gates,columns", [
    (2, "abba", "da s db s da"),
    (4, "aabbbbaa", "s da s db s db s da s"),
    (6, "abbaabbaabba", "da s db s da s db s da s db s da"),
    (8, "aabbbbaaaabbbbaa", "s da s db s db s da s da s db s db s da s"),
])
def test_pattern(fingers, gates, columns):
    assert diff_pair.pattern(fingers) == (gates, columns.split())
    assert Counter(gates) == {"a": fingers, "b": fingers}


# READ-BACK OF WRITTEN PAIRS

CASES = [("nfet", 2.0, 0.5, 4, 1), ("pfet", 1.0, 0.15, 8, 1), ("nfet", 1.0, 0.15, 2, 1),
         ("pfet", 0.42, 0.15, 2, 2), ("nfet", 1.0, 0.15, 6, 2), ("pfet", 0.6, 0.25, 12, 1)]


@pytest.mark.parametrize("kind,w,l,fingers,dummies", CASES)
def test_centroids_of_drawn_gates_coincide(tmp_path, kind, w, l, fingers, dummies):
    path = diff_pair.write_pair(tmp_path / "pair.gds", kind, w, l, fingers, dummies, "pair")
    found = drawn_gates(path, "pair")
    by_net = {}
    for name, box in found:
        by_net.setdefault(name, []).append(box)
    dummy_net = "S" if fingers % 4 == 0 else "DA"
    assert {name: len(boxes) for name, boxes in by_net.items()} == {"GA": fingers, "GB": fingers,
                                                                    dummy_net: 2 * dummies}
    assert centroid(by_net["GA"]) == centroid(by_net["GB"])
    layout = diff_pair.plan(kind, w, l, fingers, dummies)
    assert layout.centroid("a") == layout.centroid("b") == centroid(by_net["GA"])
    assert {(box.width(), box.height()) for boxes in by_net.values() for box in boxes} == {(round(l * 1000),
                                                                                           round(w * 1000))}


@pytest.mark.parametrize("kind,w,l,fingers,dummies", CASES)
def test_devices_and_shorted_dummies(tmp_path, kind, w, l, fingers, dummies):
    path = diff_pair.write_pair(tmp_path / "pair.gds", kind, w, l, fingers, dummies, "pair")
    real, dummy = summary(devices(path, "pair"))
    size = (kind, round(w * 1000), round(l * 1000))
    assert real == {size + ("GA", ("DA", "S")): fingers, size + ("GB", ("DB", "S")): fingers}
    dummy_net = "S" if fingers % 4 == 0 else "DA"
    assert dummy == {size + (dummy_net,): 2 * dummies}


def test_labels_read_back_on_their_pins(tmp_path):
    path = diff_pair.write_pair(tmp_path / "pair.gds", "nfet", 1.0, 0.15, 4, 1, "pair")
    _l2n, _regions, names, _channels = extract(path, "pair")
    assert sorted(names.values()) == ["B", "DA", "DB", "GA", "GB", "S"]
    pins = gds.read_pins(path)
    layout = diff_pair.plan("nfet", 1.0, 0.15, 4, 1)
    for name in PINS:
        assert pins[name.upper()] == ("met1", layout.pins[name])
    assert pins["B"][0] == "met1"


def test_garbled_gds_is_refused_by_the_read_back(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream\xff" * 20)
    with pytest.raises(ReadbackError, match="cannot read"):
        drawn_gates(path, "pair")
    with pytest.raises(ReadbackError, match="no GDS"):
        drawn_gates(tmp_path / "missing.gds", "pair")


@pytest.mark.parametrize("fingers", [4, 8])
def test_same_contacts_on_a_and_b(tmp_path, fingers):
    path = diff_pair.write_pair(tmp_path / "pair.gds", "nfet", 1.0, 0.15, fingers, 1, "pair")
    for layer in ("licon1", "mcon"):
        counts = cuts_per_net(path, "pair", layer)
        assert counts["GA"] == counts["GB"] > 0, layer
        assert counts["DA"] == counts["DB"] > 0, layer
    assert cuts_per_net(path, "pair", "mcon")["DA"] == fingers // 2


def test_two_mod_four_gives_da_one_column_more(tmp_path):
    path = diff_pair.write_pair(tmp_path / "pair.gds", "nfet", 1.0, 0.15, 6, 1, "pair")
    counts = cuts_per_net(path, "pair", "mcon")
    assert counts["GA"] == counts["GB"] == 6
    assert (counts["DA"], counts["DB"]) == (4, 3)


@pytest.mark.parametrize("kind,w,l,fingers,dummies", [("nfet", 1.0, 0.15, 4, 1), ("pfet", 0.42, 0.15, 2, 1),
                                                      ("nfet", 0.6, 0.2, 6, 2)])
def test_written_cell_keeps_its_spacings(tmp_path, kind, w, l, fingers, dummies):
    # The pads of one row stand 220 nm from the other device's fingers at L 0.15 um, against poly.2.
    path = diff_pair.write_pair(tmp_path / "pair.gds", kind, w, l, fingers, dummies, "pair")
    layout, cell = _open(path, "pair")
    for layer, name in SPACINGS.items():
        region = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*gds_layer(layer)))).merged()
        assert region.space_check(rule_nm(name)).is_empty(), name


# PINS, OUTLINE AND ROW

@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_pins_and_equal_straps(fingers):
    layout = diff_pair.plan("pfet", 1.0, 0.15, fingers)
    assert set(layout.pins) == PINS
    pins = layout.pins
    for one, other in (("ga", "gb"), ("da", "db")):
        assert pins[one][0][0] == pins[other][0][0] and pins[one][1][0] == pins[other][1][0]
        assert pins[one][1][1] - pins[one][0][1] == pins[other][1][1] - pins[other][0][1]
    # Gates on top, GA nearest; straps below, S nearest.
    assert pins["gb"][0][1] > pins["ga"][1][1] > pins["ga"][0][1] > layout.diffusion[1][1]
    assert layout.diffusion[0][1] >= pins["s"][1][1] > pins["s"][0][1] > pins["da"][1][1] > pins["db"][1][1]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_outline_holds_every_shape(kind):
    assert_inside_outline(diff_pair.plan(kind, 2.0, 0.15, 4))


def test_bottom_gate_side_mirrors():
    _top, bottom = drawn_both_ways(diff_pair.draw, diff_pair.plan("nfet", 1.0, 0.15, 4), sorted(PINS))
    assert bottom["gb"][1][1] < bottom["ga"][0][1] < bottom["s"][0][1]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_row_offset_beside_a_mos_device_keeps_diffusion_spacing(kind):
    # Both orders, and a second pair; 5 nm less would break difftap.3.
    pair, device = diff_pair.plan(kind, 1.0, 0.15, 4), mos.plan(kind, 2.0, 0.27, 1, 2)
    for first, second in ((pair, device), (device, pair), (pair, diff_pair.plan(kind, 0.5, 0.15, 2, 2))):
        assert diffusion_gap(first, second) == rule_nm("difftap.3")


def test_row_of_mixed_kinds_is_refused():
    with pytest.raises(TechError, match="one kind"):
        mos.row_offset(diff_pair.plan("nfet", 1.0, 0.15, 4), mos.plan("pfet", 1.0, 0.15))


def test_body_tap_sits_above_the_gb_row():
    layout = diff_pair.plan("pfet", 1.0, 0.15, 4)
    rects, tap, outline = diff_pair.body_tap(layout)
    assert tap[0][1] - layout.pins["gb"][1][1] >= rule_nm("m1.2")
    assert outline[1][1] > layout.height
    assert any(rect.layer[0] == "nwell" for rect in rects)
