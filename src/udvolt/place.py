"""Placement: CMOS stages folded, ordered by Euler paths, put on site columns.

A stage is the n and p devices that share one gate net (inside one domain and
one well). Its fingers alternate source and drain along the Euler path of the
stage's diffusion graph; contacts sit on site boundaries, gates on met1 tracks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import euler
from .fold import finger_count, fold_device
from .netlist import Device, Subckt, min_width
from .template import ROW_H, SITE_W, snap, template


class PlaceError(Exception):
    pass


@dataclass
class Stage:
    gate: str
    n: Device
    p: Device
    nf: int = 1
    x0: float = 0.0                       # first contact column
    n_nets: list[str] = field(default_factory=list)   # per contact column
    p_nets: list[str] = field(default_factory=list)
    pc: tuple[float, float] = (0.0, 0.0)  # poly contact centre

    @property
    def kind(self) -> str:
        return "inv" if self.n.drain == self.p.drain else "split"

    @property
    def columns(self) -> list[float]:
        return [round(self.x0 + j * SITE_W, 4) for j in range(self.nf + 1)]

    @property
    def gates_x(self) -> list[float]:
        return [round(self.x0 + (j + 0.5) * SITE_W, 4) for j in range(self.nf)]

    @property
    def wn(self) -> float:
        return round(self.n.w / self.nf, 4)

    @property
    def wp(self) -> float:
        return round(self.p.w / self.nf, 4)

    @property
    def diode_side(self) -> str | None:
        if self.kind != "split":
            return None
        return "n" if self.n.drain == self.gate else "p" if self.p.drain == self.gate else None


@dataclass
class Placement:
    cell: Subckt
    stages: list[Stage]
    width: float


def cmos_stages(cell: Subckt) -> list[Stage]:
    by_gate: dict[str, list[Device]] = {}
    for d in cell.devices:
        by_gate.setdefault(d.gate, []).append(d)
    stages = []
    for gate, devs in by_gate.items():
        ns = [d for d in devs if d.polarity == "n"]
        ps = [d for d in devs if d.polarity == "p"]
        if len(ns) != 1 or len(ps) != 1:
            raise PlaceError(f"{cell.path}:{devs[0].line}: gate net {gate} drives {len(ns)} nfet and "
                             f"{len(ps)} pfet; this placer handles complementary stages only")
        n, p = ns[0], ps[0]
        if abs(n.l - p.l) > 1e-9:
            raise PlaceError(f"{cell.path}:{n.line}: {n.name} and {p.name} share a gate but differ in L")
        if n.domain != p.domain:
            raise PlaceError(f"{cell.path}:{n.line}: {n.name} and {p.name} share a gate across domains")
        for d, rail in ((n, "VSS"), (p, n.domain)):
            if rail not in (d.source, d.drain):
                raise PlaceError(f"{cell.path}:{d.line}: {d.name} has no terminal on {rail}; "
                                 "series stacks are not placed yet")
            if d.drain == rail:  # CDL may name the rail terminal as drain
                object.__setattr__(d, "drain", d.source)
                object.__setattr__(d, "source", rail)
        stages.append(Stage(gate, n, p))
    return _signal_order(cell, stages)


def _signal_order(cell: Subckt, stages: list[Stage]) -> list[Stage]:
    """Inputs first, then each stage after the stage that drives its gate."""
    drivers = {s.n.drain: s for s in stages} | {s.p.drain: s for s in stages}
    order: list[Stage] = []
    pending = list(stages)
    while pending:
        ready = [s for s in pending if s.gate not in drivers or drivers[s.gate] in order or drivers[s.gate] is s]
        if not ready:
            raise PlaceError(f"{cell.path}: stages form a loop; not placed yet")
        order.append(ready[0])
        pending.remove(ready[0])
    return order


def place(cell: Subckt) -> Placement:
    t = template()
    stages = cmos_stages(cell)
    x = SITE_W  # the first contact column keeps its diffusion clear of the cell edge
    for st in stages:
        st.nf = finger_count([(st.n.w, t.wn_max), (st.p.w, t.wp_max)], min_width())
        # Euler path of the stage's fingers: source and drain alternate.
        for side, dev in (("n", st.n), ("p", st.p)):
            fingers = fold_device(dev, st.nf)
            trail = euler.euler_paths([(dev.source, dev.drain, f) for f in fingers], start=dev.source)
            if len(trail) != 1:
                raise PlaceError(f"{cell.path}:{dev.line}: {dev.name} does not fold into one diffusion")
            nets = trail[0][0::2]
            if side == "n":
                st.n_nets = nets
            else:
                st.p_nets = nets
        st.x0 = round(x, 4)
        pc_y = {"inv": t.pc_y[1], "n": t.pc_y[0], "p": t.pc_y[2]}[st.diode_side or "inv"]
        # the poly pad must stay half a poly space from the cell edge
        pad_half = t.licon / 2 + t.poly_licon
        pc_x = max(st.x0 - SITE_W / 2, snap(t.poly_space / 2 + pad_half))
        st.pc = (round(pc_x, 4), pc_y)
        x = st.columns[-1] + 2 * SITE_W
    last = stages[-1].columns[-1] if stages else 0.0
    edge = last + t.licon / 2 + t.diff_licon + t.diff_space / 2
    width = round(math.ceil(edge / SITE_W - 1e-9) * SITE_W, 4)
    return Placement(cell, stages, width)


def draw_devices(canvas, pl: Placement):
    """Diffusion, gates, contacts and poly contacts of every stage."""
    t = template()
    half = t.licon / 2
    for st in pl.stages:
        cols = st.columns
        nb, pt = round(t.ndiff_top - st.wn, 4), round(t.pdiff_bot + st.wp, 4)
        xl, xr = cols[0] - half - t.diff_licon, cols[-1] + half + t.diff_licon
        canvas.rect("diff", "drawing", xl, nb, xr, t.ndiff_top)
        canvas.rect("diff", "drawing", xl, t.pdiff_bot, xr, pt)
        for x in cols:
            for y0, y1 in ((nb, t.ndiff_top), (t.pdiff_bot, pt)):
                for yc in contact_centres(y0, y1):
                    canvas.rect("licon1", "drawing", x - half, yc - half, x + half, yc + half)
        L = st.n.l
        for gx in st.gates_x:
            canvas.rect("poly", "drawing", gx - L / 2, nb - t.poly_ext, gx + L / 2, pt + t.poly_ext)
        # poly contact at the stage's left, a strap joins every finger
        px, py = st.pc
        ph, pv = half + t.poly_licon, half + t.poly_licon_end
        canvas.rect("poly", "drawing", px - ph, py - pv, st.gates_x[-1] + L / 2, py + pv)
        canvas.rect("licon1", "drawing", px - half, py - half, px + half, py + half)
        for vt, flavour in (("lvtn", "_lvt"), ("hvtp", "_hvt")):
            for dev, (y0, y1) in ((st.n, (nb, t.ndiff_top)), (st.p, (t.pdiff_bot, pt))):
                if dev.model.endswith(flavour):
                    m = t.vt_gate
                    canvas.rect(vt, "drawing", xl - m + 0.1, y0 - m + 0.1, xr + m - 0.1, y1 + m - 0.1)


def contact_centres(y0: float, y1: float) -> list[float]:
    """Contacts along a column, centred in [y0, y1] with the end enclosure."""
    t = template()
    pitch = t.licon + t.licon_space
    span = y1 - y0 - 2 * t.diff_licon_end - t.licon
    n = int(math.floor(span / pitch + 1e-9)) + 1
    first = (y0 + y1) / 2 - (n - 1) * pitch / 2
    return [snap(first + i * pitch) for i in range(n)]


def draw_row(canvas, width: float, *, implants: bool = True):
    """Wells, implants, poly-contact implant band and the row marker: the same
    on every logic and fill cell, edge to edge, so that any two cells abut.
    A tap cell draws its own implant islands instead (a full-width swap of
    n+ and p+ would touch its neighbours' implants corner to corner)."""
    t = template()
    over = 0.19  # past the row edge, where the flipped neighbour row continues
    canvas.rect("nwell", "drawing", 0, t.nwell_bot, width, ROW_H + over)
    if implants:
        canvas.rect("nsdm", "drawing", 0, -over, width, t.nwell_bot)
        canvas.rect("psdm", "drawing", 0, t.nwell_bot, width, ROW_H + over)
        canvas.rect("npc", "drawing", 0, t.npc_bot, width, t.npc_top)
    canvas.rect("areaid", "standardc", 0, 0, width, ROW_H)
    # body labels: the n-well is VDDH's, the substrate VSS's, so LVS of a lone
    # cell sees the bodies the schematic names
    canvas.label("nwell", "VDDH", width / 2, ROW_H - 0.1)
    canvas.label("pwell", "VSS", width / 2, 0.1)
