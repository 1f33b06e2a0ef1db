import json
import subprocess
import sys
from collections import Counter
from fractions import Fraction

import klayout.db as kdb
import pytest

from blockfiles import ROOT, load
from readback import ReadbackError, _layer, _open, stack_nets

from domino import gds
from domino.tech import gds_layer, rule_nm

generate = load("comparator", "generate")
CASE = ROOT / "tests" / "cases" / "comparator_layout" / "sizing.json"
SCRIPT = ROOT / "blocks" / "comparator" / "generate.py"
STACK = ("poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
SPACING = {"met1": "m1.2", "met2": "m2.2", "met3": "m3.2"}
LABELS = {name: gds_layer(name, "label") for name in ("met1", "met2", "met3")}
MIRRORED_NETS = [("X", "Y"), ("P", "Q"), ("XB", "YB"), ("OUTN", "OUTP")]


def table():
    return json.loads(CASE.read_text())


def run(tmp_path, sizing):
    """The generator's command line on a sizing file written here; returns its result and GDS path."""
    source = tmp_path / "sizing.json"
    source.write_text(json.dumps(sizing))
    path = tmp_path / "comparator.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), "--sizing", str(source), "--gds", str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, path


def written(folder, sizing):
    """The GDS path of a run that must succeed."""
    result, path = run(folder, sizing)
    assert result.returncode == 0, result.stderr
    return path


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return written(tmp_path_factory.mktemp("comparator"), table())


# READ-BACK

def connect(path):
    """The cell's nets through the routing stack, named by their labels."""
    return stack_nets(path, "comparator", STACK, LABELS)


def wiring(path, layer, nets):
    """Merged shapes of the named nets on one layer; a net that is not in the cell is an error."""
    _layout, _top, _indices, l2n, regions, names = connect(path)
    found = {}
    for net in l2n.netlist().top_circuit().each_net():
        name = names.get(net.cluster_id)
        if name in nets:
            found[name] = l2n.shapes_of_net(net, regions[layer], True).merged()
    missing = sorted(set(nets) - set(found))
    if missing:
        raise ReadbackError(f"no net {', '.join(missing)} in the cell")
    return found


def gates(path):
    """Real gates over the diffusion by the label of their poly's net, and the diffusion holding each.

    Returns {net: [box]} and [(net, box, diffusion index)]. The outermost gate of every diffusion
    is a shorted dummy of the primitives and is left out.
    """
    layout, top, indices, l2n, regions, names = connect(path)
    diffusions = list(kdb.Region(top.begin_shapes_rec(indices["diff"])).merged().each())
    poly = kdb.Region(top.begin_shapes_rec(indices["poly"])).merged()
    found = []
    for index, diffusion in enumerate(diffusions):
        channels = sorted((polygon.bbox() for polygon in (poly & kdb.Region(diffusion)).each()),
                          key=lambda box: box.left)
        if len(channels) < 3:
            raise ReadbackError(f"diffusion at {diffusion.bbox()} has no gate between its dummies")
        for box in channels[1:-1]:
            net = l2n.probe_net(regions["poly"], box.center())
            if net is None:
                raise ReadbackError(f"gate at {box} has no poly under its centre")
            found.append((names.get(net.cluster_id), (box.left, box.bottom, box.right, box.top), index))
    by_net = {}
    for net, box, _index in found:
        by_net.setdefault(net, []).append(box)
    return by_net, found


def shorted(path):
    """Nets that carry more than one label."""
    *_, names = connect(path)
    return sorted(name for name in names.values() if "+" in name)


def crowded(path):
    """Centres of the gaps on met1 to met3 narrower than the layer's spacing rule."""
    layout, top = _open(path, "comparator")
    found = []
    for layer, rule in SPACING.items():
        region = kdb.Region(top.begin_shapes_rec(_layer(layout, top, gds_layer(layer), layer))).merged()
        for pair in region.space_check(rule_nm(rule)).each():
            centre = pair.bbox().center()
            found.append((layer, centre.x, centre.y))
    return found


def outside_pairs(found, left, right):
    """Boxes of each net, leaving out diffusions that hold both nets (common-centroid pairs)."""
    shared = {index for net, _box, index in found if net == left} & {index for net, _box, index in found if net == right}
    return ([box for net, box, index in found if net == left and index not in shared],
            [box for net, box, index in found if net == right and index not in shared], shared)


def mirrored(boxes):
    return sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes)


def centroid(boxes):
    count = len(boxes)
    return (Fraction(sum(x0 + x1 for x0, _, x1, _ in boxes), 2 * count),
            Fraction(sum(y0 + y1 for _, y0, _, y1 in boxes), 2 * count))


@pytest.fixture(scope="module")
def drawn(cell):
    return gates(cell)


# PINS

def test_pins_on_the_edge(cell):
    pins = gds.read_pins(cell)
    assert sorted(pins) == sorted(generate.PORTS)
    assert {name: layer for name, (layer, _box) in pins.items()} == {
        "INP": "met3", "INN": "met3", "CLK": "met2", "OUTP": "met2", "OUTN": "met2", "VDDD": "met2", "VSS": "met2"}
    (x0, y0), (x1, y1) = gds.cell_box(cell)
    for name, (_layer_name, ((a, b), (c, d))) in pins.items():
        assert a == x0 or c == x1 or b == y0 or d == y1, f"{name} is off the cell's edge"
    assert pins["INP"][1][0][0] == x0 and pins["INN"][1][1][0] == x1
    (a, b), (c, d) = pins["INP"][1]
    assert pins["INN"][1] == [[-c, b], [-a, d]]
    assert x0 == -x1


def test_inputs_far_from_the_clock_and_outputs(cell):
    pins = gds.read_pins(cell)
    inputs = [pins[name][1][1][1] for name in ("INP", "INN")]
    others = [pins[name][1][0][1] for name in ("CLK", "OUTP", "OUTN")]
    assert min(others) - max(inputs) > 10000


# DEVICES BY GATE NET

def check_mirror(found, sizes):
    by_net, listed = found
    expected = Counter()
    for name, (_kind, _d, gate, _s, _b) in generate.TOPOLOGY.items():
        expected[gate] += sizes[name][3]
    for net in ("X", "Y", "P", "Q", "INP", "INN", "CK", "CLK", "CLKB", "XB", "YB", "OUTP", "OUTN"):
        assert len(by_net.get(net, [])) == expected[net], net

    for left, right in MIRRORED_NETS:
        boxes_left, boxes_right, shared = outside_pairs(listed, left, right)
        assert boxes_left and mirrored(boxes_left) == sorted(boxes_right), (left, right)
        for index in shared:
            pair = [[box for net, box, where in listed if net == name and where == index] for name in (left, right)]
            assert centroid(pair[0]) == centroid(pair[1])

    # The input pair shares one diffusion on the axis, each device's gates symmetric about it.
    _, _, shared = outside_pairs(listed, "INP", "INN")
    assert len(shared) == 1
    assert centroid(by_net["INP"]) == centroid(by_net["INN"]) and centroid(by_net["INP"])[0] == 0
    for net in ("INP", "INN"):
        assert mirrored(by_net[net]) == sorted(by_net[net])

    # CK reaches the tail on the axis, mirrored, and the four resets. The right resets are copies of
    # the left ones, so their gates are the left gates' mirror images moved along x by one distance.
    ck = by_net["CK"]
    shifts = {}
    for row in sorted({box[1] for box in ck}):
        left = mirrored([box for box in ck if box[1] == row and box[2] <= 0])
        right = sorted(box for box in ck if box[1] == row and box[0] >= 0)
        assert left and len(left) == len(right), row
        moved = {(b[0] - a[0], b[1] - a[1], b[2] - a[2], b[3] - a[3]) for a, b in zip(left, right)}
        assert len(moved) == 1, row
        shifts[row] = moved.pop()
    assert len(shifts) == 2
    tail_row, reset_row = sorted(shifts)
    assert shifts[tail_row] == (0, 0, 0, 0)
    dx = shifts[reset_row][0]
    assert dx > 0 and shifts[reset_row] == (dx, 0, dx, 0)


def test_gates_by_net_and_mirror(drawn):
    check_mirror(drawn, generate.read_devices(table()))


def test_common_centroid_pfet_pair(drawn):
    _, listed = drawn
    _, _, shared = outside_pairs(listed, "X", "Y")
    assert len(shared) == 1


def test_x_and_y_gate_tracks_mirrored(cell):
    # The pfet pair's gate rows are a row apart, but X and Y leave them on met3 tracks at one
    # height, the lowest met3 of each net.
    mirror = kdb.Trans(kdb.Trans.M90, 0, 0)
    shapes = wiring(cell, "met3", ("X", "Y"))
    lowest = {}
    for net, region in shapes.items():
        polygons = sorted(region.each(), key=lambda polygon: polygon.bbox().bottom)
        assert polygons, net
        lowest[net] = kdb.Region(polygons[0])
    assert (lowest["X"].transformed(mirror) ^ lowest["Y"]).is_empty()


def test_nets_apart(cell):
    assert shorted(cell) == []
    assert crowded(cell) == []


def test_wiring_of_a_missing_net_is_refused(cell):
    with pytest.raises(ReadbackError, match="no net XY"):
        wiring(cell, "met3", ("X", "XY"))


def test_other_sizes(tmp_path):
    sizing = table()
    devices = sizing["comparator"]["devices"]
    for name in ("MIP", "MIN"):
        devices[name].update(w=36.0, fingers=12)
    for name in ("MLPX", "MLPY"):
        devices[name].update(w=4.0, fingers=8)
    for name in ("MLNX", "MLNY"):
        devices[name].update(w=4.0, fingers=4)
    result, path = run(tmp_path, sizing)
    assert result.returncode == 0, result.stderr
    check_mirror(gates(path), generate.read_devices(sizing))


# REFUSED SIZINGS

def drop(path):
    def change(sizing):
        *parents, key = path
        node = sizing
        for parent in parents:
            node = node[parent]
        del node[key]
    return change


def set_value(device, **values):
    def change(sizing):
        sizing["comparator"]["devices"][device].update(values)
    return change


def refused(tmp_path, monkeypatch, sizing, match):
    source = tmp_path / "sizing.json"
    source.write_text(json.dumps(sizing))
    path = tmp_path / "comparator.gds"
    monkeypatch.setattr(sys, "argv", ["generate.py", "--sizing", str(source), "--gds", str(path)])
    with pytest.raises(SystemExit) as stop:
        generate.main()
    assert match in str(stop.value)
    assert not path.exists()


@pytest.mark.parametrize("change,match", [
    (drop(("comparator", "devices", "MT", "l")), "device MT has no l"),
    (drop(("comparator", "devices", "MCQ")), "sizing has no device MCQ"),
    (drop(("comparator", "ports")), "no comparator ports"),
    (drop(("comparator",)), "no comparator devices"),
    (set_value("MRX", w="1.0"), "not a number"),
    (set_value("MIXN", fingers=1.0), "not a whole number"),
    (set_value("MLNX", g="X"), "the layout draws"),
    (set_value("MIP", w=32.01), "manufacturing grid"),
    (set_value("MT", w=3.0, fingers=3), "even count"),
])
def test_garbled_sizing_is_refused(tmp_path, monkeypatch, change, match):
    sizing = table()
    change(sizing)
    refused(tmp_path, monkeypatch, sizing, match)


@pytest.mark.parametrize("left,right", [("MRX", "MRY"), ("MRY", "MRX"), ("MCP", "MCQ"), ("MSAP2", "MSBP2")])
def test_unequal_halves_are_refused(tmp_path, monkeypatch, left, right):
    sizing = table()
    sizing["comparator"]["devices"][left]["w"] *= 2
    refused(tmp_path, monkeypatch, sizing, "differ in size")


def test_odd_input_pair_is_refused(tmp_path, monkeypatch):
    sizing = table()
    for name in ("MIP", "MIN"):
        sizing["comparator"]["devices"][name].update(w=28.0, fingers=7)
    refused(tmp_path, monkeypatch, sizing, "odd")


def test_finger_width_limit(tmp_path, monkeypatch):
    # W per finger 0.415 um is just below diff/tap.2 (0.42 um); 0.42 um is drawn.
    sizing = table()
    for name in ("MSAN1", "MSBN1"):
        sizing["comparator"]["devices"][name]["w"] = 0.415
    refused(tmp_path, monkeypatch, sizing, "diff/tap.2")
    for name in ("MSAN1", "MSBN1"):
        sizing["comparator"]["devices"][name]["w"] = 0.42
    result, path = run(tmp_path, sizing)
    assert result.returncode == 0, result.stderr
    assert path.exists()



# LONG TAIL

def long_tail():
    sizing = table()
    sizing["comparator"]["devices"]["MT"]["l"] = 2.0
    return sizing


@pytest.fixture(scope="module")
def tail_cell(tmp_path_factory):
    return written(tmp_path_factory.mktemp("long_tail"), long_tail())


def test_long_tail_pins(tail_cell):
    pins = gds.read_pins(tail_cell)
    assert sorted(pins) == sorted(generate.PORTS)
    (x0, y0), (x1, y1) = gds.cell_box(tail_cell)
    assert x0 == -x1
    for name, (_layer_name, ((a, b), (c, d))) in pins.items():
        assert a == x0 or c == x1 or b == y0 or d == y1, f"{name} is off the cell's edge"


def test_long_tail_nets_apart(tail_cell):
    # A long tail widens the latch and moves the X and Y risers out, where they once ran through
    # the NOR columns and shorted X to XB and Y to YB.
    *_, names = connect(tail_cell)
    assert sorted(names.values()) == sorted(generate.PORTS + ["CK", "CLKB", "NA", "NB", "P", "Q", "TAIL",
                                                              "X", "XB", "Y", "YB"])
    assert crowded(tail_cell) == []


def test_long_tail_gates(tail_cell):
    found = gates(tail_cell)
    check_mirror(found, generate.read_devices(long_tail()))
    ck = found[0]["CK"]
    tail_row = min(box[1] for box in ck)
    lengths = sorted(box[2] - box[0] for box in ck if box[1] == tail_row)
    assert lengths == [2000, 2000]


@pytest.mark.parametrize("changes", [
    {"MT": {"l": 1.0}},
    {"MT": {"w": 4.0, "fingers": 4}},
    {"MCP": {"l": 3.0}, "MCQ": {"l": 3.0}},
    {"MLPX": {"w": 0.84, "fingers": 2}, "MLPY": {"w": 0.84, "fingers": 2}},
])
def test_resized_devices_apart(tmp_path, changes):
    sizing = table()
    for name, values in changes.items():
        sizing["comparator"]["devices"][name].update(values)
    result, path = run(tmp_path, sizing)
    assert result.returncode == 0, result.stderr
    assert shorted(path) == []
    assert crowded(path) == []
    check_mirror(gates(path), generate.read_devices(sizing))


def test_wide_clock_buffer_is_refused(tmp_path, monkeypatch):
    sizing = table()
    sizing["comparator"]["devices"]["MB2P"].update(w=3.9, fingers=3)
    refused(tmp_path, monkeypatch, sizing, "clock buffer's shield")


# CHECKS ON A HAND-DRAWN CELL

def sample(path, gap, overlap=False):
    """Two labelled met2 strips gap apart (overlapping if asked), with one shape on every other layer."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator")
    for index, name in enumerate(STACK + ("diff",)):
        if name not in ("met1", "met2", "met3"):
            top.shapes(layout.layer(*gds_layer(name))).insert(kdb.Box(20000 + 1000 * index, 0, 20500 + 1000 * index, 500))
    top.shapes(layout.layer(*gds_layer("met1"))).insert(kdb.Box(0, 5000, 500, 5500))
    top.shapes(layout.layer(*gds_layer("met3"))).insert(kdb.Box(0, 8000, 500, 8500))
    met2 = top.shapes(layout.layer(*gds_layer("met2")))
    right = 1000 - 100 if overlap else 1000 + gap
    met2.insert(kdb.Box(0, 0, 1000, 200))
    met2.insert(kdb.Box(right, 0, right + 1000, 200))
    labels = top.shapes(layout.layer(*LABELS["met2"]))
    labels.insert(kdb.Text("X", kdb.Trans(500, 100)))
    labels.insert(kdb.Text("XB", kdb.Trans(right + 500, 100)))
    layout.write(str(path))
    return path


def test_checks_find_a_short_and_a_narrow_gap(tmp_path):
    rule = rule_nm("m2.2")
    assert shorted(sample(tmp_path / "apart.gds", rule)) == []
    assert crowded(tmp_path / "apart.gds") == []
    assert [layer for layer, _x, _y in crowded(sample(tmp_path / "narrow.gds", rule - 5))] == ["met2"]
    assert shorted(sample(tmp_path / "short.gds", 0, overlap=True)) == ["X+XB"]


def test_checks_refuse_a_missing_layer(tmp_path):
    path = sample(tmp_path / "apart.gds", 200)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*gds_layer("met3")))
    layout.write(str(path))
    with pytest.raises(ReadbackError, match="no met3"):
        crowded(path)
    with pytest.raises(ReadbackError, match="no met3"):
        shorted(path)
