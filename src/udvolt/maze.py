"""A grid maze router for li1 and met1 inside one cell.

Nodes sit every half site in x (site boundaries and met1 tracks), plus the
contact and gate columns of a placement whose contacts lie off that grid, and
on the horizontal met1 tracks in y. A node or segment is legal for a net when its
rectangle keeps the kit's spacing (li.3, met1.2, ct.2) from every shape of
another net, checked on the real rectangles. Nets are routed one by one with
A*, each growing a tree from its first terminal.

The fixed shapes (devices, rails) bind every net. The routed shapes of other
nets are a cost instead (negotiated congestion, PathFinder): a step within
spacing of another net's wire costs more the more nets it touches (the
present factor) and the more often its node was fought over before (its
history), so that route.py can rip up and re-route only the nets in conflict.
"""
from __future__ import annotations

import bisect
import functools
import operator
import heapq
import math
import itertools

from .limits import NET_SEARCH
from .template import ROW_H, SITE_W, TRACK_PITCH, TRACK_X0, TRACK_Y0, TRACKS, template

LI, M1 = 0, 1
STEP_X = SITE_W / 2
EPS = 1e-6
# the present factor of the first round: any legal path costs less than one step
# that comes too close to another net, so the first round routes as a plain
# sequential maze router would
STRICT = 1000.0


class RouteError(Exception):
    """A net, pin or bar that does not route; ``nets`` names them."""

    def __init__(self, msg: str, nets=()):
        super().__init__(msg)
        self.nets = list(nets)


def _gap(a, b):
    """Chebyshev gap between two rectangles; <= 0 when they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if dx <= EPS and dy <= EPS:
        return 0.0
    return max(dx, dy)


BIN = ROW_H / 8   # bin size of the spatial index (um): a few wire widths


def _reach() -> float:
    """How far a spacing query looks: the largest spacing it checks."""
    from .rules import rule_table
    r = rule_table()
    return max(r.value("li.3"), r.value("met1.2"), r.value("mcon.2"))


class Shapes:
    """Rectangles per layer with their nets (li1, met1, mcon, via), binned
    so that a spacing query looks only at near shapes. Queries are cached
    until the next shape is added."""

    def __init__(self):
        self.layers = {"li1": [], "met1": [], "mcon": [], "via": []}
        self._bins = {k: {} for k in self.layers}
        self._reach = _reach()
        self._cache: dict = {}

    def add(self, layer, rect, net):
        rect = tuple(round(v, 4) for v in rect)
        item = (rect, net)
        self.layers[layer].append(item)
        m = self._reach
        for bx in range(int((rect[0] - m) // BIN), int((rect[2] + m) // BIN) + 1):
            for by in range(int((rect[1] - m) // BIN), int((rect[3] + m) // BIN) + 1):
                self._bins[layer].setdefault((bx, by), []).append(item)
        self._cache.clear()

    def near(self, layer, rect):
        """The shapes that may lie within reach of rect; a shape in two of its
        bins comes twice (every query here is a yes/no or a set of nets)."""
        bins = self._bins[layer]
        bx0, bx1 = int(rect[0] // BIN), int(rect[2] // BIN)
        by0, by1 = int(rect[1] // BIN), int(rect[3] // BIN)
        if bx0 == bx1 and by0 == by1:
            return bins.get((bx0, by0), ())
        return itertools.chain.from_iterable(bins.get((bx, by), ()) for bx in range(bx0, bx1 + 1)
                                             for by in range(by0, by1 + 1))

    def clear(self, layer, rect, net, space, same_net_too=False) -> bool:
        key = (layer, rect, net, space, same_net_too)
        hit = self._cache.get(key)
        if hit is not None:
            return hit
        ok = True
        lim = space - EPS
        x0, y0, x1, y1 = rect
        for r, n in self.near(layer, rect):
            if n == net and not same_net_too:
                continue
            dx = max(r[0] - x1, x0 - r[2])
            dy = max(r[1] - y1, y0 - r[3])
            g = 0.0 if dx <= EPS and dy <= EPS else max(dx, dy)
            if 0 <= g < lim and not (n == net and g == 0.0):
                ok = False
                break
        self._cache[key] = ok
        return ok


class NetIndex(Shapes):
    """Routed shapes, binned as Shapes, each with the node it was laid for;
    a net's shapes leave together when it is ripped up. Other nets' shapes
    are soft: a query returns the nets a rectangle would come too close to."""

    def __init__(self):
        super().__init__()
        self.by_net: dict[str, list] = {}

    def add(self, layer, rect, net, node=None):
        super().add(layer, rect, net)
        self.by_net.setdefault(net, []).append((layer, tuple(round(v, 4) for v in rect), node))

    def remove(self, net):
        """Rip up every shape of a net."""
        if not self.by_net.pop(net, None):
            return
        for layer in self.layers:
            self.layers[layer] = [it for it in self.layers[layer] if it[1] != net]
            bins = self._bins[layer]
            for key, items in bins.items():
                if any(it[1] == net for it in items):
                    bins[key] = [it for it in items if it[1] != net]
        self._cache.clear()

    def conflicts(self, layer, rect, net, space) -> frozenset:
        """The other nets with a shape closer than space to rect."""
        key = ("c", layer, rect, net, space)
        hit = self._cache.get(key)
        if hit is not None:
            return hit
        lim = space - EPS
        x0, y0, x1, y1 = rect
        out = set()
        for r, n in self.near(layer, rect):
            # closer than the spacing on both axes (touching or overlapping included)
            if n != net and n not in out and r[0] - x1 < lim and x0 - r[2] < lim \
                    and r[1] - y1 < lim and y0 - r[3] < lim:
                out.add(n)
        hit = self._cache[key] = frozenset(out)
        return hit

    def own_clear(self, layer, rect, net, space) -> bool:
        """No shape of the net itself closer than space (an mcon beside its own)."""
        lim = space - EPS
        x0, y0, x1, y1 = rect
        for r, n in self.near(layer, rect):
            if n != net:
                continue
            dx = max(r[0] - x1, x0 - r[2])
            dy = max(r[1] - y1, y0 - r[3])
            g = 0.0 if dx <= EPS and dy <= EPS else max(dx, dy)
            if 0 < g < lim:
                return False
        return True


class Grid:
    """Nodes at xs (default: every half site inside the cell) by the horizontal
    tracks between the rails; a node is named (layer, index into xs, track)."""

    def __init__(self, width: float, shapes: Shapes, xs=None, work=None, soft: NetIndex | None = None):
        t = template()
        self.t = t
        self.work = work      # the cell's counted work (udvolt.limits.SynthWork): nodes expanded
        self.w = width
        self.shapes = shapes  # fixed: binds every net
        self.soft = soft if soft is not None else NetIndex()   # routed: a cost to other nets
        self.hist: dict = {}  # node -> how often it was fought over
        self.pres = STRICT    # cost factor per other net a step comes too close to
        if xs is None:
            xs = [round(k * STEP_X, 4) for k in range(1, int(round(width / STEP_X)))]
        # a wire keeps half the li1 spacing from the cell edge, so cells abut
        lo, hi = t.li_w / 2 + t.li_space / 2, width - t.li_w / 2 - t.li_space / 2
        self.xs = sorted({round(x, 4) for x in xs if lo - EPS <= x <= hi + EPS})
        self.imax = len(self.xs) - 1
        self.jmin, self.jmax = 1, TRACKS - 2   # the tracks between the rails
        self._rects: dict = {}
        self.li_h = t.li_w / 2
        self.m1_h = template_m1_width() / 2
        self.mc_h = t.mcon / 2
        self.pad = (t.mcon / 2 + t.m1_mcon_end, t.mcon / 2 + t.m1_mcon)   # met1 over mcon: x, y half sizes
        self.li_sp = t.li_space
        self.m1_sp = template_m1_space()
        self.mc_sp = template_mcon_space()

    def xy(self, i, j):
        return self.xs[i], round(TRACK_Y0 + j * TRACK_PITCH, 4)

    def on_track(self, i) -> bool:
        """Whether node column i lies on a vertical met1 track."""
        k = (self.xs[i] - TRACK_X0) / SITE_W
        return abs(k - round(k)) < EPS

    def columns(self, x0, x1) -> range:
        """Node columns with x0 <= x <= x1."""
        return range(bisect.bisect_left(self.xs, x0 - EPS), bisect.bisect_right(self.xs, x1 + EPS))

    def node_rect(self, layer, i, j):
        key = (layer, i, j)
        r = self._rects.get(key)
        if r is None:
            x, y = self.xy(i, j)
            h = self.li_h if layer == LI else self.m1_h
            r = self._rects[key] = (x - h, y - h, x + h, y + h)
        return r

    def seg_rect(self, layer, a, b):
        key = (layer, a, b)
        r = self._rects.get(key)
        if r is None:
            ra, rb = self.node_rect(layer, *a), self.node_rect(layer, *b)
            r = self._rects[key] = (min(ra[0], rb[0]), min(ra[1], rb[1]), max(ra[2], rb[2]), max(ra[3], rb[3]))
        return r

    def via_rects(self, i, j):
        x, y = self.xy(i, j)
        m = (x - self.mc_h, y - self.mc_h, x + self.mc_h, y + self.mc_h)
        px, py = self.pad
        return m, (x - px, y - py, x + px, y + py)

    def legal(self, layer, rect, net):
        """Clear of every fixed shape of another net."""
        if layer == LI:
            return self.shapes.clear("li1", rect, net, self.li_sp)
        return self.shapes.clear("met1", rect, net, self.m1_sp)

    def conflicts(self, layer, rect, net) -> frozenset:
        """The other nets whose routed shapes rect comes too close to."""
        if layer == LI:
            return self.soft.conflicts("li1", rect, net, self.li_sp)
        return self.soft.conflicts("met1", rect, net, self.m1_sp)

    def via_legal(self, i, j, net):
        m, p = self.via_rects(i, j)
        return (self.shapes.clear("mcon", m, net, self.mc_sp, same_net_too=True)
                and self.soft.own_clear("mcon", m, net, self.mc_sp)
                and self.legal(M1, p, net) and self.legal(LI, self.node_rect(LI, i, j), net))

    def via_conflicts(self, i, j, net) -> frozenset:
        m, p = self.via_rects(i, j)
        return (self.soft.conflicts("mcon", m, net, self.mc_sp) | self.conflicts(M1, p, net)
                | self.conflicts(LI, self.node_rect(LI, i, j), net))

    def step_cost(self, base, node, conflicts) -> float:
        """PathFinder's cost of entering a node: its base, raised by its history
        and by the other nets it would come too close to."""
        return base * (1.0 + self.hist.get(node, 0.0)) * (1.0 + self.pres * len(conflicts))


def template_m1_width():
    from .rules import rule_table
    return rule_table().value("met1.1")


def template_m1_space():
    from .rules import rule_table
    return rule_table().value("met1.2")


def template_mcon_space():
    from .rules import rule_table
    return rule_table().value("mcon.2")


def window(grid: Grid, nodes, margin: int) -> tuple[int, int]:
    """Node columns from ``margin`` left of the leftmost of nodes to as far right of the rightmost."""
    return max(0, min(n[1] for n in nodes) - margin), min(grid.imax, max(n[1] for n in nodes) + margin)


def astar_near(grid: Grid, net, sources, is_goal, near, margin: int, **kw):
    """A* held to the columns within ``margin`` of the nodes ``near`` (a
    blocked net then searches its own neighbourhood, not the whole cell);
    the whole cell only where that finds no path."""
    if near:
        path = astar(grid, net, sources, is_goal, window=window(grid, near, margin), **kw)
        if path is not None or window(grid, near, margin) == (0, grid.imax):
            return path
    return astar(grid, net, sources, is_goal, **kw)


def astar(grid: Grid, net, sources: set, is_goal, cost=(2.0, 1.0, 4.0), limit=NET_SEARCH, goal_box=None,
          window=None):
    """Cheapest path from any source node (layer, i, j) to a goal node, or
    None past ``limit`` nodes. ``is_goal(node)`` is False, True, or the extra
    cost of ending there (a pin whose landing comes near another net): a
    goal with a cost is taken only when nothing cheaper ends the search.
    goal_box (i0, i1, j0, j1), when the goals lie
    in it, steers the search (A* with the node-step distance to the box:
    never more than the cost). ``window`` (i0, i1) holds the search to those
    node columns. The nodes expanded count against the cell's
    MAX_MAZE_NODES (grid.work): the search stops the cell where it would pass it."""
    work = grid.work
    room = work.left("maze_nodes") if work is not None else None
    seen: dict = {}
    try:
        return _astar(grid, net, sources, is_goal, cost, limit, goal_box, seen, room, window)
    finally:
        if work is not None:
            work.spend("maze_nodes", len(seen))


def _astar(grid, net, sources, is_goal, cost, limit, goal_box, seen, room, window):
    li_c, m1_c, via_c = cost
    i_lo, i_hi = window or (0, grid.imax)
    least = min(li_c, m1_c)

    def h(i, j):
        if goal_box is None:
            return 0.0
        i0, i1, j0, j1 = goal_box
        return least * (max(0, i0 - i, i - i1) + max(0, j0 - j, j - j1))

    frontier = []
    tie = itertools.count()
    for s in sources:
        heapq.heappush(frontier, (h(s[1], s[2]), next(tie), 0.0, s, None))
    came = {}
    best = None          # (cost, node): the cheapest goal with an extra cost so far

    def path_to(node):
        path = [node]
        while came[path[-1]] is not None:
            path.append(came[path[-1]])
        return path[::-1]

    while frontier:
        f, _, c, node, prev = heapq.heappop(frontier)
        if best is not None and f >= best[0]:
            return path_to(best[1])
        if node in seen:
            continue
        seen[node] = c
        came[node] = prev
        if prev is not None:
            extra = is_goal(node)
            if extra is True or (extra is not False and extra <= 0):
                return path_to(node)
            if extra is not False and (best is None or c + extra < best[0]):
                best = (c + extra, node)
        if len(seen) > limit:
            break
        if room is not None and len(seen) > room:
            return None       # the finally of astar counts it: past the cell's limit
        layer, i, j = node
        steps = [(layer, i + 1, j), (layer, i - 1, j), (layer, i, j + 1), (layer, i, j - 1)]
        for nxt in steps:
            L, ni, nj = nxt
            if not (i_lo <= ni <= i_hi and grid.jmin <= nj <= grid.jmax) or nxt in seen:
                continue
            seg = grid.seg_rect(L, (i, j), (ni, nj))
            if not grid.legal(L, seg, net):
                continue
            base = (li_c if L == LI else m1_c) * (1.0 if ni != i else 1.5)
            g = c + grid.step_cost(base, nxt, grid.conflicts(L, seg, net))
            heapq.heappush(frontier, (g + h(ni, nj), next(tie), g, nxt, node))
        other = (M1 if layer == LI else LI, i, j)
        if other not in seen and grid.via_legal(i, j, net) and _clear_of_own_vias(grid, came, node):
            g = c + grid.step_cost(via_c, other, grid.via_conflicts(i, j, net))
            heapq.heappush(frontier, (g + h(i, j), next(tie), g, other, node))
    return path_to(best[1]) if best is not None else None


def _clear_of_own_vias(grid: Grid, came: dict, node) -> bool:
    """A via at node keeps the mcon spacing from the vias earlier on its own
    path: those are not among the committed shapes yet."""
    m = grid.via_rects(node[1], node[2])[0]
    lim = grid.mc_sp - EPS
    a = node
    while came.get(a) is not None:
        b = came[a]
        if a[0] != b[0] and (a[1], a[2]) != (node[1], node[2]):
            r = grid.via_rects(a[1], a[2])[0]
            dx = max(r[0] - m[2], m[0] - r[2])
            dy = max(r[1] - m[3], m[1] - r[3])
            if max(dx, dy) < lim:
                return False
        a = b
    return True


def commit_path(grid: Grid, net, path, out: list):
    """Add a path's rectangles to the routed shapes (so later nets see them),
    each with the node it was laid for, and to out."""
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            m, p = grid.via_rects(a[1], a[2])
            for layer, r in (("mcon", m), ("met1", p), ("li1", grid.node_rect(LI, a[1], a[2]))):
                grid.soft.add(layer, r, net, b)
                out.append((layer, r, net))
        else:
            layer = "li1" if a[0] == LI else "met1"
            r = grid.seg_rect(a[0], a[1:], b[1:])
            grid.soft.add(layer, r, net, b)
            out.append((layer, r, net))


def net_nodes(grid: Grid, net, layer_name, rects, clean: bool = False):
    """Grid nodes whose centre lies on one of the rectangles (so a wire from
    there joins them), legal for the net; with ``clean``, also clear of every
    other net's routed shapes."""
    layer = LI if layer_name == "li1" else M1
    nodes = set()
    for r in rects:
        j0 = max(grid.jmin, math.ceil((r[1] - TRACK_Y0 - EPS) / TRACK_PITCH))
        j1 = min(grid.jmax, math.floor((r[3] - TRACK_Y0 + EPS) / TRACK_PITCH))
        for i in grid.columns(r[0], r[2]):
            for j in range(j0, j1 + 1):
                rect = grid.node_rect(layer, i, j)
                if (layer, i, j) not in nodes and grid.legal(layer, rect, net) \
                        and not (clean and grid.conflicts(layer, rect, net)):
                    nodes.add((layer, i, j))
    return nodes


def clean_first(grid: Grid, net, layer_rects) -> list:
    """Start nodes on [(layer, rects)]: those clear of other nets' routed
    shapes first (in the order a router that saw them as walls would take
    them), then the rest."""
    clean = functools.reduce(operator.or_, (net_nodes(grid, net, layer, rects, clean=True)
                                            for layer, rects in layer_rects))
    every = functools.reduce(operator.or_, (net_nodes(grid, net, layer, rects) for layer, rects in layer_rects))
    return list(clean) + [n for n in every if n not in clean]


def _contains_center(r, xy):
    x, y = xy
    return r[0] - EPS <= x <= r[2] + EPS and r[1] - EPS <= y <= r[3] + EPS


def components(rects):
    """Groups of touching rectangles."""
    groups: list[list] = []
    for r in rects:
        hit = [g for g in groups if any(_gap(r, q) == 0.0 for q in g)]
        merged = [r] + [q for g in hit for q in g]
        groups = [g for g in groups if g not in hit] + [merged]
    return groups
