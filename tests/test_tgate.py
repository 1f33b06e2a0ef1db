from collections import Counter

import laygo2.object as lo
import pytest

from domino.primitives import tgate
from domino.tech import TechError, rule_nm
from test_mos import devices, gates, summary

PINS = {"a", "b", "en", "en_b", "vdd", "vss"}


def refused(tmp_path, match, *args):
    path = tmp_path / "gate.gds"
    with pytest.raises(TechError, match=match):
        tgate.write_gate(path, *args)
    assert not path.exists()


def test_bad_parameters(tmp_path):
    refused(tmp_path, r"diff/tap\.2", 0.415, 1.0, 0.15)
    refused(tmp_path, r"diff/tap\.2", 1.0, 0.415, 0.15)
    refused(tmp_path, r"poly\.1a", 1.0, 1.0, 0.145)
    refused(tmp_path, "manufacturing grid", 1.0, 1.002, 0.15)
    refused(tmp_path, "fingers", 1.0, 1.0, 0.15, 0)
    refused(tmp_path, "dummies", 1.0, 1.0, 0.15, 1, 0)
    refused(tmp_path, "not a length", None, 1.0, 0.15)


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_both_devices_in_parallel(tmp_path, fingers):
    path = tgate.write_gate(tmp_path / "gate.gds", 1.0, 2.0, 0.15, fingers, 1, "gate")
    real, dummies = summary(devices(path, "gate"))
    assert real == Counter({("nfet", 1000, 150, "EN", ("A", "B")): fingers,
                            ("pfet", 2000, 150, "EN_B", ("A", "B")): fingers})
    ends = "A" if fingers % 2 == 0 else "B"
    assert dummies == Counter([("nfet", 1000, 150, "A"), ("nfet", 1000, 150, ends),
                               ("pfet", 2000, 150, "A"), ("pfet", 2000, 150, ends)])
    assert len(gates(path, "gate")) == 2 * (fingers + 2)


def test_pins_and_outline():
    layout = tgate.plan(0.42, 0.84, 0.15, 2)
    assert set(layout.pins) == PINS
    for box in layout.pins.values():
        assert 0 <= box[0][0] < box[1][0] <= layout.width
        assert 0 <= box[0][1] < box[1][1] <= layout.height
    design = lo.Design(name="gate", libname="domino")
    pins = tgate.draw(design, layout, (1000, 2000))
    assert pins["a"][0] == [layout.pins["a"][0][0] + 1000, layout.pins["a"][0][1] + 2000]
    assert pins["vss"][1][1] < pins["en"][0][1] < pins["b"][0][1] < pins["en_b"][0][1] < pins["vdd"][0][1]


def test_pfet_sits_clear_of_the_nfet():
    layout = tgate.plan(1.0, 1.0, 0.15)
    nfet_top = layout.places["nfet"][1] + layout.nfet.height
    gap = layout.places["pfet"][1] - nfet_top
    # The two drain straps keep their mcons ct.2 apart and are joined by met1 across the gap.
    assert gap == rule_nm("ct.2") - 2 * rule_nm("m1.4")


def test_row_offset_keeps_diffusion_spacing_exactly():
    # Unequal finger counts in both orders; 5 nm less would break difftap.3.
    two, one = tgate.plan(1.0, 2.0, 0.15, 2), tgate.plan(1.0, 2.0, 0.15, 1)
    for first, second in ((two, one), (one, two)):
        offset = tgate.row_offset(first, second)
        right = first.places["pfet"][0] + first.pfet.diffusion[1][0]
        left = offset + second.places["pfet"][0] + second.pfet.diffusion[0][0]
        assert left - right == rule_nm("difftap.3")


def test_row_of_unequal_sizes_is_refused():
    with pytest.raises(TechError, match="pfet W and L"):
        tgate.row_offset(tgate.plan(1.0, 2.0, 0.15), tgate.plan(1.0, 1.0, 0.15))
    with pytest.raises(TechError, match="nfet W and L"):
        tgate.row_offset(tgate.plan(1.0, 2.0, 0.15), tgate.plan(0.5, 2.0, 0.15))


def test_implants_and_well_reach_both_sides():
    layout = tgate.plan(1.0, 2.0, 0.15, 2)
    for layer in ("nsdm", "psdm", "nwell"):
        sides = [box for name, box in layout.rects if name == layer]
        assert any(box[0][0] == 0 and box[1][0] == layout.width for box in sides), layer
