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


# POLY RESISTOR

RESISTOR_DEVICE = "sky130_fd_pr__res_high_po"
SEGMENT_DEVICE = "sky130_fd_pr__res_high_po_1p41"
PROCESSES = ("tt", "ss", "ff")


@dataclass(frozen=True)
class ResistorModel:
    w: float  # drawn width of the fixed-width segment device, um
    body_dw: float  # rbody_dw without the poly CD term, um
    polycd_dw: float  # rbody_dw per metre of sw_polycd
    crowding: tuple  # width loss coefficient and the width below which it applies, um
    dl: float  # leff - l, um
    head_ps: float  # rhead_ps, ohm
    head_dw: float  # head width beyond weff, um
    tc: tuple  # body tc1, tc2
    tnom: float
    sheet: dict  # sw_sky130_fd_pr__res_high_po_rs by corner, ohm/sq
    head_factor: dict  # sw_poly_head_res by corner
    polycd: dict  # sw_polycd by transistor process, m
    mismatch_body: float  # relative sigma times sqrt(um2)
    mismatch_head: float  # relative sigma times sqrt(um)
    cap_area: float  # crpf_precision, F/m2
    cap_dl: float  # poly length under the substrate cap beyond l, um
    fox: dict  # sw_fox_poly_cap by corner

    def weff(self, process="tt"):
        polycd = self.polycd[process]
        crowding, below = self.crowding
        # The model adds 2*sw_polycd in metres to a width in um. The term is negligible and kept as written.
        return self.w + self.body_dw + polycd * self.polycd_dw - crowding * max(below - self.w, 0) + 2 * polycd

    def head(self, corner="nom", process="tt"):
        return self.head_ps * self.head_factor[corner] / (self.weff(process) + self.head_dw)

    def body(self, l, corner="nom", process="tt", temp=27):
        tc1, tc2 = self.tc
        delta = temp - self.tnom
        return self.sheet[corner] * (l + self.dl) / self.weff(process) * (1 + tc1 * delta + tc2 * delta * delta)

    def segment(self, l, corner="nom", process="tt", temp=27):
        return self.head(corner, process) + self.body(l, corner, process, temp)

    def substrate_cap(self, l, corner="nom", process="tt"):
        return self.weff(process) * (l + self.cap_dl) * self.cap_area * 1e-12 * self.fox[corner]


def subcircuit(path, device):
    text = "\n".join(read_lines(path))
    block = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends", text, re.S | re.M)
    if not block:
        raise KitError(f"{path} has no subcircuit {device}")
    return block[1]


def joined(block):
    """The cards of a block without comment lines or white space."""
    return "".join(re.sub(r"\s+", "", line) for line in block.splitlines() if not line.lstrip().startswith("*"))


def expect(body, pattern, device, path):
    match = re.search(pattern, body)
    if not match:
        raise KitError(f"{device} in {path} no longer has the form the sizing assumes ({pattern})")
    return [float(group) for group in match.groups()]


def check_resistor_model(path, device=RESISTOR_DEVICE):
    """Constants of the scalable poly resistor. Every card that the hand model follows is matched whole."""
    block = subcircuit(path, device)
    elements = [line.split()[0] for line in block.splitlines()[1:] if line.strip() and line.lstrip()[0] not in ".+*"]
    if elements != ["rhead", "rbody", "xc0", "xc1"]:
        raise KitError(f"{device} in {path} holds {elements}, not the head, body and two substrate caps the sizing models")

    body = joined(block)
    n = NUMBER
    mismatch = r"\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)"
    body_dw, polycd_dw = expect(body, rf"\.paramrbody_dw=\{{({n})\+sw_polycd\*({n})\}}", device, path)
    (head_ps,) = expect(body, rf"\+rhead_ps=({n})\+", device, path)
    crowding, below = expect(body, rf"\+weff=\{{w\+rbody_dw-({n})\*max\(({n})-w,0\)\+2\*sw_polycd\}}", device, path)
    (dl,) = expect(body, rf"\+leff=\{{l\+({n})\}}", device, path)
    (head_dw,) = expect(body, rf"rheadr0rbrhead_modelw=\{{weff\+({n})\}}l=1rbody", device, path)
    expect(body, r"rbodyrbr1rbody_modelw=\{weff\}l=\{leff\}xc0", device, path)
    cap_dl = [expect(body, rf"{name}bsky130_fd_pr__model__parasitic__cap_p2psw=\{{weff\}}l=\{{l\+({n})\}}m=0\.5", device, path)[0]
              for name in ("xc0r0", "xc1r1")]
    if cap_dl[0] != cap_dl[1]:
        raise KitError(f"{device} in {path} has unequal substrate caps at its two ends")
    expect(body, rf"\.modelrhead_modelr\+rsh=\{{rhead_ps\*sw_poly_head_res\*\(1\+sw_mm_sky130_fd_pr__res_generic_po_head"
                 rf"{mismatch}/sqrt\(w\*mult\)\)\}}\.model", device, path)
    (tnom,) = expect(body, rf"\.modelrbody_modelr\+rsh=\{{sw_sky130_fd_pr__res_high_po_rs\*\(1\+sw_mm_sky130_fd_pr__res_high_po"
                           rf"{mismatch}/sqrt\(w\*l\*mult\)\)\}}\+tc1=\{{tc1sky130_fd_pr__res_generic_pobody\}}"
                           rf"tc2=\{{tc2sky130_fd_pr__res_generic_pobody\}}tnom=({n})$", device, path)
    return dict(body_dw=body_dw, polycd_dw=polycd_dw, head_ps=head_ps, crowding=(crowding, below), dl=dl,
                head_dw=head_dw, cap_dl=cap_dl[0], tnom=tnom)


def check_segment_device(path, device=SEGMENT_DEVICE, scalable=RESISTOR_DEVICE):
    body = joined(subcircuit(path, device))
    (w,) = expect(body, rf"^r0r1submult=1l=1x0r0r1sub{scalable}l=lw=({NUMBER})mult=mult$", device, path)
    return w


def check_substrate_cap(path, device="sky130_fd_pr__model__parasitic__cap_p2ps"):
    body = joined(subcircuit(path, device))
    (area,) = expect(body, rf"\.paramcrpf_precision=({NUMBER})c0r0subc=\{{l\*w\*crpf_precision\*1e-12\*sw_fox_poly_cap\}}$", device, path)
    return area


def read_resistor():
    models = kit_root() / "libs.tech" / "combined"
    continuous = models / "continuous"
    form = check_resistor_model(continuous / "models_resistors.spice")
    res = {corner: continuous / f"parameters_res_{corner}.spice" for corner in CORNERS}
    cap = {corner: continuous / f"parameters_cap_{corner}.spice" for corner in CORNERS}
    return ResistorModel(
        w=check_segment_device(models / "rescap" / "sky130_fd_pr__model__res.model.spice"),
        tc=tuple(read_param(continuous / "models_resistors.spice", f"{name}sky130_fd_pr__res_generic_pobody") for name in ("tc1", "tc2")),
        sheet={corner: read_param(path, "sw_sky130_fd_pr__res_high_po_rs") for corner, path in res.items()},
        head_factor={corner: read_param(path, "sw_poly_head_res") for corner, path in res.items()},
        polycd={process: read_param(continuous / f"parameters_fet_{process}.spice", "sw_polycd") for process in PROCESSES},
        mismatch_body=read_param(continuous / "models_global.spice", "sw_mm_sky130_fd_pr__res_high_po"),
        mismatch_head=read_param(continuous / "models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head"),
        cap_area=check_substrate_cap(continuous / "models_capacitors.spice"),
        fox={corner: read_param(path, "sw_fox_poly_cap") for corner, path in cap.items()},
        **form,
    )
