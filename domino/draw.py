"""Small drawing steps shared by the generators."""

import numpy as np
import laygo2.object as lo

from domino.tech import TechError, contacts


def rect(design, box, layer):
    """A drawing rectangle from two opposite corners in nm, in either order."""
    (x0, y0), (x1, y1) = box
    design.append(lo.Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                          layer=[layer, "drawing"]))


def via_stack(design, x, y, low, high):
    for shape in contacts.stack((x, y), low, high):
        design.append(shape)


def group(design, key, cellname, rects):
    """Shapes of one drawn part as a laygo2 virtual instance named key, so a prefix keeps two parts apart."""
    if key in design.elements:
        raise TechError(f"{key} is already drawn in {design.name}; give another prefix")
    elements = {f"r{index}": shape for index, shape in enumerate(rects)}
    design.append(lo.VirtualInstance(name=key, libname="domino", cellname=cellname, xy=np.array([0, 0]),
                                     native_elements=elements, transform="R0"))
