from dataclasses import dataclass

import klayout.db as kdb

from readback import ReadbackError, _open, label_sets, unique_names

LAYERS = {
    "poly": (66, 20),
    "marker": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
STACK = ("heads", "licon", "li1", "mcon", "met1", "via", "met2")
PROBE = 100  # nm from the marker's end into the head


@dataclass(frozen=True)
class Bar:
    x: int           # marker centre, nm
    length: int      # poly.res marker along the bar, nm
    width: int       # poly.res marker across the bar, nm
    poly_width: int  # poly under the marker, nm
    bottom: str      # net at each head
    top: str


@dataclass
class StringReadback:
    bars: list     # left to right
    walk: list     # bar indices from T0's net to the far end of the string
    nets: list     # net names met along the walk, T0 first
    dummies: list  # bar indices left off the walk


def read_string(path, top=None):
    layout, cell = _open(path, top)
    indices = {name: layout.find_layer(*spec) for name, spec in LAYERS.items()}
    markers = _region(layout, cell, indices["marker"])
    if markers.is_empty():
        raise ReadbackError(f"no poly.res marker ({LAYERS['marker'][0]}/{LAYERS['marker'][1]}) "
                            f"in {cell.name}: no resistor to read")
    poly = _region(layout, cell, indices["poly"])

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name, index in indices.items():
        if index is None:
            index = layout.layer()  # an empty layer keeps the stack whole
        regions[name] = l2n.make_layer(index, name)
    regions["heads"] = regions["poly"] - regions["marker"]
    l2n.register(regions["heads"], "heads")
    for name in STACK:
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    names = _names(layout, cell, l2n, regions)

    def net_name(point, what):
        net = l2n.probe_net(regions["heads"], point)
        if net is None:
            raise ReadbackError(f"{what} at {point.x / 1000}, {point.y / 1000} um has no poly head")
        return names.get(net.cluster_id, f"#{net.cluster_id}")

    bars = []
    for marker in sorted(markers.each(), key=lambda polygon: polygon.bbox().center().x):
        box = marker.bbox()
        if not marker.is_box():
            raise ReadbackError(f"poly.res marker at {box} is not a rectangle")
        under = poly.interacting(kdb.Region(box))
        if under.count() != 1:
            raise ReadbackError(f"poly.res marker at {box} lies on {under.count()} poly shapes")
        x = box.center().x
        bars.append(Bar(x=x, length=box.height(), width=box.width(),
                        poly_width=next(iter(under.each())).bbox().width(),
                        bottom=net_name(kdb.Point(x, box.bottom - PROBE), "bottom head"),
                        top=net_name(kdb.Point(x, box.top + PROBE), "top head")))

    visited, nets = walk([(bar.bottom, bar.top) for bar in bars], "T0")
    dummies = [index for index in range(len(bars)) if index not in visited]
    return StringReadback(bars, visited, nets, dummies)


def walk(heads, start):
    """Follow the string from the net start, bar by bar; heads is a (bottom, top) net pair per bar.

    Returns the bar indices in the order met and the nets passed on the way.
    """
    if not any(start in pair for pair in heads):
        raise ReadbackError(f"no bar has a head on {start}")
    visited, nets, net = [], [start], start
    while True:
        ahead = [index for index, pair in enumerate(heads) if net in pair and index not in visited]
        if not ahead:
            return visited, nets
        if len(ahead) > 1:
            raise ReadbackError(f"net {net} joins {len(ahead) + bool(visited)} bars; the string branches there")
        index = ahead[0]
        bottom, top = heads[index]
        if bottom == top:
            raise ReadbackError(f"bar {index} on the string has both heads on {net}")
        net = top if bottom == net else bottom
        visited.append(index)
        nets.append(net)


def _region(layout, cell, index):
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _names(layout, cell, l2n, regions):
    """Net names from the text labels, keyed by cluster id; two names on one net are refused."""
    names = {}
    for cluster, texts in label_sets(layout, cell, l2n, regions, LABELS).items():
        if len(texts) > 1:
            raise ReadbackError(f"labels {' and '.join(sorted(texts))} sit on one net")
        names[cluster] = texts.pop()
    return unique_names(names)
