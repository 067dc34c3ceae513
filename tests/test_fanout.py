"""Issue 17: the level shifter into a real fan-out (udvolt.characterise.fanout).

The physics on the schematic (devices folded as drawn), at tt and at sf/125: the split
buffer that drove X before issue 17 (tests/cases/shifter/lsdcvs_split_x.cdl) makes the
four receiving inverters burn more than the shifter itself, and its X takes hundreds of
ns; the regenerated output of cells/udvolt_lsdcvs_1.cdl switches in about a nanosecond
and its receivers draw a few per cent. Then each gate of the bench on both sides of its
limit, on the real bench's figures.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from udvolt.characterise import fanout as fo
from udvolt.characterise import shifter as S

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "shifter"
CIN_F = 2.592e-15        # C_in of the extracted udvolt_inv_1 at tt (make shifter's figure)
LOAD_F = 20 * CIN_F


def _schematic(tmp: Path, cdl: Path, name: str) -> Path:
    return S.folded_netlist(cdl, name, tmp / f"{name}.spice")


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("fanout")
    rcv = _schematic(tmp, ROOT / "cells" / "udvolt_inv_1.cdl", "udvolt_inv_1")
    buf = _schematic(tmp, ROOT / "cells" / "udvolt_buf_1.cdl", "udvolt_buf_1")
    new = _schematic(tmp, ROOT / "cells" / "udvolt_lsdcvs_1.cdl", "udvolt_lsdcvs_1")
    old = _schematic(tmp, CASES / "lsdcvs_split_x.cdl", "lsdcvs_split_x")
    out = {}
    for corner in ("tt", "sf_125"):
        kw = dict(load_f=LOAD_F, cin_f=CIN_F)
        out[corner] = {
            "new": fo.fanout_bench(new, "udvolt_lsdcvs_1", corner, rcv, tmp / "b", **kw),
            "old": fo.fanout_bench(old, "lsdcvs_split_x", corner, rcv, tmp / "b", **kw),
            "buf": fo.buffer_transitions(buf, "udvolt_buf_1", corner, rcv, tmp / "b", **kw),
        }
    return out


@pytest.mark.parametrize("corner", ["tt", "sf_125"])
def test_split_buffer_on_x_makes_its_fanout_burn(benches, corner):
    """Before issue 17 X rose through the thresholds of the gates it drives for hundreds of ns
    at tt: the receivers drew more than the shifter, and X's rise was 100 x a buffer's."""
    old, (b_rise, _) = benches[corner]["old"], benches[corner]["buf"]
    print(old.summary())
    assert old.converts
    if corner == "tt":
        assert old.e_receivers_fj > old.e_shifter_fj
        assert old.x_rise_ps > 100 * b_rise
        assert not fo.receivers_within(old.e_receivers_fj, old.e_shifter_fj)


@pytest.mark.parametrize("corner", ["tt", "sf_125"])
def test_regenerated_x_is_a_logic_edge(benches, corner):
    """The regenerated X: both edges within 2.5 x the buffer's (the 1.3 x of issue 17 is a row
    of UNMET.md where missed, this is the physics), the settled levels on the rails, the
    receivers under 10 % of the shifter and the total under a tenth of the old total."""
    new, old, (b_rise, b_fall) = benches[corner]["new"], benches[corner]["old"], benches[corner]["buf"]
    print(new.summary(), b_rise, b_fall)
    assert new.converts
    assert S.on_rail(new.v_high, S.VDDH) and S.on_rail(new.v_low, 0.0)
    assert new.x_rise_ps < 2.5 * b_rise and new.x_fall_ps < 2.5 * b_fall
    assert fo.receivers_within(new.e_receivers_fj, new.e_shifter_fj)
    if corner == "tt":
        assert new.e_total_fj < 0.1 * old.e_total_fj


def test_buffer_reference_edges_are_a_buffers(benches):
    """The reference: udvolt_buf_1 into 54 fF switches within a nanosecond and a half, its
    rise slower than its fall (its pfet is the weaker), and at sf/125 within 2 x of tt."""
    r_tt, f_tt = benches["tt"]["buf"]
    r_hot, f_hot = benches["sf_125"]["buf"]
    assert 100 < f_tt < r_tt < 1500
    assert r_hot < 2 * r_tt and f_hot < 2 * f_tt


# ---- the gates on both sides of their limits ----------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ratio,verdict", [(1.29, "pass"), (1.31, "fail")], ids=["1.29x", "1.31x"])
def test_edge_gate(benches, edge, ratio, verdict):
    """X's transition at 1.29 x and 1.31 x the buffer's real one (tt), each edge."""
    b = dict(zip(("rise", "fall"), benches["tt"]["buf"]))[edge]
    assert fo.edge_within(ratio * b, b) is (verdict == "pass")


def test_edge_gate_without_an_edge():
    assert fo.edge_within(None, 500.0) is False


@pytest.mark.parametrize("share,verdict", [(0.099, "pass"), (0.101, "fail")], ids=["9.9%", "10.1%"])
def test_receivers_gate(benches, share, verdict):
    e = benches["tt"]["new"].e_shifter_fj
    assert fo.receivers_within(share * e, e) is (verdict == "pass")


@pytest.mark.parametrize("corner", ["tt", "sf_m25", "fs_m25", "sf_125"])
@pytest.mark.parametrize("ratio,verdict", [(1.19, "pass"), (1.21, "fail")], ids=["1.19x", "1.21x"])
def test_total_gate(corner, ratio, verdict):
    """At each required corner the reference is the shifter's own figure there before issue 17."""
    before = fo.before_fj("udvolt_lsdcvs_1", corner)
    assert before is not None and before > 0
    assert fo.total_within(ratio * before, before) is (verdict == "pass")


def test_before_figures_are_issue_17s():
    """The figures issue 17 quotes for tt: 460, 670 and 950 fJ for X1, X2 and X4."""
    got = [fo.before_fj(f"udvolt_lsdcvs_{d}", "tt") for d in (1, 2, 4)]
    assert [round(g, -1) for g in got] == [460, 670, 950]


# ---- the shifters' Liberty: max_capacitance where the output is still a logic edge ------

def _char(rise_tr, fall_tr, kind_loads=(0.001, 0.01, 0.1)):
    from types import SimpleNamespace
    arc = SimpleNamespace(output="X", tables={"rise_transition": rise_tr, "fall_transition": fall_tr})
    return SimpleNamespace(arcs=[arc], loads=kind_loads)


@pytest.mark.parametrize("worst,want", [(1.49, 0.1), (1.51, 0.01 + (1.5 - 0.6) / (1.51 - 0.6) * 0.09)],
                         ids=["1.49ns", "1.51ns"])
def test_shifter_max_capacitance_stops_at_max_transition(worst, want):
    """An output's max_capacitance is the load where its transitions, at every input slew,
    reach MAX_TRANSITION_NS (linear between table loads, cut to the written digits): one
    table entry at the largest load just under or just over 1.5 ns moves it; the same rule
    for a logic cell (issue 19: seven logic cells passed max_transition at their largest load)."""
    from udvolt.write.liberty import max_capacitance
    rise = [[0.1, 0.5, 1.0], [0.2, 0.6, worst]]
    fall = [[0.1, 0.3, 0.7], [0.1, 0.3, 0.8]]
    for kind in ("shifter", "logic"):
        got = max_capacitance(_char(rise, fall), "X", kind)
        assert got == pytest.approx(want, rel=1e-4) and got <= want
        # the same on the fall side
        assert max_capacitance(_char(fall, rise), "X", kind) == got


def test_shifter_liberty_transitions_within_max_transition_up_to_max_capacitance():
    """Issue 17: in lib/*.lib every product shifter's rise and fall transitions at every load
    up to its max_capacitance, at every input slew, are within the library's max_transition;
    and the largest load is at least udvolt_buf_<drive>'s fan-out bench load (54 fF x drive
    would be more than asked: 54 fF, the acceptance's)."""
    from udvolt.verify.liberty_lint import parse, timing_tables
    from udvolt.write.liberty import MAX_TRANSITION_NS
    libs = sorted((ROOT / "lib").glob("*.lib"))
    assert libs
    for lib in libs:
        root = parse(lib.read_text())
        caps = {c.args[0]: float(p.attr("max_capacitance").value)
                for c in root.groups("cell") for p in c.groups("pin")
                if p.attr("max_capacitance") is not None}
        for (cell, _, out, _), d in timing_tables(lib).items():
            if not cell.startswith("udvolt_lsdcvs"):
                continue
            cap = caps[cell]
            assert cap >= LOAD_F * 1e12 - 1e-9, (lib.name, cell, cap)
            for tab in ("rise_transition", "fall_transition"):
                for row in d[tab]:
                    for load, v in zip(d["loads"], row):
                        if load <= cap + 1e-12:
                            assert v <= MAX_TRANSITION_NS, (lib.name, cell, tab, load, v)


# ---- no worse than before the new output stage (issue 17) ------------------------------

def _csv(name):
    import csv
    with open(ROOT / "reports" / name) as fh:
        return list(csv.DictReader(fh))


def test_regressions_are_the_unmet_rows():
    """Conversion, settling, standby and min VDDL of every product drive at the seven corners
    (reports/level_shifter.csv, make shifter report) against the same before issue 17
    (level_shifter_before_issue17.csv): every figure more than 10 % worse is a
    'shifter-regress' row of UNMET.md, and every such row is such a figure."""
    from udvolt import unmet
    from udvolt.characterise.acceptance import REGRESS_KIND, regress_unmet_row, regressions
    got = regressions(_csv("level_shifter_before_issue17.csv"), _csv("level_shifter.csv"))
    listed = unmet.ids(REGRESS_KIND + " ")
    assert set(got) == listed, "\n".join(regress_unmet_row(i, got[i]) for i in sorted(set(got) - listed)) \
        + f"\nrows of figures no longer worse: {sorted(listed - set(got))}"


def test_after_covers_every_drive_and_corner():
    now = {(r["cell"], r["corner"]) for r in _csv("level_shifter.csv")}
    before = {(r["cell"], r["corner"]) for r in _csv("level_shifter_before_issue17.csv")
              if r["cell"].startswith("udvolt_lsdcvs")}
    assert before and before <= now


def _row(**kw):
    base = {"cell": "udvolt_lsdcvs_1", "corner": "tt", "converts": "True", "settle_rise_s": "1e-06",
            "settle_fall_s": "2e-06", "standby_high_w": "1e-10", "standby_low_w": "2e-10", "min_vddl": "0.34"}
    return {**base, **kw}


@pytest.mark.parametrize("field,factor,verdict", [
    ("settle_fall_s", 1.09, "pass"), ("settle_fall_s", 1.11, "fail"),
    ("settle_rise_s", 2.09, "pass"), ("settle_rise_s", 2.21, "fail"),     # the slower edge counts
    ("standby_low_w", 1.09, "pass"), ("standby_low_w", 1.11, "fail"),
    ("standby_high_w", 2.19, "pass"), ("standby_high_w", 2.21, "fail"),   # the worse held state
    ("min_vddl", 1.09, "pass"), ("min_vddl", 1.11, "fail"),
], ids=lambda v: str(v))
def test_no_worse_gate(field, factor, verdict):
    """Each figure just inside and just past 10 % worse; settling and standby judged on the
    worse edge / held state, so the better one may grow until it becomes the worse."""
    from udvolt.characterise.acceptance import regressions
    b = _row()
    a = _row(**{field: f"{float(b[field]) * factor:.6g}"})
    assert (not regressions([b], [a])) is (verdict == "pass")


@pytest.mark.parametrize("after,verdict", [("True", "pass"), ("False", "fail")], ids=["converts", "lost"])
def test_no_worse_gate_conversion(after, verdict):
    from udvolt.characterise.acceptance import regressions
    assert (not regressions([_row()], [_row(converts=after)])) is (verdict == "pass")


def test_no_worse_gate_never_settles():
    """A figure that had a value and has none (never settles, no min VDDL) is worse."""
    from udvolt.characterise.acceptance import no_worse
    assert no_worse(None, None) and not no_worse(1.0, None)


# ---- the fan-out bench against the Liberty, two independent simulations ---------------

@pytest.mark.parametrize("cell", ["udvolt_lsdcvs_1", "udvolt_lsdcvs_2", "udvolt_lsdcvs_4",
                                  "udvolt_lsdcvs_en_1", "udvolt_lsdcvs_en_2"])
def test_fanout_edges_agree_with_the_liberty(cell):
    """X's 10-90 % edges on the fan-out bench (make shifter-accept, tt/27 C, 4 receivers plus a
    capacitor, 100 kHz) against lib/'s tt_025C_1v80 rise/fall_transition (20-80 %, from the DC
    state, a bare load) at the same load, by the slowest input slew's row: each within 25 % of
    the Liberty's 20-80 % x 4/3, rise against rise and fall against fall (a factor of 2, or
    the two edges swapped where they differ by more than that, fails)."""
    import json
    from udvolt.flow import RESULTS
    from udvolt.verify.liberty_lint import timing_tables
    rows = json.loads((RESULTS / "shifter_accept.json").read_text())["rows"]
    f = next(r["fanout"] for r in rows if r["cell"] == cell and r["corner"] == "tt")
    d = next(v for (c, pin, o, _), v in timing_tables(ROOT / "lib" / "udvolt__tt_025C_1v80.lib").items()
             if c == cell and o == "X" and pin == "A")
    load_pf = f["load_f"] * 1e12
    loads = d["loads"]
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load_pf)

    def at(tab):
        row = d[tab][-1]
        a = (load_pf - loads[j]) / (loads[j + 1] - loads[j])
        return (row[j] + a * (row[j + 1] - row[j])) * 1e3 * 4 / 3     # ps, 10-90 % of a ramp
    for edge, tab in (("rise", "rise_transition"), ("fall", "fall_transition")):
        lib_ps, bench_ps = at(tab), f[f"x_{edge}_ps"]
        assert abs(bench_ps / lib_ps - 1) <= 0.25, (cell, edge, bench_ps, lib_ps)
