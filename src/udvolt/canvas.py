"""Where the placer draws: a laygo2 design on laygo2 grids, or plain gdstk-ready
rectangles when laygo2 is absent. Both give the same shapes; the writers read
``shapes()`` and ``labels()`` only.

UDVOLT_BACKEND=gdstk forces the plain path; a failed laygo2 import selects it.
"""
from __future__ import annotations

import os
from dataclasses import dataclass

from .template import SITE_W, TRACK_PITCH, TRACK_X0, TRACK_Y0

NM = 1000  # laygo2 works in integer database units; ours is 1 nm


@dataclass(frozen=True)
class Shape:
    layer: str
    purpose: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    @property
    def w(self):
        return round(self.x1 - self.x0, 4)

    @property
    def h(self):
        return round(self.y1 - self.y0, 4)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float


def _r(v: float) -> float:
    return round(v, 4)


class PlainCanvas:
    backend = "gdstk"

    def __init__(self, name: str):
        self.name = name
        self._shapes: list[Shape] = []
        self._labels: list[Label] = []

    # grids: columns on site boundaries, gates and pins on met1 tracks
    def site_x(self, k: int) -> float:
        return _r(k * SITE_W)

    def track_x(self, k: int) -> float:
        return _r(TRACK_X0 + k * SITE_W)

    def track_y(self, k: int) -> float:
        return _r(TRACK_Y0 + k * TRACK_PITCH)

    def rect(self, layer, purpose, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            return
        self._shapes.append(Shape(layer, purpose, _r(x0), _r(y0), _r(x1), _r(y1), net))

    def label(self, layer, text, x, y):
        self._labels.append(Label(layer, text, _r(x), _r(y)))

    def shapes(self) -> list[Shape]:
        return list(self._shapes)

    def labels(self) -> list[Label]:
        return list(self._labels)


def _at(grid, k: int) -> float:
    import numpy as np
    return round(float(np.asarray(grid[k]).ravel()[0]) / NM, 4)


class Laygo2Canvas(PlainCanvas):
    """Shapes live in a laygo2 Design; column and track positions come from
    laygo2 grids (a routing-style grid of sites by met1 tracks)."""
    backend = "laygo2"

    def __init__(self, name: str):
        super().__init__(name)
        import laygo2.object as lo
        self._lo = lo
        self.design = lo.database.Design(name=name, libname="udvolt")
        g = lo.grid.OneDimGrid
        self.site_grid = g(name="site", scope=[0, int(SITE_W * NM)], elements=[0])
        self.vtrack_grid = g(name="vtrack", scope=[0, int(SITE_W * NM)], elements=[int(TRACK_X0 * NM)])
        self.htrack_grid = g(name="htrack", scope=[0, int(TRACK_PITCH * NM)], elements=[int(TRACK_Y0 * NM)])

    # picklable (the cells step synthesises in worker processes): the laygo2 module itself is
    # left out and imported again on the other side
    def __getstate__(self):
        return {k: v for k, v in self.__dict__.items() if k != "_lo"}

    def __setstate__(self, state):
        import laygo2.object as lo
        self.__dict__.update(state)
        self._lo = lo

    def site_x(self, k):
        return _at(self.site_grid, k)

    def track_x(self, k):
        return _at(self.vtrack_grid, k)

    def track_y(self, k):
        return _at(self.htrack_grid, k)

    def rect(self, layer, purpose, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            return
        xy = [[round(x0 * NM), round(y0 * NM)], [round(x1 * NM), round(y1 * NM)]]
        self.design.append(self._lo.physical.Rect(xy=xy, layer=[layer, purpose], netname=net))

    def label(self, layer, text, x, y):
        self.design.append(self._lo.physical.Text(xy=[round(x * NM), round(y * NM)],
                                                  layer=[layer, "label"], text=text))

    def shapes(self):
        out = []
        for r in self.design.rects.values():
            (x0, y0), (x1, y1) = r.xy[0], r.xy[1]
            out.append(Shape(r.layer[0], r.layer[1], x0 / NM, y0 / NM, x1 / NM, y1 / NM, r.netname))
        return out

    def labels(self):
        return [Label(t.layer[0], t.text, t.xy[0] / NM, t.xy[1] / NM) for t in self.design.texts.values()]


def new_canvas(name: str):
    if os.environ.get("UDVOLT_BACKEND", "laygo2") == "gdstk":
        return PlainCanvas(name)
    try:
        import laygo2  # noqa: F401
    except ImportError:
        return PlainCanvas(name)
    return Laygo2Canvas(name)
