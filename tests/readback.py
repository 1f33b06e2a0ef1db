from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import pytest

from domino.primitives import mos
from domino.tech import TechError, gds_layer

CONDUCTORS = {
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm2": (97, 44),
}
LABELS = {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


class ReadbackError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    x: float  # capm2 centre in um
    y: float
    top: str
    bottom: str


@dataclass
class Readback:
    units: list
    layers: dict  # net name -> names of the layers that carry it


def read(path, top="cdac"):
    layout, cell = _open(path, top)
    indices = {name: _layer(layout, cell, spec, name) for name, spec in CONDUCTORS.items()}
    l2n, regions = _extract(layout, cell, indices)
    names = _names(layout, cell, l2n, regions)

    def name_of(net, what, point):
        if net is None:
            raise ReadbackError(f"{what} at {point} has no shape under it")
        if net.cluster_id not in names:
            raise ReadbackError(f"{what} at {point} is on a net with no label")
        return names[net.cluster_id]

    units = []
    capacitors = kdb.Region(cell.begin_shapes_rec(indices["capm2"])).merged()
    for polygon in capacitors.each():
        centre = polygon.bbox().center()
        point = (centre.x * layout.dbu, centre.y * layout.dbu)
        top_net = name_of(l2n.probe_net(regions["capm2"], centre), "capm2", point)
        bottom_net = name_of(l2n.probe_net(regions["met4"], centre), "met4 under capm2", point)
        units.append(Unit(round(point[0], 4), round(point[1], 4), top_net, bottom_net))

    layers = {}
    for net in l2n.netlist().top_circuit().each_net():
        if net.cluster_id not in names:
            continue
        carried = {name.split("_")[0] for name, region in regions.items()
                   if not l2n.shapes_of_net(net, region, True).is_empty()}
        layers.setdefault(names[net.cluster_id], set()).update(carried)
    return Readback(units, layers)


def _open(path, top):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"cannot read {path}: {error}") from None
    if top is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise ReadbackError(f"{path} has {len(tops)} top cells; name one")
        cell = layout.cell(tops[0])
    else:
        cell = layout.cell(top)
        if cell is None:
            raise ReadbackError(f"{path} has no cell {top}")
    cell.flatten(True)
    return layout, cell


def _layer(layout, cell, spec, name, required=True):
    index = layout.find_layer(*spec)
    if index is None or cell.shapes(index).is_empty():
        if required:
            raise ReadbackError(f"no {name} shapes ({spec[0]}/{spec[1]}) in {cell.name}")
        return None
    return index


def _extract(layout, cell, indices):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(index, name) for name, index in indices.items()}

    # Over capm2, via4 lands on the top plate and never on the met4 plate below.
    via4 = regions.pop("via4")
    regions["via4_cap"] = via4 & regions["capm2"]
    regions["via4_met4"] = via4 - regions["capm2"]
    for name in ("via4_cap", "via4_met4"):
        l2n.register(regions[name], name)

    for region in regions.values():
        l2n.connect(region)
    for lower, upper in (("met3", "via3"), ("via3", "met4"), ("met4", "via4_met4"),
                         ("via4_met4", "met5"), ("capm2", "via4_cap"), ("via4_cap", "met5")):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def label_sets(layout, cell, l2n, regions, labels):
    """Text labels on each net, keyed by cluster id; a label off its metal is an error."""
    found = {}
    for metal, spec in labels.items():
        index = _layer(layout, cell, spec, f"{metal} label", required=False)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            net = l2n.probe_net(regions[metal], shape.text.trans.disp)
            if net is None:
                raise ReadbackError(f"label {shape.text.string} is off {metal}")
            found.setdefault(net.cluster_id, set()).add(shape.text.string)
    if not found:
        raise ReadbackError(f"no net labels in {cell.name}")
    return found


def unique_names(names):
    """Refuses one name on two separate nets."""
    seen = {}
    for cluster, name in names.items():
        if seen.setdefault(name, cluster) != cluster:
            raise ReadbackError(f"label {name} sits on two separate nets")
    return names


def _names(layout, cell, l2n, regions):
    """Net names from the text labels, keyed by cluster id; a net with two names is a short."""
    labels = label_sets(layout, cell, l2n, regions, LABELS)
    return unique_names({cluster: "+".join(sorted(texts)) for cluster, texts in labels.items()})


def stack_nets(path, top, stack, labels, also=("diff",)):
    """Nets of a written cell through a stack of conductors, each on the next, named by their labels.

    Returns (layout, cell, indices, l2n, regions, names); indices also holds the layers in also.
    """
    layout, cell = _open(path, top)
    indices = {name: _layer(layout, cell, gds_layer(name), name) for name in stack + tuple(also)}
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(indices[name], name) for name in stack}
    for name in stack:
        l2n.connect(regions[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    labels = label_sets(layout, cell, l2n, regions, labels)
    names = unique_names({cluster: "+".join(sorted(texts)) for cluster, texts in labels.items()})
    return layout, cell, indices, l2n, regions, names


def merged_layers(path, top):
    """A function from layer name to the merged shapes of a written cell; an absent layer is empty."""
    layout, cell = _open(path, top)

    def merged(name):
        index = layout.find_layer(*gds_layer(name))
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    return merged


# GENERATOR CHECKS

def assert_refused(write, path, match, *args, **kwargs):
    """The writer raises TechError matching match, and no file is left behind."""
    with pytest.raises(TechError, match=match):
        write(path, *args, **kwargs)
    assert not path.exists()


def assert_draw_checks(draw, layout, off_grid, beside):
    """A bad gate side, an off-grid origin and a reused prefix are refused; another prefix draws."""
    design = lo.Design(name="bad", libname="domino")
    with pytest.raises(TechError, match="gate_side"):
        draw(design, layout, gate_side="left")
    with pytest.raises(TechError, match="manufacturing grid"):
        draw(design, layout, origin=off_grid)
    draw(design, layout)
    with pytest.raises(TechError, match="prefix"):
        draw(design, layout, origin=beside)
    draw(design, layout, origin=beside, prefix="second_")


def assert_inside_outline(layout):
    """Every planned shape lies in the outline, and the implant spans its whole width."""
    for layer, ((x0, y0), (x1, y1)) in layout.shapes:
        assert 0 <= x0 < x1 <= layout.width and 0 <= y0 < y1 <= layout.height, layer
    implant = [box for layer, box in layout.shapes if layer in ("nsdm", "psdm")]
    assert implant[0][0][0] == 0 and implant[0][1][0] == layout.width
    assert layout.width % 10 == 0 and layout.height % 5 == 0


def drawn_both_ways(draw, layout, names):
    """Pins of a plan drawn with its gates on top and mirrored below, checked against each other."""
    design = lo.Design(name="mirror", libname="domino")
    top = draw(design, layout, (0, 0), "top", prefix="a")
    bottom = draw(design, layout, (0, 0), "bottom", prefix="b")
    for name in names:
        assert bottom[name][0][1] == layout.height - top[name][1][1], name
    return top, bottom


def diffusion_gap(first, second):
    """Diffusion to diffusion of two plans placed at their row offset, second on the right."""
    return mos.row_offset(first, second) + second.diffusion[0][0] - first.diffusion[1][0]
