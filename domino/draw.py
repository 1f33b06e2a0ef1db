"""Small drawing steps shared by the generators."""

import numpy as np
import laygo2.object as lo

from domino.tech import contacts


def rect(design, box, layer):
    """A drawing rectangle from two opposite corners in nm, in either order."""
    (x0, y0), (x1, y1) = box
    design.append(lo.Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                          layer=[layer, "drawing"]))


def via_stack(design, x, y, low, high):
    for shape in contacts.stack((x, y), low, high):
        design.append(shape)
