"""GDS output of laygo2 designs through klayout.db."""

from pathlib import Path

import numpy as np
import klayout.db as kdb
import laygo2.object as lo
import laygo2.util.transform as tf

from domino.tech import gds_layer, layer_map

DBU_UM = 0.001


def _box(xy, hextension=0, vextension=0):
    xy = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(xy[0, 0] - hextension), int(xy[0, 1] - vextension),
                   int(xy[1, 0] + hextension), int(xy[1, 1] + vextension))


def _place(xy, origin, transform):
    xy = np.asarray(xy)
    return origin + np.dot(xy, tf.Mt(transform).T)


class Writer:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.indices = {}

    def index(self, name, purpose):
        key = (name, purpose)
        if key not in self.indices:
            number, datatype = gds_layer(name, purpose)
            self.indices[key] = self.layout.layer(number, datatype)
        return self.indices[key]

    def rect(self, cell, rect, origin=np.array([0, 0]), transform="R0"):
        box = _box(rect.xy, rect.hextension, rect.vextension)
        corners = _place([[box.left, box.bottom], [box.right, box.top]], origin, transform)
        cell.shapes(self.index(*rect.layer)).insert(_box(corners))

    def pin(self, cell, pin):
        name, _purpose = pin.layer
        box = _box(pin.xy)
        cell.shapes(self.index(name, "pin")).insert(box)
        cell.shapes(self.index(name, "drawing")).insert(box)
        label = kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y))
        cell.shapes(self.index(name, "label")).insert(label)

    def label(self, cell, text):
        """A net name with no pin, on a label purpose only."""
        name, purpose = text.layer
        if purpose != "label":
            raise TypeError(f"text {text.text!r} is on {name}.{purpose}; free text goes on a label purpose")
        x, y = (int(value) for value in np.asarray(text.xy))
        cell.shapes(self.index(name, purpose)).insert(kdb.Text(text.text, kdb.Trans(x, y)))

    def virtual(self, cell, inst):
        shape = np.asarray(inst.shape) if inst.shape is not None else np.array([1, 1])
        pitch = np.asarray(inst.pitch) if inst.pitch is not None else np.array([0, 0])
        for column in range(shape[0]):
            for row in range(shape[1]):
                offset = np.dot(np.array([column, row]) * pitch, tf.Mt(inst.transform).T)
                origin = np.asarray(inst.xy) + offset
                for element in inst.native_elements.values():
                    if isinstance(element, lo.Rect):
                        self.rect(cell, element, origin, inst.transform)
                    elif isinstance(element, lo.VirtualInstance):
                        raise TypeError("nested virtual instances are not written")

    def design(self, design, cellname=None):
        cell = self.layout.create_cell(cellname or design.cellname)
        for element in design.elements.values():
            self.element(cell, element)
        return cell

    def element(self, cell, element):
        if isinstance(element, np.ndarray):
            for item in np.asarray(element).flat:
                self.element(cell, item)
        elif isinstance(element, lo.Pin):
            self.pin(cell, element)
        elif isinstance(element, lo.Rect):
            self.rect(cell, element)
        elif isinstance(element, lo.VirtualInstance):
            self.virtual(cell, element)
        elif isinstance(element, lo.Text):
            self.label(cell, element)
        else:
            raise TypeError(f"cannot write {type(element).__name__}")


def write(design, path, cellname=None):
    writer = Writer()
    writer.design(design, cellname)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    writer.layout.write(str(path))
    return path


# HIERARCHY
# laygo2 0.6.9 writes only its own designs, so cells drawn elsewhere are merged in with klayout.db.

def _names():
    return {number: key for key, number in layer_map().items()}


def cell_box(path):
    """Bounding box of a GDS file's top cell, [[x0, y0], [x1, y1]] in nm."""
    layout = kdb.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox()
    return [[box.left, box.bottom], [box.right, box.top]]


def read_pins(path):
    """Pin boxes of a GDS file's top cell by net: (layer name, [[x0, y0], [x1, y1]]) in nm."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = _names()
    boxes, texts = {}, []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name, purpose = names.get((info.layer, info.datatype), (None, None))
        for shape in top.shapes(index).each():
            if purpose == "pin" and shape.is_box():
                boxes.setdefault(name, []).append(shape.box)
            elif purpose == "label" and shape.is_text():
                texts.append((name, shape.text))
    pins = {}
    for name, text in texts:
        point = kdb.Point(text.x, text.y)
        hits = [box for box in boxes.get(name, []) if box.contains(point)]
        if len(hits) != 1:
            continue
        box = hits[0]
        if text.string in pins:
            raise ValueError(f"{path}: pin {text.string} is labelled twice")
        pins[text.string] = (name, [[box.left, box.bottom], [box.right, box.top]])
    return pins


def place_cells(path, cellname, placements):
    """Add GDS cells as instances to cellname in path; placements holds (GDS file, (x, y)) in nm.

    The placed cells lose their labels, so that the top cell's pins alone name the nets.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cellname)
    if top is None:
        raise ValueError(f"{path} has no cell {cellname}")
    for source, (x, y) in placements:
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(str(source))
        added = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
        roots = [cell for cell in added if cell.is_top()]
        if len(roots) != 1:
            raise ValueError(f"{source}: expected one top cell, found {len(roots)}")
        for cell in added:
            for index in layout.layer_indexes():
                for shape in list(cell.shapes(index).each(kdb.Shapes.STexts)):
                    cell.shapes(index).erase(shape)
        top.insert(kdb.CellInstArray(roots[0].cell_index(), kdb.Trans(int(x), int(y))))
    layout.write(str(path))
    return path
