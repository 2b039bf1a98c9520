"""Shapes and templates."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


class LayoutError(ValueError):
    """A layout that can't be drawn as asked: the message names the cell, device or net."""


GRID_NM = 5      # manufacturing grid of both kits


def snap_up(v: int, pitch: int) -> int:
    return -(-int(v) // pitch) * pitch


@dataclass
class Strap:
    """A horizontal metal bar of one terminal, where a vertical route may land with a via."""
    terminal: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Drawing:
    rects: list = field(default_factory=list)    # (role, x0, y0, x1, y1)
    straps: dict = field(default_factory=dict)   # terminal -> Strap
    bbox: tuple = (0, 0, 0, 0)
    blocks: list = field(default_factory=list)   # (x0, x1): x ranges where no vertical m2 may pass

    def add(self, role, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        g = GRID_NM
        self.rects.append((role, *(int(round(v / g)) * g for v in (x0, y0, x1, y1))))

    def extend(self, other: "Drawing", dx: int = 0, dy: int = 0, mirror_y: bool = False):
        for role, x0, y0, x1, y1 in other.rects:
            if mirror_y:
                y0, y1 = -y1, -y0
            self.add(role, x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    def extent(self):
        xs0 = [r[1] for r in self.rects]
        ys0 = [r[2] for r in self.rects]
        xs1 = [r[3] for r in self.rects]
        ys1 = [r[4] for r in self.rects]
        return min(xs0), min(ys0), max(xs1), max(ys1)

    def moved(self, dx: int, dy: int) -> "Drawing":
        d = Drawing()
        d.extend(self, dx, dy)
        d.straps = {k: Strap(s.terminal, s.layer, s.x0 + dx, s.y0 + dy, s.x1 + dx, s.y1 + dy)
                    for k, s in self.straps.items()}
        b = self.bbox
        d.bbox = (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
        d.blocks = [(a + dx, b_ + dx) for a, b_ in self.blocks]
        return d


def as_template(name: str, draw):
    """Wrap draw(params) -> Drawing as a laygo2 UserDefinedTemplate (nm units)."""
    import laygo2.object as lo
    from laygo2.object.template import UserDefinedTemplate

    def bbox_func(params):
        b = draw(params).bbox
        return np.array([[b[0], b[1]], [b[2], b[3]]])

    def pins_func(params):
        pins = {}
        for t, s in draw(params).straps.items():
            pins[t] = lo.Pin(xy=[[s.x0, s.y0], [s.x1, s.y1]], layer=[s.layer, "pin"], netname=t)
        return pins

    def generate_func(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        d = draw(params)
        natives = {}
        for i, (role, x0, y0, x1, y1) in enumerate(d.rects):
            natives[f"r{i}"] = lo.Rect(xy=[[x0, y0], [x1, y1]], layer=[role, "drawing"])
        b = d.bbox
        return lo.VirtualInstance(name=name, libname="betweenkitsgmc", cellname=name,
                                  xy=np.array([0, 0]), native_elements=natives,
                                  shape=shape, pitch=pitch,
                                  unit_size=[b[2] - b[0], b[3] - b[1]],
                                  pins=pins_func(params), transform=transform, params=params)

    return UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func,
                               generate_func=generate_func, name=name)
