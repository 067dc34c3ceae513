"""The characteriser's energy, leakage, arc and max_capacitance rules (issue 19), each at its
limit on both sides, and over several items with one item planted past it.

Real data: tests/cases/liberty/settle_udvolt_inv_1_tt.json holds udvolt_inv_1's table run and
static run results at tt (make lib's decks on the committed extracted netlist,
tests/cases/liberty/udvolt_inv_1.canon.spice), written by tests/cases/liberty/make_settle_data.py.
"""
import json
from pathlib import Path

import pytest

from udvolt.characterise import liberty as L
from udvolt.verify import liberty_lint as LL
from udvolt.write import liberty as W

CASES = Path(__file__).parent / "cases" / "liberty"
TT = "tt_025C_1v80"
DATA = json.loads((CASES / "settle_udvolt_inv_1_tt.json").read_text())
NET = CASES / "udvolt_inv_1.canon.spice"


def _plan(tmp_path):
    return L.plan(NET, "udvolt_inv_1", ["A"], ["Y"], lambda v: {"Y": 1 - v["A"]}, TT, tmp_path, levels=True,
                  window=L.Window(DATA["window_ns"]))


# ---- liberty-energy-settled ----------------------------------------------------------

@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)],
                         ids=["tail_0.99x_limit", "tail_1.01x_limit", "negative_tail_0.99x", "negative_tail_1.01x"])
def test_edge_settled_boundary(frac, ok):
    e = 5e-13      # 0.2 % of it (1 fJ) above the floor
    assert L.edge_settled(e, frac * L.SETTLE_FRAC * e) is ok
    assert L.edge_settled(-e, frac * L.SETTLE_FRAC * e) is ok     # the edge's energy by its magnitude


@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False)], ids=["floor_0.99x", "floor_1.01x"])
def test_edge_settled_floor(frac, ok):
    """An edge of nearly no energy is judged against SETTLE_FLOOR_J."""
    assert L.edge_settled(1e-20, frac * L.SETTLE_FLOOR_J) is ok


def test_table_run_settled_as_simulated(tmp_path):
    p = _plan(tmp_path)
    L._check_settled(p, DATA["arc"], 0, p.arcs[0])


@pytest.mark.parametrize("q", ["er", "ef"])
def test_one_unsettled_instance_fails_the_table(tmp_path, q):
    """Every instance settled but one, at the largest slew and load, its tail just past the
    limit: the table is refused, naming it."""
    p = _plan(tmp_path)
    r = dict(DATA["arc"])
    n = f"{q}_a0_6_6"
    r[n + "x"] = 1.01 * max(L.SETTLE_FRAC * abs(r[n]), L.SETTLE_FLOOR_J)
    with pytest.raises(L.NotConverted, match="slew 1.5 ns, load 0.1694 pF"):
        L._check_settled(p, r, 0, p.arcs[0])
    r[n + "x"] = 0.99 * max(L.SETTLE_FRAC * abs(r[n]), L.SETTLE_FLOOR_J)
    L._check_settled(p, r, 0, p.arcs[0])


def test_unsettled_finds_the_one_edge():
    r = {"er_a0_0_0": 1e-13, "er_a0_0_0x": 0.0, "ef_a0_1_2": 1e-13, "ef_a0_1_2x": 3e-16}
    assert L.unsettled(r) == "ef_a0_1_2"
    r["ef_a0_1_2x"] = 1e-16
    assert L.unsettled(r) is None


def _inpower_results(tail_j: float, where: str = "eir_i0_3") -> dict:
    """A shifter's input-power deck's results for one input pin at slew index 3 (both edges of 20 fJ),
    every edge settled but ``where``, whose tail is ``tail_j``."""
    r = {"eir_i0_3": 2e-14, "eir_i0_3x": 0.0, "eif_i0_3": 2e-14, "eif_i0_3x": 0.0}
    r[where + "x"] = tail_j
    return r


class _ShifterPlan:
    """What settle_inpower reads of a shifter's plan: its parts (static, one input-power deck)."""
    subckt, levels, arc_windows = "udvolt_lsdcvs_en_1", True, {0: None}

    def __init__(self, growth=16):
        self.parts = ["static", f"input power at {growth:g}x"]


@pytest.mark.parametrize("edge", ["eir_i0_3", "eif_i0_3"])
@pytest.mark.parametrize("runs,grown", [(["settled"], []), (["late", "settled"], [64.0]),
                                        (["late", "late", "settled"], [64.0, 256.0]),
                                        (["late", "late", "late"], [64.0, 256.0])],
                         ids=["settled_at_once", "settled_once_grown", "settled_twice_grown", "never_settled"])
def test_shifter_inpower_run_grows_until_settled(monkeypatch, runs, grown, edge):
    """A shifter's input-power deck with one edge not settled (its tail 1.01 x the limit, the rest
    settled) is run again SHIFTER_SETTLE_GROWTH x longer, SHIFTER_STATIC_TRIES times at most; one
    whose edges have all settled (0.99 x) is kept."""
    limit = max(L.SETTLE_FRAC * 2e-14, L.SETTLE_FLOOR_J)
    res = {"late": _inpower_results(1.01 * limit, edge), "settled": _inpower_results(0.99 * limit, edge)}
    seq = iter(runs[1:])
    asked = []

    def replan(g):
        asked.append(g)
        return _ShifterPlan(g)

    monkeypatch.setattr(L, "run_part", lambda p, part, cache: res[next(seq)])
    p = _ShifterPlan()
    out = L.settle_inpower(p, 1, res[runs[0]], replan, None)
    assert asked == grown
    assert out is res[runs[-1]]
    assert p.parts == ["static", f"input power at {grown[-1] if grown else 16:g}x"]
    assert L.inpower_unsettled(p, out) == ([edge] if runs[-1] == "late" else [])


# ---- liberty-leakage-gmin ------------------------------------------------------------

@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)],
                         ids=["above_0.99pct", "above_1.01pct", "below_0.99pct", "below_1.01pct"])
def test_gmin_check_boundary(frac, ok):
    low = 2.0e-13
    assert L.gmin_check(low * (1 + frac * L.GMIN_TOL), low) is ok


@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False)], ids=["floor_0.99x", "floor_1.01x"])
def test_gmin_check_floor(frac, ok):
    assert L.gmin_check(frac * L.GMIN_FLOOR_W, 0.0) is ok


def test_static_run_leakage_rests_on_the_devices(tmp_path):
    p = _plan(tmp_path)
    L._check_gmin(p, DATA["static"])


@pytest.mark.parametrize("state", [0, 1])
def test_one_state_moved_by_gmin_fails(tmp_path, state):
    """Each of udvolt_inv_1's two states in turn 1.01 % off at the lower gmin, the other as simulated."""
    p = _plan(tmp_path)
    r = dict(DATA["static"])
    r[f"pg_s{state}"] = r[f"p_s{state}"] / (1 + 1.01 * L.GMIN_TOL)
    with pytest.raises(L.NotConverted, match="set by gmin"):
        L._check_gmin(p, r)


# ---- every side state an arc of its own -----------------------------------------------

def test_all_arcs_split_non_unate_and_side_states():
    xor = L.all_arcs(lambda v: {"X": v["A"] ^ v["B"]}, ["A", "B"], ["X"])
    assert sorted((a.input, L.when(a.side), a.inverting) for a in xor) == [
        ("A", "!B", False), ("A", "B", True), ("B", "!A", False), ("B", "A", True)]
    a21oi = L.all_arcs(lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | v["B1"])}, ["A1", "A2", "B1"], ["Y"])
    assert sorted(L.when(a.side) for a in a21oi if a.input == "B1") == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert all(a.inverting for a in a21oi)


# ---- max_capacitance and its lint (liberty-max-capacitance) --------------------------

LOADS = [0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694]


class _Arc:
    def __init__(self, rise, fall):
        self.output, self.tables = "Y", {"rise_transition": rise, "fall_transition": fall}


class _Char:
    def __init__(self, arcs):
        self.arcs, self.loads = arcs, LOADS


def _grid(row):
    return [list(row) for _ in range(7)]


SLOW = [0.1, 0.2, 0.4, 0.8, 1.2, 1.8, 3.0]     # crosses 1.5 ns between 0.0243 and 0.0642 pF
FAST = [0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.4]    # never does


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_max_capacitance_is_the_first_crossing_in_either_order(order):
    arcs = [_Arc(_grid(SLOW), _grid(FAST)), _Arc(_grid(FAST), _grid(FAST))]
    if order == "slow_last":
        arcs.reverse()
    cap = W.max_capacitance(_Char(arcs), "Y")
    want = 0.0243 + (1.5 - 1.2) / (1.8 - 1.2) * (0.0642 - 0.0243)
    assert cap == pytest.approx(want, rel=1e-4) and cap <= want
    for a in arcs:
        for t in a.tables.values():
            assert LL.max_capacitance_ok(LOADS, t, cap, 1.5)


def test_max_capacitance_is_the_largest_load_when_nothing_crosses():
    assert W.max_capacitance(_Char([_Arc(_grid(FAST), _grid(FAST))]), "Y") == LOADS[-1]


@pytest.mark.parametrize("at,ok", [(1.4999, True), (1.5001, False)], ids=["1.4999ns", "1.5001ns"])
def test_max_capacitance_lint_boundary(at, ok):
    """One row of seven reaches ``at`` ns exactly at max_capacitance (0.0642 pF); the rest are fast."""
    rows = _grid(FAST)
    rows[3] = [0.1, 0.2, 0.4, 0.8, 1.2, at, 3.0]
    assert LL.max_capacitance_ok(LOADS, rows, 0.0642, 1.5) is ok


def test_max_capacitance_lint_between_loads():
    rows = _grid(SLOW)
    # the rows cross 1.5 ns at 0.04425 pF (1.2 ns at 0.0243, 1.8 ns at 0.0642)
    assert LL.max_capacitance_ok(LOADS, rows, 0.0442, 1.5)       # 1.4992 ns
    assert not LL.max_capacitance_ok(LOADS, rows, 0.0443, 1.5)   # 1.5008 ns


# ---- liberty-power-sign -------------------------------------------------------------

def test_power_tables_sign():
    rise = [[0.002, 0.001, -0.0005, 0.01, 0.02, 0.03, 0.04]] * 7
    fall = [[0.01] * 7] * 7
    assert LL.power_tables_ok(rise, fall)                       # one small negative entry, the pair positive
    assert not LL.power_tables_ok([[-0.001] * 7] * 7, fall)     # a wholly negative table
    assert not LL.power_tables_ok(fall, [[-0.001] * 7] * 7)
    bad = [list(r) for r in rise]
    bad[4][2] = -0.0101                                         # one point where the cycle costs less than 0
    assert not LL.power_tables_ok(bad, fall)
    bad[4][2] = -0.0099
    assert LL.power_tables_ok(bad, fall)
