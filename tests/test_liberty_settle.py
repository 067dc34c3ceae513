"""The characteriser's energy, leakage, window, arc and max_capacitance rules, each at its
limit on both sides, and over several items with one item planted past it.

Real data: tests/cases/liberty/settle_<cell>_tt.json hold a cell's sessions at tt, make lib's decks
(liberty.job_deck) on the extracted netlist committed beside them: the window's trial session at each
window tried and the tables session at the window it settled (udvolt_inv_1, and udvolt_nand2_1 for
its held input pins), written by tests/cases/liberty/make_settle_data.py.  Every check runs with the
Job and the Deck make lib builds for that session.
"""
import json
import math
import re
from pathlib import Path

import pytest

from udvolt.characterise import liberty as L
from udvolt.characterise import table_deck as TD
from udvolt.characterise.verilog_truth import model_function
from udvolt.library import spec
from udvolt.verify import liberty_lint as LL
from udvolt.write import liberty as W

CASES = Path(__file__).parent / "cases" / "liberty"
TT = "tt_025C_1v80"


def _data(cell: str) -> dict:
    p = CASES / f"settle_{cell}_tt.json"
    assert p.is_file(), f"{p} missing: run tests/cases/liberty/make_settle_data.py"
    return json.loads(p.read_text())


DATA = _data("udvolt_inv_1")
NAND = _data("udvolt_nand2_1")


def _job(cell: str, tmp_path) -> L.Job:
    """The Job make lib builds for ``cell`` at tt (its function from its Verilog model)."""
    s = spec(cell)
    f = model_function(s.verilog, cell, list(s.inputs), list(s.outputs))
    return L.Job(cell, TT, (CASES / f"{cell}.canon.spice").read_text(), tuple(s.inputs), tuple(s.outputs),
                 L.truth_of(f, list(s.inputs), list(s.outputs)), L.low_inputs_of(s), L.kind_of(s) == "shifter",
                 run_dir=str(tmp_path))


def _session(cell: str, tmp_path, probe: bool = False):
    """(job, deck, the session's real results) of ``cell``'s tables session (``probe``: its window's
    trial session) at the window it settled."""
    data = _data(cell)
    job = _job(cell, tmp_path)
    d, _ = L.job_deck(job, CASES / f"{cell}.canon.spice", data["window_s"], probe)
    return job, d, dict(data["trials"][-1]["results"] if probe else data["tables"])


def _arc(job: L.Job, k: int = 0):
    return L.all_arcs(job.function(), list(job.inputs), list(job.outputs))[k]


def _limit(r: dict, n: str, margin: float = 1.0) -> float:
    """The tail edge_settled allows edge ``n`` (its energy with the load's share where it has one)."""
    return margin * max(L.SETTLE_FRAC * abs(r.get(n + "a", r[n])), L.SETTLE_FLOOR_J)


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
    """udvolt_inv_1's tables session at tt: every one of its 49 table points settled in both spans, and
    the whole session assembles (the window it ran at written as the cell's history)."""
    job, d, r = _session("udvolt_inv_1", tmp_path)
    assert d.window_s == DATA["window_s"] == DATA["trials"][-1]["window_s"]
    L._check_settled(job, d, r, 0, _arc(job), L.loads_pf(job.cell))
    ch = L.assemble(job, d, r)
    assert ch.window_ns == pytest.approx(DATA["window_s"] * 1e9) and len(ch.arcs) == 1


@pytest.mark.parametrize("q", ["er", "ef"])
def test_one_unsettled_instance_fails_the_table(tmp_path, q):
    """Every table point settled but one, at the largest slew and load, its tail just past the
    limit: the table is refused, naming it (and the task with it); just inside, it passes."""
    job, d, r = _session("udvolt_inv_1", tmp_path)
    n = f"{q}_a0_6_6"
    r[n + "x"] = 1.01 * _limit(r, n)
    with pytest.raises(L.NotConverted, match="slew 1.5 ns, load 0.1694 pF"):
        L._check_settled(job, d, r, 0, _arc(job), L.loads_pf(job.cell))
    with pytest.raises(L.NotConverted, match="no table written"):
        L.assemble(job, d, r)
    r[n + "x"] = 0.99 * _limit(r, n)
    L._check_settled(job, d, r, 0, _arc(job), L.loads_pf(job.cell))


# ---- the window: its trial session, and its growth in characterise_job ----------------------

def test_trial_session_as_simulated_sets_the_window(tmp_path):
    """udvolt_inv_1's and udvolt_nand2_1's trial sessions at the window they settled: every measure
    there, every output on its rail, every energy settled within the margin."""
    for cell in ("udvolt_inv_1", "udvolt_nand2_1"):
        job, d, r = _session(cell, tmp_path, probe=True)
        assert set(TD.result_names(d)) <= set(r), cell
        assert L.window_problem(job, r, d) is None, cell


@pytest.mark.parametrize("name", ["cr_a0_0_0", "tf_a0_6_6", "er_a0_6_6x", "qf_p0"])
def test_window_problem_missing_measure(tmp_path, name):
    """An edge that did not complete within its span leaves its measure out: one measure gone from the
    real trial results, the rest as simulated."""
    job, d, r = _session("udvolt_inv_1", tmp_path, probe=True)
    del r[name]
    assert L.window_problem(job, r, d).startswith(f"{name}: no result")


@pytest.mark.parametrize("level,pct", [(lv, p) for lv in ("high", "low") for p in (4.9, 5.1)],
                         ids=[f"{lv}-{p}pct" for lv in ("high", "low") for p in (4.9, 5.1)])
def test_window_problem_output_off_its_rail(tmp_path, level, pct):
    """One output level of the real trial results (largest slew and load) moved ``pct`` % of VDDH off
    its rail, the rest as simulated."""
    job, d, r = _session("udvolt_inv_1", tmp_path, probe=True)
    n = f"{'lh' if level == 'high' else 'll'}_a0_6_6"
    r[n] = d.vddh * (1 - pct / 100) if level == "high" else d.vddh * pct / 100
    got = L.window_problem(job, r, d)
    if pct < 100 * L.LEVEL_TOL:
        assert got is None
    else:
        assert got.startswith(f"{n}: the output ends its span at"), got


TAIL_EDGES = [("udvolt_inv_1", "er_a0_6_6"), ("udvolt_inv_1", "ef_a0_0_0"), ("udvolt_nand2_1", "ef_a1_0_6"),
              ("udvolt_nand2_1", "eir_i0_6"), ("udvolt_nand2_1", "eif_i1_0")]


@pytest.mark.parametrize("frac", [0.99, 1.01], ids=["0.99x", "1.01x"])
@pytest.mark.parametrize("cell,n", TAIL_EDGES, ids=[n for _, n in TAIL_EDGES])
def test_window_problem_energy_tail(tmp_path, cell, n, frac):
    """One edge's tail of the real trial results set to ``frac`` x SETTLE_PROBE_MARGIN x its limit (a
    rising output's judged against its energy with the load's share), the rest as simulated."""
    job, d, r = _session(cell, tmp_path, probe=True)
    assert n in r and n + "x" in r
    r[n + "x"] = frac * _limit(r, n, L.SETTLE_PROBE_MARGIN)
    got = L.window_problem(job, r, d)
    if frac < 1:
        assert got is None
    else:
        assert got.startswith(f"{n}: ") and "beyond leakage" in got, got


@pytest.mark.parametrize("n", ["dr_i0_0", "dr_i1_6"])
def test_window_problem_leaves_the_rest_edges_unjudged(tmp_path, n):
    """A from-DC edge (a pin at rest: reported, not tabled) creeps as long as its node takes: its tail at
    10 x the limit sets no window."""
    job, d, r = _session("udvolt_nand2_1", tmp_path, probe=True)
    assert n in r and n + "x" in r
    r[n + "x"] = 10 * _limit(r, n, L.SETTLE_PROBE_MARGIN)
    assert L.window_problem(job, r, d) is None


def _fake_runs(monkeypatch, trial_at: dict) -> list:
    """cached_run replaced: the window's trial in run folder ``window<w>`` returns ``trial_at[w]``
    (udvolt_inv_1's real trial results, or them with one output off its rail), the tables session and
    the session of its near-zero energies (``again``) their real results; the (run folder, deck title)
    pairs asked for, in order, are returned."""
    asked = []

    def run(netlist, workdir, deck, expect, what, cache_dir):
        asked.append((Path(workdir).name, deck[0]))
        if Path(workdir).name in ("tables", "again"):
            return dict(DATA["tables"])
        return dict(trial_at[Path(workdir).name])

    monkeypatch.setattr(L, "cached_run", run)
    return asked


def _off_rail() -> dict:
    return {**DATA["trials"][-1]["results"], "lh_a0_6_6": 0.9 * 1.8}


@pytest.mark.parametrize("first_ok", [1, 2, 3, 4], ids=["first", "second", "third", "fourth"])
def test_window_grows_until_the_trial_settles(tmp_path, monkeypatch, first_ok):
    """A trial that fails at every window before the ``first_ok``-th and passes there: the tables run
    at that window, once, and the cell's history is that window."""
    ws = L.Job("udvolt_inv_1", TT, "", ("A",), ("Y",), ()).windows_s()
    assert ws == tuple(w * 1e-9 for w in L.LOGIC_WINDOWS_NS)
    asked = _fake_runs(monkeypatch, {f"window{w:.6g}": (DATA["trials"][-1]["results"] if k + 1 >= first_ok
                                                         else _off_rail()) for k, w in enumerate(ws)})
    ch = L.characterise_job(_job("udvolt_inv_1", tmp_path))
    w = ws[first_ok - 1]
    again = ["again"] if L.refine_points(_job("udvolt_inv_1", tmp_path), DATA["tables"]) else []
    assert [a for a, _ in asked] == [f"window{x:.6g}" for x in ws[:first_ok]] + ["tables"] + again
    assert all(t.startswith(f"* liberty tables udvolt_inv_1 tt_025C_1v80 T_H {w:.6g} s") for _, t in asked[first_ok:])
    assert ch.window_ns == pytest.approx(w * 1e9) and ch.decks == first_ok + 1 + len(again)


def test_no_window_settles(tmp_path, monkeypatch):
    """A trial that fails at every window: NotConverted naming the last window and the problem, and no
    tables session."""
    ws = tuple(w * 1e-9 for w in L.LOGIC_WINDOWS_NS)
    asked = _fake_runs(monkeypatch, {f"window{w:.6g}": _off_rail() for w in ws})
    with pytest.raises(L.NotConverted, match=r"udvolt_inv_1 tt_025C_1v80: no window up to 8e-08 s settles every "
                                             r"edge \(lh_a0_6_6: the output ends its span at 1.620 V\)"):
        L.characterise_job(_job("udvolt_inv_1", tmp_path))
    assert [a for a, _ in asked] == [f"window{x:.6g}" for x in ws]


# ---- input-pin power: settled within the window or refused -------------------------------

INPOWER_EDGES = ["eir_i0_6", "eif_i1_0", "eir_i1_0", "eif_i0_6"]


def test_input_power_settled_as_simulated(tmp_path):
    """udvolt_nand2_1's tables session at tt: both held pins' energies settled; assembled, each pin's
    table and its from-DC pair (rest_power) are the session's."""
    job, d, r = _session("udvolt_nand2_1", tmp_path)
    ch = L.assemble(job, d, r)
    assert set(ch.input_power) == {"A", "B"} and ch.input_power["A"][0] == "!B"
    assert ch.input_power["A"][2][3] == pytest.approx(r["eif_i0_3"] * 1e12)
    assert ch.rest_power["B"] == pytest.approx((r[f"dr_i1_{L.REST_SLEW}"] * 1e12, r[f"df_i1_{L.REST_SLEW}"] * 1e12))


@pytest.mark.parametrize("frac", [0.99, 1.01], ids=["0.99x", "1.01x"])
@pytest.mark.parametrize("n", INPOWER_EDGES)
def test_one_unsettled_input_power_edge_fails_the_cell(tmp_path, n, frac):
    """One held pin's table edge with its tail ``frac`` x the limit, every other as simulated: past it the
    cell's tables are refused, naming the edge."""
    job, d, r = _session("udvolt_nand2_1", tmp_path)
    r[n + "x"] = frac * _limit(r, n)
    if frac < 1:
        L.assemble(job, d, r)
    else:
        with pytest.raises(L.NotConverted, match=rf"input power \({n}\).*no table written"):
            L.assemble(job, d, r)


@pytest.mark.parametrize("n", ["dr_i0_3", f"df_i1_{L.REST_SLEW}"])
def test_rest_edges_are_reported_unjudged(tmp_path, n):
    """A from-DC edge's tail at 10 x the limit refuses nothing: its figure is the bound for a pin at rest,
    integrated to its span's end."""
    job, d, r = _session("udvolt_nand2_1", tmp_path)
    r[n + "x"] = 10 * _limit(r, n)
    L.assemble(job, d, r)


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
    job, d, r = _session("udvolt_inv_1", tmp_path)
    assert d.leak_states == [{"A": 0}, {"A": 1}]
    L._check_gmin(job, r, d.leak_states)


@pytest.mark.parametrize("state", [0, 1])
def test_one_state_moved_by_gmin_fails(tmp_path, state):
    """Each of udvolt_inv_1's two states in turn 1.01 % off at the lower gmin (0.99 % passes), the
    other as simulated."""
    job, d, r = _session("udvolt_inv_1", tmp_path)
    r[f"pg_s{state}"] = r[f"p_s{state}"] / (1 + 0.99 * L.GMIN_TOL)
    L._check_gmin(job, r, d.leak_states)
    r[f"pg_s{state}"] = r[f"p_s{state}"] / (1 + 1.01 * L.GMIN_TOL)
    with pytest.raises(L.NotConverted, match=f"leakage in state {'A' if state else '!A'}: .*set by gmin"):
        L._check_gmin(job, r, d.leak_states)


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
# the specification, [liberty] power_pair_floor_pj: rise_power + fall_power of one arc or input pin
# at least the floor at every table point; one edge alone may be below zero

FLOOR = LL.power_pair_floor_pj()
KIT_NAND2_A_RISE = -0.0039      # the kit's sky130_fd_sc_hd__nand2_1 pin A rise_power at every slew, pJ
PAIR_CASES = [(-1e-7, False), (0.0, True), (1e-7, True)]
PAIR_IDS = ["sum_minus_1e-7pJ", "sum_0", "sum_plus_1e-7pJ"]


@pytest.mark.parametrize("past,ok", PAIR_CASES, ids=PAIR_IDS)
def test_power_pair_boundary(past, ok):
    """A 7 x 7 pair whose rise_power is the kit's negative edge everywhere (one edge wholly below zero, which
    the specification allows), its fall_power making the pair the floor everywhere but at one point, where
    the sum is the floor plus ``past``."""
    rise = [[KIT_NAND2_A_RISE] * 7 for _ in range(7)]
    fall = [[FLOOR - KIT_NAND2_A_RISE + 0.002] * 7 for _ in range(7)]
    fall[4][2] = FLOOR - KIT_NAND2_A_RISE + past
    assert (rise[4][2] + fall[4][2] >= FLOOR) is ok
    assert LL.power_pair_ok(rise, fall, FLOOR) is ok
    assert LL.power_pair_ok([[KIT_NAND2_A_RISE] * 7], [[-KIT_NAND2_A_RISE] * 7], FLOOR)    # an input pin's


def test_power_pair_floor_read_from_the_specification(tmp_path):
    """The floor is the specification's; a specification without it, or with a non-number, stops the lint
    with one line naming the file and the key."""
    from udvolt.spec import SpecError
    spec = LL.library_spec_path().read_text()
    assert "power_pair_floor_pj" in spec and LL.power_pair_floor_pj() == FLOOR == 0.0
    moved = tmp_path / "library.toml"
    moved.write_text(spec.replace("power_pair_floor_pj = 0.0", "power_pair_floor_pj = -0.001", 1))
    assert LL.power_pair_floor_pj(moved) == -0.001
    for bad in ("", 'power_pair_floor_pj = "zero"'):
        moved.write_text(re.sub(r"(?m)^power_pair_floor_pj.*$", bad, spec))
        with pytest.raises(SpecError, match=rf"^{re.escape(str(moved))}: .*power_pair_floor_pj"):
            LL.power_pair_floor_pj(moved)


@pytest.mark.parametrize("rise,fall", [(None, [[0.1] * 7]), ([[0.1] * 7], None), ([[0.1] * 7], [[0.1] * 6]),
                                       ([[0.1] * 7], [[0.1] * 7] * 2), ([], []), ([[0.1] * 7], [[math.nan] * 7])],
                         ids=["no_rise", "no_fall", "one_value_short", "another_shape", "empty", "nan"])
def test_power_pair_unreadable_fails(rise, fall):
    assert LL.power_pair_ok(rise, fall, FLOOR) is False


# a copy of the committed Liberty's text with one pair planted at one point

LIB_TT = Path(__file__).resolve().parents[1] / "lib" / "udvolt__tt_025C_1v80.lib"
PLANTED = {"input": ("udvolt_nand2_1", "A", "internal_power (input pin, when !B)", 0, 3),
           "output": ("udvolt_inv_1", "Y", "internal_power (related_pin A)", 3, 4)}


def _group(text: str, cell: str, pin: str) -> tuple[int, int]:
    """The span of the first internal_power group of ``pin`` of ``cell`` in a Liberty text."""
    c = text.index(f"  cell ({cell}) {{")
    p = text.index(f"    pin ({pin}) {{", c)
    a = text.index("internal_power () {", p)
    depth = 0
    for k in range(a, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if text[k] == "}" and depth == 0:
            return a, k + 1
    raise AssertionError(f"{cell} pin {pin}: no internal_power group")


def _values(group: str, name: str) -> tuple[int, int, list[list[float]]]:
    v = group.index("values (", group.index(f"{name} ("))
    end = group.index(");", v) + 2
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', group[v:end])]
    return v, end, rows


def _plant(text: str, where: str, fall_at) -> str:
    """``text`` with one fall_power value of the ``where`` group set by ``fall_at(rise, fall)``."""
    cell, pin, _, i, j = PLANTED[where]
    a, b = _group(text, cell, pin)
    g = text[a:b]
    _, _, rise = _values(g, "rise_power")
    v, end, fall = _values(g, "fall_power")
    fall[i][j] = fall_at(rise[i][j], fall[i][j])
    rows = ", \\\n".join('"' + ", ".join(repr(x) for x in row) + '"' for row in fall)
    return text[:a] + g[:v] + f"values ({rows});" + g[end:] + text[b:]


def _sign_findings(text: str, tmp_path) -> list[str]:
    p = tmp_path / "planted.lib"
    p.write_text(text)
    return [e for e in LL.lint(p) if "rise_power + fall_power" in e]


def test_committed_library_pairs_at_or_above_the_floor(tmp_path):
    """Every internal_power pair of the committed tt Liberty, the outputs' and the input pins', at or above the
    floor: what the planted cases below start from."""
    assert _sign_findings(LIB_TT.read_text(), tmp_path) == []


@pytest.mark.parametrize("where", ["input", "output"])
@pytest.mark.parametrize("past,ok", PAIR_CASES, ids=PAIR_IDS)
def test_one_pair_planted_in_the_library(tmp_path, where, past, ok):
    """One table point of one group (nor3_1 pin A's input-pin group, or inv_1's A->Y group) moved so that its
    pair is the floor plus ``past``; every other pair of the library as committed."""
    text = LIB_TT.read_text()
    planted = _plant(text, where, lambda r, f: FLOOR - r + past)
    found = _sign_findings(planted, tmp_path)
    cell, pin, label, *_ = PLANTED[where]
    if ok:
        assert found == []
    else:
        a, _ = _group(planted, cell, pin)
        line = planted[:a].count("\n") + 1
        assert len(found) == 1 and found[0].startswith(f"{tmp_path / 'planted.lib'}:{line}: cell {cell} pin {pin} "
                                                       f"{label}: rise_power + fall_power -1e-07 pJ"), found


@pytest.mark.parametrize("damage", ["fall_power_missing", "value_garbled", "value_short"])
@pytest.mark.parametrize("where", ["input", "output"])
def test_garbled_or_missing_table_of_a_pair_fails(tmp_path, where, damage):
    """A pair that cannot be summed (its fall_power table gone, one value unreadable, one value short) is a
    finding of its own, never a pair left out."""
    text = LIB_TT.read_text()
    cell, pin, label, *_ = PLANTED[where]
    a, b = _group(text, cell, pin)
    g = text[a:b]
    v, end, _ = _values(g, "fall_power")
    if damage == "fall_power_missing":
        f = g.index("fall_power (")
        g = g[:f] + g[g.index("}", end) + 1:]
    elif damage == "value_garbled":
        g = g[:v] + re.sub(r"(\d)(,)", r"\1x\2", g[v:end], count=1) + g[end:]
    else:
        g = g[:v] + re.sub(r', [-0-9.e]+"', '"', g[v:end], count=1) + g[end:]
    found = _sign_findings(text[:a] + g + text[b:], tmp_path)
    assert len(found) == 1 and f"cell {cell} pin {pin} {label}: rise_power + fall_power cannot be checked" in found[0], \
        found
