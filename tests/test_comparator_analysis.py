import math
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from domino.analysis import comparator
from domino.analysis.comparator import (ComparatorError, captured, clock_edges, decision_time, fit_levels,
                                        fit_scurve, offset_from_trip, read_waveforms)

CASES = Path(__file__).parent / "cases" / "comparator"
COLUMNS = ["v(clk)", "v(outp)", "v(outn)", "v(x)", "v(y)", "v(q)"]

VDD = 1.8
LIMIT = 6.25e-9  # decision budget at the slowest point of the range
CLOCK = 10.0037e-9  # rising crossing of vdd/2, between samples
RAMP = 100e-12
WINDOW = 12e-9
TIME = np.arange(0, 30e-9, 10e-12)

SIGMA = 0.25e-3
OFFSET = 0.1e-3


def toggle(high, crossings, time=TIME):
    """Logic waveform that starts high or low and crosses vdd/2 at each given time."""
    moments, levels = [time[0]], [VDD * high]
    for crossing in crossings:
        moments += [crossing - RAMP / 2, crossing + RAMP / 2]
        levels += [VDD * high, VDD * (not high)]
        high = not high
    moments.append(time[-1])
    levels.append(VDD * high)
    return np.interp(time, moments, levels)


CLK = toggle(False, [CLOCK, CLOCK + 12.5e-9])


def after(*delays):
    return [CLOCK + delay for delay in delays]


def measure(out_p, out_n, expected, window=WINDOW, edge=0.0, clock=CLK, **strongarm):
    return decision_time(TIME, clock, out_p, out_n, edge, VDD, window, expected, **strongarm)


def file_waveforms():
    time, columns = read_waveforms(CASES / "decision.txt", COLUMNS)
    return time, {name[2:-1]: values for name, values in columns.items()}


# DECISION TIME

@pytest.mark.parametrize("delay, past", [(6.249e-9, False), (6.251e-9, True)])
def test_decision_at_the_budget(delay, past):
    seconds, bit = measure(toggle(False, after(delay)), toggle(True, after(delay + 40e-12)), 1)
    assert seconds == pytest.approx(delay, abs=1e-12)
    assert bit == 1
    assert (seconds > LIMIT) == past


@pytest.mark.parametrize("held_p, p_move, n_move, expected, bit", [
    (False, 3.10e-9, 3.16e-9, 1, 1.0),  # out_p rises first
    (True, 4.75e-9, 4.70e-9, 0, 0.0),  # out_n rises first
    (False, 3.35e-9, 3.30e-9, 1, 1.0),  # out_n falls first
    (True, 4.20e-9, 4.28e-9, 0, 0.0),  # out_p falls first
])
def test_both_output_orders(held_p, p_move, n_move, expected, bit):
    seconds, decided = measure(toggle(held_p, after(p_move)), toggle(not held_p, after(n_move)), expected)
    assert seconds == pytest.approx(min(p_move, n_move), abs=1e-12)
    assert decided == bit


def test_decisions_in_both_orders_get_their_own_time_and_bit():
    one = measure(toggle(False, after(3.1e-9)), toggle(True, after(3.15e-9)), 1)
    zero = measure(toggle(True, after(4.75e-9)), toggle(False, after(4.7e-9)), 0)
    assert one == (pytest.approx(3.1e-9, abs=1e-12), 1)
    assert zero == (pytest.approx(4.7e-9, abs=1e-12), 0)


@pytest.mark.parametrize("window, decides", [(6.001e-9, True), (5.999e-9, False)])
def test_window_limit(window, decides):
    out_p, out_n = toggle(False, after(6e-9)), toggle(True, after(6.0005e-9))
    if decides:
        assert measure(out_p, out_n, 1, window)[0] == pytest.approx(6e-9, abs=1e-12)
    else:
        with pytest.raises(ComparatorError, match="did not decide within the window of 5.999 ns"):
            measure(out_p, out_n, 1, window)


def test_follower_after_the_window():
    out_p, out_n = toggle(False, after(6e-9)), toggle(True, after(6.05e-9))
    with pytest.raises(ComparatorError, match="out_n did not follow within the window of 6.001 ns"):
        measure(out_p, out_n, 1, 6.001e-9)


def test_no_decision_raises_instead_of_the_window_end():
    with pytest.raises(ComparatorError, match="did not decide within the window.*still holds 0"):
        measure(toggle(False, []), toggle(True, []), 1)


def test_repeated_bit_is_refused():
    with pytest.raises(ComparatorError, match="already holds 1 .* alternate the input's sign"):
        measure(toggle(True, []), toggle(False, []), 1)


def test_other_output_does_not_follow():
    with pytest.raises(ComparatorError, match="out_p moved at 13.104 ns but out_n did not follow"):
        measure(toggle(False, after(3.1e-9)), toggle(True, []), 1)


def test_output_that_crosses_back():
    with pytest.raises(ComparatorError, match="out_p crosses vdd/2 again at 13.504 ns"):
        measure(toggle(False, after(3e-9, 3.5e-9)), toggle(True, after(3.05e-9)), 1)


def test_outputs_not_complementary():
    with pytest.raises(ComparatorError, match="both high at the clock edge"):
        measure(toggle(True, []), toggle(True, after(2e-9)), 1)
    with pytest.raises(ComparatorError, match="both low at the clock edge"):
        measure(toggle(False, after(2e-9)), toggle(False, []), 1)


# STRONGARM OUTPUTS

@pytest.mark.parametrize("arm, latch, figure", [(2.0e-9, 2.3e-9, 2.3e-9), (2.6e-9, 2.3e-9, 2.6e-9)])
def test_strongarm_later_of_the_two(arm, latch, figure):
    seconds, bit = measure(toggle(False, after(latch)), toggle(True, after(latch + 50e-12)), 1,
                           x=toggle(True, after(arm)), y=toggle(True, []))
    assert seconds == pytest.approx(figure, abs=1e-12)
    assert bit == 1


@pytest.mark.parametrize("x_fall, y_fall, expected", [(1.9e-9, 2.4e-9, 1), (2.2e-9, 1.7e-9, 0)])
def test_strongarm_in_both_orders(x_fall, y_fall, expected):
    out_p = toggle(not expected, after(3e-9))
    out_n = toggle(bool(expected), after(3.05e-9))
    seconds, bit = measure(out_p, out_n, expected, x=toggle(True, after(x_fall)), y=toggle(True, after(y_fall)))
    assert seconds == pytest.approx(3e-9, abs=1e-12)
    assert bit == expected


def test_strongarm_wrong_decision():
    with pytest.raises(ComparatorError, match="StrongARM decided 0 at 11.704 ns where 1 was expected"):
        measure(toggle(False, []), toggle(True, []), 1, x=toggle(True, []), y=toggle(True, after(1.7e-9)))


def test_strongarm_without_decision():
    with pytest.raises(ComparatorError, match="StrongARM did not decide within the window"):
        measure(toggle(False, []), toggle(True, []), 1, x=toggle(True, []), y=toggle(True, []))


def test_strongarm_not_in_reset():
    with pytest.raises(ComparatorError, match="output x is not high"):
        measure(toggle(False, after(3e-9)), toggle(True, after(3.05e-9)), 1,
                x=toggle(False, []), y=toggle(True, []))


def test_strongarm_pair_is_complete():
    with pytest.raises(ComparatorError, match="x and y are given together"):
        measure(toggle(False, after(3e-9)), toggle(True, after(3.05e-9)), 1, x=toggle(True, after(2e-9)))


# BAD PARAMETERS

def test_edge_and_window_against_the_record():
    out_p, out_n = toggle(False, after(3e-9)), toggle(True, after(3.05e-9))
    with pytest.raises(ComparatorError, match="edge -0.001 ns lies outside the record"):
        measure(out_p, out_n, 1, edge=-1e-12)
    with pytest.raises(ComparatorError, match="no rising clock edge from 10.01 ns"):
        measure(out_p, out_n, 1, edge=10.01e-9)
    with pytest.raises(ComparatorError, match="short of the window of 20.000 ns"):
        measure(out_p, out_n, 1, window=20e-9)


def test_window_past_the_next_clock_edge():
    clock = toggle(False, [CLOCK, CLOCK + 4e-9, CLOCK + 8e-9])
    out_p, out_n = toggle(False, after(3e-9)), toggle(True, after(3.05e-9))
    assert measure(out_p, out_n, 1, 7.999e-9, clock=clock)[0] == pytest.approx(3e-9, abs=1e-12)
    with pytest.raises(ComparatorError, match="runs past the next rising clock edge at 18.004 ns"):
        measure(out_p, out_n, 1, 8.001e-9, clock=clock)


@pytest.mark.parametrize("vdd, window, expected, message", [
    (0.0, WINDOW, 1, "vdd 0 V is not positive"),
    (VDD, -1e-9, 1, "window -1e-09 s is not positive"),
    (VDD, float("nan"), 1, "window is nan"),
    (VDD, WINDOW, 2, "expected bit 2 is not 0 or 1"),
    (VDD, WINDOW, 0.5, "expected bit 0.5 is not 0 or 1"),
])
def test_bad_numbers(vdd, window, expected, message):
    with pytest.raises(ComparatorError, match=message):
        decision_time(TIME, CLK, toggle(False, after(3e-9)), toggle(True, after(3.05e-9)), 0.0, vdd, window,
                      expected)


def test_waveforms_that_do_not_match():
    out_p, out_n = toggle(False, after(3e-9)), toggle(True, after(3.05e-9))
    with pytest.raises(ComparatorError, match="out_n has 2999 samples where time has 3000"):
        measure(out_p, out_n[:-1], 1)
    broken = CLK.copy()
    broken[5] = float("nan")
    with pytest.raises(ComparatorError, match=r"clock\[5\] is nan"):
        measure(out_p, out_n, 1, clock=broken)
    with pytest.raises(ComparatorError, match="time falls at sample 2"):
        decision_time([0, 2e-9, 1e-9], [0, 0, 1.8], [0, 0, 0], [1.8, 1.8, 1.8], 0, VDD, 1e-9, 1)


# NGSPICE WAVEFORMS

@pytest.mark.parametrize("strongarm", [False, True])
def test_ngspice_record(strongarm):
    time, wave = file_waveforms()
    pair = {"x": wave["x"], "y": wave["y"]} if strongarm else {}
    first = decision_time(time, wave["clk"], wave["outp"], wave["outn"], 0.0, VDD, 12.5e-9, 1, **pair)
    second = decision_time(time, wave["clk"], wave["outp"], wave["outn"], 20e-9, VDD, 12.5e-9, 0, **pair)
    assert first == (pytest.approx(6.251e-9, abs=1e-12), 1)
    assert second == (pytest.approx(6.249e-9, abs=1e-12), 0)
    assert first[0] > LIMIT > second[0]


def test_missing_file(tmp_path):
    with pytest.raises(ComparatorError, match="no such file"):
        read_waveforms(tmp_path / "absent.txt", COLUMNS)


def test_garbled_line():
    with pytest.raises(ComparatorError, match=r"line 4: '1\.8000000#0000e\+00' is not a number"):
        read_waveforms(CASES / "garbled_line.txt", COLUMNS)


def test_missing_column():
    with pytest.raises(ComparatorError, match=r"no column v\(outp_latch\)"):
        read_waveforms(CASES / "decision.txt", ["v(clk)", "v(outp_latch)"])


# CAPTURE

def test_capture_at_the_falling_edges():
    time, wave = file_waveforms()
    edges = clock_edges(time, wave["clk"], VDD, rising=False)
    assert edges == pytest.approx([22.525e-9, 47.525e-9], abs=1e-15)
    assert captured(time, edges, wave["q"], VDD, 0.5e-9) == [1, 0]
    assert captured(time, edges[::-1], wave["q"], VDD, 0.5e-9) == [0, 1]


@pytest.mark.parametrize("hold, bit", [(0.295e-9, 0), (0.38e-9, 1)])
def test_capture_hold_either_side_of_clock_to_q(hold, bit):
    time, wave = file_waveforms()
    assert captured(time, [22.525e-9], wave["q"], VDD, hold) == [bit]


def test_capture_while_q_moves():
    time, wave = file_waveforms()
    with pytest.raises(ComparatorError, match=r"Q is 0\.630 V at 22\.835 ns, between the logic levels"):
        captured(time, [22.525e-9], wave["q"], VDD, 0.31e-9)


def test_capture_edges_outside_the_record():
    time, wave = file_waveforms()
    with pytest.raises(ComparatorError, match="clock edge -1 ns lies outside the record"):
        captured(time, [22.525e-9, -1e-9], wave["q"], VDD, 0.5e-9)
    with pytest.raises(ComparatorError, match="clock edge 51 ns lies outside the record"):
        captured(time, [51e-9], wave["q"], VDD, 0.5e-9)
    with pytest.raises(ComparatorError, match="read at 50.3 ns, 0.5 ns after the edge at 49.8 ns, lies past the end"):
        captured(time, [49.8e-9], wave["q"], VDD, 0.5e-9)


@pytest.mark.parametrize("edges", [[22.525e-9, 23.5e-9], [23.5e-9, 22.525e-9]])
def test_capture_read_reaches_the_next_edge(edges):
    time, wave = file_waveforms()
    with pytest.raises(ComparatorError, match="read at 24.525 ns reaches the next edge at 23.500 ns"):
        captured(time, edges, wave["q"], VDD, 2e-9)


def test_capture_bad_parameters():
    time, wave = file_waveforms()
    with pytest.raises(ComparatorError, match="no clock edge"):
        captured(time, [], wave["q"], VDD, 0.5e-9)
    with pytest.raises(ComparatorError, match="hold -1e-10 s is negative"):
        captured(time, [22.525e-9], wave["q"], VDD, -0.1e-9)


# S-CURVE

def draw(rng, inputs, offset=OFFSET, sigma=SIGMA):
    normal = NormalDist(offset, sigma)
    chance = np.array([normal.cdf(value) for value in inputs])
    return (rng.random(len(inputs)) < chance).astype(int)


def test_scurve_from_single_decisions():
    # 50000 decisions over +/-1 mV put one standard error at 2.4 % of the offset and 0.9 % of
    # sigma, so 10 % is four or more of them. The deck's 2000 decisions give 12 % and 4.3 %.
    inputs = np.linspace(-1e-3, 1e-3, 50000)
    offset, sigma = fit_scurve(inputs, draw(np.random.default_rng(20), inputs))
    assert offset == pytest.approx(OFFSET, rel=0.1)
    assert sigma == pytest.approx(SIGMA, rel=0.1)


def test_scurve_from_the_deck_size():
    # Four standard errors of 2000 decisions over +/-1 mV.
    inputs = np.linspace(-1e-3, 1e-3, 2000)
    offset, sigma = fit_scurve(inputs, draw(np.random.default_rng(21), inputs))
    assert offset == pytest.approx(OFFSET, abs=47e-6)
    assert sigma == pytest.approx(SIGMA, rel=0.17)


def test_scurve_from_levels():
    levels = np.linspace(-1e-3, 1e-3, 41)
    totals = np.full(levels.size, 1250)
    chance = [NormalDist(OFFSET, SIGMA).cdf(level) for level in levels]
    ones = np.random.default_rng(22).binomial(totals, chance)
    offset, sigma = fit_levels(levels, ones, totals)
    assert offset == pytest.approx(OFFSET, rel=0.1)
    assert sigma == pytest.approx(SIGMA, rel=0.1)


def test_two_levels_fit_exactly():
    # With two levels the likelihood peaks where the curve passes through both fractions.
    lower, upper = NormalDist().inv_cdf(0.3), NormalDist().inv_cdf(0.8)
    sigma = 0.7e-3 / (upper - lower)
    offset = -0.2e-3 - lower * sigma
    for order in (slice(None), slice(None, None, -1)):
        fitted = fit_levels(np.array([-0.2e-3, 0.5e-3])[order], np.array([30, 80])[order],
                            np.array([100, 100])[order])
        assert fitted == pytest.approx((offset, sigma), rel=1e-9)


def test_input_order_does_not_change_the_fit():
    inputs = np.linspace(-1e-3, 1e-3, 2000)
    decisions = draw(np.random.default_rng(23), inputs)
    reference = fit_scurve(inputs, decisions)
    assert fit_scurve(inputs[::-1], decisions[::-1]) == pytest.approx(reference, rel=1e-12)
    shuffle = np.random.default_rng(24).permutation(inputs.size)
    assert fit_scurve(inputs[shuffle], decisions[shuffle]) == pytest.approx(reference, rel=1e-12)

    levels, index = np.unique(np.round(inputs, 4), return_inverse=True)
    ones, totals = np.bincount(index, weights=decisions), np.bincount(index)
    grouped = fit_levels(levels, ones, totals)
    assert fit_levels(levels[::-1], ones[::-1], totals[::-1]) == pytest.approx(grouped, rel=1e-12)
    assert fit_scurve(np.round(inputs, 4), decisions) == pytest.approx(grouped, rel=1e-12)


def test_noise_free_step_leaves_sigma_undecided():
    inputs = np.linspace(-1e-3, 1e-3, 201)
    with pytest.raises(ComparatorError, match="no mixed region, so sigma is undecided"):
        fit_scurve(inputs, (inputs > OFFSET).astype(int))
    with pytest.raises(ComparatorError, match="no mixed region"):
        fit_levels([-1e-4, 0.0, 1e-4], [0, 3, 10], [10, 10, 10])


def test_decisions_that_fall_as_the_input_rises():
    inputs = np.linspace(-1e-3, 1e-3, 201)
    with pytest.raises(ComparatorError, match="falling as the input rises"):
        fit_scurve(inputs, (inputs < OFFSET).astype(int))
    with pytest.raises(ComparatorError, match="decisions fall as the input rises"):
        fit_levels([-1e-4, 0.0, 1e-4], [7, 5, 3], [10, 10, 10])


def test_offset_outside_the_inputs():
    with pytest.raises(ComparatorError, match="offset -0.2.* mV lies outside the inputs"):
        fit_levels([1e-3, 2e-3], [90, 99], [100, 100])


@pytest.mark.parametrize("inputs, decisions, message", [
    ([1e-4] * 4, [0, 1, 0, 1], "1 distinct input"),
    ([-1e-4, 0.0, 1e-4], [0, 0, 0], "every decision is 0"),
    ([-1e-4, 0.0, 1e-4], [1, 1, 1], "every decision is 1"),
    ([-1e-4, 0.0, 1e-4], [0, 2, 1], r"decisions\[1\] is 2, not 0 or 1"),
    ([-1e-4, 0.0, 1e-4], [0, 0.5, 1], r"decisions\[1\] is 0.5, not 0 or 1"),
    ([-1e-4, float("nan"), 1e-4], [0, 1, 1], r"inputs\[1\] is nan"),
    ([-1e-4, 0.0, 1e-4], [0, float("nan"), 1], r"decisions\[1\] is nan"),
    ([-1e-4, 0.0, 1e-4], [0, 1], "3 inputs and 2 decisions"),
    ([-1e-4, 0.0, 1e-4], ["0", "1", "1"], "must be numbers"),
])
def test_scurve_refusals(inputs, decisions, message):
    with pytest.raises(ComparatorError, match=message):
        fit_scurve(inputs, decisions)


@pytest.mark.parametrize("levels, ones, totals, message", [
    ([0.0, 1e-4], [3, 12], [10, 10], "has 12 ones out of 10 decisions"),
    ([0.0, 1e-4], [3, -1], [10, 10], r"ones\[1\] is -1, not a count"),
    ([0.0, 1e-4], [3, 2.5], [10, 10], r"ones\[1\] is 2.5, not a count"),
    ([0.0, 1e-4], [3, 0], [10, 0], "level 0.1 mV has no decisions"),
    ([0.0, 1e-4, 2e-4], [3, 5], [10, 10], "3 levels, 2 counts of ones and 2 totals"),
    ([0.0, float("nan")], [3, 5], [10, 10], r"levels\[1\] is nan"),
])
def test_level_refusals(levels, ones, totals, message):
    with pytest.raises(ComparatorError, match=message):
        fit_levels(levels, ones, totals)


def test_fit_that_does_not_converge(monkeypatch):
    monkeypatch.setattr(comparator, "FIT_ITERATIONS", 1)
    inputs = np.linspace(-1e-3, 1e-3, 2000)
    with pytest.raises(ComparatorError, match="did not converge in 1 iterations"):
        fit_scurve(inputs, draw(np.random.default_rng(25), inputs))


def test_normal_tail_against_erfc():
    # erfc still holds these points, so the series that takes over below TAIL can be checked.
    for z in (comparator.TAIL - 1e-6, -31.0, -36.0):
        exact = 0.5 * math.erfc(-z / math.sqrt(2))
        density = math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
        assert comparator._log_cdf(np.array([z]))[0] == pytest.approx(math.log(exact), rel=1e-12)
        assert comparator._mills(np.array([z]))[0] == pytest.approx(density / exact, rel=1e-10)
    # Far up the curve the log must keep the small distance from 1.
    assert comparator._log_cdf(np.array([8.0]))[0] == pytest.approx(-0.5 * math.erfc(8 / math.sqrt(2)), rel=1e-9)


# TRIP POINTS

@pytest.mark.parametrize("up, down, hysteresis", [(0.3e-3, 0.1e-3, 0.2e-3), (0.1e-3, 0.3e-3, -0.2e-3)])
def test_offset_from_trip_in_both_orders(up, down, hysteresis):
    offset, measured = offset_from_trip(up, down)
    assert offset == pytest.approx(0.2e-3)
    assert measured == pytest.approx(hysteresis)


def test_offset_from_trip_refuses_nan():
    with pytest.raises(ComparatorError, match="falling trip point is nan"):
        offset_from_trip(0.1e-3, float("nan"))
    with pytest.raises(ComparatorError, match="rising trip point None is not a number"):
        offset_from_trip(None, 0.1e-3)
