import pytest

from domino import tech
from domino.tech import TechError


def test_routing_pitch_holds_width_and_spacing():
    for layer, spec in tech.ROUTING.items():
        width, pitch = tech.track(layer)
        assert pitch >= width + tech.rule_nm(spec["space_rule"]), layer
        assert width >= tech.rule_nm(spec["width_rule"]), layer


@pytest.mark.parametrize("layer", sorted(tech.ROUTING))
def test_pitch_just_below_limit_is_refused(layer):
    spec = tech.ROUTING[layer]
    width = tech.rule_nm(spec["width_rule"])
    limit = width + tech.rule_nm(spec["space_rule"])
    tech.check_track(layer, width, limit)
    with pytest.raises(TechError, match=spec["space_rule"].replace(".", r"\.")):
        tech.check_track(layer, width, limit - tech.GRID_NM)


def test_width_below_rule_is_refused():
    with pytest.raises(TechError, match=r"m5\.1"):
        tech.check_track("met5", 1590, 3200)


def test_rules_read_from_kit():
    assert tech.rule("cap2m.1") == 1.0
    assert tech.rule("m5.2") == 1.6
    assert tech.rule("cap2m.2b") == 1.2
    # Magic states cap2m.11 from capm2 to unrelated metal4 more strictly than the KLayout deck.
    assert tech.rule("cap2m.11") == 1.34
    with pytest.raises(TechError, match="nokit.1"):
        tech.rule("nokit.1")


def test_layers_from_kit_map():
    assert tech.gds_layer("capm2") == (97, 44)
    assert tech.gds_layer("met5", "label") == (72, 5)
    with pytest.raises(TechError):
        tech.gds_layer("nokit")


def test_deck_parser_reads_enclosures():
    text = 'm5.enclosing(via4, 0.31, euclidian).output("m5.3", "x")\nm5.width(1.6, euclidian).output("m5.1", "x")\n'
    assert tech._parse_deck(text) == {"m5.3": 0.31, "m5.1": 1.6}


def test_off_grid_value_is_refused():
    with pytest.raises(TechError, match="manufacturing grid"):
        tech.nm(0.0123)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        tech.kit_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="holds no sky130A"):
        tech.kit_root()
