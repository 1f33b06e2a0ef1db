import klayout.db as kdb
import laygo2.object as lo
import pytest

from domino import gds
from domino.primitives import deep_nwell, guard_ring
from domino.tech import TechError, rule, rule_nm
from readback import assert_refused, merged_layers

SMALL = [[0, 0], [0.59, 0.59]]
LARGE = [[0, 0], [12, 6]]


def refused(tmp_path, match, *args, **kwargs):
    assert_refused(deep_nwell.write_dnw, tmp_path / "dnw.gds", match, *args, **kwargs)


def box_region(box):
    (x0, y0), (x1, y1) = box
    return kdb.Region(kdb.Box(x0, y0, x1, y1))


# RULES

def test_rules_read_under_their_names():
    assert rule_nm(deep_nwell.WIDTH_READ) == 3000
    assert rule_nm("dnwell.3") == 6300
    assert rule_nm("nwell.5") == 400
    assert rule_nm("nwell.6") == 1030
    assert rule_nm("nwell.7") == 4500
    # The deck's dnwell.2 is the spacing, so it must never be read as the width.
    assert rule("dnwell.2") == 6.3


def test_keep_out():
    assert deep_nwell.keep_out() == (4100, "nwell.7")
    assert deep_nwell.keep_out("dnwell") == (5900, "dnwell.3")
    with pytest.raises(TechError, match="keep-out"):
        deep_nwell.keep_out("pwell")


@pytest.mark.parametrize("values,expected", [({"dnwell.3": 6300, "nwell.7": 4500}, (5500, "dnwell.3")),
                                             ({"dnwell.3": 4000, "nwell.7": 4500}, (4100, "nwell.7"))])
def test_ring_spacing_takes_the_larger_rule(monkeypatch, values, expected):
    monkeypatch.setattr(deep_nwell, "rule_nm", lambda name: values.get(name) or rule_nm(name))
    assert deep_nwell.ring_spacing() == expected


# PARAMETERS

def test_inverted_inner_box(tmp_path):
    refused(tmp_path, "inverted", [[10, 0], [0, 10]])
    refused(tmp_path, "inverted", [[0, 10], [10, 0]])
    refused(tmp_path, "inverted", [[0, 0], [0, 10]])


@pytest.mark.parametrize("inner", ["box", [[0, 0]], [[0, 0], [10, None]], None])
def test_garbled_inner_box(tmp_path, inner):
    refused(tmp_path, "inner box", inner)


def test_off_grid(tmp_path):
    refused(tmp_path, "manufacturing grid", [[0, 0], [10.0023, 10]])
    refused(tmp_path, "manufacturing grid", SMALL, clearance_um=0.523)
    design = lo.Design(name="dnw", libname="domino")
    with pytest.raises(TechError, match="manufacturing grid"):
        deep_nwell.draw(design, [[0, 0], [10002, 10000]])
    with pytest.raises(TechError, match="whole nm"):
        deep_nwell.draw(design, [[0, 0], [10000.0, 10000]])
    assert not design.elements


def test_box_below_the_n_well_hole(tmp_path):
    # With the default clearance the hole is the inner box plus 2 x 0.34 um.
    refused(tmp_path, r"nwell\.2a", [[0, 0], [0.585, 10]])
    refused(tmp_path, r"nwell\.2a", [[0, 0], [10, 0.585]])
    deep_nwell.write_dnw(tmp_path / "least.gds", SMALL)


def test_box_below_the_deep_n_well_width(monkeypatch, tmp_path):
    # At the kit's values nwell.2a binds first, so the width rule is raised to reach it.
    monkeypatch.setattr(deep_nwell, "rule_nm",
                        lambda name: 3340 if name == deep_nwell.WIDTH_READ else rule_nm(name))
    refused(tmp_path, r"dnwell\.2", [[0, 0], [0.595, 10]])
    refused(tmp_path, r"dnwell\.2", [[0, 0], [10, 0.595]])
    deep_nwell.write_dnw(tmp_path / "least.gds", [[0, 0], [0.6, 0.6]])


def test_clearance_below_least(tmp_path):
    refused(tmp_path, r"difftap\.10", LARGE, clearance_um=0.175)
    refused(tmp_path, "not a length", LARGE, clearance_um=True)
    refused(tmp_path, "not a length", LARGE, clearance_um="0.52")
    deep_nwell.write_dnw(tmp_path / "least.gds", LARGE, clearance_um=0.18)


# DRAWN RING

@pytest.mark.parametrize("inner_um", [SMALL, LARGE])
def test_ring_is_closed(tmp_path, inner_um):
    path = deep_nwell.write_dnw(tmp_path / "dnw.gds", inner_um, cellname="dnw")
    merged = merged_layers(path, "dnw")
    for layer in ("tap", "li1", "met1", "nsdm", "nwell"):
        polygons = list(merged(layer).each())
        assert len(polygons) == 1, layer
        assert polygons[0].holes() == 1, layer
    (dnwell,) = merged("dnwell").each()
    assert dnwell.holes() == 0
    assert merged("psdm").is_empty()

    # nwell.5 and nwell.6: the n-well covers the band from 1.03 um inside to 0.4 um outside the edge
    dnwell = merged("dnwell")
    band = dnwell.sized(rule_nm("nwell.5")) - dnwell.sized(-rule_nm("nwell.6"))
    assert (band - merged("nwell")).is_empty()
    (well,) = merged("nwell").each()
    hole = kdb.Region(kdb.Polygon(list(well.each_point_hole(0))))
    assert (hole.sized(rule_nm("nwell.6")) - dnwell).is_empty()

    inner = [[round(x * 1000) for x in corner] for corner in inner_um]
    assert (merged("nwell") & box_region(inner)).is_empty()
    assert (merged("nsdm") & box_region(inner)).is_empty()


def test_pin_on_the_ring(tmp_path):
    path = deep_nwell.write_dnw(tmp_path / "dnw.gds", LARGE, "VDDD", cellname="dnw")
    design = lo.Design(name="dnw", libname="domino")
    boxes = deep_nwell.draw(design, [[0, 0], [12000, 6000]])
    assert gds.read_pins(path) == {"VDDD": ("met1", boxes["bottom"])}


def test_boxes():
    inner = [[1000, 2000], [9000, 5000]]
    design = lo.Design(name="dnw", libname="domino")
    boxes = deep_nwell.draw(design, inner)
    reach = deep_nwell.ring_width()
    assert boxes["outline"] == [[1000 - reach, 2000 - reach], [9000 + reach, 5000 + reach]]
    inside = reach - rule_nm("nwell.5")
    assert boxes["dnwell"] == [[1000 - inside, 2000 - inside], [9000 + inside, 5000 + inside]]
    assert boxes["hole"][0][0] == boxes["dnwell"][0][0] + rule_nm("nwell.6")
    (x0, y0), (x1, y1) = boxes["inner"]
    clearance = deep_nwell.default_clearance()
    assert x0 <= 1000 - clearance and x1 >= 9000 + clearance
    assert boxes["bottom"][0] == boxes["outer"][0]
    assert boxes["top"][1] == boxes["outer"][1]
    with pytest.raises(TechError, match="prefix"):
        deep_nwell.draw(design, inner)


# ISOLATED P-WELL

def test_isolated_nfet(tmp_path):
    path = deep_nwell.write_isolated_nfet(tmp_path / "iso.gds", cellname="iso")
    assert sorted(gds.read_pins(path)) == ["D", "G", "S", "VDDD", "VSS"]
    merged = merged_layers(path, "iso")
    nwell, dnwell = merged("nwell"), merged("dnwell")
    (well,) = nwell.each()
    hole = kdb.Region(kdb.Polygon(list(well.each_point_hole(0))))
    n_diff = merged("diff") & merged("nsdm")
    p_tap = merged("tap") & merged("psdm")
    assert not n_diff.is_empty() and not p_tap.is_empty()
    assert (n_diff - hole).is_empty() and (p_tap - hole).is_empty()
    assert (n_diff.sized(rule_nm("difftap.9") - 5) & nwell).is_empty()
    assert (p_tap.sized(rule_nm("difftap.11") - 5) & nwell).is_empty()
    assert (merged("diff") - dnwell).is_empty()
    # The p tap is one closed ring, the p-well's only tap.
    (ring,) = p_tap.each()
    assert ring.holes() == 1


def test_isolated_nfet_refused(tmp_path):
    path = tmp_path / "iso.gds"
    with pytest.raises(TechError, match=r"diff/tap\.2"):
        deep_nwell.write_isolated_nfet(path, w_um=0.4)
    assert not path.exists()


def test_inner_around_holds_the_p_ring():
    content = [[0, 0], [3000, 2000]]
    inner = deep_nwell.inner_around(content)
    design = lo.Design(name="iso", libname="domino")
    assert guard_ring.draw(design, content, "p")["outline"] == inner
    with pytest.raises(TechError, match=r"psdm\.1"):
        deep_nwell.inner_around([[0, 0], [375, 2000]])


def test_draw_isolated_checks_before_drawing():
    design = lo.Design(name="iso", libname="domino")
    content = [[0, 0], [3000, 2000]]
    deep_nwell.draw_isolated(design, content)
    drawn = len(design.elements)
    with pytest.raises(TechError, match="prefix"):
        deep_nwell.draw_isolated(design, content)
    with pytest.raises(TechError, match=r"difftap\.10"):
        deep_nwell.draw_isolated(design, content, prefix="b_", clearance=175)
    assert len(design.elements) == drawn
    deep_nwell.draw_isolated(design, content, prefix="b_")
