"""Liberty: the committed lib/*.lib pass our lint and OpenSTA, hold every cell with
the attributes issue 8 lists, equal what `make lib` regenerates, and the lint catches
a function naming a missing pin before OpenSTA (the re-simulation's damage cases are in
tests/test_libresim.py); the characteriser's sessions (table_deck) drive every measured edge
after its history, take each energy beyond the leakage of the state after it, halve every step
at step_scale 0.5, and read unchanged sessions from the cache; tie cells run their leakage only,
tap and fill cells nothing."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from udvolt.characterise import liberty as L
from udvolt.characterise import table_deck as TD
from udvolt.characterise.libkeys import KEYS_FILE
from udvolt.characterise.verilog_truth import model_function
from udvolt.corners import LIBERTY, ROW_SIM, corner
from udvolt.flow import LIB_DIR, RESULTS
from udvolt.library import CELLS, ROOT, spec
from udvolt.verify.liberty_lint import CAPACITANCES, lint, parse, pin_capacitance_ok
from udvolt.verify.sta import check

CASES = Path(__file__).parent / "cases" / "liberty"
INV_NET = CASES / "udvolt_inv_1.canon.spice"     # make lib's extraction of udvolt_inv_1
TT = "tt_025C_1v80"
LIBS = {cn: LIB_DIR / f"{L.lib_name(corner(cn))}.lib" for cn in LIBERTY}
# flow.lib_cells: every cell but the rival shifters and the sequential cells, whose Liberty
# (setup, hold, clock-to-Q) waits for issue 20
CHARACTERISED = [c for c in CELLS if not c.rival and not c.sequential]


def _function(name: str):
    """``name``'s function, from its Verilog model (as make lib reads it)."""
    s = spec(name)
    return model_function(s.verilog, name, list(s.inputs), list(s.outputs))


def _lib(cn):
    p = LIBS[cn]
    assert p.exists(), f"{p} missing: run make lib"
    return p


@pytest.mark.parametrize("cn", LIBERTY)
def test_lint_clean(cn):
    """No lint finding but the power pairs below the specification's floor ([liberty] power_pair_floor_pj),
    and those exactly the corner's UNMET.md rows (liberty-pair), both ways."""
    from udvolt import unmet
    from udvolt.verify.liberty_lint import PAIR_KIND, pair_id
    assert lint(_lib(cn)) == []
    found = lint(_lib(cn), listed=False)
    assert [e for e in found if pair_id(e, cn) is None] == []
    assert {pair_id(e, cn) for e in found} == {i for i in unmet.ids(PAIR_KIND + " ") if i.split(" ")[1] == cn}


@pytest.mark.parametrize("cn", LIBERTY)
def test_opensta_reads_links_and_times(cn, tmp_path):
    r = check(_lib(cn), tmp_path)
    assert r.ok, (r.lint, r.problems, r.returncode, r.log.read_text()[-2000:])
    assert r.cells == len(CHARACTERISED)
    assert r.arrival_ns and r.arrival_ns > 0


@pytest.mark.parametrize("cn", LIBERTY)
def test_every_cell_and_attribute(cn):
    c = corner(cn)
    lib = parse(_lib(cn).read_text())
    vm = {v.args[0]: float(v.args[1]) for v in lib.children if v.name == "voltage_map"}
    assert vm == {"VDDH": c.vddh, "VDDL": c.vddl, "VSS": 0.0}
    cells = {x.args[0]: x for x in lib.groups("cell")}
    assert set(cells) == {s.name for s in CHARACTERISED}
    for s in CHARACTERISED:
        x = cells[s.name]
        shifter = L.kind_of(s) == "shifter"
        low = L.low_inputs_of(s)
        pg = {p.args[0]: p for p in x.groups("pg_pin")}
        assert set(pg) == ({"VDDH", "VDDL", "VSS"} if shifter else {"VDDH", "VSS"})
        assert float(x.attr("area").value) > 0
        pins = {p.args[0]: p for p in x.groups("pin")}
        assert set(pins) == set(s.inputs) | set(s.outputs)
        for n, p in pins.items():
            assert p.attr("related_power_pin").value == ("VDDL" if n in low else "VDDH")
            assert p.attr("related_ground_pin").value == "VSS"
        if shifter:
            assert x.attr("is_level_shifter").value == "true" and x.attr("level_shifter_type").value == "LH"
            assert [float(v) for v in x.attr("input_voltage_range").args] == [c.vddl, c.vddl]
            assert pg["VDDH"].attr("std_cell_main_rail").value == "true"
            assert all(pins[a].attr("level_shifter_data_pin").value == "true" for a in low)
        if s.role in ("tap", "fill"):
            assert x.attr("dont_touch").value == "true" and x.attr("is_physical_only").value == "true"
            continue
        if s.isolation:
            assert x.attr("is_isolation_cell").value == "true"
            assert pins["SLEEP"].attr("isolation_cell_enable_pin").value == "true"
            assert pins["A"].attr("isolation_cell_data_pin").value == "true"
        f = model_function(s.verilog, s.name, list(s.inputs), list(s.outputs))
        for i in s.inputs:
            # a shifter's A drives its lvt input pair (MN1 5.1 um) and VDDL inverter: about 20 fF
            for a in CAPACITANCES:
                assert pin_capacitance_ok(float(pins[i].attr(a).value), i in low), (s.name, i, a)
            # input-pin internal power where a state holds the outputs (kit convention)
            held = L.blocking_side(f, list(s.inputs), list(s.outputs), i)
            ip = pins[i].groups("internal_power")
            assert len(ip) == (held is not None), (s.name, i)
            for g in ip:
                assert g.attr("when").value == L.when(held)
                for t in ("rise_power", "fall_power"):
                    vals = g.groups(t)[0].attr("values").args
                    assert len(vals) == 1 and len(vals[0].split(",")) == 7
        leaks = x.groups("leakage_power")
        assert len(leaks) == (2 ** len(s.inputs) if s.inputs else 0)
        arcs = L.all_arcs(f, list(s.inputs), list(s.outputs))
        for o in s.outputs:
            timing = pins[o].groups("timing")
            assert {t.attr("related_pin").value for t in timing} == set(s.inputs)
            # one group per state of the other inputs that lets the pin through, with its when
            # (none on a one-input cell) and its own sense (issue 19: non_unate split)

            def key(g, sense=True):
                w = g.attr("when")
                return (g.attr("related_pin").value, w.value if w else "") + \
                    ((g.attr("timing_sense").value,) if sense else ())
            want = sorted((a.input, L.when(a.side), "negative_unate" if a.inverting else "positive_unate")
                          for a in arcs if a.output == o)
            assert sorted(key(g) for g in timing) == want, s.name
            assert sorted(key(g, False) for g in pins[o].groups("internal_power")) == [w[:2] for w in want]
            for t in timing:
                names = {g.name for g in t.children if g.kind == "group"}
                assert names == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
                for g in t.children:
                    if g.kind == "group":
                        vals = g.attr("values").args
                        assert len(vals) == 7 and all(len(r.split(",")) == 7 for r in vals)


def test_functions_from_models():
    for name, want in (("udvolt_isolo_1", "(A&!SLEEP)"), ("udvolt_isohi_1", None), ("udvolt_inv_1", "(!A)")):
        s = spec(name)
        f = model_function(s.verilog, name, list(s.inputs), list(s.outputs))
        got = L.liberty_function(f, list(s.inputs), s.outputs[0])
        if want:
            assert got == want
        else:
            assert set(got.replace("(", "").replace(")", "").split("|")) == {"A", "SLEEP"}
    mux = lambda v: {"X": v["A1"] if v["S"] else v["A0"]}  # noqa: E731
    assert L.liberty_function(mux, ["A0", "A1", "S"], "X") in ("(A1&S)|(A0&!S)", "(A0&!S)|(A1&S)")


def test_committed_equals_regenerated():
    """make lib (which make test runs first) rewrote lib/ (the Liberty and its keys): nothing may
    differ from the commit."""
    r = subprocess.run(["git", "diff", "--stat", "--exit-code", "--", "lib"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout
    tracked = subprocess.run(["git", "ls-files", "lib"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    assert sorted(tracked) == sorted([f"lib/{p.name}" for p in LIBS.values()] + [f"lib/{KEYS_FILE}", f"lib/{L.REST_FILE}"])


def test_libcheck_results():
    """The libcheck step: OpenSTA clean at every corner, and the independent re-simulation
    (verify/libresim.py, build/results/libresim.json) re-simulated every cell at every corner, no
    finding, and every entry beyond its tolerance an UNMET.md row (libresim), both ways."""
    p = RESULTS / "lib.json"
    assert p.exists(), f"{p} missing: run make lib"
    rec = json.loads(p.read_text())
    assert set(rec) == set(LIBERTY)
    for cn, r in rec.items():
        assert r["sta_ok"] and not r["lint"] and not r["sta_problems"], (cn, r)
        assert r["libresim_ok"], cn
    res = json.loads((RESULTS / "libresim.json").read_text())
    assert set(res["corners"]) == set(LIBERTY)
    from udvolt import unmet
    from udvolt.flow import LIBRESIM_KIND, libresim_ids
    beyond = set()
    for cn, r in res["corners"].items():
        assert not r["findings"], (cn, r["findings"][:5])
        beyond |= libresim_ids(cn, r["rows"])
        assert {x["cell"] for x in r["rows"]} == {c.name for c in CHARACTERISED if c.role not in ("tap", "fill")}
    # every entry beyond its tolerance is an UNMET.md row (libresim), and every such row is one
    assert beyond == unmet.ids(LIBRESIM_KIND + " "), (sorted(beyond ^ unmet.ids(LIBRESIM_KIND + " "))[:10])


# ---- damage: each check catches what it is for ------------------------------


def test_missing_pin_function_caught_by_lint_before_opensta(tmp_path):
    text = _lib(ROW_SIM[0]).read_text()
    bad = tmp_path / "missing_pin.lib"
    bad.write_text(text.replace('function : "(A&!SLEEP)"', 'function : "(A&!SLEPE)"', 1))
    assert bad.read_text() != text
    errs = lint(bad)
    assert len(errs) == 1 and "SLEPE" in errs[0] and "udvolt_isolo_1" in errs[0]
    assert re.match(rf"{re.escape(str(bad))}:\d+: ", errs[0])
    r = check(bad, tmp_path / "sta")
    assert not r.ok and r.lint == errs and r.returncode == -1   # OpenSTA never ran
    assert not (tmp_path / "sta" / "sta.tcl").exists()


def test_misspelled_attribute_caught_by_lint(tmp_path):
    bad = tmp_path / "typo.lib"
    bad.write_text(_lib(ROW_SIM[0]).read_text().replace("timing_sense", "timing_sence", 1))
    errs = lint(bad)
    assert len(errs) == 1 and "timing_sence" in errs[0]


def test_table_size_checked_against_template(tmp_path):
    text = _lib(ROW_SIM[0]).read_text()
    v = text.index("values (", text.index("cell_fall ("))
    cut = text.index(", ", v)       # drop the first value of the first row
    bad = tmp_path / "short.lib"
    bad.write_text(text[:v] + 'values ("' + text[cut + 2:])
    errs = lint(bad)
    assert len(errs) == 1 and "cell_fall" in errs[0] and "7 x 7" in errs[0]


def test_cache_skips_unchanged(tmp_path):
    """A second characterisation of an unchanged netlist and deck reads every session from the cache
    (the window's trial and the tables), simulating nothing; the cell's history is the window."""
    from udvolt.write import liberty as W
    name = "udvolt_inv_1"
    f = _function(name)
    a = L.characterise(INV_NET, name, ["A"], ["Y"], f, TT, tmp_path / "a", cache_dir=tmp_path / "c")
    b = L.characterise(INV_NET, name, ["A"], ["Y"], f, TT, tmp_path / "b", cache_dir=tmp_path / "c")
    assert not a.cached and b.cached
    tried = [w for w in L.LOGIC_WINDOWS_NS if w <= a.window_ns]     # the windows up to the one that settled
    again = len(list((tmp_path / "a").rglob("again")))                # the near-zero energies' session, if any
    assert a.decks == b.decks == len(tried) + 1 + again and a.window_ns == b.window_ns == tried[-1]
    assert a.arcs[0].tables == b.arcs[0].tables and a.caps == b.caps and a.leakage == b.leakage
    assert len(list((tmp_path / "a").rglob("run.log"))) == len(tried) + 1 + again
    assert list((tmp_path / "b").rglob("run.log")) == []
    assert f"{W.HISTORY_ATTR} : {a.window_ns:g};" in "\n".join(W.cell(b, 1.0, "logic"))


def test_blocking_state_for_input_power():
    """Input-pin internal power is measured where a state of the other inputs holds the output."""
    nand = lambda v: {"Y": 1 - (v["A"] & v["B"])}  # noqa: E731
    assert L.blocking_side(nand, ["A", "B"], ["Y"], "A") == {"B": 0}
    assert L.blocking_side(lambda v: {"Y": 1 - v["A"]}, ["A"], ["Y"], "A") is None
    s = spec("udvolt_lsdcvs_en_1")
    f = model_function(s.verilog, s.name, list(s.inputs), list(s.outputs))
    assert L.blocking_side(f, list(s.inputs), list(s.outputs), "A") == {"EN": 0}
    assert L.blocking_side(f, list(s.inputs), list(s.outputs), "EN") == {"A": 0}


def test_input_power_when_naming_a_missing_pin_caught_by_lint(tmp_path):
    text = _lib(ROW_SIM[0]).read_text()
    start = text.index("cell (udvolt_nand2_1)")
    k = text.index('when : "!B";', text.index("internal_power", start))
    bad = tmp_path / "when.lib"
    bad.write_text(text[:k] + 'when : "!C";' + text[k + len('when : "!B";'):])
    errs = lint(bad)
    assert len(errs) == 1 and "missing pin" in errs[0] and "'C'" in errs[0]


def test_cache_key_holds_across_clones(tmp_path):
    """The same netlist read from another build directory (a clean clone) hits the cache;
    a changed netlist does not."""
    import shutil
    name = "udvolt_inv_1"
    f = _function(name)
    one, two = tmp_path / "clone1" / INV_NET.name, tmp_path / "clone2" / INV_NET.name
    for p in (one, two):
        p.parent.mkdir()
        shutil.copy(INV_NET, p)
    a = L.characterise(one, name, ["A"], ["Y"], f, TT, tmp_path / "a", cache_dir=tmp_path / "c")
    b = L.characterise(two, name, ["A"], ["Y"], f, TT, tmp_path / "b", cache_dir=tmp_path / "c")
    assert not a.cached and b.cached
    two.write_text(two.read_text() + "* changed\n")
    c = L.characterise(two, name, ["A"], ["Y"], f, TT, tmp_path / "d", cache_dir=tmp_path / "c")
    assert not c.cached


# ---- the history stimulus (table_deck): DC, then L0 -> L1 -> L0 -> L1, the last two edges measured ----


def _job(name: str, tmp_path, step_scale: float = 1.0) -> L.Job:
    """The Job make lib builds for ``name`` at tt, on its netlist committed in tests/cases/liberty."""
    s = spec(name)
    return L.Job(name, TT, (CASES / f"{name}.canon.spice").read_text(), tuple(s.inputs), tuple(s.outputs),
                 L.truth_of(_function(name), list(s.inputs), list(s.outputs)), L.low_inputs_of(s),
                 L.kind_of(s) == "shifter", step_scale, run_dir=str(tmp_path))


def _deck(name: str, tmp_path, probe: bool = False, step_scale: float = 1.0):
    """(job, deck, deck lines) of ``name``'s session at its first window."""
    job = _job(name, tmp_path, step_scale)
    d, lines = L.job_deck(job, CASES / f"{name}.canon.spice", job.windows_s()[0], probe)
    return job, d, lines


def _pwl_points(text: str) -> list[tuple[float, float]]:
    nums = [float(x) for x in text.strip("[] ").split()]
    return list(zip(nums[0::2], nums[1::2]))


def _edges(pts) -> list[tuple[float, float, float, float]]:
    """The PWL's ramps: (start, end, from level, to level), a ramp's straight pieces
    (Deck.ramp_pieces) joined."""
    out = []
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if va == vb:
            continue
        if out and out[-1][1] == ta and (out[-1][3] - out[-1][2]) * (vb - va) > 0:
            out[-1] = (out[-1][0], tb, out[-1][2], vb)
        else:
            out.append((ta, tb, va, vb))
    return out


def _span_charge(d, pt, name: str) -> tuple[float, float]:
    """The (from, to) of the supply charge ``name`` (``<energy>_vddh``): a measure's INTEG under the
    trapezoidal rule, the integrator's two readings under Gear."""
    ms = {m.split()[2]: m for m in pt.meas if m.startswith("meas tran ")}
    if not d.integrated:
        m = ms[name]
        return float(m.split("FROM=")[1].split()[0]), float(m.split("TO=")[1].split()[0])
    return float(ms[name + "_q0"].split("AT=")[1]), float(ms[name + "_q1"].split("AT=")[1])


def _point(d, name: str):
    """The deck's point that measures ``name``."""
    return next(p for p in d.points if name in TD.names(p.meas))


@pytest.mark.parametrize("cell", ["udvolt_inv_1", "udvolt_lsdcvs_1"])
@pytest.mark.parametrize("i", [0, 6])
def test_history_stimulus_drives_the_pin_three_times_from_dc(tmp_path, cell, i):
    """A table point's driven pin: at DC at L0 until t0, then L0 -> L1 at t0, back at t0 + T_H and to L1
    again at t0 + 2 T_H, each edge a ramp of slew / 0.6 (20-80 %), the level held between with no corner on
    it (a corner is a breakpoint, where ngspice restarts at first order); the transient ends T_H (and END_MARGIN of it) after the last edge;
    the second and third edges are the ones measured (delay triggered on them, energy over their spans)."""
    job, d, lines = _deck(cell, tmp_path)
    t0, T, hi = TD.T0_S, d.window_s, d.highs["A"]
    assert hi == (corner(TT).vddl if cell == "udvolt_lsdcvs_1" else corner(TT).vddh)
    pt = _point(d, f"cr_a0_{i}_3")
    assert not pt.rest and pt.rise_first and pt.slew_ns == L.SLEWS_NS[i]
    full = L.SLEWS_NS[i] * 1e-9 / (L.SLEW_HI - L.SLEW_LO)
    pts = _pwl_points(d._pwl("A", pt))
    assert pts[0] == (0.0, 0.0)
    want = [(t0, t0 + full, 0.0, hi), (t0 + T, t0 + T + full, hi, 0.0), (t0 + 2 * T, t0 + 2 * T + full, 0.0, hi)]
    got = _edges(pts)
    assert len(got) == 3
    for g, w in zip(got, want):
        assert g == pytest.approx(w, rel=1e-9, abs=1e-21)
    assert d.edge_times(pt) == pytest.approx([t0, t0 + T, t0 + 2 * T])
    assert d.t_end(pt) == pytest.approx(t0 + 3 * T + TD.END_MARGIN * T)
    corners = {t for t, _ in pts}
    flat = [b for a, b, c in zip(pts, pts[1:], pts[2:]) if a[1] == b[1] == c[1]]
    assert flat == []                                      # no point inside a level
    for te in (t0, t0 + T, t0 + 2 * T):
        # each ramp in its straight pieces: a level shifter's in 4 (a time point at each), a logic cell's in one
        n = L.SHIFTER_RAMP_PIECES if cell == "udvolt_lsdcvs_1" else 1
        assert d.ramp_pieces == n
        inside = [c for c in corners if te < c < te + full and c != pytest.approx(te, rel=1e-9)
                  and c != pytest.approx(te + full, rel=1e-9)]
        assert sorted(inside) == pytest.approx([te + full * m / n for m in range(1, n)], rel=1e-9), te
    # the measures: the output's edges after the second and third input edges; the first only sets history
    inv = cell == "udvolt_inv_1"
    trig = {m.split()[2]: m for m in pt.meas if m.startswith("meas tran c")}
    rise_out, fall_out = trig[f"cr_a0_{i}_3"], trig[f"cf_a0_{i}_3"]
    assert f"TD={t0 + (T if inv else 2 * T):.12g} {'FALL' if inv else 'RISE'}=1" in rise_out
    assert f"TD={t0 + (2 * T if inv else T):.12g} {'RISE' if inv else 'FALL'}=1" in fall_out
    t_er, t_ef = (t0 + T, t0 + 2 * T) if inv else (t0 + 2 * T, t0 + T)
    assert _span_charge(d, pt, f"er_a0_{i}_3_vddh") == pytest.approx((t_er, t_er + T), rel=1e-11)
    assert _span_charge(d, pt, f"ef_a0_{i}_3_vddh") == pytest.approx((t_ef, t_ef + T), rel=1e-11)
    assert any(ln.startswith("tran ") and f" {t0 + 3 * T + TD.END_MARGIN * T:.12g} 0 " in ln for ln in lines)


def test_history_stimulus_holds_the_other_inputs(tmp_path):
    """udvolt_nand2_1: every table point holds the inputs it does not drive at their side state, from DC
    to the end."""
    job, d, _ = _deck("udvolt_nand2_1", tmp_path)
    vdd = d.vddh
    for p in d.points:
        for x in job.inputs:
            if x == p.pin:
                continue
            assert _edges(_pwl_points(d._pwl(x, p))) == [], (p.pin, x)
            assert _pwl_points(d._pwl(x, p))[0] == (0.0, p.side[x] * vdd)
    arc_a = _point(d, "cr_a0_0_0")
    assert (arc_a.pin, arc_a.side) == ("A", {"B": 1})
    assert _pwl_points(d._pwl("B", arc_a)) == [(0.0, vdd), (1.0, vdd)]


@pytest.mark.parametrize("k,pin,side", [(0, "A", {"B": 0}), (1, "B", {"A": 0})])
def test_rest_points_take_one_edge_from_dc(tmp_path, k, pin, side):
    """A held pin at rest (reported beside the table, not tabled): its from-DC fall is a point of its
    own, one edge from DC at the other level (L1 -> L0 at t0, its span T_H), and its from-DC rise is
    the first edge of its table point's history (over [t0, t0 + T_H], in the state after it)."""
    job, d, _ = _deck("udvolt_nand2_1", tmp_path)
    t0, T, vdd = TD.T0_S, d.window_s, d.vddh
    rest = _point(d, f"df_i{k}_{L.REST_SLEW}")
    assert rest.rest and not rest.rise_first and (rest.pin, rest.side) == (pin, side)
    assert rest.slew_ns == L.SLEWS_NS[L.REST_SLEW]
    full = rest.slew_ns * 1e-9 / (L.SLEW_HI - L.SLEW_LO)
    pts = _pwl_points(d._pwl(pin, rest))
    assert pts[0] == (0.0, vdd)
    got = _edges(pts)
    assert len(got) == 1 and got[0] == pytest.approx((t0, t0 + full, vdd, 0.0), rel=1e-9, abs=1e-21)
    assert d.edge_times(rest) == [t0] and d.t_end(rest) == pytest.approx(t0 + T * (1 + TD.END_MARGIN))
    low = d.state_index({**side, pin: 0})
    assert f"let df_i{k}_{L.REST_SLEW} = 1.8*df_i{k}_{L.REST_SLEW}_vddh - pdc_s{low}*{T:.9g}" in rest.meas
    held = _point(d, f"dr_i{k}_{L.REST_SLEW}")
    assert not held.rest and _edges(_pwl_points(d._pwl(pin, held)))[0][0] == pytest.approx(t0)
    high = d.state_index({**side, pin: 1})
    assert any(m.startswith(f"meas tran dr_i{k}_{L.REST_SLEW}_vddh INTEG i(Vs_vddh) FROM={t0:.12g} "
                            f"TO={t0 + T:.12g}") for m in held.meas)
    assert f"let dr_i{k}_{L.REST_SLEW} = 1.8*dr_i{k}_{L.REST_SLEW}_vddh - pdc_s{high}*{T:.9g}" in held.meas


# udvolt_nand2_1 (inputs A, B: state index 2A + B): each energy and the state the inputs settle in after
# its edge, whose DC leakage it is taken beyond
NAND2_STATES = {"er_a0_2_5": 1, "ef_a0_2_5": 3,       # A with B high: A falls (Y rises) to !A&B, rises to A&B
                "er_a1_2_5": 2, "ef_a1_2_5": 3,       # B with A high
                "eif_i0_2": 0, "eir_i0_2": 2, "dr_i0_2": 2,    # A held by !B
                "eif_i1_2": 0, "eir_i1_2": 1, "dr_i1_2": 1}    # B held by !A


@pytest.mark.parametrize("name,state", NAND2_STATES.items(), ids=list(NAND2_STATES))
def test_energy_subtracts_the_leakage_of_the_state_after_the_edge(tmp_path, name, state):
    """Each edge's energy: the supplies' energy over its span less the DC leakage of the state after
    the edge (pdc_s<k>, k = Deck.state_index) times the span; its tail the fifth before the last less
    the last (a current still changing); a rising output's less VDDH x the load's charge too
    (``<name>a`` without)."""
    job, d, lines = _deck("udvolt_nand2_1", tmp_path)
    T = d.window_s
    pt = _point(d, name)
    lets = {m.split()[1]: m for m in pt.meas if m.startswith("let ")}
    rising_out = name.startswith("er_")
    full = lets[name + "a"] if rising_out else lets[name]
    assert full == f"let {name + 'a' if rising_out else name} = 1.8*{name}_vddh - pdc_s{state}*{T:.9g}"
    assert lets[name + "x"] == f"let {name}x = 1.8*({name}p_vddh - {name}t_vddh)"
    tail = TD.SETTLE_TAIL_FRAC * T
    meas = {m.split()[2]: m for m in pt.meas if m.startswith("meas tran ")}
    t_to = float(meas[f"{name}_vddh"].split("TO=")[1])
    assert f"FROM={t_to - tail:.12g} TO={t_to:.12g}" in meas[f"{name}t_vddh"]
    assert f"FROM={t_to - 2 * tail:.12g} TO={t_to - tail:.12g}" in meas[f"{name}p_vddh"]
    if rising_out:
        # the load's share: C x the output's voltage step over the span (the load capacitor's charge)
        assert lets[name] == f"let {name} = {name}a - 1.8*{pt.load_pf * 1e-12:.9g}*({name}_lv1 - {name}_lv0)"
        assert any(m.startswith(f"meas tran {name}_lv0 FIND v(out_y) AT=") for m in pt.meas)
        assert any(m.startswith(f"meas tran {name}_lv1 FIND v(out_y) AT=") for m in pt.meas)
    else:
        assert name + "a" not in lets
    # pdc_s<k>: the operating point with the inputs at state k (binary count, A the most significant)
    st = TD.all_states(list(job.inputs))[state]
    assert d.state_index(st) == state
    k = lines.index(f"let pdc_s{state} = {{$udvolt_op}}.pdc")
    assert lines[k - 4:k] == ["op", "let pdc = 1.8*i(Vs_vddh)", "set udvolt_op = $curplot", "setplot const"]
    assert lines[k - 6:k - 4] == [f"alter @Vin_{x.lower()}[pwl] = [ 0 {st[x] * 1.8:.6g} 1 {st[x] * 1.8:.6g} ]"
                                  for x in job.inputs]


def test_energy_load_share_is_the_load_charge():
    """udvolt_inv_1's tables session at tt: every rising output's energy with the load's share less
    without it is VDDH x the load x the output's swing over the span (to 1e-4)."""
    r = json.loads((CASES / "settle_udvolt_inv_1_tt.json").read_text())["tables"]
    vdd = corner(TT).vddh
    for i in range(len(L.SLEWS_NS)):
        for j, cl in enumerate(L.loads_pf("udvolt_inv_1")):
            n = f"er_a0_{i}_{j}"
            swing = r[f"lh_a0_{i}_{j}"] - r[f"ll_a0_{i}_{j}"]
            assert r[n + "a"] - r[n] == pytest.approx(vdd * cl * 1e-12 * swing, rel=1e-4), n


@pytest.mark.parametrize("cell", ["udvolt_nand2_1", "udvolt_lsdcvs_1"])
def test_tables_after_a_trial_hold_the_other_points(tmp_path, cell):
    """The tables' session at a window a trial ran holds every table point but the trial's, and the
    trial's and its points together are the whole tables' session, each the same transient."""
    job = _job(cell, tmp_path)
    net, w = CASES / f"{cell}.canon.spice", job.windows_s()[0]
    full, _ = L.job_deck(job, net, w, False)
    probe, _ = L.job_deck(job, net, w, True)
    rest, _ = L.job_deck(job, net, w, False, tried=True)

    def by_name(d):
        return {n: p for p in d.points for n in TD.names(p.meas)}
    f, pr, re_ = by_name(full), by_name(probe), by_name(rest)
    assert set(pr) and set(re_) and not set(pr) & set(re_)
    assert set(pr) | set(re_) == set(f)
    for n, p in {**pr, **re_}.items():
        assert (p.pin, p.side, p.slew_ns, p.load_pf, p.rest, p.meas) == \
            (f[n].pin, f[n].side, f[n].slew_ns, f[n].load_pf, f[n].rest, f[n].meas), n
    assert rest.leak_states == full.leak_states and not probe.leak_states
    assert rest.circuit([]) == full.circuit([]) == probe.circuit([])


def test_tables_from_a_trial_equal_the_tables_run_whole(tmp_path):
    """udvolt_inv_1 at tt in ngspice: characterised as make lib does (the trial's points taken from the
    trial) and with its window given (every point run in the tables' session), the same Liberty text."""
    import dataclasses
    from udvolt.write import liberty as W
    job = _job("udvolt_inv_1", tmp_path / "a")
    tried = L.characterise_job(job)
    whole = L.characterise_job(dataclasses.replace(job, window_s=tried.window_ns * 1e-9, run_dir=str(tmp_path / "b")))
    again = len(list((tmp_path / "b").rglob("again")))               # the near-zero energies' session, if any
    assert tried.decks >= 2 + again and whole.decks == 1 + again
    c = corner(TT)
    assert W.cell(tried, 1.0, "logic", vddl=c.vddl, vddh=c.vddh) == W.cell(whole, 1.0, "logic", vddl=c.vddl, vddh=c.vddh)


@pytest.mark.parametrize("cell", ["udvolt_inv_1", "udvolt_lsdcvs_1"])
def test_step_scale_halves_every_step(tmp_path, cell):
    """The step check (step_scale 0.5): the .options line's TRTOL times step_scale cubed and every
    transient's maximum step times step_scale; nothing else of the session changes."""
    shifter = cell == "udvolt_lsdcvs_1"
    trtol, method = (L.SHIFTER_TRTOL, L.SHIFTER_METHOD) if shifter else (L.LOGIC_TRTOL, L.LOGIC_METHOD)
    full_d, full = _deck(cell, tmp_path / "a", probe=True)[1:]
    half_d, half = _deck(cell, tmp_path / "b", probe=True, step_scale=0.5)[1:]
    assert len(full) == len(half)

    def opt(lines, key):
        ln = next(x for x in lines if x.startswith(".options method="))
        return dict(t.split("=") for t in ln.split()[1:])[key]
    assert opt(full, "method") == opt(half, "method") == method
    assert float(opt(full, "trtol")) == pytest.approx(trtol)
    assert float(opt(half, "trtol")) == pytest.approx(trtol * 0.5 ** 3)
    trans = [(a.split(), b.split()) for a, b in zip(full, half) if a.startswith("tran ")]
    assert len(trans) == len(full_d.points) > 0
    w = full_d.window_s
    for a, b in trans:
        assert float(a[4]) == pytest.approx(w / TD.TMAX_DIVISOR)
        assert float(b[4]) == pytest.approx(w / TD.TMAX_DIVISOR / 2)
        assert a[2] == b[2]                                    # the same stop time: the same stimulus
    assert [(a, b) for a, b in zip(full, half) if a != b and not a.startswith(("tran ", ".options method="))] == []


# ---- cells without inputs ---------------------------------------------------------------


def test_tie_cell_runs_its_leakage_only(tmp_path):
    """A tie cell (no inputs): no window trial, one session of its leakage at the two gmins, no
    transient; its Liberty group has its leakage and no history."""
    from udvolt.write import liberty as W
    ch = L.characterise(CASES / "udvolt_tiehi.canon.spice", "udvolt_tiehi", [], ["HI"], _function("udvolt_tiehi"),
                        TT, tmp_path)
    assert ch.decks == 1 and ch.arcs == [] and ch.caps == {} and ch.input_power == {}
    assert len(ch.leakage) == 1 and ch.leakage[0][0] == "" and ch.leakage[0][1] > 0
    runs = sorted(p.parent.name for p in tmp_path.rglob("deck.cir"))
    assert runs == ["tables"]
    deck = next(tmp_path.rglob("deck.cir")).read_text().splitlines()
    assert not [x for x in deck if x.startswith("tran ")] and sum(x == "op" for x in deck) == 2
    text = "\n".join(W.cell(ch, 1.0, "tie"))
    assert "cell_leakage_power" in text and W.HISTORY_ATTR not in text


@pytest.mark.parametrize("name", ["udvolt_tap", "udvolt_fill_1"])
def test_tap_and_fill_stay_physical_only(name):
    """Tap and fill cells are not simulated: power pins only, physical-only, no leakage, no history."""
    from udvolt.write import liberty as W
    s = spec(name)
    assert L.kind_of(s) == s.role
    ch = L.physical(name, ["VDDH", "VSS"], TT)
    assert ch.inputs == ch.outputs == ch.arcs == ch.leakage == []
    text = "\n".join(W.cell(ch, 1.0, s.role))
    assert "is_physical_only : true;" in text and "dont_touch : true;" in text
    assert W.HISTORY_ATTR not in text and "leakage" not in text
    assert not [ln for ln in text.splitlines() if ln.strip().startswith("pin (")]


def _unsettled_in_lib() -> set[str]:
    """'liberty-settle <cell> <corner> <pin>' for every input pin whose internal_power group carries
    the characteriser's mark of input-power edges that had not settled (a level shifter's)."""
    from udvolt.characterise.libkeys import cell_groups
    from udvolt.write.liberty import UNSETTLED_MARK
    out = set()
    for cn in LIBERTY:
        for cell, text in cell_groups(_lib(cn).read_text()).items():
            pin = None
            for ln in text.splitlines():
                s = ln.strip()
                if s.startswith("pin ("):
                    pin = s[5:s.index(")")]
                if UNSETTLED_MARK in s:
                    out.add(f"liberty-settle {cell} {cn} {pin}")
    return out


def test_unsettled_input_power_rows_are_the_marked_pins():
    """Issue 19: a level shifter's input-pin energy whose edges had not settled within the static run is
    written (integrated to its end) with a mark, and each such pin and corner is an UNMET.md row
    (liberty-settle), both ways."""
    from udvolt import unmet
    assert _unsettled_in_lib() == unmet.ids("liberty-settle ")


def _power_lib(first: list, second: list) -> str:
    """A Liberty text of one cell whose output pin has two internal_power groups with these values."""
    def grp(rel, vals):
        v = ", ".join(f"{x:g}" for x in vals)
        return (f'internal_power () {{ related_pin : "{rel}"; rise_power (t) {{ values ("{v}"); }} '
                f'fall_power (t) {{ values ("0.1, 0.2"); }} }}')
    return (f'library (x) {{ cell (c) {{ pin (A) {{ direction : input; internal_power () {{ rise_power (t) '
            f'{{ values ("-5, -6"); }} }} }} pin (Y) {{ direction : output; {grp("A", first)} {grp("B", second)} }} }} }}')


@pytest.mark.parametrize("first,second,where", [([-0.1, 0.2], [-0.3, -0.4], "c B->Y rise_power"),
                                                ([-0.3, -0.4], [-0.1, 0.2], "c A->Y rise_power")],
                         ids=["lowest_second", "lowest_first"])
def test_report_counts_negative_power_tables(first, second, where):
    """reports/liberty.md's counts (report.negative_power_counts): output tables only (the input pin's
    wholly negative table is not one), an entry below zero, wholly below zero, and the lowest entry
    with its group, whichever group holds it."""
    from udvolt.report import negative_power_counts
    n = negative_power_counts(parse(_power_lib(first, second)))
    assert (n["tables"], n["with_negative"], n["wholly_negative"], n["entries"]) == (4, 2, 1, 3)
    assert n["worst"] == (-0.4, where)


# ---- near-zero energies run again (liberty.refine_points) ---------------------------------


def _energies(job: L.Job, value: float = 1e-15) -> dict:
    """Every arc and held-pin energy of ``job``'s tables at ``value``."""
    fn = job.function()
    n_l = len(L.loads_pf(job.cell))
    r = {}
    for k in range(len(L.all_arcs(fn, list(job.inputs), list(job.outputs)))):
        for i in range(len(L.SLEWS_NS)):
            for j in range(n_l):
                r[f"er_a{k}_{i}_{j}"] = r[f"ef_a{k}_{i}_{j}"] = value
    for k in range(len(L.power_pins(fn, list(job.inputs), list(job.outputs)))):
        for i in range(len(L.SLEWS_NS)):
            r[f"eir_i{k}_{i}"] = r[f"eif_i{k}_{i}"] = value
    return r


@pytest.mark.parametrize("ratio", [0.29, 0.31], ids=["0.29x", "0.31x"])
@pytest.mark.parametrize("top_at", [0, 6], ids=["largest-first", "largest-last"])
@pytest.mark.parametrize("q", ["er", "ef"])
def test_refine_points_takes_what_is_small_in_its_line(tmp_path, q, top_at, ratio):
    """udvolt_nand2_1: arc 1's ``q`` energy at slew 4 and load 3 at -``ratio`` x its line's largest magnitude
    (at load ``top_at``), every other entry equal: run again below REFINE_FRACTION (0.3) and not above, and
    nothing else; the line's largest first or last."""
    job = _job("udvolt_nand2_1", tmp_path)
    r = _energies(job)
    r[f"{q}_a1_4_{top_at}"] = 2e-15
    r[f"{q}_a1_4_3"] = -ratio * 2e-15
    assert L.REFINE_FRACTION == 0.3
    assert L.refine_points(job, r) == (frozenset({("arc", 1, 4, 3)}) if ratio < L.REFINE_FRACTION else frozenset())


@pytest.mark.parametrize("ratio", [0.29, 0.31], ids=["0.29x", "0.31x"])
@pytest.mark.parametrize("q", ["eir", "eif"])
def test_refine_points_takes_a_small_held_pin_energy(tmp_path, q, ratio):
    """udvolt_nand2_1's held pin B (pin 1): its ``q`` energy at slew 2 at ``ratio`` x the largest over its
    slews (at slew 6): run again below REFINE_FRACTION, and nothing else."""
    job = _job("udvolt_nand2_1", tmp_path)
    r = _energies(job, 2e-15)
    r[f"{q}_i1_6"] = 4e-15
    r[f"{q}_i1_2"] = ratio * 4e-15
    assert L.refine_points(job, r) == (frozenset({("pin", 1, 2, 0)}) if ratio < L.REFINE_FRACTION else frozenset())


@pytest.mark.parametrize("step_scale", [1.0, 0.5])
def test_again_session_holds_those_points_at_the_tighter_trtol(tmp_path, step_scale):
    """The session of the near-zero energies: those points only, each as the tables' session has it, no
    pin capacitance and no leakage; TRTOL the tables' / REFINE_TRTOL_DIVISOR (times step_scale cubed),
    RELTOL the logic cell's / REFINE_RELTOL_DIVISOR; nothing else of the circuit changes."""
    job = _job("udvolt_nand2_1", tmp_path, step_scale)
    net, w = CASES / "udvolt_nand2_1.canon.spice", job.windows_s()[1]
    full, full_lines = L.job_deck(job, net, w, False)
    again = frozenset({("arc", 1, 4, 3), ("arc", 0, 0, 6), ("pin", 0, 2, 0)})
    d, lines = L.job_deck(job, net, w, False, again=again)
    want = [p for p in full.points if {"er_a1_4_3", "er_a0_0_6", "eir_i0_2"} & set(TD.names(p.meas))]
    assert len(want) == len(d.points) == 3
    for p, f in zip(d.points, want):
        assert (p.pin, p.side, p.slew_ns, p.load_pf, p.meas) == (f.pin, f.side, f.slew_ns, f.load_pf, f.meas)
    assert d.leak_states == [] and full.leak_states

    def opt(ls):
        return dict(t.split("=") for t in next(x for x in ls if x.startswith(".options method=")).split()[1:])
    o, of = opt(lines), opt(full_lines)
    assert float(o["trtol"]) == pytest.approx(L.LOGIC_TRTOL / L.REFINE_TRTOL_DIVISOR * step_scale ** 3)
    assert float(of["trtol"]) == pytest.approx(L.LOGIC_TRTOL * step_scale ** 3)
    assert float(of["reltol"]) == L.LOGIC_RELTOL
    assert float(o["reltol"]) == pytest.approx(L.LOGIC_RELTOL / L.REFINE_RELTOL_DIVISOR)
    assert float(o["abstol"]) == float(of["abstol"]) == TD.ABSTOL        # the operating points'
    ctl, fctl = d.control(), full.control()
    assert f"option abstol={L.LOGIC_TRAN_ABSTOL:g}" in ctl and f"option abstol={L.LOGIC_TRAN_ABSTOL:g}" in fctl
    first_tran = fctl.index(next(x for x in fctl if x.startswith("tran ")))
    assert fctl.index(f"option abstol={L.LOGIC_TRAN_ABSTOL:g}") < first_tran
    gmin = fctl.index(next(x for x in fctl if x.startswith("option gmin=")))   # the leakage's operating points
    assert fctl.index(f"option abstol={TD.ABSTOL:g}") < gmin and fctl.index(f"option reltol={TD.RELTOL:g}") < gmin
    assert [x for x in d.circuit([]) if not x.startswith(".options")] == \
        [x for x in full.circuit([]) if not x.startswith(".options")]


@pytest.mark.parametrize("cell", ["udvolt_inv_1", "udvolt_lsdcvs_1"])
def test_energy_baseline_by_kind(tmp_path, cell):
    """A logic cell's energies are counted beyond the operating point's leakage of the state after the edge
    (pdc_s<k>), a level shifter's beyond its transient's own current over each span's last fifth
    (README, 'Measures')."""
    job, d, lines = _deck(cell, tmp_path)
    shifter = cell == "udvolt_lsdcvs_1"
    assert d.tail_baseline is shifter
    import re
    lets = [m for p in d.points for m in p.meas if re.match(r"let e[rf]_a\d+_\d+_\d+a? = ", m) and "_vddh" in m]
    assert lets
    assert all(("pdc_s" in m) is not shifter and ("*(" in m.split(" - ")[-1]) is shifter for m in lets)
    assert any(ln.startswith("let pdc = ") for ln in d.control()) is not shifter


@pytest.mark.parametrize("ratio", [0.099, 0.101], ids=["0.099x", "0.101x"])
@pytest.mark.parametrize("q", ["er", "ef"])
def test_refine_points_takes_a_small_line_whole(tmp_path, q, ratio):
    """udvolt_nand2_1's arc 0: its ``q`` table line at slew 0 all at ``ratio`` x the table's largest magnitude
    (2e-15 at slew 6, every other entry 1e-15): below REFINE_LINE_FRACTION (0.1) every point of that line runs
    again, above it none."""
    job = _job("udvolt_nand2_1", tmp_path)
    r = _energies(job)
    n_l = len(L.loads_pf(job.cell))
    r[f"{q}_a0_6_0"] = 2e-15 if ratio < 0.1 else -2e-15
    for j in range(n_l):
        r[f"{q}_a0_0_{j}"] = ratio * 2e-15
    assert L.REFINE_LINE_FRACTION == 0.1
    want = frozenset(("arc", 0, 0, j) for j in range(n_l)) if ratio < L.REFINE_LINE_FRACTION else frozenset()
    assert L.refine_points(job, r) == want
