"""Dense row cells: one n and one p diffusion shared across stages, Euler
orders over the whole cell, the kit's widths, the tap distance, and a router that
tries orders and tracks before it widens a cell. What every library cell's layout
must show (no tap in a logic cell, the shifters' widths, VDDL pins past the bar)
is in test_synth.py, beside the one synthesis of each cell it shares."""
import pytest

from built import layout

from udvolt import kit
from udvolt.library import CELLS, spec
from udvolt.netlist import read_cdl
from udvolt.place import (CompactPlan, compact_columns, compact_orders, compact_plans, contact_pitch,
                          place_compact)
from udvolt.synth import synthesise_file
from udvolt.template import SITE_W, latchup_reach, max_tap_pitch_sites

# the cells of this library that the kit's hd library has at the same drive
KIT_FAMILIES = ("inv", "buf", "nand2", "nor2")


def _cell(name):
    return read_cdl(spec(name).cdl)[name]


@pytest.mark.parametrize("c", [c for c in CELLS if c.kit_peer and c.name.split("_")[1] in KIT_FAMILIES],
                         ids=lambda c: c.name)
def test_no_wider_than_the_kit(c):
    """The kit's width read from its own LEF, in sites of the same width."""
    lay = layout(c.name)
    peer = kit.macro(c.kit_peer)
    assert peer.site_width == pytest.approx(SITE_W)
    assert kit.within_kit_width(lay.sites, peer), (lay.sites, peer.sites)


@pytest.mark.parametrize("extra,verdict", [(0, True), (1, False)], ids=["as-wide", "one-site-wider"])
def test_kit_width_gate(extra, verdict):
    """The gate on the kit's own inv_1 width: as wide passes, one site wider fails."""
    peer = kit.macro("inv_1")
    assert kit.within_kit_width(peer.sites + extra, peer) is verdict


@pytest.mark.parametrize("name", ["udvolt_buf_1", "udvolt_buf_2", "udvolt_buf_4"])
def test_buffer_is_one_n_and_one_p_diffusion(name):
    """Both stages on one diffusion each, joined at a shared rail contact."""
    plan = compact_plans(_cell(name))[0]
    cols, gates = compact_columns(_cell(name), plan)
    starts = [c for c in cols if c[5] is None]
    assert len(starts) == 1                     # no diffusion break anywhere
    rails = {(c[1], c[2]) for c in cols}
    assert ("VSS", "VDDH") in rails
    assert len(gates) == len(cols) - 1


def test_euler_order_spans_the_whole_cell():
    """nand2: the series n pair and the parallel p pair meet in one order of
    two gates and three shared columns; every device is drawn once."""
    cell = _cell("udvolt_nand2_1")
    orders = compact_orders(cell)
    assert orders and all(len(o) == 2 for o in orders)
    cols, _ = compact_columns(cell, CompactPlan(orders[0]))
    assert len(cols) == 3
    pl = place_compact(cell, compact_plans(cell)[0])
    assert sorted(d.name for d, *_ in pl.drawn_fingers()) == sorted(d.name for d in cell.devices)


def test_mismatched_widths_keep_the_overhang():
    """Where fingers of two widths share a contact, the narrower finger's gate
    moves away from it: a plain pitch would put the wider diffusion's corner
    under the narrower gate's end cap."""
    from udvolt.netlist import Subckt
    cell = _cell("udvolt_inv_1")
    n, p = cell.devices if cell.devices[0].polarity == "n" else cell.devices[::-1]
    from dataclasses import replace
    n2 = replace(n, name="XMN2", gate="Y", drain="Z", w=0.42)
    p2 = replace(p, name="XMP2", gate="Y", drain="Z", w=0.64)
    two = Subckt(cell.name, cell.pins + ["Z"], [n, p, n2, p2], cell.path)
    order = compact_orders(two)[0]
    cols, gates = compact_columns(two, CompactPlan(order))
    shared = [c for c in cols[1:-1] if c[5] is not None]
    assert shared
    pitches = [round(b[0] - a[0], 4) for a, b in zip(gates, gates[1:])]
    assert max(pitches) > contact_pitch(n.l)


def test_tap_cell_is_one_site():
    c = spec("udvolt_tap")
    assert layout(c.name).sites == 1


def test_router_widens_one_site_at_a_time(monkeypatch):
    """When no order or track routes, the cell grows by one site and says so."""
    from udvolt import route
    from udvolt.maze import RouteError
    real = route.route_chains

    def refuse_dense(canvas, pl, **kw):
        if pl.widened == 0:
            raise RouteError("refused for the test")
        return real(canvas, pl, **kw)

    monkeypatch.setattr(route, "route_chains", refuse_dense)
    c = spec("udvolt_inv_2")
    dense = synthesise_file(c.cdl, c.name)
    assert dense.placement.widened == 1
    monkeypatch.undo()
    plain = synthesise_file(c.cdl, c.name)
    assert plain.placement.widened == 0
    assert plain.sites < dense.sites <= plain.sites + 1


def test_tap_pitch_comes_from_the_latchup_rule():
    assert latchup_reach() == pytest.approx(15.0)
    assert max_tap_pitch_sites() == int(2 * latchup_reach() / SITE_W)


def _tap_row(tmp_path, span_sites, top):
    """udvolt_inv_1 midway between two taps span_sites apart (contact to contact)."""
    from udvolt.place import tap_pitch_rows
    from udvolt.write.gds import write_array_gds
    fills = {c.name: c.sites for c in CELLS if c.role == "fill"}
    names = ["udvolt_tap", "udvolt_inv_1", *fills]
    lays = [layout(n) for n in names]
    rows = tap_pitch_rows({"udvolt_inv_1": 3}, fills, "udvolt_tap", spec("udvolt_tap").sites, span_sites)
    gds = tmp_path / f"{top}.gds"
    write_array_gds(gds, top, lays, rows)
    return gds


@pytest.mark.parametrize("past", [0, 1], ids=["at-limit", "one-site-past"])
def test_tap_pitch_check(tmp_path, past):
    """Magic drc(full) on udvolt_inv_1 midway between two tap cells as far apart
    as the library allows (template.max_tap_pitch_sites, 65 sites): clean; one
    site further apart: the latch-up errors LU.2/LU.3 and nothing else (the
    verdict is udvolt.verify.drc.magic_drc_clean)."""
    from udvolt.verify.drc import magic_drc, magic_drc_clean
    span = max_tap_pitch_sites() + past
    r = magic_drc(_tap_row(tmp_path, span, "row"), "row", tmp_path / "m")
    assert magic_drc_clean(r.count) is (past == 0), r.by_rule
    if past:
        assert set(r.by_rule) == {"LU.2", "LU.3"}, r.by_rule


ISLAND_CASES = "cdl/vddl_island.cdl"


@pytest.mark.parametrize("name", ["udvolt_t_vddl_inv", "udvolt_t_vddl_wide"])
def test_vddl_pfet_too_tall_for_the_island_grows_it(cases, tmp_path, name):
    """The common 0.64 um pfet in the VDDL domain: the island grows (the VDDH
    well rises) rather than fold it below the minimum width; the cell passes
    both DRC decks between taps and LVS."""
    from udvolt.flow import extract_for_lvs
    from udvolt.place import island_rows
    from udvolt.verify.drc import magic_drc
    from udvolt.verify.klayout_drc import klayout_drc
    from udvolt.verify.lvs import netgen_lvs
    from udvolt.write.gds import write_array_gds, write_cell_gds
    cdl = cases / ISLAND_CASES
    lay = synthesise_file(cdl, name)
    pl = lay.placement
    assert pl.lift > 0 and pl.island is not None
    assert island_rows(pl.lift)[2] > island_rows()[2]
    widths = {w for d, _, _, w in pl.drawn_fingers() if d.name == "XMP"}
    assert widths == {0.64}
    tap = spec("udvolt_tap")
    tl = layout(tap.name)
    gds = tmp_path / "t.gds"
    write_array_gds(gds, "t", [tl, lay], [[(tap.name, False), (name, False), (tap.name, False)]])
    m, k = magic_drc(gds, "t", tmp_path / "m"), klayout_drc(gds, "t", tmp_path / "k")
    assert m.count == 0 and k.count == 0, (m.by_rule, k.by_rule)
    write_cell_gds(lay, tmp_path / "c.gds")
    sp = extract_for_lvs(tmp_path / "c.gds", name, tmp_path / "l")
    r = netgen_lvs(sp, name, cdl, name, tmp_path / "l")
    assert r.match, r.summary


def test_vddl_pfet_no_island_holds_names_the_widths_that_fit(cases):
    from udvolt.netlist import NetlistError
    with pytest.raises((NetlistError,)) as err:
        synthesise_file(cases / ISLAND_CASES, "udvolt_t_vddl_odd")
    msg = str(err.value)
    assert "vddl_island.cdl:" in msg and "XMP" in msg and "W=0.8" in msg and "0.42 to 0.735" in msg
    assert "\n" not in msg


def test_abutment_array_keeps_the_tap_distance():
    """The abutment array puts a tap wherever the cells since the last one
    would pass the library's tap distance, so its latch-up check holds."""
    from udvolt.flow import array_rows
    room = max_tap_pitch_sites() - spec("udvolt_tap").sites
    sites = {"udvolt_tap": 1, "big": 40, "small": 3}
    for row in array_rows(["big", "small"], sites=sites):
        run = 0
        for name, _ in row:
            run = 0 if name == "udvolt_tap" else run + sites[name]
            assert run <= room
        assert ("big", False) in row and ("small", True) in row


def test_parallel_devices_give_distinct_orders(cases):
    """Parallel devices on one gate draw alike: orders that differ only in which
    of them takes a column are one order (the limit is not filled with copies),
    and each order still draws every device once."""
    from udvolt.netlist import read_cell
    cell = read_cell(cases / "cdl" / "parallel_inv.cdl", "par_buf")
    orders = compact_orders(cell)
    sig = [tuple((p.gate, p.nl, p.nr, p.pl, p.pr, p.wn, p.wp) for p in o) for o in orders]
    assert len(orders) > 1
    assert len(set(sig)) == len(sig)
    for o in orders:
        assert sorted(d.name for p in o for d in (p.n, p.p)) == sorted(d.name for d in cell.devices)
    # at most: 2 orientations of each stage, in either order (both stages end on the rail)
    assert len(orders) <= 8


def _chain_cell(name):
    from udvolt.netlist import read_cell
    return read_cell(spec(name).cdl, name)


def test_runs_of_three_share_a_contact_across_a_gate_net_change():
    """The lvt chain of udvolt_lsdcvs_1 changes gate net once (A to AN) between
    runs of three or more fingers: their poly contacts sit mid-run, so the
    change costs no second contact column (the n contacts stay one gate pitch
    apart along the whole chain)."""
    from udvolt.place import gate_pitch, place_chains
    pl = place_chains(_chain_cell("udvolt_lsdcvs_1"), 0, (1,))
    lvt = sorted(c.x for c in pl.contacts if c.region == "n" and c.x > pl.island.well[2])
    gaps = {round(b - a, 4) for a, b in zip(lvt, lvt[1:])}
    assert gaps == {gate_pitch(0.15)}, gaps
    gates = [g for g in pl.gates if g.region == "n" and g.x > pl.island.well[2]]
    assert {g.net for g in gates} == {"A", "AN"}
    # one poly contact per run, none on a run's end gate
    pcs = [g for g in gates if g.pc]
    assert len(pcs) == 2
    for g in pcs:
        same = [o for o in gates if o.net == g.net]
        assert min(o.x for o in same) < g.x < max(o.x for o in same)


def test_island_may_sit_between_n_chains():
    """An n chain laid right of the VDDL island fills the well spacing the
    island keeps from the cell's end: narrower than every n chain left of it,
    and the placer tries the narrowest variant first."""
    from udvolt.place import chain_variants, place_chains
    cell = _chain_cell("udvolt_lsdcvs_1")
    variants = chain_variants(cell)
    widths = [w for _, w in variants]
    assert widths == sorted(widths)
    assert variants[0][0] != ()
    assert widths[0] < place_chains(cell, 0, ()).width
    pl = place_chains(cell, 0, variants[0][0])
    x0, _, x1, _ = pl.island.well
    nx = [c.x for c in pl.contacts if c.region == "n"]
    assert min(nx) < x0 and max(nx) > x1


def test_no_literal_dimensions_in_placement_and_routing():
    """place.py, route.py and maze.py take every dimension from rules.py and
    template.py: the only float literals left are zero, halves and unit factors,
    the router's step costs and the float tolerances (100 and 1000: the negotiated router's
    ceiling of the present factor and its strict first round, cost factors)."""
    import ast
    from pathlib import Path
    import udvolt
    allowed = {0.0, 0.5, 1.0, 1.5, 2.0, 4.0, 100.0, 1000.0}
    for name in ("place.py", "route.py", "maze.py"):
        tree = ast.parse((Path(udvolt.__file__).parent / name).read_text())
        found = [(n.lineno, n.value) for n in ast.walk(tree) if isinstance(n, ast.Constant)
                 and isinstance(n.value, float) and n.value not in allowed and abs(n.value) > 1e-3]
        assert not found, (name, found)
