import math
from dataclasses import dataclass

from domino import tech
from domino.primitives import cap_array

from .kit import CORNERS

BOLTZMANN = 1.380649e-23
VT = 1.8
BITS = 12
UNITS = 128  # per side, seven binary groups and the LSB unit
CARRY_UNITS = 128  # 64-unit group against 63 lower units and the LSB unit
TEMPERATURES = (27, 125)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class ArrayGeometry:
    site: float = 6.4
    strap_width: float = 1.6
    shield_gap: float = 1.6
    bottom_plate: float = 5.2  # met4, square
    columns: int = 16
    bar_width: float = 1.6
    ring_gap: float = 1.6
    enclosure: float = 0.405  # met4 around capm2, with the via3 row below it (cap2m.8, via3, m4.3)
    plate_space: float = 1.2  # cap2m.2b

    @classmethod
    def from_tech(cls):
        """The geometry that cap_array draws, from the technology's rules and met5 tracks."""
        width, pitch = tech.track("met5")
        site = 2 * pitch / 1000
        plate_space = tech.rule("cap2m.2b")
        return cls(site=site, strap_width=width / 1000, shield_gap=(pitch - width) / 1000,
                   bottom_plate=site - plate_space, bar_width=width / 1000,
                   ring_gap=(pitch - width) / 1000,
                   enclosure=cap_array.plate_enclosure() / 1000,
                   plate_space=plate_space)


@dataclass(frozen=True)
class UnitSizing:
    w: float
    w_mismatch: float
    w_parasitic: float
    w_max: float
    bound: str
    c_unit_ff: dict
    c_side_pf: dict
    sigma_unit: float
    sigma_dnl: float
    cp_ff: dict
    cp_ratio: dict
    ktc_uv: dict
    quantisation_uv: float


# CONVERTER

def lsb():
    return 2 * VT / 2**BITS


def lsb_per_unit():
    return VT / 2 / UNITS / lsb()


def quantisation_noise():
    return lsb() / math.sqrt(12)


# UNIT AND ARRAY

def unit_cap(kit, w, corner="nom"):
    side = w + kit.delta_w[corner]
    return kit.area_cap[corner] * side * side


def unit_sigma(kit, w, corner="nom"):
    return kit.mismatch / (w + kit.delta_w[corner])


def dnl_sigma(sigma_unit):
    return lsb_per_unit() * sigma_unit * math.sqrt(2 * CARRY_UNITS)


def edge_cap(kit, length, gap):
    numerator, offset = kit.sidewall
    return length * numerator / (gap + offset) * 1e-3


def top_plate_parasitic(kit, geometry=ArrayGeometry()):
    patch = geometry.strap_width * (geometry.site - geometry.bottom_plate)
    bar = geometry.columns * geometry.site
    parts = {
        "strap_edges": UNITS * 2 * edge_cap(kit, geometry.site, geometry.shield_gap),
        "strap_area": UNITS * patch * kit.met5_area_cap * 1e-3,
        "bar": bar * geometry.bar_width * kit.met5_area_cap * 1e-3 + edge_cap(kit, bar, geometry.ring_gap),
    }
    parts["total"] = sum(parts.values())
    return parts


# LIMITS

def mismatch_ok(sigma_dnl, limit=0.9, sigmas=4):
    return sigmas * sigma_dnl <= limit


def parasitic_ok(ratio, target=0.03):
    return ratio <= target


def largest_fit(geometry, step):
    room = geometry.site - 2 * geometry.enclosure - geometry.plate_space
    return math.floor(room / step + 1e-9) * step


def smallest(test, step, w_max):
    for count in range(1, round(w_max / step) + 1):
        w = round(count * step, 6)
        if test(w):
            return w
    return None


# SIZING

def size_unit(kit, geometry=ArrayGeometry(), dnl_limit=0.9, sigmas=4, cp_target=0.03, step=0.05):
    cp = top_plate_parasitic(kit, geometry)
    w_max = round(largest_fit(geometry, step), 6)
    w_mismatch = smallest(lambda w: mismatch_ok(dnl_sigma(unit_sigma(kit, w)), dnl_limit, sigmas), step, w_max)
    w_parasitic = smallest(lambda w: parasitic_ok(cp["total"] * 1e-15 / (UNITS * unit_cap(kit, w)), cp_target), step, w_max)

    failed = []
    if w_mismatch is None:
        failed.append(f"{sigmas} sigma(DNL) within {dnl_limit} LSB")
    if w_parasitic is None:
        failed.append(f"Cp/C at most {cp_target:.1%} with Cp = {cp['total']:.1f} fF")
    if failed:
        raise SizingError(f"no unit side up to {w_max:.2f} um fits the {geometry.site} um site and meets " + " and ".join(failed))

    w = max(w_mismatch, w_parasitic)
    c_unit = {corner: unit_cap(kit, w, corner) for corner in CORNERS}
    sigma_unit = unit_sigma(kit, w)
    c_side = UNITS * c_unit["nom"]
    return UnitSizing(
        w=w,
        w_mismatch=w_mismatch,
        w_parasitic=w_parasitic,
        w_max=w_max,
        bound="parasitic" if w_parasitic >= w_mismatch else "mismatch",
        c_unit_ff={corner: c * 1e15 for corner, c in c_unit.items()},
        c_side_pf={corner: UNITS * c * 1e12 for corner, c in c_unit.items()},
        sigma_unit=sigma_unit,
        sigma_dnl=dnl_sigma(sigma_unit),
        cp_ff=cp,
        cp_ratio={corner: cp["total"] * 1e-15 / (UNITS * c) for corner, c in c_unit.items()},
        ktc_uv={t: math.sqrt(2 * BOLTZMANN * (t + 273.15) / c_side) * 1e6 for t in TEMPERATURES},
        quantisation_uv=quantisation_noise() * 1e6,
    )
