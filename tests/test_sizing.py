from pathlib import Path

import numpy as np
import pytest

from domino.sizing.kit import KitError, kit_root, read_kit, read_magic_cap, read_param
from domino.sizing.unitcap import ArrayGeometry, SizingError, dnl_sigma, mismatch_ok, parasitic_ok, size_unit, unit_sigma
from kitfiles import edited_copy, kit_file

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return read_kit()


@pytest.fixture(scope="module")
def sizing(kit):
    return size_unit(kit)


# MISMATCH

def test_major_carry_monte_carlo(kit, sizing):
    sigma = unit_sigma(kit, sizing.w)
    units = 1 + sigma * np.random.default_rng(1).standard_normal((4000, 2, 128))
    step = 8 * 128 * (units[..., :64].sum(-1) - units[..., 64:].sum(-1)) / units.sum(-1)
    assert step.sum(-1).std() == pytest.approx(128 * sigma, rel=0.1)
    assert dnl_sigma(sigma) == pytest.approx(128 * sigma)


# LIMITS

def test_limits_judged_at_the_edge():
    assert parasitic_ok(0.0299) and not parasitic_ok(0.0301)
    assert mismatch_ok(0.9 / 4 - 1e-4) and not mismatch_ok(0.9 / 4 + 1e-4)


def test_parasitic_just_past_target_steps_up(kit, sizing):
    assert size_unit(kit, cp_target=sizing.cp_ratio["nom"] * (1 + 1e-6)).w == sizing.w
    assert size_unit(kit, cp_target=sizing.cp_ratio["nom"] * (1 - 1e-6)).w == pytest.approx(sizing.w + 0.05)


def test_mismatch_just_past_target_steps_up(kit, sizing):
    limit = 4 * dnl_sigma(unit_sigma(kit, sizing.w_mismatch))
    assert size_unit(kit, cp_target=1, dnl_limit=limit * (1 + 1e-6)).w == sizing.w_mismatch
    assert size_unit(kit, cp_target=1, dnl_limit=limit * (1 - 1e-6)).w == pytest.approx(sizing.w_mismatch + 0.05)


def test_no_fitting_side_names_the_target(kit):
    with pytest.raises(SizingError, match="Cp/C at most 1.0%"):
        size_unit(kit, cp_target=0.01)


# KIT FILES

def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


def test_missing_mismatch_coefficient(tmp_path):
    source = kit_file("combined", "continuous", "models_global.spice")
    line = next(line for line in source.read_text().splitlines() if "sw_mm_cmim" in line)
    with pytest.raises(KitError, match="does not define sw_mm_cmim"):
        read_param(edited_copy(tmp_path, source, line, ""), "sw_mm_cmim")


def test_garbled_values(tmp_path):
    source = kit_file("combined", "continuous", "parameters_cap_nom.spice")
    with pytest.raises(KitError, match="cannot parse"):
        read_param(edited_copy(tmp_path, source, "{2e-15+corner", "{2e-15*corner"), "sw_cap_mim_ca")
    source = kit_file("magic", "sky130A.tech")
    with pytest.raises(KitError, match="cannot parse '155x'"):
        read_magic_cap(edited_copy(tmp_path, source, "allm5 metal5 155\t0.5", "allm5 metal5 155x\t0.5"))


# REPORT

def test_report_is_current(tmp_path):
    from domino.sizing.__main__ import main

    # The comparator's runs of `make sizing` are read again, since their decks are the same.
    main(["--report", str(tmp_path / "sizing.md"), "--reuse-runs"])
    assert (ROOT / "doc" / "sizing.md").read_text() == (tmp_path / "sizing.md").read_text()


def test_geometry_follows_the_technology():
    geometry = ArrayGeometry.from_tech()
    assert (geometry.site, geometry.shield_gap, geometry.bottom_plate) == (6.4, 1.6, 5.2)
