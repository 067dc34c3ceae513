"""The router and placer of issue 18: negotiated congestion, counted order
search, the unroutable cell's one line, supply-tied gates, contacts of any W.
(DRC and LVS of the trial cells named here: tests/test_newuser_cells.py.)"""
import pytest

from udvolt import limits, maze
from udvolt.draw import contact_centres
from udvolt.library import ROOT
from udvolt.netlist import NetlistError, read_cell
from udvolt.synth import synthesise_file
from udvolt.template import GRID, template

NEWUSER = ROOT / "tests" / "cases" / "cdl" / "newuser"
CELLS = ROOT / "cells"


def _gap(a, b):
    dx = max(b.x0 - a.x1, a.x0 - b.x1)
    dy = max(b.y0 - a.y1, a.y0 - b.y1)
    return max(dx, dy)


@pytest.mark.parametrize("steps", range(84, 400))
def test_contact_centres_keep_licon2_at_every_width(steps):
    """Every W on the grid from 0.42 to 2 um, at an on-grid and an off-grid
    centre: contacts a full licon.1 + licon.2 apart, inside the end overlap."""
    t = template()
    w = round(steps * GRID, 4)
    for y0 in (0.5, 0.505):
        c = contact_centres(y0, round(y0 + w, 4))
        assert all(round(b - a, 4) >= t.licon + t.licon_space for a, b in zip(c, c[1:])), (w, y0, c)
        assert c[0] - t.licon / 2 >= y0 + t.diff_licon_end - 1e-9
        assert c[-1] + t.licon / 2 <= y0 + w - t.diff_licon_end + 1e-9


def test_w1135_cell_contacts_meet_licon2():
    """W = 1.135 um (227 grid steps): the drawn contacts of the synthesised cell."""
    t = template()
    lay = synthesise_file(NEWUSER / "udvolt_trial_w1135_1.cdl", "udvolt_trial_w1135_1")
    licons = [s for s in lay.canvas.shapes() if s.layer == "licon1"]
    assert len(licons) >= 3
    close = [(a, b) for i, a in enumerate(licons) for b in licons[i + 1:] if 0 < _gap(a, b) < t.licon_space - 1e-9]
    assert not close, close
    # the pfet's three contacts in one column, a pitch apart
    col = sorted((s for s in licons if s.y0 > t.pdiff_bot - 1e-9), key=lambda s: (s.x0, s.y0))
    ys = [s.y0 for s in col if s.x0 == col[0].x0]
    assert len(ys) == 3 and {round(b - a, 4) for a, b in zip(ys, ys[1:])} == {t.licon + t.licon_space}


def _connected(shapes, net, a, b) -> bool:
    """Whether two li1 rectangles of a net are joined through its li1, mcon and met1."""
    mine = [s for s in shapes if s.net == net and s.layer in ("li1", "met1", "mcon") and s.purpose == "drawing"]
    touch = lambda p, q: _gap(p, q) <= 0 and (p.layer == q.layer or "mcon" in (p.layer, q.layer))
    seen, todo = {a}, [a]
    while todo:
        p = todo.pop()
        for q in mine:
            if q not in seen and touch(p, q):
                seen.add(q)
                todo.append(q)
    return b in seen


def test_supply_tied_gates_are_routed_to_their_rails():
    """The nfet gate tied to VDDH and the pfet gate tied to VSS each reach
    their rail through the drawn li1/mcon/met1 (LVS of the same cell:
    test_newuser_cells)."""
    from udvolt.canvas import new_canvas
    from udvolt.place import place_chains
    from udvolt.route import _route_setup
    lay = synthesise_file(NEWUSER / "udvolt_trial_tied_1.cdl", "udvolt_trial_tied_1")
    shapes = lay.canvas.shapes()
    pl = lay.placement
    for net in ("VDDH", "VSS"):
        gate = next(g for g in pl.gates if g.net == net and g.pc)
        pad = next(s for s in shapes if s.layer == "li1" and s.net == net
                   and s.x0 <= gate.x <= s.x1 and s.y0 <= gate.pc_y <= s.y1)
        rail_y = 0.0 if net == "VSS" else lay.height
        rail = next(s for s in shapes if s.layer == "met1" and s.net == net and s.y0 <= rail_y <= s.y1)
        assert _connected(shapes, net, pad, rail), net
    # the router was asked for them: the supply nets are among its routed nets
    cell = read_cell(NEWUSER / "udvolt_trial_tied_1.cdl", "udvolt_trial_tied_1")
    assert {"VDDH", "VSS"} <= set(_route_setup(new_canvas(cell.name), place_chains(cell))["order"])


def test_untied_supplies_are_not_routed():
    """A cell whose every supply piece touches its rail routes no supply net."""
    from udvolt.canvas import new_canvas
    from udvolt.place import compact_plans, place_compact
    from udvolt.route import _route_setup
    cell = read_cell(CELLS / "udvolt_nand2_1.cdl", "udvolt_nand2_1")
    pl = place_compact(cell, compact_plans(cell)[0])
    assert not {"VDDH", "VSS"} & set(_route_setup(new_canvas(cell.name), pl)["order"])


@pytest.mark.parametrize("placements", [1, 2])
def test_unroutable_cell_names_its_nets_and_widest_width(monkeypatch, placements):
    """Held to one or two placements and two rounds each, the flip-flop does not
    route: one line naming the file, line, the limit, the nets left and the widest
    width tried (the widest of the placements tried)."""
    from udvolt.place import compact_plans, compact_sites
    monkeypatch.setattr(limits, "NEGOTIATE_ROUNDS", 2)
    monkeypatch.setattr(limits, "MAX_PLACEMENTS", placements)
    path = CELLS / "udvolt_dfxtp_1.cdl"
    cell = read_cell(path, "udvolt_dfxtp_1")
    widest = max(compact_sites(cell, p) for p in compact_plans(cell)[:placements])
    with pytest.raises(NetlistError) as exc:
        synthesise_file(path, "udvolt_dfxtp_1")
    msg = str(exc.value)
    assert "\n" not in msg
    assert msg.startswith(f"{path}:")
    assert f"limit of {placements} placements tried" in msg
    assert "nets left unrouted: " in msg and msg.endswith(f"widest width tried {widest} sites")
    nets = msg.split("nets left unrouted: ")[1].split(";")[0].split(", ")
    assert nets and set(nets) <= cell.nets()


def test_negotiation_resolves_what_one_strict_pass_cannot():
    """The flip-flop's narrowest placement without split columns: a strict pass
    (the first round) leaves nets in conflict; the rounds after it route them all."""
    from udvolt.canvas import new_canvas
    from udvolt.place import compact_plans, place_compact
    from udvolt.route import route_chains
    cell = read_cell(CELLS / "udvolt_dfxtp_1.cdl", "udvolt_dfxtp_1")
    pl = place_compact(cell, next(p for p in compact_plans(cell) if not any(q.split for q in p.order)))
    with pytest.raises(maze.RouteError) as exc:
        route_chains(new_canvas(cell.name), pl, rounds=1)
    assert len(exc.value.nets) > 1
    work = limits.work_for(cell)
    pins = route_chains(new_canvas(cell.name), pl, work=work)
    assert {"CLK", "D", "Q"} <= set(pins)
    assert 1 < work.route_attempts <= limits.NEGOTIATE_ROUNDS


def test_order_search_is_counted():
    """Past COMPACT_STATES the column orders come from the counted greedy
    walk: a 200-device chain's orders within COMPACT_VISITS states, each
    column one stage, every order as few breaks as the stages allow."""
    from udvolt.bench import chain_name, write_chain
    from udvolt.place import compact_orders
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        cell = read_cell(write_chain(200, d), chain_name(200))
        orders = compact_orders(cell)
    assert 0 < len(orders) <= limits.COMPACT_ORDERS
    first = orders[0]
    breaks = sum(1 for a, b in zip(first, first[1:]) if (a.nr, a.pr) != (b.nl, b.pl))
    # two inverters share their rail contact; a pair can share no more
    assert breaks <= len(first) // 2

