from .kit import Kit, KitError, read_kit
from .report import numbers, render
from .unitcap import ArrayGeometry, SizingError, UnitSizing, size_unit
