import laygo2.object as lo
import pytest

from domino.primitives import guard_ring
from domino.tech import TechError, rule_nm
from readback import assert_refused, merged_layers

EMPTY = [[0, 0], [10, 10]]


def refused(tmp_path, match, *args, **kwargs):
    assert_refused(guard_ring.write_ring, tmp_path / "ring.gds", match, *args, **kwargs)


# PARAMETERS

def test_inverted_inner_box(tmp_path):
    refused(tmp_path, "inverted", [[10, 0], [0, 10]])
    refused(tmp_path, "inverted", [[0, 10], [10, 0]])
    refused(tmp_path, "inverted", [[0, 0], [0, 10]])


def test_inner_box_below_the_implant_hole(tmp_path):
    refused(tmp_path, r"psdm\.1", [[0, 0], [0.375, 10]])
    refused(tmp_path, r"psdm\.1", [[0, 0], [10, 0.375]])
    refused(tmp_path, r"nsdm\.1", [[0, 0], [0.375, 10]], "n", "VDD", fill_well=True)
    guard_ring.write_ring(tmp_path / "least.gds", [[0, 0], [0.38, 0.38]], "p")


def test_n_well_hole_below_nwell_2a(tmp_path):
    # With the default clearance the n-well hole is the inner box plus 2 x 0.34 um.
    refused(tmp_path, r"nwell\.2a", [[0, 0], [0.585, 10]], "n", "VDD")
    guard_ring.write_ring(tmp_path / "least.gds", [[0, 0], [0.59, 0.59]], "n", "VDD")


def test_clearance_below_least(tmp_path):
    refused(tmp_path, r"psd\.5a", EMPTY, "p", clearance_um=0.12)
    refused(tmp_path, r"difftap\.10", EMPTY, "n", "VDD", clearance_um=0.175)
    guard_ring.write_ring(tmp_path / "p.gds", EMPTY, "p", clearance_um=0.125)
    guard_ring.write_ring(tmp_path / "n.gds", EMPTY, "n", "VDD", clearance_um=0.18)


@pytest.mark.parametrize("inner", ["box", [[0, 0]], [[0, 0], [10, None]], None])
def test_garbled_inner_box(tmp_path, inner):
    refused(tmp_path, "inner box", inner)


def test_unknown_kind(tmp_path):
    refused(tmp_path, "unknown tap kind", EMPTY, "x")


def test_draw_takes_whole_nm():
    design = lo.Design(name="ring", libname="domino")
    with pytest.raises(TechError, match="whole nm"):
        guard_ring.draw(design, [[0, 0], [10.0, 10.0]])
    with pytest.raises(TechError, match="whole nm"):
        guard_ring.draw(design, [[0, 0], [10000, 10000]], clearance=0.3)
    guard_ring.draw(design, [[0, 0], [10000, 10000]])
    with pytest.raises(TechError, match="prefix"):
        guard_ring.draw(design, [[0, 0], [10000, 10000]])


# CLEARANCES

def test_default_clearances():
    assert guard_ring.default_clearance("p") == rule_nm("difftap.3")
    assert guard_ring.default_clearance("n") == rule_nm("difftap.10") + rule_nm("difftap.9")


@pytest.mark.parametrize("order", [(100, 200), (200, 100)])
def test_least_clearance_takes_the_larger_rule(monkeypatch, order):
    implant, well = order
    values = {"nsd.5a": implant, "difftap.10": well}
    monkeypatch.setattr(guard_ring, "rule_nm", lambda name: values.get(name) or rule_nm(name))
    least, name = guard_ring.least_clearance("n")
    assert least == max(order)
    assert name == ("difftap.10" if well > implant else "nsd.5a")


@pytest.mark.parametrize("order", [(300, 250), (250, 300)])
def test_default_clearance_takes_the_larger_rule(monkeypatch, order):
    diff, contact = order
    values = {"difftap.3": diff, "licon.14": contact}
    monkeypatch.setattr(guard_ring, "rule_nm", lambda name: values.get(name) or rule_nm(name))
    assert guard_ring.default_clearance("p") == max(order)


# DRAWN RING

@pytest.mark.parametrize("kind,net", [("p", "VSS"), ("n", "VDD")])
def test_ring_is_closed(tmp_path, kind, net):
    path = guard_ring.write_ring(tmp_path / "ring.gds", EMPTY, kind, net, cellname="ring")
    merged = merged_layers(path, "ring")
    for layer in ("tap", "li1", "met1", "psdm" if kind == "p" else "nsdm"):
        polygons = list(merged(layer).each())
        assert len(polygons) == 1, layer
        assert polygons[0].holes() == 1, layer
    if kind == "n":
        (well,) = merged("nwell").each()
        assert well.holes() == 1
    assert merged("psdm" if kind == "n" else "nsdm").is_empty()


@pytest.mark.parametrize("kind,net", [("p", "VSS"), ("n", "VDD")])
def test_contacts_sit_inside_their_layers(tmp_path, kind, net):
    path = guard_ring.write_ring(tmp_path / "ring.gds", [[0, 0], [3, 7]], kind, net, cellname="ring")
    merged = merged_layers(path, "ring")
    licon, mcon = merged("licon1"), merged("mcon")
    assert licon.count() > 20 and mcon.count() > 20
    assert (licon - merged("tap").sized(-rule_nm("licon.5a"))).is_empty()
    assert (licon - merged("li1")).is_empty()
    assert (mcon - merged("li1")).is_empty()
    assert (mcon - merged("met1").sized(-rule_nm("m1.4"))).is_empty()
    assert licon.space_check(rule_nm("licon.2")).is_empty()
    assert mcon.space_check(rule_nm("ct.2")).is_empty()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_width_and_boxes(kind):
    inner = [[1000, 2000], [6000, 4000]]
    design = lo.Design(name="ring", libname="domino")
    boxes = guard_ring.draw(design, inner, kind)
    reach = guard_ring.ring_width(kind)
    assert boxes["outline"] == [[1000 - reach, 2000 - reach], [6000 + reach, 4000 + reach]]
    clearance = guard_ring.default_clearance(kind)
    (x0, y0), (x1, y1) = boxes["inner"]
    assert x0 <= 1000 - clearance and x1 >= 6000 + clearance
    assert y0 <= 2000 - clearance and y1 >= 4000 + clearance
    assert boxes["bottom"][0] == boxes["outer"][0]
    assert boxes["top"][1] == boxes["outer"][1]
