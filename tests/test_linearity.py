import math

import numpy as np
import pytest

from domino.analysis.linearity import (GROUPS, UNITS, LinearityError, convert, figures, ideal_taps, ideal_weights,
                                       linearity, parasitic_ratio, tap_steps, transitions)

VT = 1.8
LSB = VT / 2048
TAP = VT / 32
CODES = np.arange(4096)
EDGES = np.arange(4097)


def shifted(shifts):
    """Taps that move transition j of every 32-code block up by d LSB, half of it on each output."""
    taps = ideal_taps(VT)
    for j, d in shifts:
        taps["P"][32 - j] -= d * TAP
        taps["N"][j] += d * TAP
    return taps


def random_case(seed, sigma):
    """Unit capacitors with relative spread sigma, a parasitic of 3 % and a string with spread sigma."""
    generator = np.random.default_rng(seed)
    weights = {}
    for side in ("P", "N"):
        groups = {group: generator.normal(1, sigma, UNITS[group]).sum() for group in GROUPS}
        total = 1.03 * sum(groups.values())
        weights[side] = {group: capacitance / total for group, capacitance in groups.items()}
    taps = {}
    for side in ("P", "N"):
        volts = np.cumsum(generator.normal(1, sigma, 32))
        taps[side] = {tap: VT * volts[tap - 1] / volts[-1] for tap in range(1, 32)}
    return weights, taps


# IDEAL CONVERTER

def test_ideal_transitions_and_linearity():
    edges = transitions(ideal_weights(), ideal_taps(VT), VT)
    assert edges[0] == -np.inf and edges[4096] == np.inf
    assert np.allclose(edges[1:4096], (CODES[1:] - 2048) * LSB, rtol=0, atol=1e-12 * VT)
    result = linearity(edges)
    assert np.nanmax(np.abs(result.dnl)) < 1e-9
    assert np.nanmax(np.abs(result.inl)) < 1e-9
    found = figures(ideal_weights(), ideal_taps(VT), VT)
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"):
        assert abs(found[name]) < 1e-9
    assert found["rdac_step_min"] == pytest.approx(1) and found["rdac_step_max"] == pytest.approx(1)


def test_ideal_loop():
    weights, taps = ideal_weights(), ideal_taps(VT)
    assert convert(0.0, weights, taps, VT) == 2047
    assert convert(0.5 * LSB, weights, taps, VT) == 2048
    assert convert(-VT, weights, taps, VT) == 0
    assert convert(VT, weights, taps, VT) == 4095
    assert convert(-1000.5 * LSB, weights, taps, VT) == 1047
    assert convert(777.5 * LSB, weights, taps, VT) == 2048 + 777


def test_end_point_fit_removes_gain_and_offset():
    edges = np.concatenate(([-np.inf], 0.3 + 1.07 * (CODES[1:] - 2048) * LSB, [np.inf]))
    result = linearity(edges)
    assert result.lsb == pytest.approx(1.07 * LSB)
    assert np.nanmax(np.abs(result.dnl)) < 1e-9 and np.nanmax(np.abs(result.inl)) < 1e-9
    assert np.isnan(result.dnl[[0, 4095]]).all() and np.isnan(result.inl[[0, 4096]]).all()


# TWO METHODS

@pytest.mark.parametrize("seed, sigma, missing", [(11, 0.002, False), (12, 0.02, True)])
def test_transitions_match_loop(seed, sigma, missing):
    weights, taps = random_case(seed, sigma)
    edges = transitions(weights, taps, VT)
    assert np.any(np.diff(edges[1:4096]) == 0) == missing

    generator = np.random.default_rng(seed)
    inner = edges[1:4096]
    inputs = np.concatenate((generator.uniform(-1.05 * VT, 1.05 * VT, 3000),
                             inner - 1e-6 * LSB, inner + 1e-6 * LSB))
    codes = np.array([convert(v, weights, taps, VT) for v in inputs])
    expected = np.searchsorted(inner, inputs, side="left")  # code >= c exactly when v > T[c]
    assert np.array_equal(codes, expected)


# PLANTED ERRORS

def test_msb_unit_deleted():
    # The P side holds 127 units, so group 6 of P weighs 63/127 and every other group of P its
    # units over 127. In LSB (VT/2048) group 6 moves v by 1024 (63/127 + 1/2) = 1024 x 253/254,
    # about 1019.97, where it should move 1024. Groups 5..0 and one tap of the LSB unit grow by
    # g = 1024 (1/127 + 1/128) / 64 = 255/254 per ideal LSB.
    #
    # Group 6 only weighs in at mid-scale. Below zero it is added and the lower DAC must reach
    # 1023 g + 1 g above it, above zero it is subtracted and the lower DAC must reach as far
    # down. Its lowest transitions sit at (j - 1024) g for lower code j. Below zero, j = 2039 is
    # the last one at or under 1019.97 (1015 g - 1024 x 253/254 = -247/254), so codes 2040..2047
    # never appear. Above zero the first code is 2048 + 8, for the same reason. Codes 2040..2055
    # are missing (DNL -1), codes 2039 and 2056 are 247/254 wide, and every other code is g wide.
    # The end points sit at +-(1024 x 253/254 + 1023 g) = +-519937/254, so lsb = 519937 / (127 x
    # 4094). Quarter scale (codes 1023/1024 and 3071/3072) sees no step: those carries weigh
    # group 5 against groups 4..0, all scaled alike.
    weights = ideal_weights()
    weights["P"] = {group: UNITS[group] / 127 for group in GROUPS}
    weights["P"]["6"] = 63 / 127
    result = linearity(transitions(weights, ideal_taps(VT), VT))
    lsb = 519937 / (127 * 4094)
    assert result.lsb / LSB == pytest.approx(lsb, rel=1e-12)

    assert np.array_equal(np.flatnonzero(result.dnl == -1), np.arange(2040, 2056))
    assert result.dnl[[2039, 2056]] == pytest.approx(247 / 254 / lsb - 1, abs=1e-9)
    others = np.setdiff1d(np.arange(1, 4095), np.arange(2039, 2057))
    assert result.dnl[others] == pytest.approx(255 / 254 / lsb - 1, abs=1e-9)
    assert result.dnl[[1023, 1024, 3071, 3072]] == pytest.approx(0.0039, abs=1e-4)

    found = figures(weights, ideal_taps(VT), VT)
    assert found["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-9) and found["dnl_min_code"] == 2040
    assert found["inl_max_code"] == 2039 and found["inl_min_code"] == 2057
    assert found["inl_max_lsb"] == pytest.approx(2038 * (255 / 254 / lsb - 1), abs=1e-9)
    assert found["inl_min_lsb"] == pytest.approx(-found["inl_max_lsb"], abs=1e-9)


def test_taps_15_and_16_shorted():
    # A 31-segment string: tap k sits at k VT/31 up to tap 15 and at (k - 1) VT/31 from tap 16.
    # Transition j of a 32-code block uses P tap 32 - j and N tap j and sits at 16 (2j - 31)/31
    # LSB from the block's middle below j = 16 and at 16 (2j - 33)/31 above it. Transition 16
    # is decided with the LSB unit at VCM and stays at the middle. Codes 15 and 16 of every
    # block are 16/31 LSB wide and the rest 32/31. The end points move in by 1/31 each, so
    # lsb = 1 - 2/(31 x 4094) and DNL = 16/31/lsb - 1, about -15/31.
    taps = {side: {tap: (tap if tap <= 15 else tap - 1) * VT / 31 for tap in range(1, 32)} for side in ("P", "N")}
    assert taps["P"][16] == taps["P"][15]
    result = linearity(transitions(ideal_weights(), taps, VT))
    lsb = 1 - 2 / (31 * 4094)
    assert result.lsb / LSB == pytest.approx(lsb, rel=1e-12)

    narrow = np.concatenate((np.arange(15, 4095, 32), np.arange(16, 4095, 32)))
    assert result.dnl[narrow] == pytest.approx(16 / 31 / lsb - 1, abs=1e-9)
    assert 16 / 31 / lsb - 1 == pytest.approx(-15 / 31, abs=1e-4)
    found = figures(ideal_weights(), taps, VT)
    assert found["dnl_min_lsb"] == pytest.approx(16 / 31 / lsb - 1, abs=1e-9) and found["dnl_min_code"] == 15
    assert found["rdac_step_min"] == 0
    assert (found["rdac_step_min_output"], found["rdac_step_min_tap"]) == ("P", 15)


# WORST VALUES

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first, second", [(0.6, 0.3), (0.3, 0.6)])
def test_worst_dnl_and_inl_in_both_orders(sign, first, second):
    # Moving transition j up by d widens code j - 1 and narrows code j by d, and puts d of INL at j.
    taps = shifted([(5, sign * first), (20, sign * second)])
    found = figures(ideal_weights(), taps, VT)
    j = 5 if first > second else 20
    wider, narrower = (j - 1, j) if sign > 0 else (j, j - 1)
    assert found["dnl_max_lsb"] == pytest.approx(0.6, abs=1e-9) and found["dnl_max_code"] == wider
    assert found["dnl_min_lsb"] == pytest.approx(-0.6, abs=1e-9) and found["dnl_min_code"] == narrower
    inl = "inl_max" if sign > 0 else "inl_min"
    assert found[f"{inl}_lsb"] == pytest.approx(sign * 0.6, abs=1e-9) and found[f"{inl}_code"] == j


@pytest.mark.parametrize("output", ["P", "N"])
@pytest.mark.parametrize("first, second", [(0.4, 0.3), (0.3, 0.4)])
def test_worst_tap_steps_in_both_orders(output, first, second):
    # Lowering tap k by x steps leaves 1 - x below it and 1 + x above it.
    taps = ideal_taps(VT)
    taps[output][5] -= first * TAP
    taps[output][20] -= second * TAP
    other = "N" if output == "P" else "P"
    taps[other][12] -= 0.2 * TAP
    found = figures(ideal_weights(), taps, VT)
    tap = 5 if first > second else 20
    assert found["rdac_step_min"] == pytest.approx(0.6) and found["rdac_step_max"] == pytest.approx(1.4)
    assert (found["rdac_step_min_output"], found["rdac_step_min_tap"]) == (output, tap - 1)
    assert (found["rdac_step_max_output"], found["rdac_step_max_tap"]) == (output, tap)


# LIMITS

@pytest.mark.parametrize("d, above", [(0.91, True), (0.89, False)])
def test_dnl_limit(d, above):
    found = figures(ideal_weights(), shifted([(10, d)]), VT)
    assert found["dnl_max_lsb"] == pytest.approx(d, abs=1e-9)
    assert found["dnl_min_lsb"] == pytest.approx(-d, abs=1e-9)
    assert (found["dnl_max_lsb"] > 0.9) == above and (found["dnl_min_lsb"] < -0.9) == above


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("d, above", [(2.02, True), (1.98, False)])
def test_inl_limit(sign, d, above):
    # A move of more than one LSB carries transition 12 past its neighbours' nodes, so two codes
    # go missing next to it, but transition 12 itself still lands d from its place.
    found = figures(ideal_weights(), shifted([(12, sign * d)]), VT)
    value = found["inl_max_lsb"] if sign > 0 else found["inl_min_lsb"]
    assert value == pytest.approx(sign * d, abs=1e-9)
    assert found["inl_max_code" if sign > 0 else "inl_min_code"] == 12
    assert (abs(value) > 2) == above


@pytest.mark.parametrize("move, below, above", [(0.51, True, True), (0.49, False, False)])
def test_tap_step_limits(move, below, above):
    taps = ideal_taps(VT)
    taps["N"][9] -= move * TAP
    found = figures(ideal_weights(), taps, VT)
    assert found["rdac_step_min"] == pytest.approx(1 - move)
    assert found["rdac_step_max"] == pytest.approx(1 + move)
    assert (found["rdac_step_min"] < 0.5) == below and (found["rdac_step_max"] > 1.5) == above


@pytest.mark.parametrize("ratio, above", [(0.051, True), (0.049, False)])
def test_parasitic_limit(ratio, above):
    weights = {side: {group: UNITS[group] / 128 / (1 + ratio) for group in GROUPS} for side in ("P", "N")}
    assert parasitic_ratio(weights) == pytest.approx(ratio, rel=1e-12)
    assert (parasitic_ratio(weights) > 0.05) == above


def test_parasitic_ratio_takes_the_mean_of_both_sides():
    # Full scale is VT times the mean weight sum: sides at 1/1.02 and 1/1.06 give 2/(1/1.02 + 1/1.06) - 1.
    weights = {side: {group: UNITS[group] / 128 / scale for group in GROUPS}
               for side, scale in (("P", 1.02), ("N", 1.06))}
    assert parasitic_ratio(weights) == pytest.approx(2 / (1 / 1.02 + 1 / 1.06) - 1, rel=1e-12)


def test_tap_steps_of_one_output():
    steps = tap_steps(ideal_taps(VT)["P"], VT)
    assert steps.shape == (32,) and steps == pytest.approx(1)


@pytest.mark.parametrize("tap, value, step", [(1, 0.0, 0), (31, VT, 31)])
def test_a_shorted_end_segment_is_a_zero_step(tap, value, step):
    # Tap 1 on VREFN, or tap 31 on VREFP, leaves the inner 30 steps equal to each other.
    taps = ideal_taps(VT)
    taps["N"][tap] = value
    found = figures(ideal_weights(), taps, VT)
    assert found["rdac_step_min"] == pytest.approx(0, abs=1e-12)
    assert (found["rdac_step_min_output"], found["rdac_step_min_tap"]) == ("N", step)
    assert found["rdac_step_max"] == pytest.approx(2)


# BAD INPUT

def garble(change):
    weights, taps, vt = ideal_weights(), ideal_taps(VT), VT
    change(weights, taps)
    return weights, taps, vt


CHANGES = {
    "group missing": (lambda w, t: w["P"].pop("3"), "P side: group 3 missing"),
    "group unknown": (lambda w, t: w["N"].update({"7": 0.1}), "unknown group '7'"),
    "side missing": (lambda w, t: w.pop("N"), "side N missing"),
    "tap missing": (lambda w, t: t["N"].pop(17), "output N: tap 17 missing"),
    "tap extra": (lambda w, t: t["P"].update({32: VT}), "unknown tap 32"),
    "tap named by text": (lambda w, t: t["P"].update({"5": 0.3}), "tap '5' is not an integer"),
    "NaN weight": (lambda w, t: w["P"].update({"L": float("nan")}), "P side weight of group L is nan"),
    "negative weight": (lambda w, t: w["N"].update({"0": -1 / 128}), "not positive"),
    "zero weight": (lambda w, t: w["N"].update({"L": 0}), "not positive"),
    "text weight": (lambda w, t: w["N"].update({"L": "0.0078"}), "is not a number"),
    "weights over one": (lambda w, t: w["P"].update({"6": 0.6}), "more than 1"),
    "tap above VT": (lambda w, t: t["P"].update({31: 1.01 * VT}), "outside 0..1.8 V"),
    "tap below zero": (lambda w, t: t["N"].update({1: -0.01}), "outside 0..1.8 V"),
    "infinite tap": (lambda w, t: t["N"].update({3: float("inf")}), "tap 3 is inf"),
}


@pytest.mark.parametrize("name", CHANGES)
def test_garbled_array(name):
    change, message = CHANGES[name]
    weights, taps, vt = garble(change)
    for call in (lambda: transitions(weights, taps, vt), lambda: figures(weights, taps, vt),
                 lambda: convert(0.1, weights, taps, vt)):
        with pytest.raises(LinearityError, match=message):
            call()


@pytest.mark.parametrize("vt", [0, -1.8, float("nan"), None])
def test_bad_vt(vt):
    with pytest.raises(LinearityError, match="VT"):
        figures(ideal_weights(), ideal_taps(VT), vt)
    with pytest.raises(LinearityError, match="VT"):
        convert(0.1, ideal_weights(), ideal_taps(VT), vt)


def test_bad_input_voltage():
    with pytest.raises(LinearityError, match="input is nan"):
        convert(float("nan"), ideal_weights(), ideal_taps(VT), VT)


def test_bad_transitions():
    edges = transitions(ideal_weights(), ideal_taps(VT), VT)
    with pytest.raises(LinearityError, match="4097"):
        linearity(edges[:-1])
    falling = edges.copy()
    falling[100] = falling[102]
    with pytest.raises(LinearityError, match="transition 101 lies below transition 100"):
        linearity(falling)
    with pytest.raises(LinearityError, match="transition 7 is nan"):
        linearity(np.where(EDGES == 7, np.nan, edges))
    with pytest.raises(LinearityError, match="-inf"):
        linearity(np.where(EDGES == 0, 0.0, edges))
    with pytest.raises(LinearityError, match="no LSB"):
        linearity(np.concatenate(([-np.inf], np.zeros(4095), [np.inf])))



def test_bad_tap_steps_and_parasitic():
    with pytest.raises(LinearityError, match="tap 31 missing"):
        tap_steps({tap: tap * 0.05 for tap in range(1, 31)}, VT)
    with pytest.raises(LinearityError, match="outside"):
        tap_steps({tap: tap * 0.07 for tap in range(1, 32)}, VT)
    with pytest.raises(LinearityError, match="VT"):
        tap_steps(ideal_taps(VT)["P"], 0)
    weights = ideal_weights()
    del weights["N"]["L"]
    with pytest.raises(LinearityError, match="group L missing"):
        parasitic_ratio(weights)
    with pytest.raises(LinearityError, match="more than 1"):
        parasitic_ratio({side: {group: UNITS[group] / 120 for group in GROUPS} for side in ("P", "N")})
    assert math.isclose(parasitic_ratio(ideal_weights()), 0, abs_tol=1e-12)


def test_a_string_with_no_steps_gives_zero_not_an_error():
    taps = {side: {tap: VT / 2 for tap in range(1, 32)} for side in ("P", "N")}
    found = figures(ideal_weights(), taps, VT)
    assert found["rdac_step_min"] == 0 and found["rdac_step_max"] == pytest.approx(16)
