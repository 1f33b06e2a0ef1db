import math
import numbers

import numpy as np

from domino.analysis.settle import SettleError, read_wrdata

# Q counts as a bit only below 30 % or above 70 % of the supply. A flip-flop output still
# moving at the read instant is refused rather than rounded to whichever side it has reached.
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7

FIT_ITERATIONS = 100
FIT_STEP = 1e-10  # Newton step in standardised units that ends the fit

# Below this the normal tail is taken from its asymptotic series, because erfc underflows
# near -37 and the log-likelihood of a far step of the fit would become minus infinity.
TAIL = -30.0


class ComparatorError(ValueError):
    pass


# INPUT CHECKS

def _number(label, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (numbers.Real, np.floating, np.integer)):
        raise ComparatorError(f"{label} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ComparatorError(f"{label} is {value}")
    return value


def _positive(label, value, unit):
    value = _number(label, value)
    if value <= 0:
        raise ComparatorError(f"{label} {value:g} {unit} is not positive")
    return value


def _bit(label, value):
    if not isinstance(value, (numbers.Integral, np.integer)) or value not in (0, 1):
        raise ComparatorError(f"{label} {value!r} is not 0 or 1")
    return int(value)


def _array(label, values):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ComparatorError(f"{label} must be numbers ({error})") from None
    if array.dtype.kind not in "biuf":
        raise ComparatorError(f"{label} must be numbers, not {array.dtype}")
    if array.ndim != 1:
        raise ComparatorError(f"{label} must be a list of numbers, not an array of shape {array.shape}")
    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ComparatorError(f"{label}[{bad[0]}] is {array[bad[0]]}")
    return array


def _waveforms(time, **waveforms):
    time = _array("time", time)
    if time.size < 2:
        raise ComparatorError(f"{time.size} sample, two or more are needed")
    falls = np.flatnonzero(np.diff(time) < 0)
    if falls.size:
        raise ComparatorError(f"time falls at sample {falls[0] + 1}")
    if time[-1] <= time[0]:
        raise ComparatorError("time does not advance")
    arrays = {}
    for name, values in waveforms.items():
        array = _array(name, values)
        if array.shape != time.shape:
            raise ComparatorError(f"{name} has {array.size} samples where time has {time.size}")
        arrays[name] = array
    return time, arrays


def _inside(label, moment, time):
    if not time[0] <= moment <= time[-1]:
        raise ComparatorError(f"{label} {moment * 1e9:g} ns lies outside the record "
                              f"({time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns)")


# WAVEFORMS

def read_waveforms(path, names):
    """Time and the named columns of an ngspice wrdata file (see settle.read_wrdata)."""
    try:
        return read_wrdata(path, names)
    except SettleError as error:
        raise ComparatorError(str(error)) from None


def _crossings(time, value, level):
    """Times at which the waveform changes side of level, and whether each is rising.

    A sample exactly at the level counts as high. Crossings are interpolated linearly, and a
    crossing between two equal times is placed at that time.
    """
    high = value >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    before, after = value[change], value[change + 1]
    fraction = (level - before) / (after - before)
    moments = time[change] + fraction * (time[change + 1] - time[change])
    return moments, high[change + 1]


def clock_edges(time, clock, vdd, rising=True):
    """Times at which the clock crosses vdd/2 in the given direction."""
    time, arrays = _waveforms(time, clock=clock)
    vdd = _positive("vdd", vdd, "V")
    moments, up = _crossings(time, arrays["clock"], vdd / 2)
    return moments[up == bool(rising)]


def _high(time, value, moment, level):
    return float(np.interp(moment, time, value)) >= level


def _moves(time, value, level, start, stop):
    moments, up = _crossings(time, value, level)
    keep = (moments > start) & (moments <= stop)
    return moments[keep], up[keep]


# DECISION TIME

def decision_time(time, clock, out_p, out_n, edge, vdd, window, expected, x=None, y=None):
    """Seconds from the clock's rising edge to the SR latch holding the decision, and the bit.

    The count starts at the first rising crossing of vdd/2 by the clock at or after edge. The
    SR latch outputs (out_p and out_n) must be on opposite sides of vdd/2 at that instant. The
    decision is the first crossing of vdd/2 by either of them after it: out_p rising or out_n
    falling for a 1, out_n rising or out_p falling for a 0. The other output must follow before
    the window ends, and neither may cross back before then. The window must end inside the
    record and no later than the next rising clock edge.

    The latch shows a decision only by changing state. A decision that repeats the bit it
    already holds leaves no crossing, and the StrongARM's crossing plus an SR delay taken from
    an earlier move does not stand in for it, because that delay grows with a slow or
    metastable StrongARM output, which is exactly the case being measured. The caller must
    therefore give the bit the input should produce (expected) and alternate the input's sign
    from cycle to cycle, so that every decision moves the latch. A latch that already holds the
    expected bit at the clock edge is refused, and so is one that does not reach it within
    window seconds. The end of the window is never returned as a time.

    The StrongARM outputs x and y are optional and are given together. Both are high in reset,
    and the first of them to fall through vdd/2 is the StrongARM's decision: x sets out_p (a 1)
    and y sets out_n (a 0). With them the figure is the later of the StrongARM's crossing and
    the SR latch's, and a StrongARM that chose the other bit is reported as a wrong decision
    rather than a missing one.
    """
    if (x is None) != (y is None):
        raise ComparatorError("x and y are given together or not at all")
    waveforms = {"clock": clock, "out_p": out_p, "out_n": out_n}
    if x is not None:
        waveforms.update(x=x, y=y)
    time, waves = _waveforms(time, **waveforms)
    vdd = _positive("vdd", vdd, "V")
    window = _positive("window", window, "s")
    expected = _bit("expected bit", expected)
    edge = _number("edge", edge)
    _inside("edge", edge, time)
    level = vdd / 2

    # CLOCK EDGE
    rising = clock_edges(time, waves["clock"], vdd)
    later = rising[rising >= edge]
    if not later.size:
        raise ComparatorError(f"no rising clock edge from {edge * 1e9:g} ns to the end of the record "
                              f"({time[-1] * 1e9:g} ns)")
    start = later[0]
    stop = start + window
    if stop > time[-1]:
        raise ComparatorError(f"the record ends {(time[-1] - start) * 1e9:.3f} ns after the clock edge at "
                              f"{start * 1e9:.3f} ns, short of the window of {window * 1e9:.3f} ns")
    following = later[later > start]
    if following.size and following[0] < stop:
        raise ComparatorError(f"the window of {window * 1e9:.3f} ns from {start * 1e9:.3f} ns runs past "
                              f"the next rising clock edge at {following[0] * 1e9:.3f} ns")

    # STATE AT THE EDGE
    p_high = _high(time, waves["out_p"], start, level)
    n_high = _high(time, waves["out_n"], start, level)
    if p_high == n_high:
        state = "high" if p_high else "low"
        raise ComparatorError(f"out_p and out_n are both {state} at the clock edge at {start * 1e9:.3f} ns, "
                              f"not complementary")
    held = int(p_high)
    if held == expected:
        raise ComparatorError(f"the SR latch already holds {held} at the clock edge at {start * 1e9:.3f} ns, "
                              f"so a decision of {expected} cannot be seen; alternate the input's sign so "
                              f"that every decision moves the latch")

    # STRONGARM
    arm = None
    if x is not None:
        low = [name for name in ("x", "y") if not _high(time, waves[name], start, level)]
        if low:
            raise ComparatorError(f"StrongARM output {', '.join(low)} is not high (in reset) at the clock edge "
                                  f"at {start * 1e9:.3f} ns")
        falls = {}
        for name in ("x", "y"):
            moments, up = _moves(time, waves[name], level, start, stop)
            moments = moments[~up]
            if moments.size:
                falls[name] = moments[0]
        if not falls:
            raise ComparatorError(f"the StrongARM did not decide within the window of {window * 1e9:.3f} ns "
                                  f"from the clock edge at {start * 1e9:.3f} ns")
        if len(falls) == 2 and falls["x"] == falls["y"]:
            raise ComparatorError(f"x and y fall through vdd/2 together at {falls['x'] * 1e9:.3f} ns")
        first = min(falls, key=falls.get)
        arm = falls[first]
        chosen = 1 if first == "x" else 0
        if chosen != expected:
            raise ComparatorError(f"the StrongARM decided {chosen} at {arm * 1e9:.3f} ns "
                                  f"where {expected} was expected")

    # SR LATCH
    crossings = {}
    for name, goes_up in (("out_p", bool(expected)), ("out_n", not expected)):
        moments, up = _moves(time, waves[name], level, start, stop)
        if moments.size and up[0] == goes_up:
            crossings[name] = moments[0]
            if moments.size > 1:
                raise ComparatorError(f"{name} crosses vdd/2 again at {moments[1] * 1e9:.3f} ns, "
                                      f"so the SR latch does not hold the decision")
    if not crossings:
        raise ComparatorError(f"did not decide within the window of {window * 1e9:.3f} ns from the clock edge "
                              f"at {start * 1e9:.3f} ns: the SR latch still holds {held} "
                              f"(no decision, or a decision of {held})")
    if len(crossings) == 1:
        moved, = crossings
        other = "out_n" if moved == "out_p" else "out_p"
        raise ComparatorError(f"{moved} moved at {crossings[moved] * 1e9:.3f} ns but {other} did not follow "
                              f"within the window of {window * 1e9:.3f} ns")
    latch = min(crossings.values())
    finish = latch if arm is None else max(arm, latch)
    return float(finish - start), expected


# CAPTURE

def captured(time, clock_fall_edges, q, vdd, hold):
    """Bits of a flip-flop's Q, read hold seconds after each falling clock edge.

    hold must cover the flip-flop's clock-to-Q delay. Q must be below LOW_LEVEL or above
    HIGH_LEVEL of vdd at each read, and every edge and read must lie inside the record and
    before the next edge.
    """
    time, waves = _waveforms(time, q=q)
    vdd = _positive("vdd", vdd, "V")
    hold = _number("hold", hold)
    if hold < 0:
        raise ComparatorError(f"hold {hold:g} s is negative")
    edges = _array("clock_fall_edges", clock_fall_edges)
    if not edges.size:
        raise ComparatorError("no clock edge given")
    ordered = np.unique(edges)

    bits = []
    for edge in edges:
        read = edge + hold
        _inside("clock edge", edge, time)
        if read > time[-1]:
            raise ComparatorError(f"the read at {read * 1e9:g} ns, {hold * 1e9:g} ns after the edge at "
                                  f"{edge * 1e9:g} ns, lies past the end of the record ({time[-1] * 1e9:g} ns)")
        later = ordered[ordered > edge]
        if later.size and read >= later[0]:
            raise ComparatorError(f"the read at {read * 1e9:.3f} ns reaches the next edge at "
                                  f"{later[0] * 1e9:.3f} ns")
        value = float(np.interp(read, time, waves["q"]))
        if value >= HIGH_LEVEL * vdd:
            bits.append(1)
        elif value <= LOW_LEVEL * vdd:
            bits.append(0)
        else:
            raise ComparatorError(f"Q is {value:.3f} V at {read * 1e9:.3f} ns, between the logic levels "
                                  f"({LOW_LEVEL * vdd:.3f} V and {HIGH_LEVEL * vdd:.3f} V)")
    return bits


# S-CURVE

def _log_cdf(z):
    result = np.empty_like(z)
    upper = z > 0
    middle = (z <= 0) & (z >= TAIL)
    tail = z < TAIL
    erfc = np.frompyfunc(math.erfc, 1, 1)
    result[upper] = np.log1p(-0.5 * erfc(z[upper] / math.sqrt(2)).astype(float))
    result[middle] = np.log(0.5 * erfc(-z[middle] / math.sqrt(2)).astype(float))
    t = z[tail]
    result[tail] = -t * t / 2 - np.log(-t) - 0.5 * math.log(2 * math.pi) + np.log(_series(t))
    return result


def _series(t):
    inverse = 1 / (t * t)
    return 1 - inverse * (1 - 3 * inverse * (1 - 5 * inverse * (1 - 7 * inverse)))


def _mills(z):
    """Normal density over the normal distribution function at z."""
    result = np.empty_like(z)
    tail = z < TAIL
    rest = ~tail
    erfc = np.frompyfunc(math.erfc, 1, 1)
    density = np.exp(-z[rest] ** 2 / 2) / math.sqrt(2 * math.pi)
    result[rest] = density / (0.5 * erfc(-z[rest] / math.sqrt(2)).astype(float))
    result[tail] = -z[tail] / _series(z[tail])
    return result


def _likelihood(parameters, position, ones, zeros):
    eta = parameters[0] + parameters[1] * position
    value = np.sum(ones * _log_cdf(eta) + zeros * _log_cdf(-eta))
    up, down = _mills(eta), _mills(-eta)
    slope = ones * up - zeros * down
    curvature = ones * up * (eta + up) + zeros * down * (down - eta)
    gradient = np.array([slope.sum(), (slope * position).sum()])
    hessian = -np.array([[curvature.sum(), (curvature * position).sum()],
                         [(curvature * position).sum(), (curvature * position ** 2).sum()]])
    return value, gradient, hessian


def _probit(levels, ones, totals):
    """Offset and sigma of P(1) = Phi((v - offset) / sigma) from counts at sorted distinct levels."""
    if levels.size < 2:
        raise ComparatorError(f"{levels.size} distinct input, two or more are needed")
    zeros = totals - ones
    if not ones.any():
        raise ComparatorError("every decision is 0, so sigma is undecided")
    if not zeros.any():
        raise ComparatorError("every decision is 1, so sigma is undecided")

    # MIXED REGION
    lowest_one, highest_one = levels[ones > 0][[0, -1]]
    lowest_zero, highest_zero = levels[zeros > 0][[0, -1]]
    if highest_zero <= lowest_one:
        raise ComparatorError(f"the decisions step from 0 to 1 between {highest_zero * 1e3:g} mV and "
                              f"{lowest_one * 1e3:g} mV with no mixed region, so sigma is undecided")
    if highest_one <= lowest_zero:
        raise ComparatorError(f"the decisions step from 1 down to 0 between {highest_one * 1e3:g} mV and "
                              f"{lowest_zero * 1e3:g} mV, falling as the input rises")

    # NEWTON
    centre = np.sum(levels * totals) / totals.sum()
    scale = math.sqrt(np.sum((levels - centre) ** 2 * totals) / totals.sum())
    position = (levels - centre) / scale
    parameters = np.zeros(2)
    value, gradient, hessian = _likelihood(parameters, position, ones, zeros)
    for _iteration in range(FIT_ITERATIONS):
        step = np.linalg.solve(hessian, -gradient)
        fraction = 1.0
        while True:
            trial = parameters + fraction * step
            trial_value, trial_gradient, trial_hessian = _likelihood(trial, position, ones, zeros)
            if trial_value >= value - 1e-12 * abs(value):
                break
            fraction /= 2
            if fraction < 1e-12:
                raise ComparatorError("the S-curve fit did not converge (no step raises the likelihood)")
        parameters, value, gradient, hessian = trial, trial_value, trial_gradient, trial_hessian
        if np.max(np.abs(fraction * step)) < FIT_STEP:
            break
    else:
        raise ComparatorError(f"the S-curve fit did not converge in {FIT_ITERATIONS} iterations")

    intercept, slope = parameters
    if slope <= 0:
        raise ComparatorError("the decisions fall as the input rises")
    sigma = scale / slope
    offset = centre - intercept * sigma
    if not levels[0] <= offset <= levels[-1]:
        raise ComparatorError(f"the fitted offset {offset * 1e3:g} mV lies outside the inputs "
                              f"({levels[0] * 1e3:g} mV to {levels[-1] * 1e3:g} mV)")
    return float(offset), float(sigma)


def fit_scurve(inputs, decisions):
    """Offset and sigma in V of a probit fit (maximum likelihood) to single decisions.

    P(1) = Phi((input - offset) / sigma). The decisions must hold both bits and overlap: a
    step from 0 to 1 with no mixed region leaves sigma undecided and is refused.
    """
    inputs = _array("inputs", inputs)
    decisions = _array("decisions", decisions)
    if inputs.size != decisions.size:
        raise ComparatorError(f"{inputs.size} inputs and {decisions.size} decisions")
    bad = np.flatnonzero((decisions != 0) & (decisions != 1))
    if bad.size:
        raise ComparatorError(f"decisions[{bad[0]}] is {decisions[bad[0]]:g}, not 0 or 1")
    levels, index = np.unique(inputs, return_inverse=True)
    ones = np.bincount(index, weights=decisions, minlength=levels.size)
    totals = np.bincount(index, minlength=levels.size).astype(float)
    return _probit(levels, ones, totals)


def _counts(label, values):
    counts = _array(label, values)
    bad = np.flatnonzero((counts < 0) | (counts != np.round(counts)))
    if bad.size:
        raise ComparatorError(f"{label}[{bad[0]}] is {counts[bad[0]]:g}, not a count")
    return counts


def fit_levels(levels, ones, totals):
    """Offset and sigma in V from the number of 1 decisions out of totals at each input level."""
    levels = _array("levels", levels)
    ones = _counts("ones", ones)
    totals = _counts("totals", totals)
    if not levels.size == ones.size == totals.size:
        raise ComparatorError(f"{levels.size} levels, {ones.size} counts of ones and {totals.size} totals")
    empty = np.flatnonzero(totals == 0)
    if empty.size:
        raise ComparatorError(f"level {levels[empty[0]] * 1e3:g} mV has no decisions")
    over = np.flatnonzero(ones > totals)
    if over.size:
        index = over[0]
        raise ComparatorError(f"level {levels[index] * 1e3:g} mV has {ones[index]:g} ones out of "
                              f"{totals[index]:g} decisions")
    distinct, index = np.unique(levels, return_inverse=True)
    return _probit(distinct, np.bincount(index, weights=ones, minlength=distinct.size),
                   np.bincount(index, weights=totals, minlength=distinct.size))


# TRIP POINTS

def offset_from_trip(up, down):
    """Offset and hysteresis in V from the trip points of a rising and a falling input ramp.

    The offset is their mean and the hysteresis is up - down, which is negative when the
    falling ramp trips above the rising one.
    """
    up = _number("rising trip point", up)
    down = _number("falling trip point", down)
    return (up + down) / 2, up - down
