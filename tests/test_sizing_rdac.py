import math
from pathlib import Path

import numpy as np
import pytest

from domino.sizing import rdac
from domino.sizing.kit import KitError, check_resistor_model, check_segment_device, read_param, read_resistor
from domino.sizing.rdac import Condition, Table
from domino.sizing.unitcap import SizingError
from kitfiles import edited_copy, kit_file

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
TAPS = rdac.SEGMENTS + 1


@pytest.fixture(scope="module")
def model():
    return read_resistor()


# RESISTOR MODEL

def test_segment_against_hand_value(model):
    head = 345.8312 / (1.41 - 0.001 + 0.1558)
    body = 325 * (10 + 0.247) / (1.41 - 0.001) * (1 + 0.514e-3 * -3 + 1.22e-6 * 9)
    assert model.w == 1.41
    assert model.segment(10.0) == pytest.approx(head + body, rel=1e-9)
    assert model.segment(10.0, "high", "ss") > model.segment(10.0) > model.segment(10.0, "low", "ff")


def test_changed_body_form_raises(tmp_path):
    source = kit_file("combined", "continuous", "models_resistors.spice")
    with pytest.raises(KitError, match="no longer has the form"):
        check_resistor_model(edited_copy(tmp_path, source, "+ leff = {l+0.247}", "+ leff = {l+0.247+2*sw_polycd}", count=1))
    with pytest.raises(KitError, match="no longer has the form"):
        check_resistor_model(edited_copy(tmp_path, source, "tnom = 30\n\n*   Voltage", "tnom = 30 tc3 = 1e-9\n\n*   Voltage", count=1))


def test_added_element_raises(tmp_path):
    source = kit_file("combined", "continuous", "models_resistors.spice")
    old = "rbody rb r1 rbody_model w = {weff} l = {leff}"
    with pytest.raises(KitError, match="holds"):
        check_resistor_model(edited_copy(tmp_path, source, old, old + "\nrcontact r1 b 10", count=1))


def test_changed_segment_wrapper_raises(tmp_path):
    source = kit_file("combined", "rescap", "sky130_fd_pr__model__res.model.spice")
    assert check_segment_device(edited_copy(tmp_path, source, "l=l w=1.41 mult=mult", "l=l w=1.42 mult=mult", count=1)) == 1.42
    with pytest.raises(KitError, match="no longer has the form"):
        check_segment_device(edited_copy(tmp_path, source, "l=l w=1.41 mult=mult", "l={l+0.1} w=1.41 mult=mult", count=1))


def test_missing_temperature_coefficient(tmp_path):
    source = kit_file("combined", "continuous", "models_resistors.spice")
    copy = edited_copy(tmp_path, source, ".param   tc2sky130_fd_pr__res_generic_pobody= 0.122e-5", "", count=1)
    with pytest.raises(KitError, match="does not define tc2sky130_fd_pr__res_generic_pobody"):
        read_param(copy, "tc2sky130_fd_pr__res_generic_pobody")


# NGSPICE OUTPUT

@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    return rdac.run_decks({"divider": (CASES / "two_resistors.sp").read_text()}, folder)["divider"]


def test_raw_file_is_read(divider):
    sweep = rdac.read_raw(divider / "dc_27.raw")
    ac = rdac.read_raw(divider / "ac_27.raw")
    assert sweep["v(b)"] == pytest.approx([0.25, 0.5])
    assert sweep["i(v1)"] == pytest.approx([-0.25e-3, -0.5e-3])
    assert -ac["i(v1)"].imag / (2 * math.pi * 1e7) == pytest.approx(0.25e-12, rel=1e-2)


def edited_lines(tmp_path, source, edit):
    lines = source.read_text().splitlines()
    edit(lines)
    copy = tmp_path / source.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


def test_garbled_value_raises(divider, tmp_path):
    source = divider / "dc_27.raw"
    values = source.read_text().splitlines().index("Values:")

    def garble(lines):
        lines[values + 2] += "x"

    with pytest.raises(SizingError, match="cannot parse value line"):
        rdac.read_raw(edited_lines(tmp_path, source, garble))

    def misname(lines):
        lines[values - 2] = lines[values - 2].replace("\tvoltage", " voltage")

    with pytest.raises(SizingError, match="cannot parse variable line"):
        rdac.read_raw(edited_lines(tmp_path, source, misname))


def test_missing_value_raises(divider, tmp_path):
    source = divider / "dc_27.raw"
    values = source.read_text().splitlines().index("Values:")
    with pytest.raises(SizingError, match="ends at point 1"):
        rdac.read_raw(edited_lines(tmp_path, source, lambda lines: lines.__delitem__(slice(-2, None))))
    with pytest.raises(SizingError, match="cannot parse value line"):
        rdac.read_raw(edited_lines(tmp_path, source, lambda lines: lines.__delitem__(values + 2)))
    with pytest.raises(SizingError, match="no value for i\\(vr0k1a\\)"):
        rdac.value(rdac.read_raw(source), "i(vr0k1a)", "dc_27.raw")


def test_extra_line_raises(divider, tmp_path):
    with pytest.raises(SizingError, match="unexpected line"):
        rdac.read_raw(edited_lines(tmp_path, divider / "dc_27.raw", lambda lines: lines.append("\t1.0")))


def test_failed_run_raises(tmp_path):
    with pytest.raises(SizingError, match="unknown subckt"):
        rdac.run_decks({"broken": (CASES / "missing_subcircuit.sp").read_text()}, tmp_path)


# STRING

def test_thevenin_against_hand_values():
    assert rdac.thevenin(8, 1000.0) == pytest.approx(8 * 24 / 32 * 1000)
    assert rdac.thevenin(16, 1000.0) == pytest.approx(8000.0)
    assert rdac.thevenin(24, 1000.0) == pytest.approx(6000.0)
    assert rdac.thevenin(16, 1000.0, r_top=100.0, r_bottom=100.0) == pytest.approx(16100 / 2)
    assert rdac.thevenin(8, 1000.0, r_top=0.0, r_bottom=500.0) == pytest.approx(8500 * 24000 / 32500)


def test_segment_length_is_nearest(model):
    length = rdac.segment_length(model)
    nominal = rdac.Corner("nominal", "tt", 1.8, "nom", "nom")
    current = {l: rdac.string_current(model, l, nominal, 27) for l in (length - 0.05, length, length + 0.05)}
    below, chosen, above = current.values()
    midpoint_up, midpoint_down = (chosen + below) / 2, (chosen + above) / 2
    assert rdac.segment_length(model, current=midpoint_up * 0.9999) == length
    assert rdac.segment_length(model, current=midpoint_up * 1.0001) == pytest.approx(length - 0.05)
    assert rdac.segment_length(model, current=midpoint_down * 1.0001) == length
    assert rdac.segment_length(model, current=midpoint_down * 0.9999) == pytest.approx(length + 0.05)
    with pytest.raises(SizingError, match="draws"):
        rdac.segment_length(model, current=1e-3)


def test_string_check_catches_a_model_off_by_a_part_in_a_thousand(model):
    length = 10.0
    tables = {(corner.name, temp): Table(0, {}, {}, {}, {}, {}, {}, {}, rdac.string_current(model, length, corner, temp))
              for corner in rdac.CORNERS for temp in rdac.TEMPERATURES}
    rdac.check_string(model, length, tables)
    tables["fast_cold", 125].string_current *= 1.0011
    with pytest.raises(SizingError, match="fast_cold, 125 C"):
        rdac.check_string(model, length, tables)


def test_every_tap_but_the_middle_ends_one_move():
    ends = [to for _, to, _, _ in rdac.moves()]
    assert sorted(ends) == [k for k in range(1, 32) if k != 16]
    moves = rdac.tap_moves()
    assert moves[8] == ((8, True, True),) and moves[24] == ((8, True, False),)
    assert moves[12] == ((4, False, False),) and moves[18] == ((2, False, True),) and moves[17] == ((1, False, True),)
    assert moves[16] == ((1, False, True), (1, False, False))


def test_integral_of_a_linear_switch():
    drops = np.array(rdac.DROP_TAPS[:4]) * 0.05
    r_on, r_thevenin = 20e3, 5e3
    per_farad = rdac.move_integral(drops, drops / r_on, r_thevenin, start=2 * 0.05, band=0.05 / 4)
    assert per_farad == pytest.approx((r_on + r_thevenin) * math.log(8), rel=1e-6)


def test_saturating_switch_is_slower_than_its_small_signal():
    drops = np.array(rdac.DROP_TAPS[:3]) * 0.05
    thermal = 0.02
    currents = 1e-6 * (1 - np.exp(-drops / thermal))
    small_signal = thermal / 1e-6
    per_farad = rdac.move_integral(drops, currents, 0.0, start=0.05, band=0.05 / 4)
    assert per_farad > small_signal * math.log(4) * 1.05
    assert rdac.move_integral(drops, np.array([1e-6, 0.0, 1e-6]), 0.0, 0.05, 0.0125) == math.inf


# CHOICE

def flat_table(r_n, r_p, cap=1e-18, vt=1.8):
    """A table of linear switches whose resistance is R times W (ohm um) over the taps and falls as 1/W."""
    r_on, curves, caps = {}, {}, {}
    drops = np.array(rdac.DROP_TAPS) * vt / rdac.SEGMENTS
    for kind, base in (("n", r_n), ("p", r_p)):
        widths = np.array([device.width for device in rdac.tap_candidates(kind)])
        r_on[kind] = np.asarray(base, dtype=float)[None, :] / widths[:, None]
        with np.errstate(divide="ignore"):
            conductance = np.where(r_on[kind] > 0, 1 / r_on[kind], 1e3)
        curves[kind] = conductance[:, :, None, None] * drops[None, None, None, :] * np.ones((1, 1, 2, 1))
        caps[kind] = np.full((len(widths), TAPS), cap)
    pd_r = {kind: np.ones(len(rdac.power_down_candidates(kind))) for kind in "np"}
    pd_leak = {kind: np.zeros(len(rdac.power_down_candidates(kind))) for kind in "np"}
    return Table(vt, curves, r_on, caps, caps, caps, pd_r, pd_leak, 0.0)


CONDITION = {("x", 27): Condition("x", 27, 1.8, 100.0, 0.0, 0.0, 50e-15, 50e-15, 1e-18)}


def resistance(ranges):
    values = np.full(TAPS, 1e9)
    for taps, value in ranges:
        values[list(taps)] = value
    return values


def test_tap_kind_follows_the_lower_resistance_in_both_orders():
    target = 10e-9
    n_strong = flat_table(resistance([(range(0, 19), 1e3)]), resistance([(range(14, 19), 1e7), (range(19, 33), 1e3)]))
    design = rdac.choose_switches(CONDITION, {("x", 27): n_strong}, target)
    assert design.kinds == rdac.kinds_between(18, 19)

    p_strong = flat_table(resistance([(range(0, 14), 1e3), (range(14, 19), 1e7)]), resistance([(range(14, 33), 1e3)]))
    design = rdac.choose_switches(CONDITION, {("x", 27): p_strong}, target)
    assert design.kinds == rdac.kinds_between(13, 14)


def test_transmission_gate_where_neither_device_alone_settles():
    # Each device alone needs twice the widest candidate at taps 15 to 17. In parallel they need the widest.
    widest = max(device.width for device in rdac.tap_candidates("n"))
    table = flat_table(np.full(TAPS, 1e3), np.full(TAPS, 1e3))
    condition = CONDITION["x", 27]
    design = rdac.Design(rdac.kinds_between(16, 17), {"n": 0, "p": 0, "t": rdac.tgate_pairs()[0]})
    result = rdac.settle(condition, table, design, rdac.switch_integrals(condition, table))
    allowed = rdac.allowed_integral(result, 10e-9) / math.log(4) - result["r_thevenin"]
    middle = 0.9 * 2 * widest * allowed[15:18].min()
    r_n = resistance([(range(0, 15), 1e3), (range(15, 18), middle)])
    r_p = resistance([(range(15, 18), middle), (range(18, 33), 1e3)])
    design = rdac.choose_switches(CONDITION, {("x", 27): flat_table(r_n, r_p)}, 10e-9)
    assert [design.kinds[k] for k in (14, 15, 16, 17, 18)] == ["n", "t", "t", "t", "p"]


def test_settling_just_past_the_target_is_refused():
    table = {("x", 27): flat_table(np.full(TAPS, 2e4), np.full(TAPS, 4e4), cap=0.5e-15)}
    kinds = rdac.kinds_between(15, 18)
    design = rdac.least_sizes(kinds, CONDITION, table, 10e-9)
    integrals = rdac.all_integrals(CONDITION, table)
    worst = np.nanmax(rdac.settle(CONDITION["x", 27], table["x", 27], design, integrals["x", 27])["time"])
    assert rdac.least_sizes(kinds, CONDITION, table, worst * (1 + 1e-9)).devices == design.devices
    tighter = rdac.least_sizes(kinds, CONDITION, table, worst * (1 - 1e-9))
    assert tighter is None or tighter.devices != design.devices
    with pytest.raises(SizingError, match="no tap switches"):
        rdac.choose_switches(CONDITION, table, 1e-12)


# POWER-DOWN SWITCHES

def power_down_table(r_n, r_p, leak_n, leak_p):
    table = flat_table(np.ones(TAPS), np.ones(TAPS))
    for kind, r, leak in (("n", r_n, leak_n), ("p", r_p, leak_p)):
        count = len(rdac.power_down_candidates(kind))
        table.pd_r[kind] = np.array(list(r) + [1.0] * (count - len(r)))
        table.pd_leak[kind] = np.array(list(leak) + [0.0] * (count - len(leak)))
    return {rdac.SIZING_POINT: table}


def test_power_down_just_past_each_limit():
    limit = rdac.PD_DROP * 1.8 / 32 / rdac.STRING_CURRENT
    leak = rdac.PD_LEAK
    chosen = rdac.choose_power_down(power_down_table([limit * 1.000001, limit * 0.999999], [limit * 0.999999, limit * 1.000001], [0, 0], [0, 0]))
    assert chosen == {"n": 1, "p": 0}
    chosen = rdac.choose_power_down(power_down_table([1, 1], [1, 1], [leak * 0.999999, 0], [leak * 1.000001, 0]))
    assert chosen == {"n": 0, "p": 1}


def test_power_down_that_cannot_meet_names_the_limit():
    count = len(rdac.power_down_candidates("p"))
    with pytest.raises(SizingError, match="no power-down pfet"):
        rdac.choose_power_down(power_down_table([1], [1e3] * count, [0], [0]))


# MISMATCH

def test_step_and_dnl_sigma_monte_carlo():
    sigma = 0.01
    segments = 1 + sigma * np.random.default_rng(7).standard_normal((20000, rdac.SEGMENTS))
    steps = segments / segments.mean(axis=1, keepdims=True)
    assert steps.std() == pytest.approx(rdac.step_sigma(sigma), rel=0.02)
    code_steps = (steps[:, 10] + steps[:, 21]) / 2
    assert code_steps.std() == pytest.approx(rdac.dnl_sigma(rdac.step_sigma(sigma)), rel=0.03)


def test_segment_sigma_counts_body_and_head(model):
    total, body, head = rdac.segment_sigma(model, 10.0)
    assert body == pytest.approx(0.0206 / math.sqrt(1.41 * 10.0))
    assert head == pytest.approx(0.063 / math.sqrt(1.41))
    r_body, r_head = model.body(10.0), model.head()
    assert total == pytest.approx(math.hypot(body * r_body, head * r_head) / (r_body + r_head))
