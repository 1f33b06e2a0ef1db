import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from blockfiles import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "comparator_noise"
NETLIST = ROOT / "blocks" / "comparator" / "comparator.spice"
SIZING = CASES / "sizing.json"

noise = load("comparator", "noise")
NoiseError = noise.NoiseError
TT = noise.Point("tt", 1.8, 27)

VDD = 1.8
PERIOD = 12.5e-9
FIRST = 2e-9
RAMP = 50e-12
TIME = np.arange(0, 60e-9, 10e-12)


# NOISE SOURCE

def test_sigma_step_by_hand():
    # 4 k T gamma / gm at 300.15 K, gamma 2, gm 1.25 mS
    one_sided = 4 * 1.380649e-23 * 300.15 * 2.0 / 1.25e-3
    assert one_sided == pytest.approx(2.652173e-17, rel=1e-6)
    assert noise.density(2.0, 1.25e-3, 27) == pytest.approx(one_sided, rel=1e-12)

    # held for 20 ps: sqrt(2.652173e-17 / 4e-11)
    assert noise.sigma_step(one_sided, 20e-12) == pytest.approx(814.28e-6, rel=1e-4)


def test_mean_of_a_held_sequence_matches_white_noise():
    """Over T = 100 TS the mean of a held sequence has variance sigma^2 TS / T, which is S_v / (2 T)."""
    one_sided, hold = 2.652173e-17, 20e-12
    sigma = noise.sigma_step(one_sided, hold)
    generator = np.random.default_rng(3)
    per_hold, holds, windows = 8, 100, 20000
    samples = generator.normal(0, sigma, (windows, holds + 1))
    held = np.repeat(samples, per_hold, axis=1)

    # A window aligned with the holds takes the mean of exactly 100 samples.
    aligned = held[:, :holds * per_hold].mean(axis=1)
    assert aligned.var() == pytest.approx(sigma ** 2 * hold / (holds * hold), rel=0.04)
    assert aligned.var() == pytest.approx(one_sided / (2 * holds * hold), rel=0.04)

    # A window at any other phase loses a third of a hold, TS / (3 T) of the variance.
    shifted = held[:, 3:3 + holds * per_hold].mean(axis=1)
    assert shifted.var() == pytest.approx(one_sided / (2 * holds * hold), rel=0.04)


@pytest.mark.parametrize("density, hold", [(0.0, 20e-12), (1e-17, 0.0), (-1e-17, 20e-12)])
def test_sigma_step_refuses_a_non_positive_input(density, hold):
    with pytest.raises(NoiseError, match="must be positive"):
        noise.sigma_step(density, hold)


def test_ngspice_holds_independent_samples_of_the_given_sigma(tmp_path):
    sigma, hold = 1e-3, 20e-12
    deck = ["* held gaussian sources", ".option seed=5",
            noise.noise_source("vnoisep", "a", "0", sigma, hold),
            noise.noise_source("vnoisen", "b", "0", sigma, hold), "ra a 0 1k", "rb b 0 1k",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "option temp=27",
            "tran 1n 40n", "wrdata out.txt v(a) v(b)", ".endc", ".end"]
    noise.run_ngspice(tmp_path, "\n".join(deck) + "\n", 27)
    time, waves = noise.read_record(tmp_path / "out.txt", ["v(a)", "v(b)"])

    # Every value is held from one multiple of the hold to the next.
    phase = time / hold - np.round(time / hold)
    inside = (np.abs(phase) > 1e-3) & (time > 0)
    cell = np.floor(time[inside] / hold).astype(int)
    samples = {}
    for name in ("v(a)", "v(b)"):
        values = waves[name][inside]
        first = np.r_[True, np.diff(cell) > 0]
        held = values[first][np.cumsum(first) - 1]
        assert np.array_equal(values, held)
        samples[name] = values[first]
    assert samples["v(a)"].size == 2000
    assert samples["v(a)"].std() == pytest.approx(sigma, rel=0.06)
    assert samples["v(b)"].std() == pytest.approx(sigma, rel=0.06)
    assert abs(samples["v(a)"].mean()) < 4 * sigma / math.sqrt(2000)
    assert abs(np.corrcoef(samples["v(a)"], samples["v(b)"])[0, 1]) < 0.08


# DECKS

def noise_deck(sweeps=2):
    values, devices = noise.read_sizing(SIZING, TT)
    body = noise.read_netlist(NETLIST, devices)
    return noise.noise_deck(TT, values, body, ["* models"], sweeps=sweeps)


def test_deck_holds_one_source_of_the_hand_sigma_in_series_with_each_input():
    text, volts, step = noise_deck()
    assert step == pytest.approx(814.28e-6, rel=1e-4)
    sources = re.findall(r"^(v\w+) (\w+) (\w+) dc 0 trrandom\(2 (\S+) 0 (\S+) 0\)$", text, re.M)
    assert sorted(source[:3] for source in sources) == [("vnoisen", "inn", "sn"), ("vnoisep", "inp", "sp")]
    for *_, hold, sigma in sources:
        assert float(hold) == pytest.approx(20e-12)
        assert float(sigma) == pytest.approx(814.28e-6, rel=1e-4)
    assert re.search(r"^\.option seed=\d+$", text, re.M)
    assert re.search(r"^xdut inp inn clk outp outn vddd 0 comparator$", text, re.M)
    assert "vinp sp 0 pwl(" in text and "vinn sn 0 pwl(" in text


def test_deck_visits_every_level_once_a_sweep():
    _, volts, _ = noise_deck(sweeps=3)
    levels = noise.levels(130e-6)
    assert levels[0] == pytest.approx(-390e-6) and levels[-1] == pytest.approx(390e-6)
    assert len(volts) == 3 * noise.LEVELS
    for sweep in range(3):
        chunk = volts[sweep * noise.LEVELS:(sweep + 1) * noise.LEVELS]
        assert sorted(chunk) == pytest.approx(levels)


def test_input_levels_move_during_the_reset():
    points = noise.pwl([1.0, 2.0, 3.0], 12.5, 5.0)
    assert points == [(0.0, 1.0), (7.5, 1.0), (7.55, 2.0), (20.0, 2.0), (20.05, 3.0)]


# INPUTS

def test_a_missing_sizing_point_is_refused():
    with pytest.raises(NoiseError, match="no comparator point ff_1.8_125"):
        noise.read_sizing(SIZING, noise.Point("ff", 1.8, 125))


def test_a_missing_sizing_file_is_refused(tmp_path):
    with pytest.raises(NoiseError, match="not found"):
        noise.read_sizing(tmp_path / "sizing.json", TT)


def test_a_sizing_value_that_is_not_positive_is_refused(tmp_path):
    sizing = json.loads(SIZING.read_text())
    sizing["comparator"]["points"]["tt_1.8_27"]["gamma"] = 0
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(NoiseError, match="gamma is 0"):
        noise.read_sizing(path, TT)


@pytest.mark.parametrize("window, refused", [(1000.0, False), (999.0, True)])
def test_a_window_under_fifty_holds_is_refused(tmp_path, window, refused):
    sizing = json.loads(SIZING.read_text())
    sizing["comparator"]["points"]["tt_1.8_27"]["window_ps"] = window
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    if refused:
        with pytest.raises(NoiseError, match="not white"):
            noise.prepare(TT, path, NETLIST)
    else:
        noise.prepare(TT, path, NETLIST)


def test_the_committed_netlist_is_accepted():
    _, devices = noise.read_sizing(SIZING, TT)
    body = noise.read_netlist(NETLIST, devices)
    assert body[0].split()[:2] == [".subckt", "comparator"] and body[-1].startswith(".ends")


@pytest.mark.parametrize("case, message", [
    ("ports_swapped.spice", "ports are INN INP"),
    ("truncated.spice", "no .ends"),
    ("input_resized.spice", "XMIP has w=16.0"),
    ("garbage.spice", "0 '.subckt comparator' lines"),
    ("missing.spice", "not found"),
])
def test_a_garbled_netlist_is_refused(case, message):
    _, devices = noise.read_sizing(SIZING, TT)
    with pytest.raises(NoiseError, match=re.escape(message)):
        noise.read_netlist(CASES / case, devices)


def test_an_ngspice_error_is_refused(tmp_path):
    deck = "* unknown subcircuit\nx1 a 0 nothing_here\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(NoiseError, match="ngspice failed"):
        noise.run_ngspice(tmp_path, deck, 27)


# DECISIONS

def logic(high, moments):
    """A logic waveform that starts high or low and crosses vdd/2 at each moment."""
    times, values = [TIME[0]], [VDD * high]
    for moment in moments:
        times += [moment - RAMP / 2, moment + RAMP / 2]
        values += [VDD * high, VDD * (not high)]
        high = not high
    times.append(TIME[-1])
    values.append(VDD * high)
    return np.interp(TIME, times, values)


CLOCK = logic(False, [moment for cycle in range(4) for moment in (FIRST + cycle * PERIOD, FIRST + cycle * PERIOD + 5e-9)])
READ = 4.8e-9


def outputs(bits, p_first):
    """OUTP and OUTN of an SR latch that takes each bit 2 ns after its edge, one output 60 ps after the other."""
    held, p_moves, n_moves = None, [], []
    for cycle, bit in enumerate(bits):
        if bit == held:
            continue
        moment = FIRST + cycle * PERIOD + 2e-9
        first, second = (p_moves, n_moves) if p_first else (n_moves, p_moves)
        first.append(moment)
        second.append(moment + 60e-12)
        held = bit
    start_p = not bits[0]
    return logic(start_p, p_moves), logic(not start_p, n_moves)


@pytest.mark.parametrize("p_first", [True, False])
@pytest.mark.parametrize("bits", [[1, 0, 0, 1], [0, 1, 1, 0]])
def test_decisions_are_counted_in_both_output_orders(bits, p_first):
    outp, outn = outputs(bits, p_first)
    assert noise.count_decisions(TIME, CLOCK, outp, outn, VDD, READ) == bits


def test_an_undecided_cycle_is_refused():
    outp, outn = outputs([1, 0, 0, 1], True)
    third = (TIME > FIRST + 2 * PERIOD) & (TIME < FIRST + 3 * PERIOD)
    outn[third] = 0.5 * VDD
    with pytest.raises(NoiseError, match="cycle 2 is undecided"):
        noise.count_decisions(TIME, CLOCK, outp, outn, VDD, READ)


@pytest.mark.parametrize("level, refused", [(0.7 * VDD + 1e-3, False), (0.7 * VDD - 1e-3, True)])
def test_a_high_output_just_under_the_logic_level_is_undecided(level, refused):
    outp, outn = outputs([1, 0, 0, 1], True)
    first = (TIME > FIRST) & (TIME < FIRST + PERIOD)
    outp[first] = np.minimum(outp[first], level)
    if refused:
        with pytest.raises(NoiseError, match="cycle 0 is undecided"):
            noise.count_decisions(TIME, CLOCK, outp, outn, VDD, READ)
    else:
        assert noise.count_decisions(TIME, CLOCK, outp, outn, VDD, READ) == [1, 0, 0, 1]


@pytest.mark.parametrize("end, refused", [(4.81e-9, False), (4.79e-9, True)])
def test_a_read_past_the_record_is_refused(end, refused):
    outp, outn = outputs([1, 0, 0, 1], True)
    kept = TIME <= FIRST + 3 * PERIOD + end + 1e-15
    record = (TIME[kept], CLOCK[kept], outp[kept], outn[kept])
    if refused:
        with pytest.raises(NoiseError, match="past the end of the record"):
            noise.count_decisions(*record, VDD, READ)
    else:
        assert noise.count_decisions(*record, VDD, READ) == [1, 0, 0, 1]


def test_fewer_decisions_than_cycles_are_refused():
    with pytest.raises(NoiseError, match="3 decisions where 4 cycles"):
        noise.tally([1e-4, -1e-4, 0.0, 1e-4], [1, 0, 1])


# FIT

def test_fisher_error_matches_the_spread_of_repeated_fits():
    sigma, offset = 100e-6, 10e-6
    levels = noise.levels(130e-6)
    totals = [40] * len(levels)
    probability = [0.5 * math.erfc(-(level - offset) / sigma / math.sqrt(2)) for level in levels]
    generator = np.random.default_rng(11)
    fits = []
    for _ in range(300):
        ones = generator.binomial(totals, probability)
        fits.append(noise.fit_levels(levels, ones, totals))
    offsets, sigmas = np.array(fits).T
    offset_error, sigma_error = noise.standard_errors(levels, totals, offset, sigma)
    assert sigmas.std() == pytest.approx(sigma_error, rel=0.15)
    assert offsets.std() == pytest.approx(offset_error, rel=0.15)


def test_the_fit_reports_sigma_and_its_error():
    volts = [level for level in noise.levels(100e-6) for _ in range(20)]
    probability = [0.5 * math.erfc(-volt / 100e-6 / math.sqrt(2)) for volt in volts]
    generator = np.random.default_rng(2)
    bits = [int(draw < chance) for draw, chance in zip(generator.random(len(volts)), probability)]
    result = noise.fit(volts, bits)
    assert result["totals"] == [20] * noise.LEVELS
    assert result["sigma_b_uv"] == pytest.approx(100, rel=0.3)
    assert 0 < result["sigma_b_se_uv"] < result["sigma_b_uv"]
