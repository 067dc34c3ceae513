"""Liberty: the committed lib/*.lib pass our lint and OpenSTA, hold every cell with
the attributes issue 8 lists, equal what `make lib` regenerates, and the lint catches
a function naming a missing pin before OpenSTA (the re-simulation's damage cases are in
tests/test_libresim.py)."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from udvolt.characterise import liberty as L
from udvolt.characterise.libkeys import KEYS_FILE
from udvolt.characterise.verilog_truth import model_function
from udvolt.corners import LIBERTY, ROW_SIM, corner
from udvolt.flow import LIB_DIR, RESULTS, WORK
from udvolt.library import CELLS, ROOT, spec
from udvolt.verify.liberty_lint import CAPACITANCES, lint, parse, pin_capacitance_ok
from udvolt.verify.sta import check

LIBS = {cn: LIB_DIR / f"{L.lib_name(corner(cn))}.lib" for cn in LIBERTY}
# flow.lib_cells: every cell but the rival shifters and the sequential cells, whose Liberty
# (setup, hold, clock-to-Q) waits for issue 20
CHARACTERISED = [c for c in CELLS if not c.rival and not c.sequential]


def _lib(cn):
    p = LIBS[cn]
    assert p.exists(), f"{p} missing: run make lib"
    return p


@pytest.mark.parametrize("cn", LIBERTY)
def test_lint_clean(cn):
    assert lint(_lib(cn)) == []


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
    assert sorted(tracked) == sorted([f"lib/{p.name}" for p in LIBS.values()] + [f"lib/{KEYS_FILE}"])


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


def test_window_probe_refuses_a_shifter_that_does_not_convert():
    """No table from a run whose output missed its rail: the probe's levels decide."""
    cn = LIBERTY[0]
    vdd = corner(cn).vddh
    good = {"lh_a0_0_0": vdd, "ll_a0_0_0": 0.0, "cr_a0_0_0": 300e-9, "cf_a0_0_0": 100e-9,
            "tr_a0_0_0": 60e-9, "tf_a0_0_0": 30e-9}
    pr = L.probe_window("udvolt_lsdcvs_1", cn, 0.4, good)
    assert pr.edge_ns == pytest.approx(400.0)
    assert pr.window.window_ns == 800.0 and pr.window.tmax_ps == pytest.approx(800.0e3 / 300)
    assert pr.delays == {}
    assert L.coarse_delays({"cr_a0_0_0": 3e-7, "cr_a0_6_6": 3.1e-7, "cf_a0_0_0": 1e-7, "cf_a0_3_1": 0.9e-7, "cr_a1_0_0": 1.0}, 0) == ((3e-7, 3.1e-7), (0.9e-7, 1e-7))
    with pytest.raises(L.NotConverted, match="does not convert"):
        L.probe_window("udvolt_lsdcvs_1", cn, 0.4, {**good, "lh_a0_0_0": 0.55 * vdd})
    with pytest.raises(L.NotConverted, match="does not complete"):
        L.probe_window("udvolt_lsdcvs_1", cn, 0.4, {k: v for k, v in good.items() if k != "tr_a0_0_0"})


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
    """A second characterisation of an unchanged netlist and bench reads the cache."""
    name = "udvolt_inv_1"
    s = spec(name)
    net = L.lib_netlist(WORK / "lib", name)
    f = model_function(s.verilog, name, list(s.inputs), list(s.outputs))
    w = L.Window(40.0)     # long enough for every edge to settle (make lib's comes from the probe)
    a = L.characterise(net, name, ["A"], ["Y"], f, ROW_SIM[0], tmp_path / "a", cache_dir=tmp_path / "c", window=w)
    b = L.characterise(net, name, ["A"], ["Y"], f, ROW_SIM[0], tmp_path / "b", cache_dir=tmp_path / "c", window=w)
    assert not a.cached and b.cached
    assert a.arcs[0].tables == b.arcs[0].tables
    assert not (tmp_path / "b" / ROW_SIM[0] / "run.log").exists()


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
    s = spec(name)
    f = model_function(s.verilog, name, list(s.inputs), list(s.outputs))
    src = L.lib_netlist(WORK / "lib", name)
    one, two = tmp_path / "clone1" / src.name, tmp_path / "clone2" / src.name
    for p in (one, two):
        p.parent.mkdir()
        shutil.copy(src, p)
    w40 = L.Window(40.0)   # long enough for every edge to settle (make lib's comes from the probe)
    a = L.characterise(one, name, ["A"], ["Y"], f, ROW_SIM[0], tmp_path / "a", cache_dir=tmp_path / "c", window=w40)
    b = L.characterise(two, name, ["A"], ["Y"], f, ROW_SIM[0], tmp_path / "b", cache_dir=tmp_path / "c", window=w40)
    assert not a.cached and b.cached
    two.write_text(two.read_text().replace("udvolt_inv_1", "udvolt_inv_1", 1) + "* changed\n")
    c = L.characterise(two, name, ["A"], ["Y"], f, ROW_SIM[0], tmp_path / "d", cache_dir=tmp_path / "c", window=w40)
    assert not c.cached


@pytest.mark.parametrize("rise,fall", [(0.1e-9, 0.5e-9), (0.5e-9, 0.1e-9)], ids=["fast_rise", "fast_fall"])
def test_shifter_fine_step_follows_the_fastest_edge_of_its_direction(rise, fall):
    """Each direction's fine step: SHIFTER_FINE_FRACTION of the fastest transition the first run found
    in that direction where that is under SHIFTER_FINE_PS; the slowest of a direction's transitions,
    or the other direction's, never sets it."""
    r = {}
    for i in range(len(L.SLEWS_NS)):       # the fastest first in one direction, last in the other
        r[f"tr_a0_{i}_0"] = rise * (1 + i / 10)
        r[f"tf_a0_{i}_0"] = fall * (1 + (len(L.SLEWS_NS) - 1 - i) / 10)
    r["tr_a1_0_0"] = 1e-12                  # another arc's edge
    assert L.coarse_transitions(r, 0) == (pytest.approx(rise), pytest.approx(fall))
    pr = L.Probe(335.0, L.Window(700.0, 2333.0), fastest={0: L.coarse_transitions(r, 0)})
    want = {True: min(L.SHIFTER_FINE_PS, L.SHIFTER_FINE_FRACTION * rise * 1e12),
            False: min(L.SHIFTER_FINE_PS, L.SHIFTER_FINE_FRACTION * fall * 1e12)}
    assert {d: pr.fine_ps(0, d) for d in (True, False)} == {d: pytest.approx(v) for d, v in want.items()}
    assert min(want.values()) == pytest.approx(L.SHIFTER_FINE_FRACTION * 0.1e-9 * 1e12)
    assert max(want.values()) == L.SHIFTER_FINE_PS
    assert pr.fine_ps(1, True) == L.SHIFTER_FINE_PS      # an arc the first run did not give


def test_shifter_fine_stretches_follow_the_first_run():
    """A shifter's tables: coarse steps over the delay, SHIFTER_FINE_PS points around each
    output edge where the first run put it; an edge outside its stretch writes no table."""
    from types import SimpleNamespace
    w = L.Window(700.0, 2333.0)
    pr = L.Probe(335.0, w, {0: ((213e-9, 214e-9), (330e-9, 331e-9))})
    aw = pr.arc_window(0)
    ramp = 0.5 * L.SLEWS_NS[-1] * 1e-9 / (L.SLEW_HI - L.SLEW_LO)
    assert aw.fine_ps == L.SHIFTER_FINE_PS and aw.tmax_ps == 2333.0
    (a0, b0), (a1, b1) = aw.fine
    assert a0 == pytest.approx(w.t0 + 213e-9 - L.SHIFTER_FINE_BEFORE_S)
    assert b0 == pytest.approx(w.t0 + 214e-9 + ramp + L.SHIFTER_FINE_AFTER_S)
    assert a1 == pytest.approx(w.t0 + 330e-9 - L.SHIFTER_FINE_BEFORE_S)
    assert pr.arc_window(1) is w                         # an arc the first run did not give
    # steps longer than the margins (ff/-40: 6.8 ns): the stretch reaches a whole step past the
    # first run's edges, where the fine run may find them
    wide = L.Probe(1022.0, L.Window(2050.0, 6833.0), {0: ((70e-9, 71e-9), (90e-9, 91e-9))}).arc_window(0)
    (c0, d0), _ = wide.fine
    assert c0 == pytest.approx(wide.t0 + 70e-9 - 6833e-12)
    assert d0 == pytest.approx(wide.t0 + 71e-9 + ramp + 6833e-12)
    src = L.spice.fine_points("bp", aw.fine, L.SHIFTER_FINE_PS * 1e-12)
    ts = [float(x) for x in src.split("PWL(")[1].rstrip(")").split()[0::2]][1:]
    assert all(a0 <= t < b0 or a1 <= t < b1 for t in ts)
    gaps = [q - p for p, q in zip(ts, ts[1:]) if q - p < 1e-9]
    assert max(gaps) == pytest.approx(L.SHIFTER_FINE_PS * 1e-12, rel=1e-3)
    p = SimpleNamespace(arc_windows={0: aw}, loads=(0.001,), subckt="x", corner=corner(LIBERTY[0]))
    r = {f"{q}_a0_{i}_0": d for i in range(len(L.SLEWS_NS)) for q, d in (("cr", 213.5e-9), ("cf", 330.5e-9))}
    L._check_fine(p, r, 0)                               # every edge inside: no error
    late = dict(r, cf_a0_0_0=(b1 - w.t0) + 1e-9)        # one edge a nanosecond past its stretch
    with pytest.raises(L.NotConverted, match="outside its fine stretch"):
        L._check_fine(p, late, 0)
    early = dict(r, cr_a0_0_0=(a0 - w.t0) - 1e-9)      # one a nanosecond before (smallest slew)
    with pytest.raises(L.NotConverted, match="outside its fine stretch"):
        L._check_fine(p, early, 0)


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


def _negative_power_entries(cn) -> tuple[int, int]:
    """(output internal_power tables with an entry below zero, such entries) of lib/ at ``cn``."""
    tables = entries = 0
    for c in parse(_lib(cn).read_text()).groups("cell"):
        for p in c.groups("pin"):
            for g in p.groups("internal_power"):
                if g.attr("related_pin") is None:
                    continue
                for t in g.groups("rise_power") + g.groups("fall_power"):
                    below = [v for r in t.attr("values").args for v in r.replace('"', "").split(",")
                             if float(v) < 0]
                    tables += bool(below)
                    entries += len(below)
    return tables, entries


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


def test_negative_power_rows_are_the_corners_with_negative_entries():
    """Issue 19 asks for no negative internal-power table. The lint refuses a wholly negative table and
    a point where rise_power + fall_power is negative; a table with an entry below zero (the input's
    coupled charge, README) is an UNMET.md row per corner (liberty-negative), both ways."""
    from udvolt import unmet
    got = {f"liberty-negative {cn}" for cn in LIBERTY if _negative_power_entries(cn)[0]}
    assert got == unmet.ids("liberty-negative ")
