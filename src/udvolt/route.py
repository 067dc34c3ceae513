"""Routing in li1 and met1.

Sources run in li1 to the li1 rail, which is stitched to the met1 rail by mcons
on every vertical track. Drains of one net join through the gap in li1. Gate
nets reach their poly contact in li1 along a horizontal track of the gap. Pins
are li1 shapes centred on met1 tracks, each covering at least two track
crossings (access points).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .place import Placement, Stage, contact_centres
from .template import ROW_H, RAIL_W, SITE_W, TRACK_PITCH, template


@dataclass
class PinShape:
    name: str
    layer: str
    rects: list[tuple[float, float, float, float]] = field(default_factory=list)
    direction: str = "INPUT"
    use: str = "SIGNAL"


def draw_rails(canvas, width: float, pins: dict[str, PinShape], top_net: str = "VDDH"):
    t = template()
    hw = RAIL_W / 2
    li_h = t.li_w / 2
    for y, net in ((0.0, "VSS"), (ROW_H, top_net)):
        canvas.rect("met1", "drawing", 0, y - hw, width, y + hw, net)
        canvas.rect("li1", "drawing", 0, y - li_h, width, y + li_h, net)
        k = 0
        while canvas.track_x(k) + t.mcon / 2 <= width - 0.05:
            x = canvas.track_x(k)
            canvas.rect("mcon", "drawing", x - t.mcon / 2, y - t.mcon / 2, x + t.mcon / 2, y + t.mcon / 2, net)
            k += 1
        canvas.rect("met1", "pin", 0, y - hw, width, y + hw, net)
        canvas.label("met1", net, width / 2, y)
        pins[net] = PinShape(net, "met1", [(0, round(y - hw, 4), width, round(y + hw, 4))],
                             "INOUT", "GROUND" if net == "VSS" else "POWER")


def _li(canvas, x0, y0, x1, y1, net=None):
    canvas.rect("li1", "drawing", x0, y0, x1, y1, net)


def route_stages(canvas, pl: Placement) -> dict[str, PinShape]:
    t = template()
    cell = pl.cell
    hw = t.li_w / 2
    pins: dict[str, PinShape] = {}
    pin_set = set(cell.pins)
    # which stage's poly contact each net must reach
    pc_of = {st.gate: st for st in pl.stages}
    ymid = t.pc_y[1]
    spine = (t.pc_y[0] - t.mcon / 2, t.pc_y[2] + t.mcon / 2)  # covers three gap tracks

    def pin(name, rect):
        if name in pin_set:
            p = pins.setdefault(name, PinShape(name, "li1"))
            p.rects.append(tuple(round(v, 4) for v in rect))

    for st in pl.stages:
        nb, pt = round(t.ndiff_top - st.wn, 4), round(t.pdiff_bot + st.wp, 4)
        n_c = contact_centres(nb, t.ndiff_top)
        p_c = contact_centres(t.pdiff_bot, pt)
        n_lo, n_hi = n_c[0] - hw - t.li_licon_end, n_c[-1] + hw + t.li_licon_end
        p_lo, p_hi = p_c[0] - hw - t.li_licon_end, p_c[-1] + hw + t.li_licon_end
        px, py = st.pc
        # li pad over the poly contact
        _li(canvas, px - hw, py - hw - t.li_licon_end, px + hw, py + hw + t.li_licon_end, st.gate)
        for x, nn, pn in zip(st.columns, st.n_nets, st.p_nets):
            # sources to the rails
            if nn == "VSS":
                _li(canvas, x - hw, 0, x + hw, n_hi, nn)
            if pn == st.p.source:
                _li(canvas, x - hw, p_lo, x + hw, ROW_H, pn)
        n_drains = [x for x, nn in zip(st.columns, st.n_nets) if nn == st.n.drain]
        p_drains = [x for x, pn in zip(st.columns, st.p_nets) if pn == st.p.drain]
        if st.kind == "inv":
            out = st.n.drain
            for x in n_drains:
                _li(canvas, x - hw, n_lo, x + hw, p_hi, out)
            x_end = n_drains[-1]
            targets = [s for s in pl.stages if s.gate == out and s is not st]
            if targets:
                x_end = max(x_end, max(s.pc[0] for s in targets))
            elif len(n_drains) == 1:
                x_end = n_drains[0] + SITE_W / 2
                # spine and drain strip as one block: no li notch between them
                _li(canvas, n_drains[0] - hw, spine[0], x_end + hw, spine[1], out)
                pin(out, (x_end - hw, spine[0], x_end + hw, spine[1]))
            _li(canvas, n_drains[0] - hw, ymid - hw, x_end + hw, ymid + hw, out)
            pin(out, (n_drains[0] - hw, ymid - hw, x_end + hw, ymid + hw))
        else:
            # split stage: the diode side's drain runs to the poly contact,
            # the other drain is the output, on a bar and a spine beside it
            diode = st.diode_side
            if diode is None:
                raise ValueError(f"{cell.name}: stage on {st.gate} is neither inverter nor tie")
            d_x = (n_drains if diode == "n" else p_drains)
            o_x = (p_drains if diode == "n" else n_drains)
            if len(d_x) != 1 or len(o_x) != 1:
                raise ValueError(f"{cell.name}: tie stages are single-finger")
            dx, ox = d_x[0], o_x[0]
            out = st.p.drain if diode == "n" else st.n.drain
            if diode == "n":
                _li(canvas, dx - hw, n_lo, dx + hw, py + hw, st.gate)
                _li(canvas, px - hw, py - hw, dx + hw, py + hw, st.gate)
                yb = t.pc_y[2]
                _li(canvas, ox - hw, yb - hw, ox + hw, p_hi, out)
                sx = ox + SITE_W / 2
                _li(canvas, ox - hw, yb - hw, sx + hw, yb + hw, out)
                rect = (sx - hw, t.pc_y[1] - t.mcon / 2, sx + hw, spine[1])
            else:
                _li(canvas, dx - hw, py - hw, dx + hw, p_hi, st.gate)
                _li(canvas, px - hw, py - hw, dx + hw, py + hw, st.gate)
                yb = t.pc_y[0]
                _li(canvas, ox - hw, n_lo, ox + hw, yb + hw, out)
                sx = ox + SITE_W / 2
                _li(canvas, ox - hw, yb - hw, sx + hw, yb + hw, out)
                rect = (sx - hw, spine[0], sx + hw, t.pc_y[1] + t.mcon / 2)
            _li(canvas, *rect, out)
            pin(out, rect)
        if st.gate in pin_set:
            tx = st.x0 - SITE_W / 2  # the track beside the poly contact
            rect = (tx - hw, spine[0], tx + hw, spine[1])
            _li(canvas, *rect, st.gate)
            pin(st.gate, rect)
    for name, p in pins.items():
        p.direction = "OUTPUT" if any(name in (s.n.drain, s.p.drain) for s in pl.stages) else "INPUT"
        for r in p.rects:
            canvas.rect("li1", "pin", *r, name)
        x0, y0, x1, y1 = p.rects[0]
        canvas.label("li1", name, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))
    return pins


def access_points(rects, width: float) -> list[tuple[float, float]]:
    """Track crossings where an mcon fits wholly inside a pin rectangle."""
    t = template()
    half = t.mcon / 2
    pts = set()
    for x0, y0, x1, y1 in rects:
        kx = 0
        while (x := round(0.23 + kx * SITE_W, 4)) < width:
            ky = 0
            while (y := round(0.17 + ky * TRACK_PITCH, 4)) < ROW_H:
                if x0 - 1e-6 <= x - half and x + half <= x1 + 1e-6 and y0 - 1e-6 <= y - half and y + half <= y1 + 1e-6:
                    pts.add((x, y))
                ky += 1
            kx += 1
    return sorted(pts)
