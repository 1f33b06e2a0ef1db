import re
from dataclasses import dataclass
from pathlib import Path

from domino import tech
from domino.tech import TechError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("nom", "low", "high")
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_2"


class KitError(TechError):
    pass


@dataclass(frozen=True)
class Kit:
    mismatch: float  # sw_mm_cmim, relative sigma times um
    area_cap: dict  # sw_cap_mim_ca by corner, F/um2
    delta_w: dict  # sw_cap_mim_dw by corner, um
    sidewall: tuple  # met5 coupling numerator (aF/um) and offset (um)
    met5_area_cap: float  # aF/um2


def kit_root():
    try:
        return tech.kit_root()
    except TechError as error:
        raise KitError(str(error)) from None


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} not found")
    return path.read_text().splitlines()


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise KitError(f"{what}: cannot parse {text!r} as a number")
    return float(text)


# SPICE PARAMETERS

def spice_value(text, what):
    # Corner files give {nominal+corner_factor*shift} and a Monte Carlo term.
    # A corner run has corner_factor=1 and the Monte Carlo switch off.
    text = text.split(";")[0].strip()
    if re.fullmatch(NUMBER, text):
        return float(text)
    corner = re.fullmatch(rf"\{{({NUMBER})\+corner_factor\*({NUMBER})\}}(\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*\S+)?", text)
    if not corner:
        raise KitError(f"{what}: cannot parse {text!r}")
    return float(corner[1]) + float(corner[2])


def read_param(path, name):
    found = []
    for line_number, line in enumerate(read_lines(path), 1):
        match = re.match(rf"\s*(?:\.param|\+)\s+{re.escape(name)}\s*=\s*(.*)$", line)
        if match:
            found.append(spice_value(match[1], f"{path}:{line_number}: {name}"))
    if not found:
        raise KitError(f"{path} does not define {name}")
    if len(found) > 1:
        raise KitError(f"{path} defines {name} {len(found)} times")
    return found[0]


def check_mim_model(path, device=MIM_DEVICE):
    text = "\n".join(read_lines(path))
    block = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends", text, re.S | re.M)
    if not block:
        raise KitError(f"{path} has no subcircuit {device}")
    body = re.sub(r"\s+", "", block[1])
    expected = [
        r"wc=\{w\+sw_cap_mim_dw\*1e6\}",
        r"lc=\{l\+sw_cap_mim_dw\*1e6\}",
        r"carea=\{sw_cap_mim_ca\*wc\*lc\*\(1\+[^{}]*\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)\}",
    ]
    for pattern in expected:
        if not re.search(pattern, body):
            raise KitError(f"{device} in {path} no longer has the area-only form the sizing assumes ({pattern})")


# MAGIC EXTRACTION

def read_magic_cap(path, layer="allm5", plane="metal5", style="ngspice", variant="()"):
    values = {}
    in_extract = in_style = False
    active = True
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words == ["extract"]:
            in_extract = True
        elif not in_extract:
            continue
        elif words[0] == "end":
            break
        elif words[0] == "style":
            in_style, active = words[1] == style, True
        elif in_style and words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = names == ["*"] or variant in names
        elif in_style and active and words[0] in ("defaultsidewall", "defaultareacap") and words[1:3] == [layer, plane]:
            key = words[0]
            if key in values:
                raise KitError(f"{path}:{line_number}: second {key} {layer} {plane} in style {style}")
            count = 2 if key == "defaultsidewall" else 1
            what = f"{path}:{line_number}: {key} {layer} {plane}"
            if len(words) != 3 + count:
                raise KitError(f"{what}: expected {count} values, found {words[3:]}")
            values[key] = tuple(number(word, what) for word in words[3:])
    for key in ("defaultsidewall", "defaultareacap"):
        if key not in values:
            raise KitError(f"{path} has no {key} {layer} {plane} in style {style}, variant {variant}")
    return values["defaultsidewall"], values["defaultareacap"][0]


# WHOLE KIT

def read_kit():
    libs = kit_root() / "libs.tech"
    models = libs / "combined" / "continuous"
    check_mim_model(models / "models_capacitors.spice")
    corners = {corner: models / f"parameters_cap_{corner}.spice" for corner in CORNERS}
    sidewall, area_cap = read_magic_cap(libs / "magic" / "sky130A.tech")
    return Kit(
        mismatch=read_param(models / "models_global.spice", "sw_mm_cmim"),
        area_cap={corner: read_param(path, "sw_cap_mim_ca") for corner, path in corners.items()},
        delta_w={corner: read_param(path, "sw_cap_mim_dw") * 1e6 for corner, path in corners.items()},
        sidewall=sidewall,
        met5_area_cap=area_cap,
    )
