"""The independent Liberty check (src/udvolt/verify/libresim.py): its own measurement on
known waveforms, the model checks on Liberty written apart from the characteriser (tests/cases/libresim/), and the
damage catalogue: a correct Liberty file (lib/, as `make lib` writes it) with one entry or
group damaged must fail against one simulation of a few cells made here; a garbled or
missing Liberty file or a missing netlist fails too; and the history every edge follows (the cell's
udvolt_history_ns): udvolt_nor3_1 simulated under it and under the swapped rule (every edge from DC),
each Liberty figure held to the rule it was made under (tests/cases/libresim/history_nor3_1_*.lib), a
missing or garbled udvolt_history_ns or define a finding naming the cell."""
import json
import math
import re
from pathlib import Path

import pytest

from udvolt.characterise.liberty import lib_name, lib_netlist
from udvolt.corners import corner
from udvolt.flow import LIB_DIR, WORK
from udvolt.library import spec
from udvolt.verify import libresim as R

CASES = Path(__file__).parent / "cases" / "libresim"
TT = "tt_025C_1v80"
LIB = LIB_DIR / f"{lib_name(corner(TT))}.lib"
# the cells the damage tests simulate: a logic cell of each shape and a level shifter
CELLS = ("udvolt_inv_1", "udvolt_a21oi_1", "udvolt_xor2_1", "udvolt_mux2_1", "udvolt_lsdcvs_1")


# ---- the measurement on waveforms whose answer is known ----------------------------------

def test_crossings_and_trapezoid_on_a_ramp():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 0.0, 1.0, 2.0, 2.0]
    assert R.crossings(t, y, 0.5, True) == [pytest.approx(1.5)]
    assert R.crossings(t, y, 1.5, False) == []
    assert R.crossings(t, list(reversed(y)), 1.6, False) == [pytest.approx(4.0 - 2.6)]
    assert R.trapezoid(t, y) == pytest.approx(0.5 + 1.5 + 2.0)
    assert R.trapezoid(t, y, 1.5, 2.5) == pytest.approx(1.0)        # interpolated ends
    assert R.value_at(t, y, 2.25) == pytest.approx(1.25)


def test_trapezoid_of_an_exponential_settles():
    tau = 1e-9
    t = [k * 1e-11 for k in range(2001)]
    i = [math.exp(-x / tau) for x in t]
    assert R.trapezoid(t, i) == pytest.approx(tau * (1 - math.exp(-20)), rel=1e-4)


def test_boolean_expressions():
    f = R.bool_expr("(!A&B)|(A&!B)")
    assert [f({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 1, 1, 0]
    g = R.bool_expr("!((A1 A2) + B1')")
    assert g({"A1": 1, "A2": 1, "B1": 1}) == 0 and g({"A1": 0, "A2": 1, "B1": 1}) == 1
    assert R.bool_expr("A ^ B")({"A": 1, "B": 1}) == 0
    with pytest.raises(ValueError):
        R.bool_expr("A & (B")
    assert R.when_states("A1&!A2", ["A1", "A2"]) == [{"A1": 1, "A2": 0}]
    assert len(R.when_states(None, ["A1", "A2"])) == 4
    with pytest.raises(ValueError, match="names"):
        R.when_states("C", ["A", "B"])


# ---- the model checks, no simulation -----------------------------------------------------

def _case_text() -> str:
    return (CASES / "model_cases.lib").read_text()


def _model_findings(text: str, tmp_path, cell: str) -> list[str]:
    p = tmp_path / "case.lib"
    p.write_text(text)
    lib = R.read_library(p)
    s = spec(cell)
    return [str(f) for f in R.model_findings(lib, lib.cells[cell], s, R.model_of(s))]


@pytest.mark.parametrize("cell", ["udvolt_inv_1", "udvolt_xor2_1", "udvolt_a21oi_1", "udvolt_mux2_1"])
def test_hand_written_cases_agree_with_the_models(tmp_path, cell):
    assert _model_findings(_case_text(), tmp_path, cell) == []


def _group_span(text: str, cell: str, kind: str, rel: str, when: str | None) -> tuple[int, int]:
    """The text of the cell's first group ``kind`` ('timing' / 'internal_power') with related_pin
    ``rel`` and ``when`` (None: the first with that related_pin)."""
    assert f"cell ({cell})" in text, f"no cell {cell} in the Liberty text: run make lib"
    start = text.index(f"cell ({cell})")
    stop = text.find("\n  cell (", start + 1)
    stop = len(text) if stop < 0 else stop
    pat = re.compile(rf"\n(\s*){kind} \(\) {{\n\s*related_pin : \"{rel}\";")
    for m in pat.finditer(text, start, stop):
        depth, k = 0, text.index("{", m.start())
        for k in range(k, stop):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                break
        body = text[m.start():k + 1]
        if when is None or f'when : "{when}";' in body:
            return m.start(), k + 1
    raise AssertionError(f"no {kind} {rel} when {when} in {cell}")


def test_model_catches_non_unate_missing_and_duplicate_states(tmp_path):
    text = _case_text()
    a, b = _group_span(text, "udvolt_xor2_1", "timing", "A", "B")
    dropped = text[:a] + text[b:]
    found = _model_findings(dropped, tmp_path, "udvolt_xor2_1")
    assert any("timing A->X: no group for the state B" in f for f in found), found
    merged = text.replace('timing_sense : positive_unate;\n        timing_type : combinational;\n        when : "!B";',
                          'timing_sense : non_unate;\n        timing_type : combinational;', 1)
    found = _model_findings(merged, tmp_path, "udvolt_xor2_1")
    assert any("non_unate" in f for f in found) and any("no when" in f for f in found), found
    a, b = _group_span(text, "udvolt_a21oi_1", "timing", "B1", "A1&!A2")
    moved = text[:a] + text[a:b].replace('when : "A1&!A2"', 'when : "!A1&!A2"') + text[b:]
    found = _model_findings(moved, tmp_path, "udvolt_a21oi_1")
    assert any("the state !A1&!A2 has 2 groups" in f for f in found), found
    assert any("no group for the state A1&!A2" in f for f in found), found


def test_model_catches_sense_function_when_and_held_state(tmp_path):
    text = _case_text()
    a, b = _group_span(text, "udvolt_mux2_1", "timing", "S", "A0&!A1")
    wrong_sense = text[:a] + text[a:b].replace("negative_unate", "positive_unate") + text[b:]
    assert any("timing_sense positive_unate, the model gives negative_unate" in f
               for f in _model_findings(wrong_sense, tmp_path, "udvolt_mux2_1"))
    wrong_func = text.replace('function : "(A0&!S)|(A1&S)"', 'function : "(A0&S)|(A1&!S)"')
    assert any("function" in f and "differs from the model" in f
               for f in _model_findings(wrong_func, tmp_path, "udvolt_mux2_1"))
    a, b = _group_span(text, "udvolt_a21oi_1", "timing", "A1", "A2&!B1")
    not_through = text[:a] + text[a:b].replace('when : "A2&!B1"', 'when : "A2&B1"') + text[b:]
    assert any("does not follow A1" in f for f in _model_findings(not_through, tmp_path, "udvolt_a21oi_1"))
    moving = text.replace('when : "A1&A2";\n        rise_power', 'when : "!A1&A2";\n        rise_power', 1)
    assert moving != text
    assert any("pin B1 internal_power" in f and "holds every output" in f
               for f in _model_findings(moving, tmp_path, "udvolt_a21oi_1"))


GARBLED_WHEN = [("timing", 'when : "A2&!B1";', 'when : "A2&!&B1";', "timing A1->Y: 'A2&!&B1': unexpected '&'"),
                ("input-pin internal_power", 'when : "A1&A2";', 'when : "A1&(A2";',
                 "pin B1 internal_power: 'A1&(A2': no ')'"),
                ("leakage_power", 'when : "!A1&!A2&!B1";', 'when : "!A1&!A2&!Q";',
                 "leakage_power: when '!A1&!A2&!Q' names ['Q'], not another input")]


@pytest.mark.parametrize("where,good,bad,says", GARBLED_WHEN, ids=[w for w, *_ in GARBLED_WHEN])
def test_garbled_when_is_a_finding(tmp_path, where, good, bad, says):
    """A `when` the check cannot read (an operator without an operand, an unclosed parenthesis, a
    pin the cell has not) is a finding at its group's line, never a group left out: the comparison
    (compare_cell) skips that group only because the model check has already failed the file."""
    text = _case_text()
    assert good in text
    found = _model_findings(text.replace(good, bad, 1), tmp_path, "udvolt_a21oi_1")
    when_line = text[:text.index(good)].count("\n") + 1
    near = {f"case.lib:{n}: udvolt_a21oi_1: {says}" for n in range(when_line - 4, when_line + 2)}
    assert any(any(x in f for x in near) for f in found), (where, when_line, found)   # the group's own lines


def test_garbled_and_missing_liberty_fail_with_one_line(tmp_path):
    bad = tmp_path / "garbled.lib"
    bad.write_text(_case_text().replace('values ("0.1");', 'values ("0.1";', 1))
    with pytest.raises(R.CheckError) as e:
        R.read_library(bad)
    assert str(e.value).startswith(f"{bad}:") and "\n" not in str(e.value)
    with pytest.raises(R.CheckError, match="no such Liberty file"):
        R.read_library(tmp_path / "missing.lib")
    res, _ = R.check({TT: bad}, [spec("udvolt_inv_1")], {}, tmp_path / "w", sims={}, whole=False)
    assert not res[TT].ok and str(bad) in res[TT].failures()[0]


# ---- the gate libresim-entry at its limits, on real re-simulated figures -----------------

FIX = json.loads((CASES / "sims_tt_025C_1v80.json").read_text())["sims"]


def _figure(kind: str) -> tuple[float, float | None, list | None]:
    """(simulated value, scale, range) of one real entry of ``kind`` (compare_cell's units)."""
    inv, nand = FIX["udvolt_inv_1"], FIX["udvolt_nand2_1"]
    vdd = inv["vddh"]
    arcs = [r for r in inv["arcs"] if r["point"] == "min"]
    if kind == "delay":
        return arcs[0]["delay_s"] * 1e9, None, None
    if kind == "transition":
        return arcs[0]["transition_s"] * 1e9, None, None
    if kind == "power":
        big = [r for r in inv["arcs"] if r["point"] == "max"]
        e = [R.internal_j(r, vdd) * 1e12 for r in big]
        fall = [R.internal_j(r, vdd) * 1e12 for r in big if not r["out_rises"]][0]
        return fall, max(map(abs, e)), None          # the small edge, held to the pair's larger
    if kind == "input_power":
        pair = [r for r in nand["inpower"] if r["pin"] == "A" and r["point"] == "min"]
        return pair[0]["energy_j"] * 1e12, max(abs(r["energy_j"]) for r in pair) * 1e12, None
    if kind == "leakage":
        return max(r["p_w"] for r in inv["leak"]) * 1e9, R.LEAK_FLOOR_NW, None
    if kind == "capacitance":
        cs = [r["c_f"] * 1e12 for r in nand["arcs"] + nand["inpower"] if r["pin"] == "A" and r["in_rises"]]
        return None, None, [min(cs), max(cs)]
    raise KeyError(kind)


GATE_CASES = [pytest.param(kind, side, frac, id=f"{kind}-{side}-{frac}x")
              for kind in R.KINDS for side in ("above", "below") for frac in (0.99, 1.01)]


@pytest.mark.parametrize("kind,side,frac", GATE_CASES)
def test_entry_gate_boundary(kind, side, frac):
    """A Liberty value ``frac`` x its kind's tolerance above or below a real re-simulated figure
    (relative to the scale the check holds that kind to): within passes, past it fails."""
    tol = R.KINDS[kind]
    sign = 1 if side == "above" else -1
    sim, scale, rng = _figure(kind)
    if rng is not None:
        end = rng[1] if side == "above" else rng[0]
        lib = end * (1 + sign * frac * tol)
        dev = R.range_deviation(lib, *rng)
        assert R.range_deviation((rng[0] + rng[1]) / 2, *rng) == 0.0
    else:
        ref = max(abs(sim), abs(scale or 0.0))
        lib = sim + sign * frac * tol * ref
        dev = R.deviation(lib, sim, scale)
    assert dev == pytest.approx(frac * tol, rel=1e-9)
    assert R.entry_agrees(kind, dev) is (frac < 1)


# ---- the damage catalogue: a correct Liberty file, one thing damaged, one simulation -----

@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    """CELLS simulated once at tt from the committed Liberty's table points (the check's own
    simulate_all, on the netlists `make lib` extracted), and the undamaged file's verdict."""
    from udvolt.library import jobs
    assert LIB.exists(), f"{LIB} missing: run make lib"
    specs = [spec(c) for c in CELLS]
    nets = {c: lib_netlist(WORK / "lib", c) for c in CELLS}
    missing = [str(p) for p in nets.values() if not p.is_file()]
    assert not missing, f"run make lib first: no {missing}"
    work = tmp_path_factory.mktemp("libresim")
    sims = R.simulate_all({TT: R.read_library(LIB)}, specs, nets, work, jobs=jobs())
    failed = {k: v for k, v in sims.items() if not isinstance(v, R.CellSim)}
    assert not failed, failed
    return {"specs": specs, "nets": nets, "sims": sims, "work": work, "text": LIB.read_text()}


def _verdict(sim, text: str, tmp_path, nets=None) -> R.Result:
    p = tmp_path / "damaged.lib"
    p.write_text(text)
    res, _ = R.check({TT: p}, sim["specs"], nets or sim["nets"], sim["work"], sims=sim["sims"], whole=False)
    return res[TT]


def test_correct_library_passes(sim, tmp_path):
    """The undamaged file: no finding, and every entry of the cells within its tolerance but those
    UNMET.md lists (libresim rows: the whole library's disagreements, which libcheck reports)."""
    from udvolt import unmet
    from udvolt.flow import LIBRESIM_KIND, libresim_ids
    r = _verdict(sim, sim["text"], tmp_path)
    assert not r.findings, r.failures()[:20]
    beyond = libresim_ids(TT, r.rows)
    assert beyond <= unmet.ids(LIBRESIM_KIND + " "), sorted(beyond - unmet.ids(LIBRESIM_KIND + " "))
    assert {x["cell"] for x in r.rows} == set(CELLS)


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    assert f"cell ({cell})" in text, f"no cell {cell} in the Liberty text: run make lib"
    start = text.index(f"cell ({cell})")
    stop = text.find("\n  cell (", start + 1)
    return start, (len(text) if stop < 0 else stop)


def _edit_group(text: str, cell: str, kind: str, rel: str, when: str | None, fn) -> str:
    a, b = _group_span(text, cell, kind, rel, when)
    new = fn(text[a:b])
    assert new != text[a:b], (cell, kind, rel, when)
    return text[:a] + new + text[b:]


def _table(group: str, name: str) -> tuple[int, int]:
    """The span of the values (...) of table ``name`` in a group's text."""
    t = group.index(f"{name} (")
    v = group.index("values (", t)
    return v, group.index(");", v) + 2


def _scale_table(name: str, k: float):
    def fn(g: str) -> str:
        a, b = _table(g, name)
        vals = re.sub(r"-?\d+(\.\d+)?([eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * k:.6g}", g[a:b])
        return g[:a] + vals + g[b:]
    return fn


def _swap_tables(x: str, y: str):
    def fn(g: str) -> str:
        (a1, b1), (a2, b2) = _table(g, x), _table(g, y)
        vx, vy = g[a1:b1], g[a2:b2]
        if a1 < a2:
            return g[:a1] + vy + g[b1:a2] + vx + g[b2:]
        return g[:a2] + vx + g[b2:a1] + vy + g[b1:]
    return fn


def _failing(r: R.Result, *words) -> list:
    return [f for f in r.failures() if all(w in f for w in words)]


# (cell, group kind, related pin, when, table, factor): the tables scaled
SCALED = [("udvolt_mux2_1", "timing", "S", "A0&!A1", "cell_rise", 2.0),
          ("udvolt_inv_1", "internal_power", "A", None, "rise_power", 0.5),
          ("udvolt_mux2_1", "timing", "A0", "!A1&!S", "fall_transition", 2.0),
          ("udvolt_lsdcvs_1", "timing", "A", None, "cell_fall", 0.5)]


@pytest.mark.parametrize("cell,kind,rel,when,table,k", SCALED,
                         ids=[f"{c}-{rel}-{t}-x{k:g}" for c, _, rel, _, t, k in SCALED])
def test_scaled_table_fails(sim, tmp_path, cell, kind, rel, when, table, k):
    text = _edit_group(sim["text"], cell, kind, rel, when, _scale_table(table, k))
    r = _verdict(sim, text, tmp_path)
    assert not r.ok and _failing(r, cell, table), r.failures()[:10]


def test_rise_and_fall_delay_swapped_fails(sim, tmp_path):
    text = _edit_group(sim["text"], "udvolt_inv_1", "timing", "A", None, _swap_tables("cell_rise", "cell_fall"))
    r = _verdict(sim, text, tmp_path)
    assert _failing(r, "udvolt_inv_1", "cell_rise") and _failing(r, "udvolt_inv_1", "cell_fall"), r.failures()[:10]


def test_rise_and_fall_power_swapped_fails(sim, tmp_path):
    text = _edit_group(sim["text"], "udvolt_inv_1", "internal_power", "A", None,
                       _swap_tables("rise_power", "fall_power"))
    r = _verdict(sim, text, tmp_path)
    assert _failing(r, "udvolt_inv_1", "rise_power") and _failing(r, "udvolt_inv_1", "fall_power"), r.failures()[:10]


# a non-unate arc's negative_unate group (and its internal_power beside it) dropped
DROPPED = [("udvolt_xor2_1", "A", "B", "X"), ("udvolt_mux2_1", "S", "A0&!A1", "X")]


@pytest.mark.parametrize("cell,rel,when,out", DROPPED, ids=[d[0] for d in DROPPED])
def test_negative_unate_group_dropped_fails(sim, tmp_path, cell, rel, when, out):
    text = sim["text"]
    for kind in ("timing", "internal_power"):
        a, b = _group_span(text, cell, kind, rel, when)
        assert kind != "timing" or "negative_unate" in text[a:b]
        text = text[:a] + text[b:]
    r = _verdict(sim, text, tmp_path)
    assert _failing(r, cell, f"timing {rel}->{out}: no group for the state {when}"), r.failures()[:10]


def test_when_moved_to_the_fastest_state_fails(sim, tmp_path):
    """udvolt_a21oi_1 B1's group for A1=1, A2=0 (1.8x slower) labelled A1=0, A2=0 (the fastest)."""
    text = sim["text"]
    for kind in ("timing", "internal_power"):
        text = _edit_group(text, "udvolt_a21oi_1", kind, "B1", "A1&!A2",
                           lambda g: g.replace('when : "A1&!A2"', 'when : "!A1&!A2"'))
    r = _verdict(sim, text, tmp_path)
    assert _failing(r, "udvolt_a21oi_1", "the state !A1&!A2 has 2 groups"), r.failures()[:10]
    assert _failing(r, "udvolt_a21oi_1", "no group for the state A1&!A2"), r.failures()[:10]
    assert _failing(r, "udvolt_a21oi_1", "cell_", "B1->Y when !A1&!A2"), r.failures()[:10]


def test_leakage_divided_by_ten_fails(sim, tmp_path):
    text = sim["text"]
    a, b = _cell_span(text, "udvolt_mux2_1")
    m = re.compile(r'(when : "A0&!A1&S";\s*value : )([-0-9.eE+]+);').search(text, a, b)
    assert m
    text = text[:m.start(2)] + f"{float(m.group(2)) / 10:.6g}" + text[m.end(2):]
    r = _verdict(sim, text, tmp_path)
    assert _failing(r, "udvolt_mux2_1", "leakage_power when A0&!A1&S"), r.failures()[:10]


def test_pin_capacitance_doubled_fails(sim, tmp_path):
    text = sim["text"]
    a, b = _cell_span(text, "udvolt_mux2_1")
    p = text.index("pin (A0)", a)
    m = re.compile(r"(\n\s*rise_capacitance : )([-0-9.eE+]+);").search(text, p, b)
    text = text[:m.start(2)] + f"{float(m.group(2)) * 2:.6g}" + text[m.end(2):]
    r = _verdict(sim, text, tmp_path)
    assert _failing(r, "udvolt_mux2_1", "rise_capacitance pin A0"), r.failures()[:10]


def test_garbled_truncated_or_missing_library_fails(sim, tmp_path):
    text = sim["text"]
    cut = text[:len(text) // 2]
    r = _verdict(sim, cut, tmp_path)
    assert not r.ok and len(r.failures()) == 1 and "damaged.lib" in r.failures()[0]
    r = _verdict(sim, text.replace("timing_type : combinational;", "timing_type combinational;", 1), tmp_path)
    assert not r.ok and re.match(r".*damaged\.lib:\d+", r.failures()[0]), r.failures()[:3]
    res, _ = R.check({TT: tmp_path / "none.lib"}, sim["specs"], sim["nets"], sim["work"], sims=sim["sims"],
                     whole=False)
    assert not res[TT].ok and "no such Liberty file" in res[TT].failures()[0]


def test_missing_netlist_fails(sim, tmp_path):
    """A cell whose extracted netlist is missing is not re-simulated, and the check fails."""
    nets = dict(sim["nets"], udvolt_inv_1=tmp_path / "udvolt_inv_1.canon.spice")
    lib = R.read_library(LIB)
    sims = R.simulate_all({TT: lib}, [spec("udvolt_inv_1")], nets, tmp_path / "w", jobs=1)
    assert "no extracted netlist" in sims[("udvolt_inv_1", TT)]
    res, _ = R.check({TT: LIB}, [spec("udvolt_inv_1")], nets, tmp_path / "w", sims=sims, whole=False)
    assert _failing(res[TT], "udvolt_inv_1", "not re-simulated", "no extracted netlist")


# ---- the history every edge follows (udvolt_history_ns) ---------------------------------
# tests/cases/libresim/history_nor3_1_*.lib (make_history_case.py): udvolt_nor3_1 of the committed tt
# Liberty with the define and udvolt_history_ns : 10; pin A's input-pin fall_power (when !B&C) from DC as
# committed, or the toggling figure of a deck independent of both benches

NOR3 = "udvolt_nor3_1"
HISTORY_NS = 10.0
HELD = {"B": 0, "C": 1}                       # when !B&C: C high holds Y low whatever A does
TOGGLING_FALL_PJ, FROM_DC_FALL_PJ = 0.00183, 0.00475
# both slews of the file's tables (the input-pin energies'), at the smallest load
NOR3_POINTS = R.Points({"min": 0.01, "max": 1.5}, {"min": 0.0005, "max": 0.0005})
HISTORY_LINE = "    udvolt_history_ns : 10;\n"


def _history_case(which: str) -> Path:
    return CASES / f"history_nor3_1_{which}.lib"


@pytest.fixture(scope="module")
def nor3(tmp_path_factory):
    """udvolt_nor3_1 extracted with parasitic C (verify.pex, in canonical order, as make lib) and simulated
    at tt at NOR3_POINTS: every edge 10 ns after its opposite edge (the case files' udvolt_history_ns), and
    under the swapped rule, every edge from DC."""
    from built import views

    from udvolt.characterise.spice import canonical
    from udvolt.verify.pex import extract_pex
    wd = tmp_path_factory.mktemp("history")
    raw = extract_pex(views(NOR3) / f"{NOR3}.gds", NOR3, wd / "pex")
    net = wd / f"{NOR3}.canon.spice"
    net.write_text(canonical(raw.read_text()))
    lib = R.read_library(_history_case("toggling"))
    cell, s = lib.cells[NOR3], spec(NOR3)
    assert cell.history_ns == HISTORY_NS and [HISTORY_LINE.split()[0], "cell", "float"] in lib.defines

    def run(name, **kw):
        return R.simulate(s, net, TT, lib.vddh, lib.vddl, NOR3_POINTS, R.input_slews(cell), wd / name, **kw)
    return {"net": net, "history": run("history", history_ns=cell.history_ns),
            "from_dc": run("from_dc", history_ns=None, from_dc=True)}


def _held_pair(sim: R.CellSim, point: str) -> dict:
    """{rising: energy pJ} of pin A's two edges when !B&C at ``point``."""
    pair = {r["in_rises"]: r["energy_j"] * 1e12 for r in sim.inpower
            if r["pin"] == "A" and r["state"] == HELD and r["point"] == point}
    assert len(pair) == 2, sim.inpower
    return pair


@pytest.mark.parametrize("point", ["min", "max"])
def test_history_moves_the_held_input_energy_past_its_tolerance(nor3, point):
    """Pin A's fall with the output held: 10 ns after A's rise about 0.0018 pJ, from DC about 0.0047 pJ (the
    figures of a deck independent of both benches); the one exceeds the other by more than the input-pin power
    tolerance of the pair's larger edge, so a Liberty made under one rule and checked under the other fails."""
    hist, dc = _held_pair(nor3["history"], point), _held_pair(nor3["from_dc"], point)
    assert nor3["history"].history_ns == HISTORY_NS and not nor3["history"].from_dc
    assert nor3["from_dc"].from_dc and nor3["from_dc"].history_ns is None
    assert hist[False] == pytest.approx(TOGGLING_FALL_PJ, rel=R.TOL_INPUT_POWER)
    assert dc[False] == pytest.approx(FROM_DC_FALL_PJ, rel=R.TOL_INPUT_POWER)
    scale = max(abs(x) for x in hist.values())            # compare_cell's scale for the pair
    assert dc[False] - hist[False] > R.TOL_INPUT_POWER * scale
    assert not R.entry_agrees("input_power", R.deviation(dc[False], hist[False], scale))


def _compare(path: Path, sim) -> R.Result:
    s = spec(NOR3)
    return R.compare(R.read_library(path), TT, [s], {NOR3: sim}, {NOR3: R.model_of(s)})


def _held_rows(res: R.Result, entry: str) -> list:
    rows = [r for r in res.rows if r["group"] == "pin A when !B&C" and r["entry"] == entry]
    assert len(rows) == 2, res.rows
    return rows


def test_toggling_liberty_agrees_under_history_and_fails_from_dc(nor3):
    """The Liberty holding the toggling figures: pin A's input-pin entries within tolerance of the re-simulation
    under the history it states; against a re-simulation from DC its fall_power fails at both slews, and the
    re-simulation's rule is a finding of its own."""
    res = _compare(_history_case("toggling"), nor3["history"])
    rows = _held_rows(res, "rise_power") + _held_rows(res, "fall_power")
    assert all(r["ok"] for r in rows), rows
    assert not [f for f in res.findings if R.HISTORY_ATTR in str(f)], res.findings
    res = _compare(_history_case("toggling"), nor3["from_dc"])
    assert not any(r["ok"] for r in _held_rows(res, "fall_power"))
    assert [str(f) for f in res.findings if "from DC" in str(f)] == [
        f"{_history_case('toggling')}:{_line_of(_history_case('toggling'), HISTORY_LINE)}: {NOR3}: re-simulated "
        f"with every edge from DC (the swapped rule), where the Liberty states {R.HISTORY_ATTR} 10 ns"]


def test_from_dc_liberty_fails_under_history(nor3):
    """The committed figures (every edge from DC) with udvolt_history_ns added: pin A's fall_power fails against
    the re-simulation under that history at both slews."""
    res = _compare(_history_case("from_dc"), nor3["history"])
    falls = _held_rows(res, "fall_power")
    assert not any(r["ok"] for r in falls)
    assert all(r["lib"] == pytest.approx(FROM_DC_FALL_PJ, rel=0.01) for r in falls)
    assert [f for f in res.failures() if "fall_power pin A when !B&C" in f], res.failures()


def _line_of(path: Path, text: str) -> int:
    t = path.read_text()
    return t[:t.index(text)].count("\n") + 1


# (value written, the lint passes): just above zero passes, zero, below it or unreadable fails
HISTORY_VALUES = [("10", True), ("1e-06", True), ("0", False), ("-1e-06", False), ("1o", False), ("nan", False),
                  ("", False)]


@pytest.mark.parametrize("value,ok", HISTORY_VALUES, ids=[v or "empty" for v, _ in HISTORY_VALUES])
def test_history_attribute_value(tmp_path, value, ok):
    """udvolt_history_ns as written: the lint's gate (liberty-history) and libresim's reader agree; a value that
    is no positive number is one line naming the file, the line and the cell."""
    from udvolt.verify import liberty_lint as LL
    src = _history_case("from_dc")
    line = _line_of(src, HISTORY_LINE)
    p = tmp_path / "case.lib"
    p.write_text(src.read_text().replace(HISTORY_LINE, f"    udvolt_history_ns : {value};\n"))
    found = LL.lint(p)
    assert LL.history_ok(value) is ok
    if ok:
        assert found == []
        assert R.read_library(p).cells[NOR3].history_ns == float(value)
        return
    assert found == [f"{p}:{line}: cell {NOR3}: udvolt_history_ns {value!r} is not a positive number of ns"]
    with pytest.raises(R.CheckError) as e:
        R.read_library(p)
    assert str(e.value) == f"{p}:{line}: cell {NOR3}: udvolt_history_ns {value!r} is not a positive number of ns"


def test_missing_history_fails_naming_the_cell(tmp_path):
    """A cell with inputs and no udvolt_history_ns: a lint finding and a libresim finding naming the cell; the
    re-simulation refuses it (CheckError) before any deck, and has no default rule to fall back on."""
    from udvolt.verify import liberty_lint as LL
    src = _history_case("from_dc")
    p = tmp_path / "case.lib"
    p.write_text(src.read_text().replace(HISTORY_LINE, ""))
    cell_line = _line_of(p, f"  cell ({NOR3}) {{")
    assert LL.lint(p) == [f"{p}:{cell_line}: cell {NOR3}: no udvolt_history_ns (the time, ns, from an input's "
                          f"opposite edge to its measured edge, which every cell with an input pin states)"]
    lib = R.read_library(p)
    assert lib.cells[NOR3].history_ns is None
    res = _compare(p, "no simulation")
    assert f"{p}:{cell_line}: {NOR3}: no udvolt_history_ns" in "\n".join(str(f) for f in res.findings)
    net = tmp_path / f"{NOR3}.canon.spice"
    net.write_text("* never read: the history is refused first\n")
    args = (spec(NOR3), net, TT, lib.vddh, lib.vddl, NOR3_POINTS, R.input_slews(lib.cells[NOR3]), tmp_path / "w")
    with pytest.raises(R.CheckError, match=f"^{NOR3}: the Liberty cell states no udvolt_history_ns"):
        R.simulate(*args, history_ns=lib.cells[NOR3].history_ns)
    with pytest.raises(TypeError, match="history_ns"):
        R.simulate(*args)
    # T_H no longer than the largest slew's ramp (1.5 ns 20-80 %: 2.5 ns in all)
    with pytest.raises(R.CheckError, match=f"^{NOR3}: udvolt_history_ns 2.4 ns is not longer than the ramp"):
        R.simulate(*args, history_ns=2.4)
    assert not (tmp_path / "w").exists()


def test_missing_define_fails(tmp_path):
    """udvolt_history_ns stated without its define at library level: a lint finding and a libresim finding."""
    from udvolt.verify import liberty_lint as LL
    src = _history_case("from_dc")
    p = tmp_path / "case.lib"
    p.write_text(src.read_text().replace("  define (udvolt_history_ns, cell, float);\n", ""))
    found = LL.lint(p)
    assert len(found) == 1 and found[0].startswith(f"{p}:2: no define (udvolt_history_ns, cell, float)"), found
    res = _compare(p, "no simulation")
    assert any("without define (udvolt_history_ns, cell, float)" in str(f) for f in res.findings), res.findings
    p.write_text(src.read_text().replace("define (udvolt_history_ns, cell, float)", "define (udvolt_history_ns, "
                                                                                      "cell, string)"))
    assert any("is not define (udvolt_history_ns, cell, float)" in f for f in LL.lint(p))
