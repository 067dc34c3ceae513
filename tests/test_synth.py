"""The synthesiser's steps, the rule table, the two placement back ends, and what every library
cell's layout must show. Each library cell is synthesised once per back end in a test process
(tests/built.py layout) and shared by the tests here that read it; the limit tests synthesise
under their patched limit for themselves."""
import pytest

from built import layout

from udvolt import rules
from udvolt.euler import euler_paths
from udvolt.fold import finger_count, min_fingers
from udvolt.library import CELLS, spec
from udvolt.route import access_points
from udvolt.verify.pin_access import enough_access
from udvolt.template import ROW_H, SITE_W, template


def test_rule_values_come_from_kit_files():
    t = rules.rule_table()
    assert t.value("nwell.2a") == 1.27
    assert t.value("difftap.3", "Diffusion spacing") == 0.27
    assert t.entries("poly.7")[0].source.startswith(str(rules.magic_tech_path()))
    assert rules.gds_layer("areaid", "standardc") == (81, 4)


def test_missing_rule_file_is_named(monkeypatch, tmp_path):
    missing = tmp_path / "nope.tech"
    monkeypatch.setenv("UDVOLT_MAGIC_TECH", str(missing))
    rules.rule_table.cache_clear()
    try:
        with pytest.raises(rules.RuleFileError, match=str(missing)):
            rules.rule_table()
    finally:
        rules.rule_table.cache_clear()


def test_template_is_fixed():
    assert ROW_H == pytest.approx(4.08) and SITE_W == pytest.approx(0.46)
    t = template()
    assert t.ndiff_top + t.nwell_ndiff <= t.nwell_bot <= t.pdiff_bot - t.nwell_pdiff


def test_ratioed_devices_fold_as_ratioed():
    t = template()
    # a 3:1 pull-down pair: three fingers against one, not a symmetric pair
    assert min_fingers(3 * t.wn_max, t.wn_max) == 3
    assert min_fingers(t.wn_max, t.wn_max) == 1
    # a stage keeps every finger on the grid and its W sum exact
    assert finger_count([(2.6, t.wn_max), (4.0, t.wp_max)], 0.42) == 4


def test_euler_path_covers_every_finger():
    edges = [("VSS", "Y", i) for i in range(4)]
    (trail,) = euler_paths(edges, start="VSS")
    assert sorted(trail[1::2]) == [0, 1, 2, 3]
    assert trail[0::2] == ["VSS", "Y", "VSS", "Y", "VSS"]
    assert len(euler_paths([("a", "b", 1), ("c", "d", 2)])) == 2


@pytest.mark.parametrize("c", [c for c in CELLS if c.role == "logic"], ids=lambda c: c.name)
def test_signal_pins_offer_two_access_points(c):
    lay = layout(c.name)
    for name, pin in lay.pins.items():
        if pin.use == "SIGNAL":
            assert pin.layer == "li1"
            assert enough_access(len(access_points(pin.rects, lay.width))), name


def _shapes(backend, c):
    lay = layout(c.name, backend)
    assert lay.canvas.backend == backend
    return sorted((s.layer, s.purpose, s.x0, s.y0, s.x1, s.y1) for s in lay.canvas.shapes()), lay


@pytest.mark.parametrize("c", CELLS, ids=lambda c: c.name)
def test_laygo2_and_gdstk_paths_draw_the_same(c):
    a, _ = _shapes("laygo2", c)
    b, _ = _shapes("gdstk", c)
    assert a == b and a


def test_gdstk_path_passes_signoff(tmp_path):
    """The plain gdstk path, checked by the same decks and LVS as the laygo2 one."""
    from udvolt.verify.drc import magic_drc
    from udvolt.verify.klayout_drc import klayout_drc
    from udvolt.flow import extract_for_lvs
    from udvolt.verify.lvs import netgen_lvs
    from udvolt.write.gds import write_array_gds, write_cell_gds
    c, tap = spec("udvolt_buf_2"), spec("udvolt_tap")
    lay, tl = layout(c.name, "gdstk"), layout(tap.name, "gdstk")
    assert lay.canvas.backend == "gdstk"
    gds = tmp_path / "t.gds"
    write_array_gds(gds, "t", [tl, lay], [[(tap.name, False), (c.name, False), (tap.name, False)]])
    assert magic_drc(gds, "t", tmp_path / "m").count == 0
    assert klayout_drc(gds, "t", tmp_path / "k").count == 0
    write_cell_gds(lay, tmp_path / "c.gds")
    sp = extract_for_lvs(tmp_path / "c.gds", c.name, tmp_path / "l")
    assert netgen_lvs(sp, c.name, c.cdl, c.name, tmp_path / "l").match


@pytest.mark.parametrize("backend", ["laygo2", "gdstk"])
def test_every_cell_synthesises_within_the_limit(backend):
    """Every library cell within the counted limits of udvolt.limits (placements
    tried, routing attempts, maze nodes expanded), either back end: a cell past
    one stops with NetlistError, and the counts it used come with its layout."""
    from udvolt.limits import COUNTS, limit_of, within_limit
    used = {}
    for c in CELLS:
        lay = layout(c.name, backend)
        assert lay.canvas.backend == backend
        used[c.name] = lay.work.counts()
    for count in COUNTS:
        top = max(used, key=lambda n: used[n][count])
        print(f"\n{backend}: {count} at most {used[top][count]} ({top}) of {limit_of(count)}", end="")
        over = {n: u[count] for n, u in used.items() if not within_limit(u[count], limit_of(count))}
        assert not over, (count, limit_of(count), over)
    # the chain router's cells route over several rounds; a compact cell tries several plans
    assert used["udvolt_lsdcvs_en_1"]["route_attempts"] > 1 and used["udvolt_dlxtp_1"]["placements"] > 1


def _free_counts(cell: str) -> tuple[dict, int]:
    """A cell's counted work and sites under the limits as they stand (once per cell and process)."""
    free = layout(cell)
    return free.work.counts(), free.sites


# a compact cell that tries several placements (split-gate plans first), the chain-placed cell
# that does (udvolt_lsdcvs_en_1: its island variants), and one whose net negotiation takes rounds
@pytest.mark.parametrize("cell,count", [("udvolt_dlxtp_1", "placements"), ("udvolt_lsdcvs_en_1", "placements"),
                                        ("udvolt_lsdcvs_4", "route_attempts"),
                                        ("udvolt_lsdcvs_4", "maze_nodes")])
@pytest.mark.parametrize("side", ["at_need", "one_below"])
def test_limit_at_a_cells_need(monkeypatch, side, cell, count):
    """A limit set to exactly what a cell needs lets it through with the same
    layout; one below stops it with one line naming the file, line, cell and
    the count (udvolt.limits.within_limit is the verdict)."""
    from udvolt import limits
    from udvolt.netlist import NetlistError
    from udvolt.synth import synthesise_file
    c = spec(cell)
    counts, sites = _free_counts(cell)
    need = counts[count]
    assert need > 1, (cell, count, need)      # the count is spent more than once
    name, what = limits.COUNTS[count]
    monkeypatch.setattr(limits, name, need if side == "at_need" else need - 1)
    if side == "at_need":
        lay = synthesise_file(c.cdl, c.name)
        assert lay.work.counts() == counts and lay.sites == sites
        return
    with pytest.raises(NetlistError) as e:
        synthesise_file(c.cdl, c.name)
    msg = str(e.value)
    assert "\n" not in msg
    assert msg.startswith(f"{c.cdl}:") and f"{cell}: synthesis stopped at its limit of {need - 1} {what} " \
        f"(udvolt.limits.{name})" in msg, msg


# ---- every library cell's layout, read from the synthesis this module shares ----------------------
# (in this module so that one worker synthesises each cell once for all of them)

def test_no_tap_in_logic_cells():
    """Taps belong to udvolt_tap: no logic cell draws tap diffusion, except a
    VDDL island's own n+ tap."""
    for c in CELLS:
        if c.role != "logic":
            continue
        lay = layout(c.name)
        taps = [s for s in lay.canvas.shapes() if s.layer == "tap"]
        island = getattr(lay.placement, "island", None)
        assert len(taps) == (1 if island else 0), c.name


@pytest.mark.parametrize("name", ["udvolt_lsdcvs_1", "udvolt_lsdcvs_2", "udvolt_lsdcvs_4",
                                  "udvolt_lsdcvs_en_1", "udvolt_lsdcvs_en_2"])
def test_shifter_sites(name):
    """The shifters' widths (issue 7 asks for at most 20 sites; reports/cells.md
    gives the figure beside the kit's lpflow_lsbuf cells): no wider than this
    placer reached with issue 17's output stage, and no cell widened by the router."""
    lay = layout(name)
    # udvolt_lsdcvs_en_1: 45 with its three EN pull-ups on NL, NS and PK (41 before them)
    reached = {"udvolt_lsdcvs_1": 38, "udvolt_lsdcvs_2": 40, "udvolt_lsdcvs_4": 42,
               "udvolt_lsdcvs_en_1": 45, "udvolt_lsdcvs_en_2": 43}
    assert lay.sites <= reached[name], lay.sites
    assert lay.placement.widened == 0


@pytest.mark.parametrize("name", [c.name for c in CELLS if "VDDL" in c.name or c.shifter
                                  or "enabled_shifter" in c.tags])
def test_vddl_cell_pins_reachable_past_the_bar(name):
    """A block router lands on a VDDL cell's pin from met2 with a via1: its
    met2 pad must clear the cell's VDDL met2 bar, so every signal pin offers two
    access points outside that band (the two-domain block's detailed router
    shorted pins boxed in under the bar)."""
    from udvolt.route import access_points, vddl_bar_band
    lay = layout(name)
    lo, hi = vddl_bar_band()
    for p in lay.pins.values():
        if p.use != "SIGNAL":
            continue
        pts = [(x, y) for x, y in access_points(p.rects, lay.width) if not lo < y < hi]
        assert len(pts) >= 2, (p.name, p.rects)
