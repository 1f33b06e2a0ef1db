import numpy as np
import pytest

from domino.tech import TechError, contacts, rule_nm

# template: (cut rule, space rule, below all-round, below one direction, above all-round, above one direction)
RULES = {
    "licon_diff": ("licon.1", "licon.2", "licon.5a", "licon.5c", "ct.4", "li.5"),
    "licon_tap": ("licon.1", "licon.2", "licon.5a", "licon.7", "ct.4", "li.5"),
    "licon_poly": ("licon.1", "licon.2", "licon.8", "licon.8a", "ct.4", "li.5"),
    "mcon": ("ct.1", "ct.2", "ct.4", "ct.4", "m1.4", "m1.5"),
    "via1": ("via.1a_a", "via.2", "via.4a", "via.5a", "m2.4", "m2.5"),
    "via2": ("via2.1a_a", "via2.2", "via2.4", "via2.5", "m3.4", "m3.4"),
}


def boxes(shapes, layer):
    return [np.asarray(shape.xy) for shape in shapes if shape.layer[0] == layer]


def margins(outer, inner):
    """Left, bottom, right and top margins of outer around inner."""
    return (inner[0][0] - outer[0][0], inner[0][1] - outer[0][1],
            outer[1][0] - inner[1][0], outer[1][1] - inner[1][1])


def test_rule_values():
    assert (rule_nm("licon.1"), rule_nm("licon.5a"), rule_nm("licon.5c")) == (170, 40, 60)
    assert (rule_nm("ct.1"), rule_nm("ct.2"), rule_nm("m1.4"), rule_nm("m1.5")) == (170, 190, 30, 60)
    assert (rule_nm("via.1a_a"), rule_nm("via.4a"), rule_nm("m2.4")) == (150, 55, 55)
    assert (rule_nm("via2.1a_a"), rule_nm("via2.4"), rule_nm("m3.4")) == (200, 40, 65)


@pytest.mark.parametrize("name", sorted(RULES))
@pytest.mark.parametrize("direction", ["x", "y"])
def test_enclosures_meet_the_rules(name, direction):
    size, space, below_all, below_end, above_all, above_end = (rule_nm(rule) for rule in RULES[name])
    spec = contacts.contact(name)
    shapes = contacts.rects(name, (1000, 2000), columns=3, rows=2, direction=direction)
    cuts = boxes(shapes, spec.cut)
    assert len(cuts) == 6
    for cut in cuts:
        assert (cut[1] - cut[0]).tolist() == [size, size]
    xs = sorted({int(cut[0][0]) for cut in cuts})
    assert xs[1] - xs[0] - size == space
    low = np.min([cut[0] for cut in cuts], axis=0)
    high = np.max([cut[1] for cut in cuts], axis=0)
    for layer, every, end in ((spec.below, below_all, below_end), (spec.above, above_all, above_end)):
        (outer,) = boxes(shapes, layer)
        left, bottom, right, top = margins(outer, [low, high])
        assert min(left, bottom, right, top) >= every, (name, layer)
        along = (left, right) if direction == "x" else (bottom, top)
        assert min(along) >= end, (name, layer)
    if spec.marker:
        (marker,) = boxes(shapes, spec.marker)
        assert min(margins(marker, [low, high])) == rule_nm("licon.15")


def test_every_cut_lies_on_the_grid():
    for name in RULES:
        for shape in contacts.rects(name, (1005, 2005), columns=2, rows=3):
            assert not (np.asarray(shape.xy) % 5).any()


@pytest.mark.parametrize("order", [(10, 60), (60, 10)])
def test_one_direction_takes_the_larger_value(monkeypatch, order):
    every, end = order
    values = {"licon.5a": every, "licon.5c": end}
    monkeypatch.setattr(contacts, "rule_nm", lambda name: values.get(name) or rule_nm(name))
    contacts.contact.cache_clear()
    try:
        spec = contacts.contact("licon_diff")
        assert spec.below_all == every
        assert spec.below_end == max(every, end)
    finally:
        contacts.contact.cache_clear()


def test_count_and_positions():
    size, pitch = 170, 340
    assert contacts.count("licon_diff", size - 5) == 0
    assert contacts.count("licon_diff", size) == 1
    assert contacts.count("licon_diff", size + pitch - 5) == 1
    assert contacts.count("licon_diff", size + pitch) == 2
    first, second = contacts.positions("licon_diff", 0, 1000)[:2]
    assert second - first == pitch


def test_no_cut_fits():
    with pytest.raises(TechError, match=r"licon\.1"):
        contacts.positions("licon_diff", 0, 165)


def test_unknown_and_garbled_requests():
    with pytest.raises(TechError, match="no contact template"):
        contacts.contact("via9")
    with pytest.raises(TechError, match="direction"):
        contacts.rects("mcon", (0, 0), direction="z")
    with pytest.raises(TechError, match="one cut or more"):
        contacts.rects("mcon", (0, 0), columns=0)


def test_laygo2_template():
    template = contacts.template("via1")
    bbox = template.bbox({"columns": 2})
    assert bbox.tolist() == [[-320, -130], [320, 130]]
    instance = template.generate(name="v", params={"columns": 2})
    assert len(instance.native_elements) == 4


def test_stack_from_met1_to_met4_holds_every_cut_and_a_met3_pad():
    layers = [shape.layer[0] for shape in contacts.stack((0, 0), 1, 4)]
    for layer in ("via", "via2", "via3", "met1", "met2", "met3", "met4"):
        assert layer in layers
    assert layers.count("met3") == 3


@pytest.mark.parametrize("low, high", [(2, 2), (3, 1), (0, 2), (1, 5)])
def test_stack_outside_met1_to_met4_is_refused(low, high):
    with pytest.raises(TechError, match="no via stack"):
        contacts.stack((0, 0), low, high)


def test_drawn_rectangle_takes_its_corners_in_either_order():
    import laygo2.object as lo

    from domino.draw import rect

    design = lo.Design(name="probe", libname="domino")
    rect(design, [[400, 300], [100, 0]], "met1")
    (shape,) = design.elements.values()
    assert np.asarray(shape.xy).tolist() == [[100, 0], [400, 300]]
