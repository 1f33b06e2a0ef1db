import numpy as np
import pytest

from tests.blockfiles import load

decide = load("comparator", "decide_post")
timing = load("comparator", "timing_post")

VDD = 1.8
FIRST, PERIOD, HIGH = 5e-9, 25e-9, 11.25e-9
STEP = 10e-12


def edge(time, at, low, high, rise=50e-12):
    return np.interp(time, [at, at + rise], [low, high])


def timing_record(path, delays=(1.8e-9, 1.8e-9), never=None):
    """Two decisions, a 1 then a 0, with the clock high for 50 ns of a 60 ns cycle."""
    time = np.arange(0, 120e-9 + STEP / 2, STEP)
    clock = np.zeros_like(time)
    outp = np.zeros_like(time)
    for cycle, bit in enumerate((1, 0)):
        rise = FIRST + cycle * 60e-9
        clock += edge(time, rise, 0, VDD) - edge(time, rise + 50e-9, 0, VDD)
        if cycle != never:
            outp = np.where(time >= rise + delays[cycle], VDD * bit, outp)
    columns = [time, np.clip(clock, 0, VDD), outp, VDD - outp]
    with open(path, "w") as out:
        out.write(" time " + " ".join(timing.NAMES) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def record(path, delay=1.8e-9, wrong_capture=None, never=None, kick=0.0, left=0.0, current=-10e-6, track_after=6e-9):
    """Nine decisions of alternating sign at 40 MHz, the register's Q and the held inputs."""
    time = np.arange(0, 230e-9 + STEP / 2, STEP)
    clock = np.zeros_like(time)
    outp = np.zeros_like(time)
    q = np.zeros_like(time)
    difference = np.zeros_like(time)
    for cycle in range(decide.CYCLES):
        rise = FIRST + cycle * PERIOD
        clock += edge(time, rise, 0, VDD) - edge(time, rise + HIGH, 0, VDD)
        bit = 1 - cycle % 2
        if cycle != never:
            level = VDD if bit else 0.0
            # The latch output moves from the last decision to this one at rise + delay.
            outp = np.where(time >= rise + delay, level, outp)
        captured = 1 - bit if cycle == wrong_capture else bit
        q = np.where(time >= rise + HIGH + 0.5e-9, VDD * captured, q)
        difference += kick * (edge(time, rise + 1e-9, 0, 1) - edge(time, rise + HIGH + 2e-9, 0, 1))
        if cycle == 5:
            difference += left * edge(time, rise + 1e-9, 0, 1)
    clock = np.clip(clock, 0, VDD)
    outn = VDD - outp
    inp, inn = VDD / 2 + difference / 2, VDD / 2 - difference / 2
    # The inputs track from 6 ns after each falling edge to 1 ns before the next rising edge.
    track = np.zeros_like(time)
    for cycle in range(decide.CYCLES):
        rise = FIRST + cycle * PERIOD
        track += edge(time, rise + HIGH + track_after, 0, VDD) - edge(time, rise + PERIOD - 1e-9, 0, VDD)
    columns = [time, clock, outp, outn, q, inp, inn, np.clip(track, 0, VDD), np.full_like(time, current)]
    with open(path, "w") as out:
        out.write(" time " + " ".join(decide.NAMES) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def measure(path):
    return decide.measure(path, VDD)


def test_figures_of_a_clean_record(tmp_path):
    figures = measure(record(tmp_path / "decide.dat"))
    assert figures["capture_errors"] == 0
    assert figures["kickback_uv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["i_vddd_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["power_uw"] == pytest.approx(18.0, rel=1e-6)


# DECISION TIME

def test_decision_just_past_the_row(tmp_path):
    # Either sign may be the slower one.
    for delays in ((6.285e-9, 1.8e-9), (1.8e-9, 6.285e-9)):
        figures = timing.measure(timing_record(tmp_path / "timing.dat", delays), VDD)
        assert 6.25 < figures["decision_ns"] < 6.27
        assert figures["decision_fast_ns"] == pytest.approx(1.775, abs=0.01)


def test_slow_decision_is_timed_past_the_40_mhz_high_phase(tmp_path):
    figures = timing.measure(timing_record(tmp_path / "timing.dat", (20e-9, 20e-9)), VDD)
    assert figures["decision_ns"] == pytest.approx(19.975, abs=0.01)


def test_no_decision_fails(tmp_path):
    for never in (0, 1):
        with pytest.raises(timing.ComparatorError, match="did not decide"):
            timing.measure(timing_record(tmp_path / "timing.dat", never=never), VDD)


def test_missing_or_short_timing_record_fails(tmp_path):
    with pytest.raises(timing.ComparatorError):
        timing.measure(tmp_path / "missing.dat", VDD)
    path = timing_record(tmp_path / "timing.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(timing.ComparatorError, match="clock edges"):
        timing.measure(path, VDD)


# CAPTURE, KICKBACK AND CURRENT


def test_a_wrong_capture_is_counted(tmp_path):
    assert measure(record(tmp_path / "decide.dat", wrong_capture=4))["capture_errors"] == 1


def test_kick_that_stays_after_reset(tmp_path):
    # The kick here returns 2 ns after the falling edge; read 5.5 ns after it, nothing is left.
    figures = measure(record(tmp_path / "decide.dat", kick=1e-3))
    assert figures["kick_peak_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["kickback_uv"] == pytest.approx(0.0, abs=1e-3)


def test_kick_that_is_left_is_the_figure(tmp_path):
    figures = measure(record(tmp_path / "decide.dat", kick=1e-3, left=80e-6))
    assert figures["kickback_uv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["kick_peak_mv"] == pytest.approx(1.08, rel=1e-3)


def test_a_residue_read_while_tracking_fails(tmp_path):
    with pytest.raises(decide.ComparatorError, match="track"):
        measure(record(tmp_path / "decide.dat", track_after=5e-9))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(decide.ComparatorError):
        decide.measure(tmp_path / "missing.dat", VDD)
    path = record(tmp_path / "decide.dat")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(decide.ComparatorError):
        measure(path)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "decide.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(decide.ComparatorError, match="clock edges"):
        measure(path)


def test_command_lines_fail_without_their_inputs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for script in (decide, timing):
        with pytest.raises(SystemExit) as exit:
            script.main([])
        assert exit.value.code != 0
