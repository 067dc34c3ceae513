"""Routing in li1 and met1.

Sources run in li1 to the li1 rail, which is stitched to the met1 rail by mcons
on every vertical track. Drains of one net join through the gap in li1. Gate
nets reach their poly contact in li1 along a horizontal track of the gap. Pins
are li1 shapes centred on met1 tracks, each covering at least two track
crossings (access points).
"""
from __future__ import annotations

import itertools
import os
from dataclasses import dataclass, field

from .draw import contact_centres
from .limits import MAX_WIDEN, PIN_SEARCH, PLANS_PER_WIDTH, STALL_ROUNDS, WIDEN_PLANS
from .place import Placement
from .template import ROW_H, RAIL_W, SITE_W, TRACKS, template, track_x, track_y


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
        while canvas.track_x(k) + t.mcon / 2 <= width - mcon_edge():
            x = canvas.track_x(k)
            canvas.rect("mcon", "drawing", x - t.mcon / 2, y - t.mcon / 2, x + t.mcon / 2, y + t.mcon / 2, net)
            k += 1
        canvas.rect("met1", "pin", 0, y - hw, width, y + hw, net)
        canvas.label("met1", net, width / 2, y)
        pins[net] = PinShape(net, "met1", [(0, round(y - hw, 4), width, round(y + hw, 4))],
                             "INOUT", "GROUND" if net == "VSS" else "POWER")


def mcon_edge() -> float:
    """A rail mcon keeps half the mcon spacing from the cell edge."""
    from .rules import rule_table
    return rule_table().value("mcon.2") / 2


def _li(canvas, x0, y0, x1, y1, net=None):
    canvas.rect("li1", "drawing", x0, y0, x1, y1, net)


def route_stages(canvas, pl: Placement) -> dict[str, PinShape]:
    t = template()
    cell = pl.cell
    hw = t.li_w / 2
    pins: dict[str, PinShape] = {}
    pin_set = set(cell.pins)
    # which stage's poly contact each net must reach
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
        while (x := track_x(kx)) < width:
            ky = 0
            while (y := track_y(ky)) < ROW_H:
                if x0 - 1e-6 <= x - half and x + half <= x1 + 1e-6 and y0 - 1e-6 <= y - half and y + half <= y1 + 1e-6:
                    pts.add((x, y))
                ky += 1
            kx += 1
    return sorted(pts)


# ------------------------------------------------------------ chain routing
def chain_fixed_shapes(pl) -> list[tuple[str, tuple, str]]:
    """li1 that belongs to the devices: contact strips (to the rail for rail
    sources), poly-contact pads, diode ties at the device, the VDDL tap strip."""
    t = template()
    hw = t.li_w / 2
    out = []
    strips = {}
    for c in pl.contacts:
        cs = contact_centres(c.y0, c.y1)
        lo, hi = cs[0] - hw - t.li_licon_end, cs[-1] + hw + t.li_licon_end
        if c.region == "n" and c.net == "VSS":
            lo = 0.0
        if c.region in ("p", "h") and c.net == "VDDH":
            hi = ROW_H
        lo, hi = _reach_track(lo, hi, hw)
        strips[c.x, c.region] = [c.x - hw, lo, c.x + hw, hi]
    for g in pl.gates:
        pcy = g.pc_y
        if g.pc:
            ex, ey = (t.li_licon_end, 0.0) if g.pad_across else (0.0, t.li_licon_end)
            out.append(("li1", (g.x - hw - ex, pcy - hw - ey, g.x + hw + ex, pcy + hw + ey), g.net))
        if g.tie_x is not None:
            # the diode's gate meets its drain beside the device
            s = strips[g.tie_x, g.region]
            if g.region == "n":
                s[3] = max(s[3], pcy + hw)
            else:
                s[1] = min(s[1], pcy - hw)
            out.append(("li1", (min(g.x, g.tie_x) - hw, pcy - hw, max(g.x, g.tie_x) + hw, pcy + hw), g.net))
    for (x, reg), r in strips.items():
        net = next(c.net for c in pl.contacts if c.x == x and c.region == reg)
        out.append(("li1", tuple(r), net))
    isl = pl.island
    if isl:
        y0, y1 = isl.tap_y
        yc = (y0 + y1) / 2
        lo, hi = _reach_track(yc - hw - t.li_licon_end, yc + hw + t.li_licon_end, hw)
        out.append(("li1", (isl.tap_x - hw, lo, isl.tap_x + hw, hi), "VDDL"))
    return out


def _reach_track(lo, hi, hw):
    """Stretch a contact strip so that a router node (a track centre) lies on it."""
    ys = [track_y(j) for j in range(1, TRACKS - 1)]   # the tracks between the rails
    if any(lo - 1e-6 <= y - hw and y + hw <= hi + 1e-6 for y in ys):
        return lo, hi
    y = min(ys, key=lambda y: abs(y - (lo + hi) / 2))
    return round(min(lo, y - hw), 4), round(max(hi, y + hw), 4)


def route_chains(canvas, pl, rounds: int | None = None, work=None) -> dict[str, PinShape]:
    """Route every net of a placement together by negotiated congestion
    (PathFinder, as LibreCell's lclayout routes a cell): each round routes
    the nets that need it, one by one with A*, where another net's wire is a
    cost rather than a wall; the nets left in conflict are ripped up and
    routed again in the next round, the fought-over nodes dearer each time.
    The first round is strict (any legal path is cheaper than one step near
    another net), so a cell that routes in one pass routes as a sequential
    maze router would. ``work`` (udvolt.limits.SynthWork) counts each round
    as a routing attempt and the maze nodes against the cell's limits. A
    placement that does not route raises RouteError naming the nets left."""
    from . import maze
    from .limits import NEGOTIATE_ROUNDS, WorkLimitError
    cell = pl.cell
    rounds = NEGOTIATE_ROUNDS if rounds is None else rounds
    st = _route_setup(canvas, pl)
    fixed, by_net, pins, order = st["fixed"], st["by_net"], st["pins"], st["order"]
    grid = maze.Grid(pl.width, st["base"], st["columns"], work)
    drawn: dict[str, list] = {}
    keep_out = vddl_bar_band() if "VDDL" in cell.pins else None
    todo: list = []
    left: set = set()
    fewest, stall = None, 0
    try:
        for rnd in range(rounds):
            if work is not None:
                work.spend("route_attempts")
            grid.pres = maze.STRICT if rnd == 0 else min(PRESENT_MAX, PRESENT_FIRST * PRESENT_GROWTH ** (rnd - 1))
            if rnd == 0:
                # the nets' own pieces first, then the pins, then the VDDL bar
                for net in order:
                    _route_net(grid, net, by_net[net], drawn.setdefault(net, []), maze)
                for net in pins:
                    _route_pin(grid, net, drawn.setdefault(net, []), maze, keep_out)
                if "VDDL" in cell.pins:
                    _route_bar_via(grid, "VDDL", drawn.setdefault("VDDL", []), maze)
            else:
                # each net ripped up just before it is routed again, so that it
                # sees where the others lie now
                for net in todo:
                    grid.soft.remove(net)
                    drawn[net] = []
                    if net in order:
                        _route_net(grid, net, by_net[net], drawn[net], maze)
                    if net in pins:
                        _route_pin(grid, net, drawn[net], maze, keep_out)
                    if net == "VDDL" and "VDDL" in cell.pins:
                        _route_bar_via(grid, "VDDL", drawn[net], maze)
            left, fought = _conflicts(grid)
            if os.environ.get("UDVOLT_ROUTE_DEBUG"):
                print(f"round {rnd}: {len(left)} nets in conflict: {' '.join(sorted(left))}", flush=True)
            if not left:
                break
            # a placement whose conflicts stop shrinking is given up early
            if fewest is None or len(left) < fewest:
                fewest, stall = len(left), 0
            else:
                stall += 1
                if stall >= STALL_ROUNDS:
                    raise maze.RouteError(f"{cell.path}: nets left unrouted after {rnd + 1} rounds, {STALL_ROUNDS} without "
                                          f"fewer conflicts: {', '.join(sorted(left))}", sorted(left))
            for node in fought:
                grid.hist[node] = grid.hist.get(node, 0.0) + HISTORY_STEP
            todo = [n for n in dict.fromkeys(order + pins + ["VDDL"]) if n in left]
        else:
            raise maze.RouteError(f"{cell.path}: nets left unrouted after {rounds} rounds: "
                                  f"{', '.join(sorted(left))}", sorted(left))
    except WorkLimitError as exc:
        exc.nets = sorted(left)     # the cell's one line names what was still in conflict
        raise
    routed = [shape for net in drawn for shape in drawn[net]]
    return _draw_routed(canvas, pl, fixed, routed, grid)


# negotiated congestion: the present factor of the second round and its growth
# per round, and what a node's history gains each round it is fought over
PRESENT_FIRST = 0.5
PRESENT_GROWTH = 2.0
PRESENT_MAX = 100.0   # the present factor's ceiling (history keeps its weight under it)
HISTORY_STEP = 2.0


def _conflicts(grid) -> tuple[set, list]:
    """The nets whose routed shapes come closer than the spacing to another's,
    and the nodes those shapes were laid for."""
    space = {"li1": grid.li_sp, "met1": grid.m1_sp, "mcon": grid.mc_sp}
    nets, nodes = set(), []
    for net, shapes in grid.soft.by_net.items():
        for layer, r, node in shapes:
            hit = grid.soft.conflicts(layer, r, net, space[layer]) if layer in space else None
            if hit:
                nets |= {net, *hit}
                if node is not None:
                    nodes.append(node)
    return nets, nodes


def _route_setup(canvas, pl) -> dict:
    """The fixed shapes (and their spatial index) of a placement, its nets
    (supply nets too: a gate tied to VDDH or VSS is routed to its rail), the
    pins and the first round's net order."""
    from . import maze
    t = template()
    cell = pl.cell
    fixed = chain_fixed_shapes(pl)
    rails = []
    for y, net in ((0.0, "VSS"), (ROW_H, "VDDH")):
        rails.append(("li1", (0, y - t.li_w / 2, pl.width, y + t.li_w / 2), net))
        rails.append(("met1", (0, y - RAIL_W / 2, pl.width, y + RAIL_W / 2), net))
        k = 0
        while canvas.track_x(k) + t.mcon / 2 <= pl.width - mcon_edge():
            x = canvas.track_x(k)
            rails.append(("mcon", (x - t.mcon / 2, y - t.mcon / 2, x + t.mcon / 2, y + t.mcon / 2), net))
            k += 1
    by_net: dict[str, list] = {}
    for layer, r, net in fixed + rails:
        if layer == "li1":
            by_net.setdefault(net, []).append(r)
    # a supply net needs routing only where a piece of it (a tied gate) does
    # not touch its rail
    nets = [n for n, rs in by_net.items() if n not in ("VSS", "VDDH") or len(maze.components(rs)) > 1]
    pins = [p for p in cell.pins if p not in ("VSS", "VDDH", "VDDL")]
    # the first order: the shortest nets first in a compact cell; the nets with
    # the most pieces first in a chain-placed one (they need the most room)
    compact = all(g.region == "c" for g in pl.gates)
    order = (sorted(nets, key=lambda n: _span_of(by_net[n])) if compact
             else sorted(nets, key=lambda n: -len(by_net[n])))
    base = maze.Shapes()
    for layer, r, net in fixed + rails:
        base.add(layer, r, net)
    return {"fixed": fixed, "by_net": by_net, "pins": pins, "order": order, "base": base,
            "columns": node_columns(pl)}


def _draw_routed(canvas, pl, fixed, routed, grid) -> dict[str, PinShape]:
    from .template import VDDL_BAR_W, VDDL_TRACK
    cell = pl.cell
    for layer, r, net in fixed + routed + _notch_fill(fixed + routed):  # rails: draw_rails
        if layer != "pinmark":
            canvas.rect(layer, "drawing", *r, net)
    pin_shapes = {}
    for layer, r, net in routed:
        if layer == "pinmark":
            r = tuple(round(v, 4) for v in r)
            pin_shapes[net] = PinShape(net, "li1", [r], "OUTPUT" if _drives(cell, net) else "INPUT")
            canvas.rect("li1", "pin", *r, net)
            canvas.label("li1", net, round((r[0] + r[2]) / 2, 3), round((r[1] + r[3]) / 2, 3))
    if "VDDL" in cell.pins:
        y = grid.xy(0, VDDL_TRACK)[1]
        bar = (0, round(y - VDDL_BAR_W / 2, 4), pl.width, round(y + VDDL_BAR_W / 2, 4))
        canvas.rect("met2", "drawing", *bar, "VDDL")
        canvas.rect("met2", "pin", *bar, "VDDL")
        canvas.label("met2", "VDDL", pl.width / 2, y)
        pin_shapes["VDDL"] = PinShape("VDDL", "met2", [bar], "INOUT", "POWER")
    return pin_shapes


def node_columns(pl) -> list[float] | None:
    """Router node columns: every half site, plus the contact columns and gates
    of a placement whose contacts sit off the site grid."""
    from .maze import STEP_X
    xs = {c.x for c in pl.contacts} | {g.x for g in pl.gates}
    if getattr(pl, "island", None):
        xs.add(pl.island.tap_x)
    if all(abs(x / STEP_X - round(x / STEP_X)) < 1e-6 for x in xs):
        return None
    return sorted(xs | {round(k * STEP_X, 4) for k in range(1, int(round(pl.width / STEP_X)))})


def _drives(cell, net):
    return any(net in (d.drain, d.source) for d in cell.devices)


def _span_of(rects):
    return max(r[2] for r in rects) - min(r[0] for r in rects)


def _route_net(grid, net, rects, routed, maze):
    groups = maze.components(rects)
    if len(groups) < 2:
        return
    # left to right; a supply's tree starts from its rail (the widest piece)
    groups.sort(key=lambda g: (-_span_of(g), min(r[0] for r in g)) if net in ("VSS", "VDDH")
                else min(r[0] for r in g))
    tree_rects = {"li1": list(groups[0]), "met1": []}
    for g in groups[1:]:
        sources = maze.clean_first(grid, net, [("li1", tree_rects["li1"]), ("met1", tree_rects["met1"])])
        goals = maze.net_nodes(grid, net, "li1", g)
        if not sources or not goals:
            raise maze.RouteError(f"net {net}: no legal access node", [net])
        if goals.intersection(sources):
            # an earlier piece's li1 already runs over this one
            tree_rects["li1"] += list(g)
            continue
        box = (min(n[1] for n in goals), max(n[1] for n in goals), min(n[2] for n in goals), max(n[2] for n in goals))
        path = maze.astar_near(grid, net, sources, lambda n: n in goals, list(goals) + sources, SEARCH_MARGIN,
                               goal_box=box)
        if path is None:
            raise maze.RouteError(f"net {net}: no path", [net])
        new = []
        maze.commit_path(grid, net, path, new)
        routed += new
        for layer, r, _ in new:
            if layer in tree_rects:
                tree_rects[layer].append(r)
        tree_rects["li1"] += list(g)


def _net_rects(grid, net, layer):
    """The net's fixed and routed rectangles on a layer."""
    return ([r for r, n in grid.shapes.layers[layer] if n == net]
            + [r for r, n in grid.soft.layers[layer] if n == net])


def vddl_bar_band() -> tuple[float, float]:
    """The heights where a block router's via1 cannot land on a pin of a VDDL
    cell: its met2 pad (via.1a, m2.4/met2.5 enclosure, either way round) would
    come closer than met2.2 to the cell's VDDL met2 bar."""
    from .rules import rule_table
    from .template import VDDL_BAR_W, VDDL_TRACK, track_y
    t = template()
    reach = rule_table().value("met2.2") + t.via / 2 + max(t.m2_via, t.m2_via_end)
    y = track_y(VDDL_TRACK)
    return round(y - VDDL_BAR_W / 2 - reach, 4), round(y + VDDL_BAR_W / 2 + reach, 4)


def _route_pin(grid, net, routed, maze, keep_out=None):
    """A vertical li1 piece on a met1 track, two tracks long: two access points,
    each outside ``keep_out`` (a y band where the block cannot drop a via onto it).
    A piece or landing near another net's routed shapes costs as a step there would."""

    px, py = grid.pad   # met1 over an mcon, either way round

    def landing(i, j):
        """A met1 landing pad at a track crossing that clears every other net's
        fixed met1 (rails included) and stays in the row: an access point; one
        clear of the routed met1 too where either orientation is."""
        x, y = grid.xy(i, j)
        pads = [(x - hx, y - hy, x + hx, y + hy) for hx, hy in ((px, py), (py, px))]
        pads = [p for p in pads if p[1] >= -maze.EPS and p[3] <= ROW_H + maze.EPS and grid.legal(maze.M1, p, net)]
        return min(pads, key=lambda p: len(grid.conflicts(maze.M1, p, net)), default=None)

    def pin_at(node):
        """False, True (free), or the extra cost of the pin's conflicts."""
        layer, i, j = node
        if layer != maze.LI or not grid.on_track(i) or j + 1 > grid.jmax:
            return False
        if keep_out and any(keep_out[0] < grid.xy(i, k)[1] < keep_out[1] for k in (j, j + 1)):
            return False
        seg = grid.seg_rect(maze.LI, (i, j), (i, j + 1))
        pads = [landing(i, j), landing(i, j + 1)]
        if not grid.legal(maze.LI, seg, net) or None in pads:
            return False
        hit = grid.conflicts(maze.LI, seg, net).union(*(grid.conflicts(maze.M1, p, net) for p in pads))
        if not hit:
            return True
        return sum(grid.step_cost(PIN_COST, n, hit) - PIN_COST for n in (node, (maze.M1, i, j), (maze.M1, i, j + 1)))

    sources = maze.clean_first(grid, net, [("li1", _net_rects(grid, net, "li1")),
                                           ("met1", _net_rects(grid, net, "met1"))])
    done = [n for n in sources if pin_at(n) is True]
    if done:
        path = [done[0]]
    else:
        path = maze.astar_near(grid, net, sources, pin_at, sources, SEARCH_MARGIN, limit=PIN_SEARCH)
        if path is None:
            raise maze.RouteError(f"pin {net}: no track with two access points", [net])
        maze.commit_path(grid, net, path, routed)
    node = path[-1]
    _, i, j = node
    r = grid.seg_rect(maze.LI, (i, j), (i, j + 1))
    grid.soft.add("li1", r, net, node)
    # the landing pads stay free: other nets keep their met1 clear of them
    for k in (j, j + 1):
        grid.soft.add("met1", landing(i, k), net, (maze.M1, i, k))
    routed.append(("li1", r, net))
    routed.append(("pinmark", r, net))


PIN_COST = 2.0   # the base cost a pin's conflicts are weighed by (an li1 step)
# node columns a search may go past its net's own nodes before it may use the whole cell
SEARCH_MARGIN = 12


def _route_bar_via(grid, net, routed, maze):
    """Reach the VDDL met2 bar: a via1 on a met1 node of the bar's track."""
    from .template import VDDL_TRACK
    t = grid.t
    vh = t.via / 2
    pad = (vh + t.m1_via_end, vh + t.m1_via)

    def pad_at(i, j):
        x, y = grid.xy(i, j)
        return (x - pad[0], y - pad[1], x + pad[0], y + pad[1])

    def bar_at(node):
        layer, i, j = node
        if layer != maze.M1 or j != VDDL_TRACK or not grid.legal(maze.M1, pad_at(i, j), net):
            return False
        hit = grid.conflicts(maze.M1, pad_at(i, j), net)
        return True if not hit else grid.step_cost(PIN_COST, node, hit) - PIN_COST

    sources = maze.clean_first(grid, net, [("li1", _net_rects(grid, net, "li1")),
                                           ("met1", _net_rects(grid, net, "met1"))])
    path = maze.astar_near(grid, net, sources, bar_at, sources, SEARCH_MARGIN)
    if path is None:
        raise maze.RouteError(f"{net}: cannot reach its met2 bar", [net])
    maze.commit_path(grid, net, path, routed)
    node = path[-1]
    _, i, j = node
    x, y = grid.xy(i, j)
    m2 = (x - vh - t.m2_via_end, y - vh - t.m2_via, x + vh + t.m2_via_end, y + vh + t.m2_via)
    for layer, r in (("via", (x - vh, y - vh, x + vh, y + vh)), ("met1", pad_at(i, j)), ("met2", m2)):
        if layer in grid.soft.layers:
            grid.soft.add(layer, r, net, node)
        routed.append((layer, r, net))


NOTCH_PASSES = 3   # a met1 fill can leave a notch of its own against a third piece: filled again


def _notch_fill(shapes):
    """Same-net li1/met1 pieces closer than the spacing rule are joined: a
    notch is a DRC error even inside one net. The fills are looked at again
    with the pieces, up to NOTCH_PASSES times, until none is left (met1: a
    via's landing pad, a wire and a contact pad of one net left one; li1: two
    fills at a corner of three pieces left a 0.06 x 0.09 um hole between them,
    in udvolt_lsdcvs_en_2 with its enable pull-ups; li1 is looked at again for
    gaps only, not for the jogs of overlapping pieces, which are met1's)."""
    out = _notch_fill_once(shapes, ("li1", "met1"))
    for _ in range(NOTCH_PASSES - 1):
        seen = {(l, r) for l, r, _ in list(shapes) + out}
        new = [f for f in _notch_fill_once(list(shapes) + out, ("li1", "met1"), jogs=("met1",))
               if (f[0], f[1]) not in seen]
        new = list(dict.fromkeys(new))
        if not new:
            break
        out += new
    return out


def _notch_fill_once(shapes, layers, jogs=None):
    """Fills for same-net gaps under the spacing rule on ``layers``, and for
    the jogs of overlapping pieces on ``jogs`` (default: the same layers)."""
    jogs = layers if jogs is None else jogs
    from .maze import _gap
    t = template()
    from .maze import template_m1_space
    from .maze import template_m1_width
    space = {"li1": t.li_space, "met1": template_m1_space()}
    width = {"li1": t.li_w, "met1": template_m1_width()}
    out = []
    for layer in layers:
        rs = [(r, n) for l, r, n in shapes if l == layer]
        for (a, na), (b, nb) in itertools.combinations(rs, 2):
            if na != nb:
                continue
            g = _gap(a, b)
            if 0 < g < space[layer] - 1e-6:
                ox = min(a[2], b[2]) - max(a[0], b[0])
                oy = min(a[3], b[3]) - max(a[1], b[1])
                if ox > 0:
                    out.append((layer, (max(a[0], b[0]), min(a[3], b[3]), min(a[2], b[2]), max(a[1], b[1])), na))
                elif oy > 0:
                    out.append((layer, (min(a[2], b[2]), max(a[1], b[1]), max(a[0], b[0]), min(a[3], b[3])), na))
            elif g == 0 and layer in jogs:
                out += [(layer, r, na) for r in _jog_fill(a, b, width[layer])]
    return out


def _jog_fill(a, b, w):
    """Two overlapping pieces of one net, one shifted sideways by less than a
    wire width against the other, leave two short steps that face each other
    across the overlap; the overlap is thickened to a wire width along the
    pieces so the steps lie a width apart."""
    out = []
    for ax, ay in ((0, 1), (1, 0)):          # offset across x (vertical pieces), then across y
        d0, d1 = a[ax] - b[ax], a[ax + 2] - b[ax + 2]
        if not (abs(d0) > 1e-6 and abs(d1) > 1e-6 and d0 * d1 > 0 and abs(d0) < w):
            continue
        lo, hi = max(a[ay], b[ay]), min(a[ay + 2], b[ay + 2])
        if hi - lo <= 1e-6 or hi - lo >= w - 1e-6:
            continue
        top = max(a[ay + 2], b[ay + 2])
        span = (lo, lo + w) if lo + w <= top + 1e-6 else (hi - w, hi)
        across = (min(a[ax], b[ax]), max(a[ax + 2], b[ax + 2]))
        r = [0.0] * 4
        r[ax], r[ax + 2] = across
        r[ay], r[ay + 2] = span
        out.append(tuple(round(v, 4) for v in r))
    return out


def place_and_route(cell, new_canvas, work=None):
    """Placement and routing of a logic cell, densest first. Static CMOS on
    one supply goes to the compact placer: every column order (Euler path
    over both diffusions) and poly-contact track is tried before the cell
    widens, one site at a time. Anything else (diodes, a VDDL island) goes to
    the chain placer, widened the same way. Each placement is routed by
    negotiated congestion (route_chains). Returns (placement, canvas, pins);
    the placement records the sites it was widened by. ``work``
    (udvolt.limits.SynthWork) counts the placements tried, routing rounds
    and maze nodes against the cell's limits. A cell that does not route
    fails with one line naming the nets left unrouted and the widest width
    tried."""
    from . import maze
    from .limits import WorkLimitError, work_for
    work = work if work is not None else work_for(cell)
    from .place import (CompactPlan, PlaceError, chain_variants, compact_plans, compact_sites, place_chains,
                        place_compact)
    try:
        plans = compact_plans(cell)
    except PlaceError:
        plans = None
    tried = {"nets": [], "sites": 0}

    def attempt(place):
        canvas = new_canvas()
        work.spend("placements")
        pl = place()
        tried["sites"] = max(tried["sites"], round(pl.width / SITE_W))
        try:
            return pl, canvas, route_chains(canvas, pl, work=work)
        except maze.RouteError as exc:
            tried["nets"] = exc.nets or tried["nets"]
            return None

    def unrouted() -> str:
        return (f"nets left unrouted: {', '.join(tried['nets']) or 'none yet'}; "
                f"widest width tried {tried['sites']} sites")

    try:
        if plans:
            for spread in range(MAX_WIDEN + 1):
                per_width: dict = {}
                for plan in (plans if spread == 0 else
                             [CompactPlan(p.order, p.pc_tracks, spread, p.pads_across) for p in plans[:WIDEN_PLANS]]):
                    # a few placements of each width, then the next width
                    w = compact_sites(cell, plan)
                    per_width[w] = per_width.get(w, 0) + 1
                    if per_width[w] > PLANS_PER_WIDTH:
                        continue
                    done = attempt(lambda: place_compact(cell, plan))
                    if done:
                        return done
        else:
            # any other cell: the chain placer's variants, narrowest first, widened the same way
            variants = chain_variants(cell)
            for spread in range(MAX_WIDEN + 1):
                for after, _ in (variants if spread == 0 else variants[:1]):
                    done = attempt(lambda: place_chains(cell, spread, after))
                    if done:
                        done[0].widened = spread
                        return done
    except WorkLimitError as exc:
        tried["nets"] = getattr(exc, "nets", None) or tried["nets"]
        raise WorkLimitError(f"{exc}; {unrouted()}") from None
    raise maze.RouteError(f"{cell.path}: {unrouted()}", tried["nets"])
