import datetime
from dataclasses import dataclass

import gdstk

from sawkit import tech


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int) or value % tech.GRID_NM:
                raise ValueError(f"rectangle {self} is off the {tech.GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"rectangle {self} is empty")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


def snap(value):
    return int(round(value / tech.GRID_NM)) * tech.GRID_NM


def snap_down(value):
    return (value // tech.GRID_NM) * tech.GRID_NM


def centred(cx, cy, width, height):
    """A rectangle of even grid steps about a centre on the grid."""
    x0 = snap_down(cx - width // 2)
    y0 = snap_down(cy - height // 2)
    return Rect(x0, y0, x0 + width, y0 + height)


class Shapes:
    """Rectangles by layer name, and labels, in integer nanometres."""

    def __init__(self):
        self.rects = {}
        self.labels = []

    def add(self, layer, rect):
        if layer not in tech.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.rects.setdefault(layer, []).append(rect)
        return rect

    def extend(self, layer, rects):
        for rect in rects:
            self.add(layer, rect)

    def merge(self, other, dx=0, dy=0):
        for layer, rects in other.rects.items():
            for rect in rects:
                self.add(layer, rect.moved(dx, dy))
        for metal, text, x, y, rect in other.labels:
            self.labels.append((metal, text, x + dx, y + dy, rect.moved(dx, dy)))

    def label(self, metal, text, rect):
        """A port: pin shape and text on the metal, at the rectangle's centre."""
        _, label_layer, pin_layer, _ = tech.METALS[metal]
        self.add(pin_layer, rect)
        self.labels.append((metal, text, rect.cx, rect.cy, rect))

    def bbox(self, layers=None):
        box = None
        for layer, rects in self.rects.items():
            if layers is not None and layer not in layers:
                continue
            for rect in rects:
                box = rect if box is None else box.union(rect)
        return box

    def remove_layers(self, layers):
        for layer in layers:
            self.rects.pop(layer, None)

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer in sorted(self.rects, key=lambda item: tech.LAYERS[item]):
            number, datatype = tech.LAYERS[layer]
            for rect in self.rects[layer]:
                cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                         layer=number, datatype=datatype))
        for metal, text, x, y, _ in self.labels:
            number, datatype = tech.LAYERS[tech.METALS[metal][1]]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell

    def write_gds(self, name, path):
        library = gdstk.Library(name="sawkit", unit=1e-6, precision=1e-9)
        library.add(self.cell(name))
        # a fixed timestamp keeps the bytes the same from run to run
        library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))
