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
from .template import ROW_H, SITE_W, TRACK_PITCH, snap, snap_up, template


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

    def drawn_fingers(self):
        """(device, net left, net right, finger W) as drawn."""
        for st in self.stages:
            for dev, nets, w in ((st.n, st.n_nets, st.wn), (st.p, st.p_nets, st.wp)):
                for j in range(st.nf):
                    yield dev, nets[j], nets[j + 1], w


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


OVER = 0.19  # wells and implants run past the row edge, where the flipped row continues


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
    rects = {"nsdm": [(x0, -OVER, x1, t.nwell_bot)], "psdm": [(x0, t.nwell_bot, x1, ROW_H + OVER)]}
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
    canvas.rect("nwell", "drawing", 0, t.nwell_bot, width, ROW_H + OVER)
    paint_implants(canvas, 0, width, islands)
    if npc:
        canvas.rect("npc", "drawing", 0, t.npc_bot, width, t.npc_top)
    canvas.rect("areaid", "standardc", 0, 0, width, ROW_H)
    # body labels: the n-well is VDDH's, the substrate VSS's, so LVS of a lone
    # cell sees the bodies the schematic names
    canvas.label("nwell", "VDDH", width / 2, ROW_H - 0.1)
    canvas.label("pwell", "VSS", width / 2, 0.1)


# ------------------------------------------------------------------ chains
# The general placer: any mix of devices, each folded on its own (ratios kept),
# fingers chained by Euler paths per region (n, VDDH p well, VDDL p well), every
# diffusion node contacted, gates reaching poly contacts in the gap (n gates at
# the lower gap track, p gates at the upper one).

@dataclass
class Contact:
    x: float
    net: str
    y0: float          # diffusion extent at this column
    y1: float
    region: str        # n, p (VDDH well) or l (VDDL well)


@dataclass
class Gate:
    x: float
    net: str
    l: float
    y0: float
    y1: float
    region: str
    model: str
    pc: tuple | None = None     # poly contact centre, one per run of same-net gates
    tie_x: float | None = None  # diode: the contact column its gate is tied to


@dataclass
class Island:
    """The VDDL well: its own n-well, N+ tap and the pfets of the VDDL domain."""
    well: tuple            # x0, y0, x1, y1
    tap_x: float
    tap_y: tuple           # y0, y1 of the tap diffusion


@dataclass
class ChainPlacement:
    cell: Subckt
    width: float
    contacts: list[Contact]
    gates: list[Gate]
    diffs: list[tuple]     # (x0, y0, x1, y1, region, model)
    island: Island | None = None
    fingers: list = field(default_factory=list)

    def drawn_fingers(self):
        return iter(self.fingers)


TAP_W = 2 * SITE_W  # the built-in tap block of a chain-placed cell
TAP_TRACKS = (2, 9)  # tracks of the p+ and n+ taps


def region_of(dev: Device, island: bool = False) -> str:
    """n; l for VDDL pfets; h for VDDH pfets of a cell with a VDDL island, p otherwise."""
    if dev.polarity == "n":
        return "n"
    if dev.domain == "VDDL":
        return "l"
    return "h" if island else "p"


def island_rows() -> tuple[float, float, float]:
    """The VDDL island sits in the lower half beside the n diffusions, half a
    well spacing from the row edge (the row beyond the VSS rail may hold an
    island right there). Above it, a well spacing up, the VDDH well runs the
    whole cell width from the height where the tap block's n+ tap needs it, so
    the cell meets any neighbour and any row with the row's own well.
    Returns (island diffusion bottom, island top limit, VDDH well bottom)."""
    from .template import track_y
    t = template()
    bot = snap_up(t.nwell_space / 2 + t.nwell_pdiff)
    tap_bot = track_y(TAP_TRACKS[1]) - t.licon / 2 - t.tap_licon_end
    well_bot = snap(tap_bot - t.nwell_pdiff)
    return bot, round(well_bot - t.nwell_space, 4), well_bot


def region_rows(region: str) -> tuple[float, float, float]:
    """(anchor y, max finger width, pc track y) of a region: n diffusions hang
    from ndiff_top, VDDH p diffusions stand on pdiff_bot (on the raised well in
    an island cell), VDDL p diffusions stand in the island (see island_rows)."""
    t = template()
    if region == "n":
        return t.ndiff_top, t.wn_max, t.pc_y[0]
    if region == "p":
        return t.pdiff_bot, t.wp_max, t.pc_y[2]
    bot, top_limit, well_bot = island_rows()
    if region == "h":
        # raised diffusions take their poly contacts a track higher, clear of
        # the island's poly contacts below
        anchor = snap_up(well_bot + t.nwell_pdiff)
        return anchor, round(t.pdiff_max_top - anchor, 4), round(t.pc_y[2] + TRACK_PITCH, 4)
    pc = t.pc_y[1]
    top = min(snap(pc - t.licon / 2 - t.pc_pdiff), top_limit - t.nwell_pdiff)
    return bot, round(top - bot, 4), pc


def _span(region, w):
    anchor, _, _ = region_rows(region)
    return (round(anchor - w, 4), anchor) if region == "n" else (anchor, round(anchor + w, 4))


def gate_pitch(l: float) -> float:
    """Contact-to-contact distance around a gate of length l, in whole sites."""
    t = template()
    need = l + 2 * t.gate_licon + t.licon
    return round(math.ceil(need / SITE_W - 1e-9) * SITE_W, 4)


def fold_cell(cell: Subckt) -> list[tuple[str, Device, int]]:
    """(region, device, finger count) as the chain placer folds each device:
    each on its own, to its region's height (ratios kept)."""
    has_island = any(d.domain == "VDDL" and d.polarity == "p" for d in cell.devices)
    out = []
    for d in cell.devices:
        reg = region_of(d, has_island)
        _, wmax, _ = region_rows(reg)
        out.append((reg, d, finger_count([(d.w, wmax)], min_width())))
    return out


def folded_spice(cell: Subckt) -> str:
    """The cell with every device split into the fingers the layout draws: the
    kit's models are binned by finger width, so sizing is simulated on this."""
    lines = [f".subckt {cell.name} {' '.join(cell.pins)}"]
    for _, d, nf in fold_cell(cell):
        for k in range(nf):
            lines.append(f"{d.name}_f{k} {d.drain} {d.gate} {d.source} {d.body} {d.model} "
                         f"W={round(d.w / nf, 4)} L={d.l}")
    return "\n".join(lines + [".ends"]) + "\n"


def place_chains(cell: Subckt, spread: int = 0) -> ChainPlacement:
    """spread: extra empty sites between chains, room for the router when it needs it."""
    t = template()
    groups: dict[tuple, list] = {}
    for reg, d, nf in fold_cell(cell):
        # diffusion is shared only inside one well, one supply and one Vt flavour
        groups.setdefault((reg, d.domain, d.model), []).extend(fold_device(d, nf))
    contacts: list[Contact] = []
    gates: list[Gate] = []
    diffs: list[tuple] = []
    drawn: list[tuple] = []
    # a cell with a well of its own carries its VDDH/VSS taps at its left end:
    # abutted shifters leave each other's VDDH well no other tap
    ends = {"n": SITE_W + TAP_W, "p": SITE_W + TAP_W, "h": SITE_W + TAP_W}

    def lay_chain(reg, trail, x):
        nets, fingers = trail[0::2], trail[1::2]
        prev = None
        for k, f in enumerate(fingers):
            dev = f.device
            left, right = nets[k], nets[k + 1]
            y0, y1 = _span(reg, f.w)
            if k == 0:
                contacts.append(Contact(x, left, y0, y1, reg))
            elif prev is not None and (prev.device.gate != dev.gate or prev.device.diode or dev.diode):
                # a second contact column keeps two poly contacts of different
                # nets (or a diode tie) a site apart
                py0, py1 = _span(reg, min(prev.w, f.w))
                diffs.append((x, py0, x + SITE_W, py1, reg, dev.model))
                x = round(x + SITE_W, 4)
                contacts.append(Contact(x, left, py0, py1, reg))
            pitch = gate_pitch(dev.l)
            gx = round(x + pitch / 2, 4)
            diffs.append((x, y0, x + pitch, y1, reg, dev.model))
            g = Gate(gx, dev.gate, dev.l, y0, y1, reg, dev.model)
            if dev.diode:
                g.tie_x = x if left == dev.gate else round(x + pitch, 4)
            gates.append(g)
            drawn.append((dev, left, right, f.w))
            x = round(x + pitch, 4)
            contacts.append(Contact(x, right, y0, y1, reg))
            prev = f
        return x

    island = None
    for reg in ("n", "p", "h", "l"):
        for (r, dom, _), fingers in sorted(groups.items(), key=lambda kv: kv[0]):
            if r != reg:
                continue
            rail = "VSS" if reg == "n" else dom
            trails = euler.euler_paths([(f.device.source, f.device.drain, f) for f in fingers], start=rail)
            if reg == "l" and island is None:
                island = _open_island(ends)
                ends["l"] = island.tap_x + 2 * SITE_W
            for trail in trails:
                x = lay_chain(reg, trail, ends[reg])
                ends[reg] = round(x + (2 + spread) * SITE_W, 4)
    _assign_poly_contacts(gates)
    last = max(c.x for c in contacts)
    edge = last + t.licon / 2 + t.diff_licon + t.diff_space / 2
    if island:
        lx = [c.x for c in contacts if c.region == "l"]
        x0, y0, _, _ = island.well
        x1 = snap_up(max(lx) + t.licon / 2 + t.diff_licon + t.nwell_pdiff)
        top = max([c.y1 for c in contacts if c.region == "l"] + [island.tap_y[1]]) + t.nwell_pdiff
        island.well = (x0, y0, x1, snap_up(max(top, y0 + t.nwell_w)))
        # the neighbour's well starts at the row's usual height at the cell edge
        edge = max(edge, x1 + t.nwell_space)
    width = round(math.ceil(edge / SITE_W - 1e-9) * SITE_W, 4)
    return ChainPlacement(cell, width, contacts, gates, diffs, island, drawn)


def _open_island(ends) -> Island:
    """Start the VDDL well past the n diffusions (n-diffusion to well spacing)
    and a well spacing from the left neighbour's well."""
    t = template()
    bot, _, _ = region_rows("l")
    edge = t.licon / 2 + t.diff_licon
    n_x1 = ends["n"] - 2 * SITE_W + edge
    well_x0 = max(n_x1 + t.nwell_ndiff, TAP_W + t.nwell_space)
    tap_x = math.ceil((well_x0 + t.nwell_pdiff + edge) / SITE_W - 1e-9) * SITE_W
    tap_h = t.licon + 2 * t.tap_licon_end
    well = (snap(tap_x - edge - t.nwell_pdiff), snap(bot - t.nwell_pdiff), 0.0, 0.0)
    return Island(well, round(tap_x, 4), (bot, round(bot + tap_h, 4)))


def _assign_poly_contacts(gates: list[Gate]):
    """One poly contact per run of adjacent same-net gates of one region; a
    diode's gate gets its own next to its tie."""
    by_region: dict[str, list[Gate]] = {}
    for g in gates:
        by_region.setdefault(g.region, []).append(g)
    for reg, gs in by_region.items():
        gs.sort(key=lambda g: g.x)
        _, _, pcy = region_rows(reg)
        run: list[Gate] = []
        for g in gs + [None]:
            if run and (g is None or g.net != run[-1].net or g.tie_x is not None or run[-1].tie_x is not None
                        or g.x - run[-1].x > SITE_W + 1e-6):
                mid = run[len(run) // 2]
                mid.pc = (mid.x, pcy)
                for o in run:
                    o.pc_run = (run[0].x, run[-1].x, pcy)
                run = []
            if g is not None:
                run.append(g)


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
        _, _, pcy = region_rows(g.region)
        lo, hi = g.y0 - t.poly_ext, g.y1 + t.poly_ext
        lo, hi = min(lo, pcy - pv), max(hi, pcy + pv)
        canvas.rect("poly", "drawing", g.x - g.l / 2, lo, g.x + g.l / 2, hi)
        r0, r1, _ = g.pc_run
        canvas.rect("poly", "drawing", r0 - ph, pcy - pv, r1 + ph, pcy + pv)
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
    built-in taps, the VDDL island's p+ island and the VDDH well's band over it."""
    t = template()
    w = pl.width
    isl = pl.island
    well_bot = island_rows()[2] if isl else t.nwell_bot
    canvas.rect("nwell", "drawing", 0, well_bot, w, ROW_H + OVER)
    islands = draw_taps(canvas, TAP_W)
    canvas.rect("npc", "drawing", TAP_W, t.npc_bot, w, t.npc_top)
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
            m = t.npc_pc + 0.06
            canvas.rect("npc", "drawing", min(xs) - t.licon / 2 - m, pcy - t.licon / 2 - m,
                        max(xs) + t.licon / 2 + m, pcy + t.licon / 2 + m)
    canvas.rect("areaid", "standardc", 0, 0, w, ROW_H)
    canvas.label("nwell", "VDDH", w / 2, ROW_H - 0.1)
    canvas.label("pwell", "VSS", w / 2, 0.1)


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
    from .template import track_y
    t = template()
    x = x0 + width / 2
    half = t.licon / 2
    hw = t.li_w / 2
    out = []
    for y, rail, implant, net in ((track_y(TAP_TRACKS[0]), 0.0, "psdm", "VSS"),
                                  (track_y(TAP_TRACKS[1]), ROW_H, "nsdm", "VDDH")):
        tx0, tx1 = x - half - t.diff_licon, x + half + t.diff_licon
        ty0, ty1 = y - half - t.tap_licon_end, y + half + t.tap_licon_end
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
    islands = []
    for layer, r, net in tap_shapes(width, x0):
        if layer in ("nsdm", "psdm"):
            islands.append((layer, r))
        else:
            canvas.rect(layer, "drawing", *r, net)
    return islands
