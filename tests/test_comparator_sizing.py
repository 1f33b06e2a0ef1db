import math

import numpy as np
import pytest

from domino.sizing import comparator as cp
from domino.sizing.unitcap import SizingError

VDD = 1.8


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def waves(x_fall=1.0e-9, y_fall=1.2e-9):
    time = np.linspace(0, 4e-9, 4001)
    clock = ramp(time, 0.2e-9, 0.25e-9, 0.0, VDD)
    x = ramp(time, x_fall - 0.5e-9, x_fall + 0.5e-9, VDD, 0.0)
    y = ramp(time, y_fall - 0.5e-9, y_fall + 0.5e-9, VDD, 0.0)
    gm = np.where(time > 0.225e-9, 1e-3, 0.0)
    vth = np.full_like(time, -0.45)
    return time, clock, x, y, gm, vth


# INTEGRATION WINDOW

def test_window_ends_when_the_first_of_x_and_y_is_a_threshold_down():
    for x_fall, y_fall in ((1.0e-9, 1.4e-9), (1.4e-9, 1.0e-9)):
        time, clock, x, y, gm, vth = waves(x_fall, y_fall)
        window, charge, weighted = cp.integration(time, clock, x, y, gm, vth, VDD)
        # The first output reaches VDD - 0.45 V a quarter of its 1 ns ramp after it starts.
        end = min(x_fall, y_fall) - 0.5e-9 + 0.25e-9
        assert window == pytest.approx(end - 0.225e-9, abs=2e-12)
        assert charge == pytest.approx(1e-3 * window, rel=2e-3)
        assert weighted == pytest.approx(1e-3, rel=1e-3)


def test_window_refused_when_the_latch_never_engages():
    time, clock, x, y, gm, vth = waves()
    with pytest.raises(SizingError, match="neither X nor Y"):
        cp.integration(time, clock, np.full_like(x, VDD), np.full_like(y, VDD), gm, vth, VDD)


def test_window_refused_without_a_clock_edge():
    time, clock, x, y, gm, vth = waves()
    with pytest.raises(SizingError, match="never rises"):
        cp.integration(time, np.zeros_like(clock), x, y, gm, vth, VDD)


# NOISE MODEL

def test_sigma_by_hand():
    # gm 1 mS held for 1 ns with gamma 2 at 300 K: sqrt(4 k T gamma / (gm T)) = 182 uV.
    temp = 300 - 273.15
    noise = {"gm": 1e-3, "onoise": math.sqrt(4 * cp.BOLTZMANN * 300 * 2 * 1e-3)}
    gamma = cp.gamma(noise, temp)
    assert gamma == pytest.approx(2.0)
    sigma = math.sqrt(4 * cp.BOLTZMANN * 300 * gamma / (1e-3 * 1e-9))
    assert sigma == pytest.approx(182.0e-6, rel=2e-3)


def test_noise_file(tmp_path):
    good = tmp_path / "noise.txt"
    good.write_text("gm = 0.00374131\nonoise = 1.12833E-11\n")
    assert cp.read_noise(good) == {"gm": 0.00374131, "onoise": 1.12833e-11}
    with pytest.raises(SizingError, match="not found"):
        cp.read_noise(tmp_path / "missing.txt")
    for text in ("gm = 0.1\nonoise = x\n", "gm 0.1\n", "gm = 0.1\n", "gm = -1\nonoise = 1e-11\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(SizingError):
            cp.read_noise(bad)


# DECKS

def test_input_alternates_every_cycle():
    p, n = cp.inputs(VDD, cycles=3)
    values = [float(word) for word in p.split()[1::2]]
    assert values[0] == pytest.approx(VDD / 2 + VDD * cp.QUARTER_LSB / 2)
    assert values[-1] == pytest.approx(VDD / 2 + VDD * cp.QUARTER_LSB / 2)
    assert min(values) == pytest.approx(VDD / 2 - VDD * cp.QUARTER_LSB / 2)
    assert cp.expected_bits(4) == [1, 0, 1, 0]


def test_tail_fault_lengthens_only_the_tail():
    longer = cp.with_tail(cp.SIZES, cp.TAIL_FAULT)
    assert longer["tail"].l == pytest.approx(cp.SIZES["tail"].l * 4)
    assert {name: size for name, size in longer.items() if name != "tail"} == \
        {name: size for name, size in cp.SIZES.items() if name != "tail"}


def test_subcircuit_lists_every_device_once():
    lines = cp.subcircuit("comparator", cp.SIZES)
    assert lines[0].split()[2:] == list(cp.PORTS)
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == [f"X{device.name}" for device in cp.DEVICES]
    assert len(set(names)) == len(cp.DEVICES) == 29
