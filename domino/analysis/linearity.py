import math
import numbers
from typing import NamedTuple

import numpy as np

BITS = 12
CODES = 2 ** BITS
SIDES = ("P", "N")
GROUPS = ("6", "5", "4", "3", "2", "1", "0", "L")
UNITS = {"6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "L": 1}
SEGMENTS = 32
TAPS = tuple(range(1, SEGMENTS))
FINE_BITS = 4  # bits 3..0 come from the resistor string

# Extremes closer than this (in LSB) count as equal, so the first code in code order is reported
# rather than whichever repeat of the same error rounding happens to favour.
TIE = 1e-9

# A side whose weights add up to more than one would need a negative parasitic. A little slack
# is left for weights measured by simulation.
SUM_SLACK = 1e-6


class LinearityError(ValueError):
    pass


# INPUT CHECKS

def _number(label, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LinearityError(f"{label} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise LinearityError(f"{label} is {value}")
    return value


def _reference(vt):
    vt = _number("VT", vt)
    if vt <= 0:
        raise LinearityError(f"VT {vt:g} V is not positive")
    return vt


def _keys(label, mapping, expected, kind):
    if not isinstance(mapping, dict):
        raise LinearityError(f"{label} must be a dict, not {type(mapping).__name__}")
    missing = [key for key in expected if key not in mapping]
    if missing:
        raise LinearityError(f"{label}: {kind} {', '.join(map(str, missing))} missing")
    extra = [key for key in mapping if key not in expected]
    if extra:
        raise LinearityError(f"{label}: unknown {kind} {', '.join(map(repr, extra))}")


def _side(label, weights):
    _keys(label, weights, GROUPS, "group")
    side = {}
    for group in GROUPS:
        weight = _number(f"{label} weight of group {group}", weights[group])
        if weight <= 0:
            raise LinearityError(f"{label} weight of group {group} is {weight:g}, not positive")
        side[group] = weight
    total = sum(side.values())
    if total > 1 + SUM_SLACK:
        raise LinearityError(f"{label} weights add up to {total:.9f}, more than 1")
    return side


def _weights(weights):
    _keys("weights", weights, SIDES, "side")
    return {side: _side(f"{side} side", weights[side]) for side in SIDES}


def _output(label, taps, vt=None):
    if isinstance(taps, dict):
        for key in taps:
            if isinstance(key, bool) or not isinstance(key, numbers.Integral):
                raise LinearityError(f"{label}: tap {key!r} is not an integer 1..{SEGMENTS - 1}")
    _keys(label, taps, TAPS, "tap")
    volts = np.zeros(SEGMENTS + 1)
    for tap in TAPS:
        volts[tap] = _number(f"{label} tap {tap}", taps[tap])
        if vt is not None and not 0 <= volts[tap] <= vt:
            raise LinearityError(f"{label} tap {tap} at {volts[tap]:g} V lies outside 0..{vt:g} V")
    return volts


def _taps(taps, vt):
    _keys("taps", taps, SIDES, "output")
    return {side: _output(f"output {side}", taps[side], vt) for side in SIDES}


# IDEAL ARRAY

def ideal_weights():
    return {side: {group: UNITS[group] / 128 for group in GROUPS} for side in SIDES}


def ideal_taps(vt):
    vt = _reference(vt)
    return {side: {tap: tap * vt / SEGMENTS for tap in TAPS} for side in SIDES}


# CONVERSION

def convert(v, weights, taps, vt):
    """Output code for a differential input v, by stepping through the conversion."""
    vt = _reference(vt)
    weights = _weights(weights)
    taps = _taps(taps, vt)
    v = _number("input", v)
    p, n = weights["P"], weights["N"]
    vcm = vt / 2

    bits = [0] * BITS
    bits[11] = int(v > 0)

    # CAPACITOR GROUPS
    for bit, group in zip(range(10, 3, -1), "6543210"):
        step = vcm * (p[group] + n[group])
        v = v - step if bits[bit + 1] else v + step
        bits[bit] = int(v > 0)

    # RESISTOR STRING
    tap = SEGMENTS // 2
    for bit in range(FINE_BITS - 1, -1, -1):
        tap = tap - 2 ** bit if bits[bit + 1] else tap + 2 ** bit
        level = v + p["L"] * (taps["P"][tap] - vcm) - n["L"] * (taps["N"][SEGMENTS - tap] - vcm)
        bits[bit] = int(level > 0)

    return sum(bit << index for index, bit in enumerate(bits))


def _thresholds(weights, taps, vt):
    """Input at which each node of the decision tree flips, indexed by the code it leads to."""
    p, n = weights["P"], weights["N"]
    vcm = vt / 2
    codes = np.arange(1, CODES)
    lowest = np.log2(codes & -codes).astype(int)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    signs = 2 * bits - 1

    # CAPACITOR GROUPS
    # Bit 11 moves group 6, bit 10 group 5, and so on down to bit 5, which moves group 0.
    shifts = np.zeros(BITS)
    for bit, group in zip(range(11, 4, -1), "6543210"):
        shifts[bit] = vcm * (p[group] + n[group])
    above = np.arange(BITS)[None, :] > lowest[:, None]
    threshold = np.zeros(CODES)
    threshold[1:] = (signs * above * shifts).sum(axis=1)

    # RESISTOR STRING
    # The node that separates code c - 1 from c, with c = 32 m + j, finds the P output on tap
    # 32 - j and the N output on tap j. The node for j = 16 decides before the string is used.
    fine = codes[lowest < FINE_BITS]
    tap = SEGMENTS - fine % SEGMENTS
    threshold[fine] -= p["L"] * (taps["P"][tap] - vcm) - n["L"] * (taps["N"][SEGMENTS - tap] - vcm)
    return threshold


def transitions(weights, taps, vt):
    """Lowest input giving a code of c or more, for c = 0..4096 (T[0] = -inf, T[4096] = inf).

    Each node's threshold is clipped into the input range that reaches the node, so a node
    that falls outside it leaves the codes on one side missing.
    """
    vt = _reference(vt)
    threshold = _thresholds(_weights(weights), _taps(taps, vt), vt)
    edges = np.empty(CODES + 1)
    edges[0], edges[CODES] = -np.inf, np.inf
    for bit in range(BITS - 1, -1, -1):
        half = 2 ** bit
        codes = np.arange(half, CODES, 2 * half)
        edges[codes] = np.clip(threshold[codes], edges[codes - half], edges[codes + half])
    return edges


# LINEARITY

class Linearity(NamedTuple):
    """DNL by code (codes 1..4094) and INL by transition (1..4095), NaN elsewhere, in LSB."""

    dnl: np.ndarray
    inl: np.ndarray
    lsb: float  # volts


def linearity(edges):
    """End-point DNL and INL from the transitions of transitions()."""
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"transitions must be numbers ({error})") from None
    if edges.shape != (CODES + 1,):
        raise LinearityError(f"transitions hold {edges.shape} entries, not {CODES + 1}")
    if edges[0] != -np.inf or edges[CODES] != np.inf:
        raise LinearityError("transitions must begin with -inf and end with +inf")
    inner = edges[1:CODES]
    if not np.all(np.isfinite(inner)):
        bad = np.flatnonzero(~np.isfinite(inner))[0] + 1
        raise LinearityError(f"transition {bad} is {edges[bad]}")
    falls = np.flatnonzero(np.diff(inner) < 0)
    if falls.size:
        code = falls[0] + 2
        raise LinearityError(f"transition {code} lies below transition {code - 1}")
    lsb = (edges[CODES - 1] - edges[1]) / (CODES - 2)
    if not lsb > 0:
        raise LinearityError("transitions 1 and 4095 coincide, so there is no LSB to measure in")

    dnl = np.full(CODES, np.nan)
    dnl[1:CODES - 1] = np.diff(inner) / lsb - 1
    inl = np.full(CODES + 1, np.nan)
    inl[1:CODES] = (inner - edges[1]) / lsb - np.arange(CODES - 1)
    return Linearity(dnl, inl, lsb)


def tap_steps(taps, vt):
    """The 32 steps of one output from VREFN (0 V) through taps 1 to 31 to VREFP (vt), over vt / 32.

    The end steps hold the power-down switches, and a short there moves every tap as much as a
    short inside the string does.
    """
    vt = _reference(vt)
    volts = _output("output", taps, vt)
    volts[SEGMENTS] = vt
    return np.diff(volts) / (vt / SEGMENTS)


def parasitic_ratio(weights):
    """Top-plate parasitic over the array capacitance, from both sides' differential weights.

    The differential full scale is vt times the mean of the two sides' weight sums, so a
    capacitance between the top plates counts twice, as it does in the full scale.
    """
    weights = _weights(weights)
    return 2 / sum(sum(side.values()) for side in weights.values()) - 1


# FIGURES

def _extreme(values, first, pick):
    best = pick(values)
    index = np.flatnonzero(np.abs(values - best) <= TIE)[0]
    return float(best), int(first + index)


def figures(weights, taps, vt):
    """Worst DNL, INL and tap steps of the converter, and where each one sits."""
    vt = _reference(vt)
    weights = _weights(weights)
    outputs = _taps(taps, vt)
    result = linearity(transitions(weights, taps, vt))

    found = {}
    dnl = result.dnl[1:CODES - 1]
    inl = result.inl[1:CODES]
    found["dnl_max_lsb"], found["dnl_max_code"] = _extreme(dnl, 1, np.max)
    found["dnl_min_lsb"], found["dnl_min_code"] = _extreme(dnl, 1, np.min)
    found["inl_max_lsb"], found["inl_max_code"] = _extreme(inl, 1, np.max)
    found["inl_min_lsb"], found["inl_min_code"] = _extreme(inl, 1, np.min)

    # STRING STEPS
    # Both outputs are searched as one list, P first, so a tie goes to P.
    steps = np.concatenate([tap_steps({tap: outputs[side][tap] for tap in TAPS}, vt) for side in SIDES])
    per_side = SEGMENTS
    for name, pick in (("min", np.min), ("max", np.max)):
        value, index = _extreme(steps, 0, pick)
        found[f"rdac_step_{name}"] = value
        found[f"rdac_step_{name}_output"] = SIDES[index // per_side]
        found[f"rdac_step_{name}_tap"] = index % per_side  # step from this tap to the next, 0 is VREFN
    return found
