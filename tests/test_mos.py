from collections import Counter

import klayout.db as kdb
import pytest

from domino.primitives import mos
from domino.tech import TechError, gds_layer, rule_nm
from readback import (_open, assert_draw_checks, assert_inside_outline, assert_refused, diffusion_gap, drawn_both_ways,
                      merged_layers)

LAYERS = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm", "nwell", "npc")


def refused(tmp_path, match, *args, **kwargs):
    assert_refused(mos.write_device, tmp_path / "device.gds", match, *args, **kwargs)


# READ-BACK

def gates(path, cellname):
    """Poly over diffusion, one polygon for each finger."""
    merged = merged_layers(path, cellname)
    return list((merged("poly") & merged("diff")).each())


def devices(path, cellname):
    """MOS devices that klayout extracts, as (type, W nm, L nm, {terminal: net name})."""
    layout, cell = _open(path, cellname)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(layout.find_layer(*gds_layer(name)), name) for name in LAYERS
             if layout.find_layer(*gds_layer(name)) is not None}
    labels = l2n.make_text_layer(layout.find_layer(*gds_layer("met1", "label")), "met1_label")
    diff, poly = drawn["diff"], drawn["poly"]
    gate = diff & poly
    sd = diff - poly
    nsd, psd = sd & drawn["nsdm"], sd & drawn["psdm"]
    nwell = drawn.get("nwell", l2n.make_layer("nwell_none"))
    kinds = {"nfet": (nsd, gate & drawn["nsdm"]), "pfet": (psd, gate & drawn["psdm"] & nwell)}
    for name, (terminals, channel) in kinds.items():
        extractor = kdb.DeviceExtractorMOS3Transistor(name)
        l2n.extract_devices(extractor, {"SD": terminals, "G": channel, "P": poly})
        l2n.register(terminals, f"{name}_sd")
    for layer in (nsd, psd, poly, drawn["licon1"], drawn["li1"], drawn["mcon"], drawn["met1"]):
        l2n.connect(layer)
    for lower, upper in ((nsd, drawn["licon1"]), (psd, drawn["licon1"]), (poly, drawn["licon1"]),
                         (drawn["licon1"], drawn["li1"]), (drawn["li1"], drawn["mcon"]),
                         (drawn["mcon"], drawn["met1"]), (drawn["met1"], labels)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    found = []
    for device in l2n.netlist().top_circuit().each_device():
        nets = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            nets[terminal] = net.name or net.expanded_name()
        found.append((device.device_class().name, round(device.parameter("W") * 1000),
                      round(device.parameter("L") * 1000), nets))
    return found


def summary(found):
    """Real devices as (type, W, L, gate, sorted source/drain), and dummies (gate, source, drain on one net)."""
    real, dummies = Counter(), Counter()
    for kind, w, l, nets in found:
        ends = tuple(sorted((nets["S"], nets["D"])))
        if len({nets["S"], nets["G"], nets["D"]}) == 1:
            dummies[(kind, w, l, nets["G"])] += 1
        else:
            real[(kind, w, l, nets["G"], ends)] += 1
    return real, dummies


# PARAMETERS

def test_width_below_diff_tap_2(tmp_path):
    refused(tmp_path, r"diff/tap\.2", "nfet", 0.415, 0.15)
    refused(tmp_path, r"diff/tap\.2", "pfet", 0.415, 0.15, 2)


def test_length_below_poly_1a(tmp_path):
    refused(tmp_path, r"poly\.1a", "nfet", 1.0, 0.145)


def test_least_width_and_length_are_drawn(tmp_path):
    path = mos.write_device(tmp_path / "least.gds", "pfet", 0.42, 0.15, 1, 1, "least")
    assert path.stat().st_size > 0


def test_off_grid_width(tmp_path):
    refused(tmp_path, "manufacturing grid", "nfet", 0.4213, 0.15)
    refused(tmp_path, "manufacturing grid", "nfet", 1.0, 0.1512)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2", None, True])
def test_bad_finger_count(tmp_path, fingers):
    refused(tmp_path, "fingers", "nfet", 1.0, 0.15, fingers)


@pytest.mark.parametrize("dummies", [0, 2.0, None])
def test_bad_dummy_count(tmp_path, dummies):
    refused(tmp_path, "dummies", "nfet", 1.0, 0.15, 1, dummies)


@pytest.mark.parametrize("kind", ["nmos", "NFET", "", None])
def test_unknown_kind(tmp_path, kind):
    refused(tmp_path, "unknown device kind", kind, 1.0, 0.15)


@pytest.mark.parametrize("value", ["1.0", None, [1.0]])
def test_garbled_width(tmp_path, value):
    refused(tmp_path, "not a length", "nfet", value, 0.15)


def test_unknown_dummy_tie(tmp_path):
    refused(tmp_path, "dummy_tie", "nfet", 1.0, 0.15, dummy_tie="floating")


def test_bad_gate_side_and_origin():
    assert_draw_checks(mos.draw, mos.plan("nfet", 1.0, 0.15), (3, 0), (10000, 0))


# READ-BACK OF WRITTEN DEVICES

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers,dummies", [(1, 1), (2, 1), (4, 1), (3, 2)])
def test_fingers_over_diffusion(tmp_path, kind, fingers, dummies):
    path = mos.write_device(tmp_path / "device.gds", kind, 1.0, 0.15, fingers, dummies, "device")
    found = gates(path, "device")
    assert len(found) == fingers + 2 * dummies
    assert {polygon.bbox().width() for polygon in found} == {150}
    assert {polygon.bbox().height() for polygon in found} == {1000}


def test_long_gates_stay_equal(tmp_path):
    path = mos.write_device(tmp_path / "long.gds", "nfet", 0.6, 0.505, 3, 2, "long")
    found = gates(path, "long")
    assert len(found) == 7
    assert {polygon.bbox().width() for polygon in found} == {505}


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_terminals_and_shorted_dummies(tmp_path, kind, fingers):
    path = mos.write_device(tmp_path / "device.gds", kind, 1.0, 0.15, fingers, 1, "device")
    real, dummies = summary(devices(path, "device"))
    assert real == {(kind, 1000, 150, "G", ("D", "S")): fingers}
    # The right-hand dummy sits beside the last column: s with an even finger count, else d.
    ends = "S" if fingers % 2 == 0 else "D"
    assert dummies == Counter([(kind, 1000, 150, "S"), (kind, 1000, 150, ends)])


def test_even_fingers_end_on_source():
    layout = mos.plan("nfet", 1.0, 0.15, 4)
    source, drain = layout.pins["s"], layout.pins["d"]
    assert source[0][0] < drain[0][0] and source[1][0] > drain[1][0]


def test_body_tied_dummies_come_out_on_b(tmp_path):
    path = mos.write_device(tmp_path / "body.gds", "nfet", 1.0, 0.15, 2, 1, "body", dummy_tie="body")
    real, dummies = summary(devices(path, "body"))
    assert real[("nfet", 1000, 150, "G", ("D", "S"))] == 2
    assert real[("nfet", 1000, 150, "B", ("S", "S"))] == 2
    assert not dummies
    assert "b" in mos.plan("nfet", 1.0, 0.15, dummy_tie="body").pins
    assert "b" not in mos.plan("nfet", 1.0, 0.15).pins


# OUTLINE, MIRROR AND ROW PITCH

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_outline_holds_every_shape(kind):
    assert_inside_outline(mos.plan(kind, 2.0, 0.15, 2))


def test_pfet_well_encloses_its_diffusion():
    layout = mos.plan("pfet", 0.42, 0.15)
    (well,) = [box for layer, box in layout.shapes if layer == "nwell"]
    (dx0, dy0), (dx1, dy1) = layout.diffusion
    enclosure = rule_nm("difftap.8")
    assert well[0][0] <= dx0 - enclosure and well[1][0] >= dx1 + enclosure
    assert well[0][1] <= dy0 - enclosure and well[1][1] >= dy1 + enclosure
    assert well[1][1] - well[0][1] >= rule_nm("nwell.1")


def test_bottom_gate_side_mirrors():
    top, bottom = drawn_both_ways(mos.draw, mos.plan("nfet", 1.0, 0.15, 2), ("g", "s", "d"))
    assert top["g"][0][1] > top["s"][0][1]
    assert bottom["g"][1][1] < bottom["s"][0][1]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_row_offset_keeps_diffusion_spacing_exactly(kind):
    # Unequal devices in both orders; 5 nm less would break difftap.3.
    narrow, wide = mos.plan(kind, 1.0, 0.15, 2), mos.plan(kind, 2.0, 0.27, 1, 2)
    for first, second in ((narrow, wide), (wide, narrow)):
        assert diffusion_gap(first, second) == rule_nm("difftap.3")
        assert mos.row_pitch(first, second) == mos.row_pitch(second, first)


def test_pfet_row_overlaps_the_well_margin():
    layout = mos.plan("pfet", 1.0, 0.15, 2)
    assert mos.row_pitch(layout) < layout.width
    assert mos.row_pitch(mos.plan("nfet", 1.0, 0.15, 2)) == mos.plan("nfet", 1.0, 0.15, 2).width


def test_row_of_mixed_kinds_is_refused():
    with pytest.raises(TechError, match="one kind"):
        mos.row_pitch(mos.plan("nfet", 1.0, 0.15), mos.plan("pfet", 1.0, 0.15))


def test_strap_grows_to_the_least_area():
    short = [[0, 0], [290, 230]]
    grown = mos._grow_to_area(short, 0.083)
    assert (grown[1][0] - grown[0][0]) * 230 >= 83000
    assert grown[0][0] < 0 and grown[1][0] > 290
    long = [[0, 0], [400, 230]]
    assert mos._grow_to_area(long, 0.083) == long
