import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from domino.analysis.settle import SettleError, read_wrdata, settling_time, worst

CASES = Path(__file__).parent / "cases" / "settle"
ROOT = Path(__file__).parent.parent

VT = 1.8
BAND = VT / 128
STEP = 8 * VT / 32  # eight taps of the string
TAU = 10e-9
START = 20e-9


def exponential(rising=True, offset=0.0, end=400e-9, sample=10e-12):
    """First-order step at START towards 1.0 V."""
    time = np.arange(0, end + sample / 2, sample)
    sign = -1 if rising else 1
    value = 1.0 + offset + sign * STEP * np.exp(-np.clip(time - START, 0, None) / TAU)
    return time, value


def write_wrdata(path, time, columns):
    """The layout ngspice uses with wr_singlescale, wr_vecnames and numdgt=12."""
    names = ["time"] + list(columns)
    lines = ["".join(f" {name:<19}" for name in names)]
    for index, moment in enumerate(time):
        row = [moment] + [column[index] for column in columns.values()]
        lines.append("".join(f" {number: .12e} " for number in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "domino.analysis.settle", *map(str, args)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


# FIRST-ORDER STEPS

@pytest.mark.parametrize("rising", [True, False])
def test_exponential_step(rising):
    time, value = exponential(rising)
    measured = settling_time(time, value, START, 1.0, BAND)
    assert measured == pytest.approx(TAU * math.log(STEP / BAND), rel=0.005)


def test_ngspice_rc_step():
    time, columns = read_wrdata(CASES / "rc_step.txt", ["v(out)"])
    measured = settling_time(time, columns["v(out)"], 10e-9, 1.35, BAND)
    assert measured == pytest.approx(10e-9 * math.log(STEP / BAND), rel=0.005)


def test_ngspice_repeated_times():
    # Default numdgt prints the edge at 10 us as a run of equal times.
    time, columns = read_wrdata(CASES / "fast_edge.txt", ["v(out)"])
    assert np.any(np.diff(time) == 0)
    measured = settling_time(time, columns["v(out)"], 10e-6, 0.9, BAND)
    assert measured == pytest.approx(10e-12 * math.log(STEP / BAND), rel=0.01)


def test_step_inside_equal_times():
    time = np.array([0, 1, 2, 2, 2, 3, 40]) * 1e-9
    value = np.array([0, 0, 0, 0.5, 1.0, 1.0, 1.0])
    assert settling_time(time, value, 1e-9, 1.0, BAND) == pytest.approx(1e-9)


# END OF THE RECORD

@pytest.mark.parametrize("sign", [-1, 1])
def test_final_error_just_inside_band(sign):
    time, value = exponential(offset=sign * 0.99 * BAND)
    measured = settling_time(time, value, START, 1.0, BAND)
    remaining = (1 + sign * 0.99) * BAND  # distance left to the lower edge of the band
    assert measured == pytest.approx(TAU * math.log(STEP / remaining), rel=0.005)


@pytest.mark.parametrize("sign", [-1, 1])
def test_final_error_just_past_band(sign):
    time, value = exponential(offset=sign * 1.01 * BAND)
    with pytest.raises(SettleError, match="never settles"):
        settling_time(time, value, START, 1.0, BAND)


def test_ringing_reports_last_entry():
    decay, frequency = 20e-9, 100e6

    def ring(moment):
        after = np.clip(moment - START, 0, None)
        return 1.0 - STEP * np.exp(-after / decay) * np.cos(2 * np.pi * frequency * after)

    time = np.arange(0, 400e-9, 10e-12)
    measured = settling_time(time, ring(time), START, 1.0, BAND)

    fine = START + np.arange(0, 400e-9 - START, 1e-12)
    inside = np.abs(ring(fine) - 1.0) <= BAND
    first_entry = fine[np.argmax(inside)] - START
    assert measured > first_entry + 1 / frequency
    after = fine[fine > START + measured + 20e-12]
    assert np.all(np.abs(ring(after) - 1.0) <= BAND)
    assert abs(ring(START + measured - 20e-12) - 1.0) > BAND


def test_slow_ramp_never_settles():
    time = np.linspace(0, 400e-9, 4001)
    value = 0.5 + 1e6 * np.clip(time - START, 0, None)  # 1 mV/ns, still 0.12 V short of 1.0 V at the end
    with pytest.raises(SettleError, match="never settles"):
        settling_time(time, value, START, 1.0, BAND)


@pytest.mark.xfail(strict=False, reason="listed miss: the hold rule counts time in the band, not its trend, "
                                         "so a waveform still drifting toward the band's edge passes")
def test_drift_inside_band_is_refused():
    # Enters the band after 5 ns, then drifts from the centre to 0.9 band by the end of the record.
    time = np.linspace(0.0, 100e-9, 10001)
    value = np.where(time < 5e-9, 0.1 * (1 - time / 5e-9), 0.0) + 0.9e-3 * np.clip((time - 5e-9) / 95e-9, 0, 1)
    with pytest.raises(SettleError):
        settling_time(time, value, 0.0, 0.0, 1e-3)


def test_band_reached_in_last_sample():
    time, value = exponential(end=200e-9)
    entry = START + TAU * math.log(STEP / BAND)
    keep = time <= entry + 5e-12
    assert abs(value[keep][-1] - 1.0) <= BAND < abs(value[keep][-2] - 1.0)
    with pytest.raises(SettleError, match="hold time"):
        settling_time(time[keep], value[keep], START, 1.0, BAND)


@pytest.mark.parametrize("margin, passes", [(1.01, True), (0.99, False)])
def test_hold_time_limit(margin, passes):
    time, value = exponential()
    measured = settling_time(time, value, START, 1.0, BAND, hold=0)
    hold = (time[-1] - START - measured) / margin
    if passes:
        assert settling_time(time, value, START, 1.0, BAND, hold=hold) == pytest.approx(measured)
    else:
        with pytest.raises(SettleError, match="hold time"):
            settling_time(time, value, START, 1.0, BAND, hold=hold)


@pytest.mark.parametrize("inside, passes", [(20.2e-9, True), (19.8e-9, False)])
def test_default_hold_is_a_tenth_of_the_record(inside, passes):
    entry = 220e-9 - inside
    time = np.array([0, START, entry - 1e-9, entry, 220e-9])
    value = np.array([0.5, 0.5, 0.5, 1.0 - BAND, 1.0])
    if passes:
        assert settling_time(time, value, START, 1.0, BAND) == pytest.approx(entry - START)
    else:
        with pytest.raises(SettleError, match="hold time is 20.000 ns"):
            settling_time(time, value, START, 1.0, BAND)


def test_default_hold_floor():
    time = np.linspace(0, 24e-9, 241)
    value = np.full_like(time, 1.0)
    with pytest.raises(SettleError, match="hold time is 5.000 ns"):
        settling_time(time, value, START, 1.0, BAND)


def test_inside_from_start_gives_zero():
    time, value = exponential()
    value = 1.0 + 0.5 * BAND * np.sin(time / TAU)
    assert settling_time(time, value, START, 1.0, BAND) == 0.0


def test_start_between_samples():
    time = np.array([0, 10, 20, 200]) * 1e-9
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert settling_time(time, value, 15e-9, 1.0, BAND) == pytest.approx((20 - 10 * BAND) * 1e-9 - 15e-9)


# BAD PARAMETERS

def test_start_outside_record():
    time, value = exponential()
    with pytest.raises(SettleError, match="outside the record"):
        settling_time(time, value, -1e-12, 1.0, BAND)
    with pytest.raises(SettleError, match="outside the record"):
        settling_time(time, value, time[-1] + 1e-12, 1.0, BAND)
    with pytest.raises(SettleError, match="no sample after start"):
        settling_time(time, value, time[-1], 1.0, BAND)


@pytest.mark.parametrize("band", [0.0, -BAND, float("nan")])
def test_band_not_positive(band):
    time, value = exponential()
    with pytest.raises(SettleError, match="band"):
        settling_time(time, value, START, 1.0, band)


def test_arrays_that_do_not_match():
    with pytest.raises(SettleError, match="differ in shape"):
        settling_time([0, 1e-9, 2e-9], [0, 1], 0, 1.0, BAND)
    with pytest.raises(SettleError, match="time falls"):
        settling_time([0, 2e-9, 1e-9], [0, 1, 1], 0, 1.0, BAND)
    with pytest.raises(SettleError, match="NaN"):
        settling_time([0, 1e-9, 2e-9], [0, float("nan"), 1], 0, 1.0, BAND)


# READING WRDATA

def test_read_columns(tmp_path):
    time, value = exponential()
    path = write_wrdata(tmp_path / "run.txt", time[::100], {"v(outp)": value[::100], "v(outn)": 2 - value[::100]})
    read_time, columns = read_wrdata(path, ["v(outn)", "v(outp)"])
    assert np.allclose(read_time, time[::100], rtol=1e-11, atol=0)
    assert np.allclose(columns["v(outn)"], 2 - value[::100], rtol=1e-11, atol=0)
    assert list(columns) == ["v(outn)", "v(outp)"]


def test_missing_file(tmp_path):
    with pytest.raises(SettleError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n\n")
    with pytest.raises(SettleError, match="empty file"):
        read_wrdata(path, ["v(out)"])


def test_garbled_line():
    with pytest.raises(SettleError, match=r"line 4: '1\.1616e-0#' is not a number"):
        read_wrdata(CASES / "garbled_line.txt", ["v(out)"])


def test_column_count_changes():
    with pytest.raises(SettleError, match="line 4: 2 columns where the header names 3"):
        read_wrdata(CASES / "short_row.txt", ["v(out)"])


def test_missing_column():
    with pytest.raises(SettleError, match=r"no column v\(outp\) \(the file holds v\(out\), v\(in\)\)"):
        read_wrdata(CASES / "rc_step.txt", ["v(out)", "v(outp)"])


def test_nan():
    with pytest.raises(SettleError, match=r"line 4: v\(out\) is nan"):
        read_wrdata(CASES / "nan.txt", ["v(out)"])


def test_time_falls():
    with pytest.raises(SettleError, match="line 5: time falls"):
        read_wrdata(CASES / "falling_time.txt", ["v(out)"])


def test_blank_line_inside(tmp_path):
    lines = (CASES / "rc_step.txt").read_text().splitlines()
    path = tmp_path / "blank.txt"
    path.write_text("\n".join(lines[:10] + [""] + lines[10:]) + "\n")
    with pytest.raises(SettleError, match="line 11: blank line"):
        read_wrdata(path, ["v(out)"])


def test_file_without_names_or_single_scale(tmp_path):
    lines = (CASES / "rc_step.txt").read_text().splitlines()
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(SettleError, match="wr_vecnames"):
        read_wrdata(path, ["v(out)"])
    path.write_text(" time v(out) time v(in)\n 0 0.9 0 0.9\n 1e-9 0.9 1e-9 0.9\n")
    with pytest.raises(SettleError, match="wr_singlescale"):
        read_wrdata(path, ["v(out)"])


def test_repeated_column_name(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(out) v(out)\n 0 0.9 0.9\n 1e-9 0.9 0.9\n")
    with pytest.raises(SettleError, match="more than once"):
        read_wrdata(path, ["v(out)"])


# WORST

def test_worst_in_both_orders():
    assert worst({"outp_up": 30e-9, "outn_up": 41e-9}) == ("outn_up", 41e-9)
    assert worst({"outn_up": 41e-9, "outp_up": 30e-9}) == ("outn_up", 41e-9)
    assert worst({"b": 5e-9, "a": 5e-9}) == worst({"a": 5e-9, "b": 5e-9}) == ("a", 5e-9)


def test_worst_refuses_empty_or_nan():
    with pytest.raises(SettleError, match="no settling times"):
        worst({})
    with pytest.raises(SettleError, match="outp"):
        worst({"outp": float("nan"), "outn": 1e-9})


# COMMAND LINE

def test_cli_prints_figures(tmp_path):
    time, rising = exponential()
    _time, falling = exponential(rising=False)
    path = write_wrdata(tmp_path / "run.txt", time, {"v(outp)": rising, "v(outn)": falling + 0.2})
    done = run_cli("--data", path, "--start", START, "--band", BAND,
                   "--final", "v(outp)=1.0", "--final", "v(outn)=1.2")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["settle_ns_v(outp)", "settle_ns_v(outn)", "settle_ns"]
    figures = [float(line.split(" = ")[1]) for line in lines]
    assert figures[0] == pytest.approx(1e9 * TAU * math.log(STEP / BAND), rel=0.005)
    assert figures[2] == max(figures[:2])


def test_cli_garbled_file():
    done = run_cli("--data", CASES / "garbled_line.txt", "--start", 10e-9, "--band", BAND,
                   "--final", "v(out)=1.35")
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert "not a number" in done.stderr


def test_cli_waveform_that_never_settles(tmp_path):
    time, value = exponential(offset=1.01 * BAND)
    path = write_wrdata(tmp_path / "run.txt", time[::10], {"v(outp)": value[::10]})
    done = run_cli("--data", path, "--start", START, "--band", BAND, "--final", "v(outp)=1.0")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("settle: v(outp): never settles")


def test_cli_garbled_final():
    done = run_cli("--data", CASES / "rc_step.txt", "--start", 10e-9, "--band", BAND, "--final", "v(out)")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "NAME=VOLTS" in done.stderr
