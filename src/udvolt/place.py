"""Placement: CMOS stages folded, ordered by Euler paths, put on site columns.

A stage is the n and p devices that share one gate net (inside one domain and
one well). Its fingers alternate source and drain along the Euler path of the
stage's diffusion graph; contacts sit on site boundaries, gates on met1 tracks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from . import euler
from .limits import COMPACT_ORDERS, COMPACT_STATES, COMPACT_VISITS, MAX_SUBSET_CHAINS, PC_TRACK_CHOICES
from .fold import FoldError, _on_grid as on_grid, finger_count, finger_widths, fold_device
from .netlist import Device, Subckt, min_width
from .rules import rule_table
from .template import SITE_W, TAP_TRACKS, TRACK_PITCH, TRACKS, snap, snap_up, template


class PlaceError(Exception):
    pass


# the compact order search's costs: a diffusion break (a contact column and a
# diffusion space of width) against a split-gate column (no width, one more
# gate net to wire): up to three split columns to save one break
BREAK_COST = 4
SPLIT_COST = 1


def device_fingers(cell: Subckt, d: Device, w_max: float) -> int:
    """The finger count of one device folded to w_max, or a PlaceError naming
    the file, line and device, the limit and the widths that fold."""
    try:
        return finger_count([(d.w, w_max)], min_width())
    except FoldError as exc:
        raise PlaceError(f"{cell.path}:{d.line}: device {d.name} ({d.model}, {d.domain}): {exc}") from None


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
    if any(d.domain != "VDDH" for d in cell.devices):
        raise PlaceError(f"{cell.path}: VDDL devices need the chain placer's island")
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
        # CDL may name the rail terminal as drain: the stage keeps a copy with
        # source and drain swapped (the netlist's device is left as read)
        n, p = (replace(d, drain=d.source, source=d.drain) if d.drain == rail else d
                for d, rail in ((n, "VSS"), (p, n.domain)))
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
        try:
            st.nf = finger_count([(st.n.w, t.wn_max), (st.p.w, t.wp_max)], min_width(), equal=True)
        except FoldError as exc:
            raise PlaceError(f"{cell.path}:{st.n.line}: stage {st.n.name}/{st.p.name}: {exc}") from None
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
        x = st.columns[-1] + chain_gap()
    last = stages[-1].columns[-1] if stages else 0.0
    edge = last + t.licon / 2 + t.diff_licon + t.diff_space / 2
    width = round(math.ceil(edge / SITE_W - 1e-9) * SITE_W, 4)
    return Placement(cell, stages, width)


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
    pcy: float | None = None    # poly contact height when not the region's own
    pad_across: bool = False    # the contact's li1 pad runs along x (li.5 overlap left and right)
    pc_run: tuple | None = None  # x of the run's first and last gate, pc height (, the contact's gate x)
    pad: bool = False           # the chain placer wants its run's poly contact on this gate

    @property
    def pc_y(self) -> float:
        return self.pcy if self.pcy is not None else region_rows(self.region)[2]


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
    widened: int = 0       # sites added for the router
    lift: float = 0.0      # the raised VDDH well's extra height for a taller VDDL island
    n_chains: int = 0      # n diffusion chains (Euler trails)

    def drawn_fingers(self):
        return iter(self.fingers)




def region_of(dev: Device, island: bool = False) -> str:
    """n; l for VDDL pfets; h for VDDH pfets of a cell with a VDDL island, p otherwise."""
    if dev.polarity == "n":
        return "n"
    if dev.domain == "VDDL":
        return "l"
    return "h" if island else "p"


def island_rows(lift: float = 0.0) -> tuple[float, float, float]:
    """The VDDL island sits in the lower half beside the n diffusions, half a
    well spacing from the row edge (the row beyond the VSS rail may hold an
    island right there). Above it, a well spacing up, the VDDH well runs the
    whole cell width from the height where the tap block's n+ tap needs it, so
    the cell meets any neighbour and any row with the row's own well.
    ``lift`` raises that well further where the island's pfets need a taller
    island (the well legs at the cell ends keep the row's height).
    Returns (island diffusion bottom, island top limit, VDDH well bottom)."""
    from .template import track_y
    t = template()
    bot = snap_up(t.nwell_space / 2 + t.nwell_pdiff)
    tap_bot = tap_span(track_y(TAP_TRACKS[1]))[0]
    well_bot = round(tap_bot - t.nwell_pdiff + lift, 4)
    return bot, round(well_bot - t.nwell_space, 4), well_bot


def region_rows(region: str, lift: float = 0.0) -> tuple[float, float, float]:
    """(anchor y, max finger width, pc track y) of a region: n diffusions hang
    from ndiff_top, VDDH p diffusions stand on pdiff_bot (on the raised well in
    an island cell), VDDL p diffusions stand in the island (see island_rows)."""
    t = template()
    if region == "n":
        return t.ndiff_top, t.wn_max, t.pc_y[0]
    if region == "p":
        return t.pdiff_bot, t.wp_max, t.pc_y[2]
    bot, top_limit, well_bot = island_rows(lift)
    if region == "h":
        # raised diffusions take their poly contacts a track higher, clear of
        # the island's poly contacts below
        anchor = snap_up(well_bot + t.nwell_pdiff)
        return anchor, round(t.pdiff_max_top - anchor, 4), round(t.pc_y[2] + TRACK_PITCH, 4)
    pc = t.pc_y[1]
    top = min(snap(pc - t.licon / 2 - t.pc_pdiff), top_limit - t.nwell_pdiff)
    return bot, round(top - bot, 4), pc


def island_top_max() -> float:
    """The highest an island diffusion may reach: its pfets' poly contacts sit
    above it in the gap (licon.9), whatever the VDDH well's lift."""
    t = template()
    return snap(t.pc_y[1] - t.licon / 2 - t.pc_pdiff)


def island_lift(cell: Subckt) -> float:
    """How far the cell's VDDH well rises above its usual height so that the
    VDDL island grows: at least enough for every VDDL pfet to fold into
    fingers no narrower than the minimum width, and further where a taller
    island saves more island fingers than the lower VDDH diffusions cost.
    A pfet that no island can hold fails with the widths that fit."""
    bot, _, _ = island_rows()
    room = round(island_top_max() - bot, 4)
    _, wmax, _ = region_rows("l")
    need, options = 0.0, {0.0}
    vddl = [d for d in cell.devices if d.domain == "VDDL" and d.polarity == "p"]
    for d in vddl:
        fits = [round(d.w / n, 4) for n in range(1, math.floor(d.w / min_width() + 1e-9) + 1)
                if d.w / n + 1e-9 >= min_width() and on_grid(d.w / n) and d.w / n <= room + 1e-9]
        if not fits:
            raise PlaceError(f"{cell.path}:{d.line}: {d.name} W={d.w} L={d.l}: a VDDL island finger is "
                             f"{min_width()} to {room} um (pfet under its poly contacts, half a well spacing "
                             f"above the row edge): W must split into fingers in that range, e.g. W <= {room} "
                             f"or W = n x {min_width()}..{room}")
        need = max(need, round(min(fits) - wmax, 4))
        options |= {snap_up(max(0.0, w - wmax)) for w in fits}

    def fingers(lift):
        total = 0
        for d in cell.devices:
            reg = region_of(d, True)
            if reg in ("l", "h"):
                try:
                    total += finger_count([(d.w, region_rows(reg, lift)[1])], min_width())
                except ValueError:      # no finger count fits at this height
                    return math.inf
        return total

    need = snap_up(need) if need > 0 else 0.0
    return min((lift for lift in options if lift >= need - 1e-9), key=lambda lift: (fingers(lift), lift))


def _span(region, w, lift: float = 0.0):
    anchor, _, _ = region_rows(region, lift)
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
    lift = island_lift(cell) if has_island else 0.0
    out = []
    for d in cell.devices:
        reg = region_of(d, has_island)
        _, wmax, _ = region_rows(reg, lift)
        out.append((reg, d, device_fingers(cell, d, wmax)))
    return out


def folded_spice(cell: Subckt) -> str:
    """The cell with every device split into the fingers the layout draws: the
    kit's models are binned by finger width, so sizing is simulated on this."""
    lines = [f".subckt {cell.name} {' '.join(cell.pins)}"]
    for _, d, nf in fold_cell(cell):
        for k, w in enumerate(finger_widths(d.w, nf)):
            lines.append(f"{d.name}_f{k} {d.drain} {d.gate} {d.source} {d.body} {d.model} "
                         f"W={w} L={d.l}")
    return "\n".join(lines + [".ends"]) + "\n"


def place_chains(cell: Subckt, spread: int = 0, after: tuple = ()) -> ChainPlacement:
    """spread: extra empty sites between chains, room for the router when it
    needs it; after: the n chains (indices into the cell's n Euler trails) laid
    right of a VDDL island instead of left of it, where they fill the well
    spacing the island keeps from the cell's end."""
    t = template()
    groups: dict[tuple, list] = {}
    for reg, d, nf in fold_cell(cell):
        # diffusion is shared only inside one well, one supply and one Vt flavour;
        # every nfet sits in the substrate on VSS, whatever its domain
        groups.setdefault((reg, "" if reg == "n" else d.domain, d.model), []).extend(fold_device(d, nf))
    contacts: list[Contact] = []
    gates: list[Gate] = []
    diffs: list[tuple] = []
    drawn: list[tuple] = []
    # no taps here: the row's wells and substrate are tied by udvolt_tap cells
    ends = {"n": SITE_W, "p": SITE_W, "h": SITE_W}
    leg = well_leg() if any(reg == "l" for reg, _, _ in fold_cell(cell)) else 0.0
    lift = island_lift(cell) if leg else 0.0
    if leg:
        # n diffusions keep their well spacing from the well legs at the cell ends
        ends["n"] = round(math.ceil((leg + t.nwell_ndiff + t.licon / 2 + t.diff_licon) / SITE_W - 1e-9) * SITE_W, 4)

    def lay_chain(reg, trail, x):
        nets, fingers = trail[0::2], trail[1::2]
        pads = pad_fingers(fingers)
        prev = prev_gate = None
        shifted = 0.0          # how far the previous gate moved off its pitch centre
        ext = t.licon / 2 + t.diff_licon
        for k, f in enumerate(fingers):
            dev = f.device
            left, right = nets[k], nets[k + 1]
            y0, y1 = _span(reg, f.w, lift)
            pitch = gate_pitch(dev.l)
            shift = 0.0
            step = prev is not None and abs(prev.w - f.w) > 1e-9
            if step and prev.device.gate == dev.gate and not (prev.device.diode or dev.diode):
                # two widths meet at a shared contact, as in the compact placer:
                # the wider diffusion reaches only its overhang (poly.7) past the
                # contact, the narrower gate moves that much further away
                # (poly.4), if its own other contact still keeps licon.11
                move = max(0.0, round(step_gate_distance(dev.l, pitch) - pitch / 2, 4))
                room = round(pitch / 2 - (t.gate_licon + t.licon / 2 + dev.l / 2), 4)
                if f.w < prev.w and move <= room + 1e-9:
                    shift, step = move, False
                elif prev.w < f.w and shifted <= 1e-9 and move <= room + 1e-9:
                    prev_gate.x = round(prev_gate.x - move, 4)
                    step = False
                if not step:
                    wide = diffs[-1] if prev.w > f.w else None
                    trim = round(ext - step_reach(dev.l, pitch), 4)
                    if wide is not None:
                        diffs[-1] = (wide[0], wide[1], round(wide[2] - trim, 4), *wide[3:])
                    c = contacts[-1]
                    n0, n1 = _span(reg, min(prev.w, f.w), lift)
                    contacts[-1] = Contact(c.x, c.net, n0, n1, reg)
            if k == 0:
                contacts.append(Contact(x, left, y0, y1, reg))
            elif prev is not None and (prev.device.diode or dev.diode or step
                                       or (prev.device.gate != dev.gate and k - 1 in pads and k in pads)):
                # a second contact column keeps two poly contacts of different
                # nets on neighbouring gates (or a diode tie) a site apart, and
                # a finger of another width clear of the step where no gate can move
                py0, py1 = _span(reg, min(prev.w, f.w), lift)
                diffs.append((x, py0, x + SITE_W, py1, reg, dev.model))
                x = round(x + SITE_W, 4)
                contacts.append(Contact(x, left, py0, py1, reg))
            gx = round(x + pitch / 2 + shift, 4)
            x0d = x
            if prev is not None and not step and prev.w < f.w and abs(prev.w - f.w) > 1e-9 \
                    and prev.device.gate == dev.gate and contacts[-1].x == x:
                x0d = round(x + ext - step_reach(dev.l, pitch), 4)
            diffs.append((x0d, y0, x + pitch, y1, reg, dev.model))
            g = Gate(gx, dev.gate, dev.l, y0, y1, reg, dev.model, pad=k in pads)
            if dev.diode:
                g.tie_x = x if left == dev.gate else round(x + pitch, 4)
            gates.append(g)
            drawn.append((dev, left, right, f.w))
            x = round(x + pitch, 4)
            contacts.append(Contact(x, right, y0, y1, reg))
            prev, prev_gate, shifted = f, g, shift
        return x

    def _lay_n(trails, skip):
        for k, trail in enumerate(trails):
            if k not in skip:
                x = lay_chain("n", trail, ends["n"])
                ends["n"] = round(x + chain_gap() + spread * SITE_W, 4)

    island = None
    n_trails = []
    n_laid = False
    for reg in ("n", "p", "h", "l"):
        for (r, dom, _), fingers in sorted(groups.items(), key=lambda kv: kv[0]):
            if r != reg:
                continue
            rail = "VSS" if reg == "n" else dom
            trails = euler.euler_paths([(f.device.source, f.device.drain, f) for f in fingers], start=rail)
            if reg == "n":
                n_trails += trails
                continue
            if n_trails and not n_laid:
                _lay_n(n_trails, after)
                n_laid = True
            if reg == "l" and island is None:
                island = _open_island(max((c.x for c in contacts if c.region == "n"), default=None))
                ends["l"] = round(math.ceil((island.tap_x + diffusion_break()) / SITE_W - 1e-9) * SITE_W, 4)
            for trail in trails:
                x = lay_chain(reg, trail, ends[reg])
                ends[reg] = round(x + chain_gap() + spread * SITE_W, 4)
    if n_trails and not n_laid:
        _lay_n(n_trails, after)
    if island and after:
        # n chains after the island: n-diffusion to well spacing from its well
        x1 = island_x1(island, contacts)
        x = round(math.ceil((x1 + t.nwell_ndiff + t.licon / 2 + t.diff_licon) / SITE_W - 1e-9) * SITE_W, 4)
        for k in sorted(after):
            x = round(lay_chain("n", n_trails[k], x) + chain_gap() + spread * SITE_W, 4)
    last = max(c.x for c in contacts)
    edge = last + t.licon / 2 + t.diff_licon + t.diff_space / 2
    if leg:
        last_n = max(c.x for c in contacts if c.region == "n")
        edge = max(edge, last_n + t.licon / 2 + t.diff_licon + t.nwell_ndiff + leg)
    if island:
        x0, y0, _, _ = island.well
        x1 = island_x1(island, contacts)
        top = max([c.y1 for c in contacts if c.region == "l"] + [island.tap_y[1]]) + t.nwell_pdiff
        island.well = (x0, y0, x1, snap_up(max(top, y0 + t.nwell_w)))
        # the neighbour's well starts at the row's usual height at the cell edge
        edge = max(edge, x1 + t.nwell_space + leg)
    width = round(math.ceil(edge / SITE_W - 1e-9) * SITE_W, 4)
    pl = ChainPlacement(cell, width, contacts, gates, diffs, island, drawn, lift=lift, n_chains=len(n_trails))
    if island:
        _slide_upper(pl)
    _assign_poly_contacts(gates)
    return pl


def _slide_upper(pl: ChainPlacement):
    """Where the lower half sets the width, the VDDH pfets above slide right by
    whole sites, as laid or mirrored, to the position of shortest wiring (each
    net's span), so that they sit over the n devices they connect to rather
    than over the island."""
    t = template()
    up = [c for c in pl.contacts if c.region == "h"]
    if not up:
        return
    lo, hi = min(c.x for c in up), max(c.x for c in up)
    room = pl.width - (hi + t.licon / 2 + t.diff_licon + t.diff_space / 2)
    steps = max(0, int(math.floor(room / SITE_W + 1e-9)))

    def at(x, dx, flip):
        return round((lo + hi - x if flip else x) + dx, 4)

    def moved(dx, flip):
        cs = [replace(c, x=at(c.x, dx, flip)) if c.region == "h" else c for c in pl.contacts]
        gs = [replace(g, x=at(g.x, dx, flip), tie_x=None if g.tie_x is None else at(g.tie_x, dx, flip))
              if g.region == "h" else g for g in pl.gates]
        return cs, gs

    choices = [(k * SITE_W, flip) for flip in (False, True) for k in range(steps + 1)]
    dx, flip = min(choices, key=lambda c: (wire_length(ChainPlacement(pl.cell, pl.width, *moved(*c), pl.diffs)),
                                           c[1], c[0]))
    if dx or flip:
        pl.contacts[:], pl.gates[:] = moved(dx, flip)
        ds = []
        for d in pl.diffs:
            if d[4] == "h":
                a0, a1 = sorted((at(d[0], dx, flip), at(d[2], dx, flip)))
                d = (a0, d[1], a1, *d[3:])
            ds.append(d)
        pl.diffs[:] = ds


def chain_variants(cell: Subckt) -> list[tuple]:
    """(after, width): the n chains a VDDL-island cell may lay right of its
    island (any subset of them), narrowest placement first, then the shortest
    wiring."""
    pl = place_chains(cell)
    if pl.island is None:
        return [((), pl.width)]
    from itertools import combinations
    k = pl.n_chains
    # every subset while there are few chains, else none or one of them
    options = ([a for r in range(k + 1) for a in combinations(range(k), r)] if k <= MAX_SUBSET_CHAINS
               else [()] + [(j,) for j in range(k)])
    placed = {a: place_chains(cell, 0, a) for a in options}
    # equally narrow ones: the shortest wiring first (half-perimeter per net)
    return [(a, placed[a].width)
            for a in sorted(options, key=lambda a: (placed[a].width, wire_length(placed[a]), len(a)))]


def wire_length(pl: ChainPlacement) -> float:
    """Half-perimeter (in x) of every signal net's contacts and gates."""
    xs: dict[str, list] = {}
    for x, net in [(c.x, c.net) for c in pl.contacts] + [(g.x, g.net) for g in pl.gates]:
        xs.setdefault(net, []).append(x)
    return round(sum(max(v) - min(v) for n, v in xs.items() if n not in ("VSS", "VDDH", "VDDL")), 4)


def island_x1(island: Island, contacts: list[Contact]) -> float:
    """The VDDL well's right edge: its last pfet contact enclosed (difftap.8)."""
    t = template()
    return snap_up(max(c.x for c in contacts if c.region == "l") + t.licon / 2 + t.diff_licon + t.nwell_pdiff)


def well_leg() -> float:
    """A raised VDDH well (island cells) comes down to the row's well height
    this far from each cell end: two abutted island cells, or an island cell
    and a one-site tap or filler between two of them, still leave the row's
    well at least its minimum width (nwell.1) there."""
    t = template()
    return snap_up(t.nwell_w / 2)


def _open_island(last_n: float | None) -> Island:
    """Start the VDDL well past the n diffusions (n-diffusion to well spacing)
    and a well spacing from the left neighbour's well."""
    t = template()
    bot, _, _ = region_rows("l")
    edge = t.licon / 2 + t.diff_licon
    # the neighbour's well reaches the cell edge: a well spacing from it
    well_x0 = well_leg() + t.nwell_space
    if last_n is not None:
        well_x0 = max(well_x0, last_n + edge + t.nwell_ndiff)
    # the tap need not sit on a site boundary (the router gets a node column on
    # it): the island's first contact, on one, follows a diffusion break later
    tap_x = snap_up(well_x0 + t.nwell_pdiff + edge)
    tap_h = t.licon + 2 * t.tap_licon_end
    well = (snap(tap_x - edge - t.nwell_pdiff), snap(bot - t.nwell_pdiff), 0.0, 0.0)
    return Island(well, round(tap_x, 4), (bot, round(bot + tap_h, 4)))


def pad_fingers(fingers) -> set[int]:
    """Which fingers of a chain carry their run's poly contact (a run: fingers
    side by side on one gate net, a diode alone): the middle of a run of three
    or more, so that the runs beside it need no second contact column; of a run
    of two, the finger away from the previous run's contact."""
    runs: list[list[int]] = []
    for k, f in enumerate(fingers):
        if runs and not f.device.diode and not fingers[k - 1].device.diode \
                and fingers[k - 1].device.gate == f.device.gate:
            runs[-1].append(k)
        else:
            runs.append([k])
    pads: set[int] = set()
    for run in runs:
        if len(run) == 2:
            pads.add(run[1] if run[0] - 1 in pads else run[0])
        else:
            pads.add(run[len(run) // 2])
    return pads


def _assign_poly_contacts(gates: list[Gate]):
    """One poly contact per run of adjacent same-net gates of one region; a
    diode's gate gets its own next to its tie."""
    by_region: dict[str, list[Gate]] = {}
    for g in gates:
        by_region.setdefault(g.region, []).append(g)
    for reg, gs in by_region.items():
        gs.sort(key=lambda g: g.x)
        pcy = gs[0].pc_y
        run: list[Gate] = []
        for g in gs + [None]:
            if run and (g is None or g.net != run[-1].net or g.tie_x is not None or run[-1].tie_x is not None
                        or g.x - run[-1].x > gate_pitch(g.l) + SITE_W / 2):
                mid = next((o for o in run if o.pad), run[len(run) // 2])
                mid.pc = (mid.x, pcy)
                for o in run:
                    o.pc_run = (run[0].x, run[-1].x, pcy, mid.x)
                run = []
            if g is not None:
                run.append(g)


def tap_span(y: float) -> tuple[float, float]:
    """Bottom and top of a row tap centred on y: tall enough for its contact's
    overlap (licon.7) and for the tap's minimum area (nsd.10b, psd.10b)."""
    from .rules import rule_table
    t = template()
    tw = t.licon + 2 * t.tap_licon
    th = max(t.licon + 2 * t.tap_licon_end, snap_up(rule_table().value("nsd.10b") / tw),
             snap_up(rule_table().value("psd.10b") / tw))
    y0 = snap(y - th / 2)
    return y0, round(y0 + th, 4)


# ------------------------------------------------------------ compact stages
# Chains of complementary stages (inverters, buffers) on one n and one p
# diffusion for the whole cell: contacts at the gate pitch the rules allow
# (not on site boundaries), stages joined at a shared rail column, every gate
# run with its poly contact on the gate, in the gap between the diffusions.

def contact_pitch(l: float) -> float:
    """Contact-to-contact distance across one gate of length l."""
    t = template()
    return snap_up(l + 2 * t.gate_licon + t.licon)


def step_reach(l: float, pitch: float) -> float:
    """How far past a shared contact a wider finger's diffusion reaches: its
    gate's overhang (poly.7), from a gate pitch/2 away."""
    from .rules import rule_table
    return snap_up(rule_table().value("poly.7") - (pitch / 2 - l / 2))


def step_gate_distance(l: float, pitch: float) -> float:
    """Shared contact to the narrower finger's gate where two widths meet: the
    wider diffusion's reach, poly.4 to the narrower gate's endcap, half a gate."""
    from .rules import rule_table
    return snap_up(step_reach(l, pitch) + rule_table().value("poly.4") + l / 2)


def chain_gap() -> float:
    """Contact to contact between two chains of the chain placer: a diffusion
    break, in whole sites (its contacts stay on site boundaries)."""
    return round(math.ceil(diffusion_break() / SITE_W - 1e-9) * SITE_W, 4)


def diffusion_break() -> float:
    """Contact-to-contact distance across a break between two diffusions."""
    t = template()
    return snap_up(t.licon + 2 * t.diff_licon + t.diff_space)


def edge_contact() -> float:
    """Cell edge to the first contact: half the diffusion spacing, so cells abut."""
    t = template()
    return snap_up(t.diff_space / 2 + t.diff_licon + t.licon / 2)


@dataclass(frozen=True)
class Pair:
    """One gate column of a compact cell: an n finger and a p finger on one
    gate net, with the diffusion nets on their left and right."""
    gate: str
    n: Device
    p: Device
    nl: str
    nr: str
    pl: str
    pr: str
    wn: float
    wp: float
    gate_p: str = ""     # the p finger's gate where it is not the n finger's: a split-gate column

    @property
    def l(self) -> float:
        return self.n.l

    @property
    def split(self) -> bool:
        """The n and p gates are different nets: the poly is cut in the gap,
        each half with its own poly contact (a transmission gate in one column)."""
        return bool(self.gate_p) and self.gate_p != self.gate

    @property
    def pgate(self) -> str:
        return self.gate_p or self.gate


@dataclass(frozen=True)
class CompactPlan:
    """The placer's choices, tried in turn by the router: the order of the
    gate columns (an Euler path through both diffusions), the gap track of
    each gate run's poly contact, and the sites added for the router (spread)."""
    order: tuple
    pc_tracks: tuple | None = None
    spread: int = 0
    pads_across: bool = False   # li1 pads of the poly contacts along x, not y


def compact_fingers(cell: Subckt) -> dict[str, tuple[list, list]]:
    """Per gate net: its n and p fingers as (device, finger W), each device
    folded to the row's height (ratios kept). Only single-supply cells whose
    every gate net drives as many n as p fingers, of one gate length, fit."""
    t = template()
    if any(d.domain != "VDDH" for d in cell.devices):
        raise PlaceError(f"{cell.path}: compact placement is single-supply")
    if any(d.diode for d in cell.devices) or len({d.l for d in cell.devices}) != 1:
        raise PlaceError(f"{cell.path}: diodes or mixed gate lengths: chain placer")
    out: dict[str, tuple[list, list]] = {}
    for d in cell.devices:
        lim = t.wn_max if d.polarity == "n" else t.wp_max
        nf = device_fingers(cell, d, lim)
        out.setdefault(d.gate, ([], []))[0 if d.polarity == "n" else 1].extend(
            [(d, w) for w in finger_widths(d.w, nf)])
    for g, (ns, ps) in out.items():
        if len(ns) != len(ps):
            raise PlaceError(f"{cell.path}: gate {g} has {len(ns)} n and {len(ps)} p fingers")
    return out


def compact_orders(cell: Subckt, limit: int = COMPACT_ORDERS, split: bool = False) -> list[tuple]:
    """Orders of the gate columns with the fewest diffusion breaks: an Euler
    path found over both diffusions and the whole cell at once (a column
    shares its left contact with the previous column when both its n and its p
    nets meet there). Fingers of one gate net that draw alike (the same
    diffusion nets, width and model: parallel devices, or one device's
    fingers) are one class, so no two orders draw the same column sequence.
    Returns up to ``limit`` distinct orders. With ``split``, a column may
    also pair an n and a p finger of different gate nets (a split-gate
    column), each such column costing a fraction of a break (SPLIT_COST):
    fewer breaks first, then fewer split columns."""
    from functools import lru_cache
    fingers = compact_fingers(cell)
    classes: list[dict] = [{}, {}]           # n, p: (gate, net, net, W, model) -> devices, one per finger
    for g in sorted(fingers):
        for side, fs in zip(classes, fingers[g]):
            for d, w in fs:
                side.setdefault((g, *sorted((d.source, d.drain)), w, d.model), []).append(d)
    n_keys, p_keys = list(classes[0]), list(classes[1])      # gate by gate, in netlist order
    kinds = [(i, len(n_keys) + j) for i, nk in enumerate(n_keys) for j, pk in enumerate(p_keys)
             if nk[0] == pk[0] or split]
    start = tuple(len(classes[0][k]) for k in n_keys) + tuple(len(classes[1][k]) for k in p_keys)
    keys = n_keys + p_keys

    def sides(k):
        d = (classes[0] if k < len(n_keys) else classes[1])[keys[k]][0]
        return ((d.source, d.drain),) if d.source == d.drain else ((d.source, d.drain), (d.drain, d.source))

    def moves(state, last):
        for i, j in kinds:
            if state[i] == 0 or state[j] == 0:
                continue
            nxt = list(state)
            nxt[i] -= 1
            nxt[j] -= 1
            cut = SPLIT_COST if keys[i][0] != keys[j][0] else 0
            for nl, nr in sides(i):
                for pl, pr in sides(j):
                    cost = (0 if last is None or last == (nl, pl) else BREAK_COST) + cut
                    yield cost, tuple(nxt), (i, j, nl, nr, pl, pr)

    def _pairs(seq):
        # each class hands out its devices in netlist order, a finger per column
        used = [0] * len(keys)
        out = []
        for i, j, nl, nr, pl, pr in seq:
            nd, pd = classes[0][keys[i]][used[i]], classes[1][keys[j]][used[j]]
            used[i] += 1
            used[j] += 1
            out.append(Pair(keys[i][0], nd, pd, nl, nr, pl, pr, keys[i][3], keys[j][3],
                            keys[j][0] if keys[j][0] != keys[i][0] else ""))
        return tuple(out)

    # the exact search (fewest breaks over every order) while the cell's
    # states are few; past COMPACT_STATES a counted greedy walk, the move that
    # keeps the diffusion going first, so a long cell costs work in proportion
    # to its columns instead of the exponential number of its states
    states = math.prod(c + 1 for c in start)
    found: list[tuple] = []
    if states <= COMPACT_STATES:
        @lru_cache(maxsize=None)
        def best(state, last):
            if not any(state):
                return 0
            return min(c + best(nxt, (m[3], m[5])) for c, nxt, m in moves(state, last))

        target = best(start, None)

        def walk(state, last, cost, seq):
            if len(found) >= limit:
                return
            if not any(state):
                found.append(_pairs(seq))
                return
            for c, nxt, m in moves(state, last):
                if cost + c + best(nxt, (m[3], m[5])) == target:
                    walk(nxt, (m[3], m[5]), cost + c, seq + [m])

        walk(start, None, 0, [])
        return found
    visits = 0
    complete: list[tuple[int, int, tuple]] = []

    supplies = {"VSS", "VDDH", "VDDL"}

    def nets_of(m):
        return {keys[m[0]][0], keys[m[1]][0], *m[2:]} - supplies

    def greedy(state, last, cost, seq):
        nonlocal visits
        if len(complete) >= limit or visits >= COMPACT_VISITS:
            return
        visits += 1
        if not any(state):
            complete.append((cost, len(complete), _pairs(seq)))
            return
        # the cheapest move counting the next one (a column whose right contact
        # no remaining column can share costs a break later), then the one
        # wired to the column before it
        near = nets_of(seq[-1]) if seq else set()
        # with split columns any n finger may follow with any p finger: the
        # next move shares the contact where some n and some p finger left
        # start on its nets (counted once per state, not move by move)
        starts: list[dict] = [{}, {}]
        if split:
            for idx, cnt in enumerate(state):
                for left, _ in sides(idx) if cnt else ():
                    side = starts[idx >= len(n_keys)]
                    side[left] = side.get(left, 0) + cnt

        def continues(m, nxt):
            i, j, _, nr, _, pr = m
            if split:
                return all(starts[k].get(net, 0) - (net in {a for a, _ in sides(x)}) > 0
                           for k, x, net in ((0, i, nr), (1, j, pr)))
            return any(c2 < BREAK_COST for c2, _, _ in moves(nxt, (m[3], m[5])))

        def rank(cm):
            c, nxt, m = cm
            ends = not any(nxt) or continues(m, nxt)
            return c + (0 if ends else BREAK_COST), -len(nets_of(m) & near)

        for c, nxt, m in sorted(moves(state, last), key=rank):
            greedy(nxt, (m[3], m[5]), cost + c, seq + [m])
            if len(complete) >= limit or visits >= COMPACT_VISITS:
                return

    greedy(start, None, 0, [])
    return [p for _, _, p in sorted(complete)]



def compact_columns(cell: Subckt, plan: CompactPlan):
    """Columns [x, n net, p net, n W, p W, pair on the left (None: a
    diffusion starts here)] and gates (x, pair)."""
    cols: list[list] = []
    gates: list[tuple] = []
    n = len(plan.order)
    wide_after = {n * (j + 1) // (plan.spread + 1) - 1 for j in range(plan.spread)}
    x = edge_contact()
    for k, pr in enumerate(plan.order):
        pitch = contact_pitch(pr.l)
        lead = pitch / 2
        if cols and (cols[-1][1], cols[-1][2]) == (pr.nl, pr.pl):
            (wl_n, wl_p), (wr_n, wr_p) = cols[-1][3:5], (pr.wn, pr.wp)
            near = step_gate_distance(pr.l, pitch)
            if wl_n < wr_n - 1e-9 or wl_p < wr_p - 1e-9:
                # the left finger is narrower: the shared contact moves away from its gate
                cols[-1][0] = x = round(x + max(0.0, near - pitch / 2), 4)
            if wl_n > wr_n + 1e-9 or wl_p > wr_p + 1e-9:
                lead = max(lead, near)
            # the shared contact lies where both fingers' diffusions are
            cols[-1][3], cols[-1][4] = min(wl_n, wr_n), min(wl_p, wr_p)
            if pr.split or gates[-1][1].split:
                lead += split_gap(pr.l)
        elif cols:
            x = round(x + diffusion_break(), 4)
            cols.append([x, pr.nl, pr.pl, pr.wn, pr.wp, None])
        else:
            cols.append([x, pr.nl, pr.pl, pr.wn, pr.wp, None])
        gates.append((round(x + lead, 4), pr))
        x = round(x + lead + pitch / 2 + (SITE_W if k in wide_after else 0.0), 4)
        cols.append([x, pr.nr, pr.pr, pr.wn, pr.wp, pr])
    return cols, gates


def split_gap(l: float) -> float:
    """Past the contact pitch, the extra distance between a split-gate column's
    gate and its neighbour's across a shared contact: the split column's poly
    pads sit on the gap's outer tracks, so a pad of the neighbour on any track
    keeps poly.2, and li1 pads laid along x keep li.3."""
    t = template()
    pitch = contact_pitch(l)
    poly_pad = t.licon + 2 * t.poly_licon
    li_pad = t.licon + 2 * t.li_licon_end
    return snap_up(max(0.0, t.poly_space - (pitch - poly_pad), t.li_space - (pitch - li_pad)))


def gate_runs(gates) -> list[list]:
    """Adjacent gates of one net (one pitch apart) share a poly strap."""
    runs: list[list] = []
    for g in gates:
        if runs and not (g[1].split or runs[-1][-1][1].split) and runs[-1][-1][1].gate == g[1].gate \
                and g[0] - runs[-1][-1][0] < contact_pitch(g[1].l) + 1e-6:
            runs[-1].append(g)
        else:
            runs.append([g])
    return runs


def pc_track_choices(runs, limit: int = PC_TRACK_CHOICES) -> list[tuple]:
    """Gap tracks for the runs' poly contacts, the middle track first where it
    fits (the shortest way to either diffusion): a contact sits on its gate,
    so two runs a pitch apart take tracks a poly pad apart."""
    from .template import track_y
    t = template()
    gap = [k for k in range(TRACKS) if t.pc_y[0] - 1e-6 <= track_y(k) <= t.pc_y[-1] + 1e-6]
    prefer = sorted(gap, key=lambda k: abs(k - gap[len(gap) // 2]))
    ph, pv = t.licon / 2 + t.poly_licon, t.licon / 2 + t.poly_licon_end
    out: list[tuple] = []

    def pads(run, tr):
        # the run's poly strap with its contact pad, as draw_chains draws it;
        # a split column's two pads (tr a pair of tracks: n below, p above)
        return [(run[0][0] - ph, track_y(k) - pv, run[-1][0] + ph, track_y(k) + pv)
                for k in (tr if isinstance(tr, tuple) else (tr,))]

    def clash(a, b):
        dx = max(b[0] - a[2], a[0] - b[2])
        dy = max(b[1] - a[3], a[1] - b[3])
        return max(dx, dy) < t.poly_space - 1e-6

    def walk(chosen):
        if len(out) >= limit:
            return
        k = len(chosen)
        if k == len(runs):
            out.append(tuple(chosen))
            return
        # a split column's halves take the gap's outer tracks, a poly space apart
        for tr in ([(gap[0], gap[-1])] if runs[k][0][1].split else prefer):
            if any(clash(a, b) for j in range(k) for a in pads(runs[k], tr)
                   for b in pads(runs[j], chosen[j])):
                continue
            walk(chosen + [tr])

    walk([])
    return out


def compact_sites(cell: Subckt, plan: CompactPlan) -> int:
    """The width of a compact placement in sites."""
    cols, _ = compact_columns(cell, plan)
    return math.ceil((cols[-1][0] + edge_contact()) / SITE_W - 1e-9)


def compact_plans(cell: Subckt) -> list[CompactPlan]:
    """Every column order and poly contact track the router may try, in order:
    the orders of columns on one gate net each, and those with split-gate
    columns where they make the cell narrower."""
    plans = []
    whole = compact_orders(cell)
    narrowest = None
    for split, orders in ((0, whole), (1, compact_orders(cell, split=True))):
        for k, order in enumerate(orders):
            if split and not any(p.split for p in order):
                continue
            cols, gates = compact_columns(cell, CompactPlan(order))
            sites = math.ceil((cols[-1][0] + edge_contact()) / SITE_W - 1e-9)
            if split and sites >= narrowest:
                continue
            plans += [((sites, split, rank, 1 - across, k), CompactPlan(order, tracks, 0, bool(across)))
                      for rank, tracks in enumerate(pc_track_choices(gate_runs(gates))) for across in (1, 0)]
        narrowest = min(p[0][0] for p in plans)
    # the narrowest first, at one width the columns on one gate net first;
    # then every order with its best tracks before any order's second choice
    return [p for _, p in sorted(plans, key=lambda sp: sp[0])]


def place_compact(cell: Subckt, plan: CompactPlan) -> ChainPlacement:
    """Positions only: contacts, gates and diffusions as the drawing needs them."""
    from .template import track_y
    t = template()
    cols, gate_xs = compact_columns(cell, plan)
    contacts, gates, diffs, drawn = [], [], [], []
    ext = t.licon / 2 + t.diff_licon
    for x, nn, pn, wn, wp, _ in cols:
        contacts.append(Contact(x, nn, round(t.ndiff_top - wn, 4), t.ndiff_top, "n"))
        contacts.append(Contact(x, pn, t.pdiff_bot, round(t.pdiff_bot + wp, 4), "p"))
    # gate k lies between column ck - 1 and column ck
    col_of = [k for k in range(1, len(cols)) if cols[k][5] is not None]
    for k, ((gx, pr), ck) in enumerate(zip(gate_xs, col_of)):
        xl, xr = cols[ck - 1][0], cols[ck][0]
        left = gate_xs[k - 1][1] if cols[ck - 1][5] is not None else None
        right = gate_xs[k + 1][1] if ck + 1 < len(cols) and cols[ck + 1][5] is not None else None
        for reg, dev, w in (("n", pr.n, pr.wn), ("p", pr.p, pr.wp)):
            def reach(side_x, nb):
                # a wider finger than its neighbour reaches only its overhang past the contact
                if nb is not None and w > (nb.wn if reg == "n" else nb.wp) + 1e-9:
                    return step_reach(pr.l, 2 * abs(side_x - gx))
                return ext
            x0 = round(xl - reach(xl, left) + ext, 4)   # draw_chains adds ext
            x1 = round(xr + reach(xr, right) - ext, 4)
            y0, y1 = (round(t.ndiff_top - w, 4), t.ndiff_top) if reg == "n" else (t.pdiff_bot, round(t.pdiff_bot + w, 4))
            diffs.append((x0, y0, x1, y1, reg, dev.model))
            drawn.append((dev, *((pr.nl, pr.nr) if reg == "n" else (pr.pl, pr.pr)), w))
    for run, track in zip(gate_runs(gate_xs), plan.pc_tracks):
        if isinstance(track, tuple):
            # a split column: the n half's poly up to its contact on the lower
            # track, the p half's down to its own on the upper one
            (gx, pr), = run
            lo, hi = track
            gs = [Gate(gx, pr.gate, pr.l, round(t.ndiff_top - pr.wn, 4), t.ndiff_top, "c", pr.n.model,
                       pcy=track_y(lo), pad_across=plan.pads_across),
                  Gate(gx, pr.pgate, pr.l, t.pdiff_bot, round(t.pdiff_bot + pr.wp, 4), "c", pr.p.model,
                       pcy=track_y(hi), pad_across=plan.pads_across)]
            for g in gs:
                g.pc = (g.x, g.pcy)
                g.pc_run = (g.x, g.x, g.pcy)
            gates += gs
            continue
        gs = [Gate(gx, pr.gate, pr.l, round(t.ndiff_top - pr.wn, 4), round(t.pdiff_bot + pr.wp, 4),
                   "c", pr.n.model, pcy=track_y(track), pad_across=plan.pads_across) for gx, pr in run]
        mid = gs[len(gs) // 2]
        mid.pc = (mid.x, mid.pcy)
        for g in gs:
            g.pc_run = (gs[0].x, gs[-1].x, g.pcy)
        gates += gs
    width = round(math.ceil((cols[-1][0] + edge_contact()) / SITE_W - 1e-9) * SITE_W, 4)
    return ChainPlacement(cell, width, contacts, gates, diffs, None, drawn, widened=plan.spread)


# ------------------------------------------------------------ tap distance
def tap_pitch_rows(cells: dict[str, int], fills: dict[str, int], tap: str, tap_sites: int,
                   pitch: int | None = None) -> list[list[tuple[str, bool]]]:
    """Rows of (cell, mirrored): each cell of ``cells`` (name: sites) midway
    between two taps ``pitch`` sites apart, contact to contact (default: the
    most the latch-up rules allow, template.max_tap_pitch_sites), fillers
    (name: sites) around it."""
    from .template import max_tap_pitch_sites
    span = (pitch or max_tap_pitch_sites()) - tap_sites     # sites between the two taps
    order = sorted(((w, n) for n, w in fills.items()), reverse=True)

    def fill(n):
        out = []
        for w, name in order:
            while n >= w:
                out.append((name, False))
                n -= w
        return out

    rows = []
    for name, w in cells.items():
        left = (span - w) // 2
        rows.append([(tap, False)] + fill(left) + [(name, False)] + fill(span - w - left) + [(tap, False)])
    return rows
