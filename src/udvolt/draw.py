"""Drawing: the shapes of a placement. place.py decides where contacts, gates,
diffusions and wells go; these functions turn those positions into
rectangles on a canvas (laygo2 or plain gdstk), with every size from the rule
table or the row template.
"""
from __future__ import annotations

import math

from .place import ChainPlacement, Placement, TAP_TRACKS, island_rows, region_rows, tap_span, well_leg
from .template import ROW_H, TRACK_Y0, WELL_OVER, snap, snap_up, template, track_y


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
                    m = t.vt_diff
                    canvas.rect(vt, "drawing", xl - m, y0 - m, xr + m, y1 + m)


def contact_centres(y0: float, y1: float) -> list[float]:
    """Contacts along a column, centred in [y0, y1] with the end enclosure."""
    t = template()
    pitch = t.licon + t.licon_space
    span = y1 - y0 - 2 * t.diff_licon_end - t.licon
    n = int(math.floor(span / pitch + 1e-9)) + 1
    # the first centre snapped once, the rest a whole pitch on: a centre half a
    # grid step off (a W of an odd number of grid steps) rounded contact by
    # contact came out a grid step short of licon.2
    first = snap((y0 + y1) / 2 - (n - 1) * pitch / 2)
    return [round(first + i * pitch, 4) for i in range(n)]




def _subtract(r, cut):
    """r minus cut, as up to four rectangles."""
    x0, y0, x1, y1 = r
    cx0, cy0, cx1, cy1 = cut
    if cx0 >= x1 or cx1 <= x0 or cy0 >= y1 or cy1 <= y0:
        return [r]
    out = []
    if cy0 > y0:
        out.append((x0, y0, x1, cy0))
    if cy1 < y1:
        out.append((x0, cy1, x1, y1))
    my0, my1 = max(y0, cy0), min(y1, cy1)
    if cx0 > x0:
        out.append((x0, my0, cx0, my1))
    if cx1 < x1:
        out.append((cx1, my0, x1, my1))
    return out


def paint_implants(canvas, x0: float, x1: float, islands=()):
    """n+ below the well edge, p+ above it, edge to edge and past the row edge,
    so that every cell meets every neighbour (and the rows beyond the rails)
    with the same implant; taps and other odd diffusions get islands of the
    other implant cut into it, never reaching a cell or row edge."""
    t = template()
    rects = {"nsdm": [(x0, -WELL_OVER, x1, t.nwell_bot)], "psdm": [(x0, t.nwell_bot, x1, ROW_H + WELL_OVER)]}
    for layer, cut in islands:
        other = "psdm" if layer == "nsdm" else "nsdm"
        rects[other] = [p for r in rects[other] for p in _subtract(r, cut)]
        rects[layer].append(cut)
    for layer, rs in rects.items():
        for r in rs:
            canvas.rect(layer, "drawing", *r)


def draw_row(canvas, width: float, *, islands=(), npc: bool = True):
    """Wells, implants, poly-contact implant band and the row marker: the same
    on every cell, edge to edge, so that any two cells abut."""
    t = template()
    canvas.rect("nwell", "drawing", 0, t.nwell_bot, width, ROW_H + WELL_OVER)
    paint_implants(canvas, 0, width, islands)
    if npc:
        canvas.rect("npc", "drawing", 0, t.npc_bot, width, t.npc_top)
    canvas.rect("areaid", "standardc", 0, 0, width, ROW_H)
    # body labels: the n-well is VDDH's, the substrate VSS's, so LVS of a lone
    # cell sees the bodies the schematic names
    canvas.label("nwell", "VDDH", width / 2, ROW_H - TRACK_Y0 / 2)
    canvas.label("pwell", "VSS", width / 2, TRACK_Y0 / 2)


def draw_chains(canvas, pl: ChainPlacement):
    """Diffusion, gates, poly contacts, threshold implants, the VDDL island."""
    t = template()
    half = t.licon / 2
    for x0, y0, x1, y1, reg, model in pl.diffs:
        canvas.rect("diff", "drawing", x0 - half - t.diff_licon, y0, x1 + half + t.diff_licon, y1)
    for c in pl.contacts:
        for yc in contact_centres(c.y0, c.y1):
            canvas.rect("licon1", "drawing", c.x - half, yc - half, c.x + half, yc + half)
    ph, pv = half + t.poly_licon, half + t.poly_licon_end
    for g in pl.gates:
        pcy = g.pc_y
        lo, hi = g.y0 - t.poly_ext, g.y1 + t.poly_ext
        lo, hi = min(lo, pcy - pv), max(hi, pcy + pv)
        canvas.rect("poly", "drawing", g.x - g.l / 2, lo, g.x + g.l / 2, hi)
        r0, r1 = g.pc_run[:2]
        # the strap reaches a contact's width past the gate that carries the
        # contact, a gate's edge past any other (a neighbour's contact may be near)
        at = g.pc_run[3] if len(g.pc_run) > 3 else None
        e0 = ph if at is None or abs(at - r0) < 1e-6 else g.l / 2
        e1 = ph if at is None or abs(at - r1) < 1e-6 else g.l / 2
        canvas.rect("poly", "drawing", r0 - e0, pcy - pv, r1 + e1, pcy + pv)
        if g.pc:
            canvas.rect("licon1", "drawing", g.x - half, pcy - half, g.x + half, pcy + half)
    for layer, r in vt_implants(pl):
        canvas.rect(layer, "drawing", *r)
    isl = pl.island
    if isl:
        x0, y0, x1, y1 = isl.well
        canvas.rect("nwell", "drawing", x0, y0, x1, y1)
        ty0, ty1 = isl.tap_y
        tx = isl.tap_x
        canvas.rect("tap", "drawing", tx - half - t.diff_licon, ty0, tx + half + t.diff_licon, ty1)
        canvas.rect("licon1", "drawing", tx - half, (ty0 + ty1) / 2 - half, tx + half, (ty0 + ty1) / 2 + half)
        # no body label here: the island's tap ties it to VDDL inside the cell,
        # so LVS must find that connection in the geometry


def draw_chain_row(canvas, pl: ChainPlacement):
    """Wells, implants and npc for a chain placement: the row's own, plus the
    VDDL island's p+ island and the VDDH well's band over it (taps: the udvolt_tap cells)."""
    t = template()
    w = pl.width
    isl = pl.island
    well_bot = island_rows(pl.lift)[2] if isl else t.nwell_bot
    canvas.rect("nwell", "drawing", 0, well_bot, w, ROW_H + WELL_OVER)
    if isl:
        leg = well_leg()
        canvas.rect("nwell", "drawing", 0, t.nwell_bot, leg, well_bot)
        canvas.rect("nwell", "drawing", w - leg, t.nwell_bot, w, well_bot)
    islands = []
    npc_bot = t.npc_bot
    if isl:
        # a tall island's contacts reach into the band: over the island it
        # starts licon.4 above them
        from .rules import rule_table
        lc = [c for c in pl.contacts if c.region == "l"]
        top = max(yc + t.licon / 2 for c in lc for yc in contact_centres(c.y0, c.y1))
        npc_bot = max(npc_bot, snap_up(top + rule_table().value("licon.4")))
    if npc_bot > t.npc_bot:
        x0, _, x1, _ = isl.well
        canvas.rect("npc", "drawing", 0, t.npc_bot, x0, t.npc_top)
        canvas.rect("npc", "drawing", x0, npc_bot, x1, t.npc_top)
        canvas.rect("npc", "drawing", x1, t.npc_bot, w, t.npc_top)
    else:
        canvas.rect("npc", "drawing", 0, t.npc_bot, w, t.npc_top)
    if isl:
        # the island's n+ tap sits in the row's n+ half; its pfets get a p+ island
        lc = [c for c in pl.contacts if c.region == "l"]
        e = t.licon / 2 + t.diff_licon + t.implant_diff
        islands.append(("psdm", (snap(min(c.x for c in lc) - e), snap(min(c.y0 for c in lc) - t.implant_diff),
                                 snap_up(max(c.x for c in lc) + e), snap_up(max(c.y1 for c in lc) + t.implant_diff))))
    paint_implants(canvas, 0, w, islands)
    if isl:
        # npc around the VDDL gates' poly contacts
        _, _, pcy = region_rows("l")
        xs = [g.x for g in pl.gates if g.region == "l"]
        if xs:
            m = t.npc_licon
            canvas.rect("npc", "drawing", min(xs) - t.licon / 2 - m, pcy - t.licon / 2 - m,
                        max(xs) + t.licon / 2 + m, pcy + t.licon / 2 + m)
    canvas.rect("areaid", "standardc", 0, 0, w, ROW_H)
    canvas.label("nwell", "VDDH", w / 2, ROW_H - TRACK_Y0 / 2)
    canvas.label("pwell", "VSS", w / 2, TRACK_Y0 / 2)


def vt_implants(pl: ChainPlacement) -> list[tuple[str, tuple]]:
    """lvtn over low-Vt and hvtp over high-Vt diffusions, enclosing each by the
    kit's gate spacing (lvtn.3a / hvtp.4); pieces closer than the implant
    spacing (lvtn.2 / hvtp.2) are joined when no other diffusion lies between."""
    from .rules import rule_table
    r = rule_table()
    t = template()
    half = t.licon / 2 + t.diff_licon
    out = []
    for layer, flavour, enc, space in (("lvtn", "_lvt", r.value("lvtn.3a"), r.value("lvtn.2")),
                                       ("hvtp", "_hvt", r.value("hvtp.4", "pFET"), r.value("hvtp.2"))):
        for reg in ("n", "p", "h", "l"):
            mine = sorted((d for d in pl.diffs if d[4] == reg and d[5].endswith(flavour)), key=lambda d: d[0])
            others = [d for d in pl.diffs if d[4] == reg and not d[5].endswith(flavour)]
            rects = [[d[0] - half - enc, d[1] - enc, d[2] + half + enc, d[3] + enc] for d in mine]
            merged: list[list] = []
            for q in rects:
                if merged and q[0] - merged[-1][2] < space and not any(
                        o[0] - half < q[0] and o[2] + half > merged[-1][2] for o in others):
                    m = merged[-1]
                    merged[-1] = [m[0], min(m[1], q[1]), max(m[2], q[2]), max(m[3], q[3])]
                else:
                    merged.append(q)
            # half the implant spacing inside the cell and row edges, so that
            # flipped and abutted neighbours never come closer than the rule
            lo_x, lo_y, hi_x, hi_y = space / 2, space / 2, pl.width - space / 2, ROW_H - space / 2
            out += [(layer, (round(max(m[0], lo_x), 4), round(max(m[1], lo_y), 4),
                             round(min(m[2], hi_x), 4), round(min(m[3], hi_y), 4))) for m in merged]
    return out


def tap_shapes(width: float, x0: float = 0.0) -> list[tuple[str, tuple, str | None]]:
    """One p+ tap to VSS and one n+ tap to VDDH, centred in [x0, x0+width],
    each in its own implant island: (layer, rect, net)."""
    t = template()
    x = x0 + width / 2
    half = t.licon / 2
    hw = t.li_w / 2
    out = []
    tw = t.licon + 2 * t.tap_licon
    for y, rail, implant, net in ((track_y(TAP_TRACKS[0]), 0.0, "psdm", "VSS"),
                                  (track_y(TAP_TRACKS[1]), ROW_H, "nsdm", "VDDH")):
        tx0, tx1 = x - tw / 2, x + tw / 2
        ty0, ty1 = tap_span(y)
        e = t.implant_diff
        out += [("tap", (tx0, ty0, tx1, ty1), None),
                # the island spans the tap block's width: a sliver of the row
                # implant beside it would be too narrow at a row's end
                (implant, (x0, ty0 - e, x0 + width, ty1 + e), None),
                ("licon1", (x - half, y - half, x + half, y + half), None),
                ("li1", (x - hw, min(y - half - t.li_licon_end, rail), x + hw,
                         max(y + half + t.li_licon_end, rail)), net)]
    return out


def draw_taps(canvas, width: float, x0: float = 0.0) -> list:
    """Draw the taps; return their implant islands for paint_implants."""
    t = template()
    islands = []
    for layer, r, net in tap_shapes(width, x0):
        if layer in ("nsdm", "psdm"):
            islands.append((layer, r))
        else:
            canvas.rect(layer, "drawing", *r, net)
        if layer == "tap" and net is None and r[1] > t.nwell_bot:
            # a narrow tap cell's well reaches past its edges far enough to
            # enclose its n+ tap (difftap.10), as at the end of a row
            # only as low as the tap needs, where a raised well (island cells) starts too
            ext = max(0.0, round(t.nwell_pdiff - (r[0] - x0), 4))
            if ext:
                canvas.rect("nwell", "drawing", x0 - ext, round(r[1] - t.nwell_pdiff, 4), x0 + width + ext,
                            ROW_H + WELL_OVER)
    return islands
