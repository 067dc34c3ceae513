"""Boundary cases of the Liberty and row-cell simulation gates (tests/gates.py).

Each case takes real data (the committed lib/udvolt__tt_025C_1v80.lib, simulation
results committed under tests/cases/, or a bench run here on a committed netlist),
moves one figure just inside or just past the gate's limit, and runs the gate's
own code path (the lint, _check_levels, window_problem, OpenSTA's check,
the sim benches' verdict functions) to the verdict the table in tests/gates.py
names.
"""
import functools
import json
import re
from pathlib import Path

import pytest

from udvolt.characterise import liberty as L
from udvolt.characterise import sim
from udvolt.characterise.verilog_truth import model_function
from udvolt.corners import ROW_SIM, corner
from udvolt.flow import LIB_DIR
from udvolt.library import spec
from udvolt.verify import liberty_lint as LL
from udvolt.verify import sta as S

CASES = Path(__file__).parent / "cases"
TT = "tt_025C_1v80"
VDD = corner(TT).vddh
LIB = LIB_DIR / f"{L.lib_name(corner(TT))}.lib"
HW = CASES / "sim" / "inv_handwritten.spice"


def _lib_text() -> str:
    assert LIB.exists(), f"{LIB} missing: run make lib"
    return LIB.read_text()


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f"cell ({cell})")
    nxt = text.find("\n  cell (", start + 1)
    return start, (nxt if nxt >= 0 else len(text))


def _set_pin_attr(text: str, cell: str, pin: str, attr: str, value: float) -> tuple[str, float]:
    """``text`` with the cell's ``pin`` ``attr`` set to ``value``; also the value it had."""
    start, stop = _cell_span(text, cell)
    p = text.index(f"pin ({pin})", start)
    assert p < stop
    m = re.compile(rf"(\n\s*{attr} : )([-0-9.eE+]+);").search(text, p)
    assert m and m.start() < stop, (cell, pin, attr)
    return text[:m.start(2)] + repr(value) + text[m.end(2):], float(m.group(2))


@functools.cache
def _related_powers() -> dict:
    lib = LL.parse(_lib_text())
    return {(c.args[0], p.args[0]): p.attr("related_power_pin").value for c in lib.groups("cell")
            for p in c.groups("pin")}


def _related_power(cell: str, pin: str) -> str:
    return _related_powers()[(cell, pin)]


# ---- liberty-output-on-rails: every table point ends each span within 5 % -------------

LEVEL_CASES = [pytest.param(level, pct, id=f"{level}-{pct}pct") for level in ("high", "low")
               for pct in (4.9, 5.1)]


def _settle_data(cell: str) -> dict:
    p = CASES / "liberty" / f"settle_{cell}_tt.json"
    assert p.is_file(), f"{p} missing: run tests/cases/liberty/make_settle_data.py"
    return json.loads(p.read_text())


def _session(cell: str, tmp_path, probe: bool):
    """(job, deck, real results) of ``cell``'s session at tt as make lib runs it: the tables session
    (``probe`` False) or the window's trial session, at the window it settled
    (tests/cases/liberty/settle_<cell>_tt.json, on tests/cases/liberty/<cell>.canon.spice)."""
    data = _settle_data(cell)
    s = spec(cell)
    f = model_function(s.verilog, cell, list(s.inputs), list(s.outputs))
    net = CASES / "liberty" / f"{cell}.canon.spice"
    job = L.Job(cell, TT, net.read_text(), tuple(s.inputs), tuple(s.outputs),
                L.truth_of(f, list(s.inputs), list(s.outputs)), L.low_inputs_of(s), L.kind_of(s) == "shifter",
                run_dir=str(tmp_path))
    d, _ = L.job_deck(job, net, data["window_s"], probe)
    return job, d, dict(data["trials"][-1]["results"] if probe else data["tables"])


def _moved(res: dict, name: str, level: str, pct: float) -> dict:
    """``res`` with the real level ``name`` scaled to ``pct`` % of VDDH from its rail."""
    target = VDD * (1 - pct / 100) if level == "high" else VDD * pct / 100
    out = dict(res)
    out[name] = res[name] * (target / res[name])
    assert out[name] == pytest.approx(target, rel=1e-12)
    return out


@pytest.mark.parametrize("level,pct", LEVEL_CASES)
def test_table_levels_boundary(tmp_path, level, pct):
    """udvolt_inv_1's tables session (every table point's output at the end of each span), one
    point's level moved to the limit: make lib's own check (_check_levels)."""
    job, d, res = _session("udvolt_inv_1", tmp_path, False)
    loads = L.loads_pf(job.cell)
    assert all(L.ends_on_rails(res[f"lh_a0_{i}_{j}"], res[f"ll_a0_{i}_{j}"], VDD)
               for i in range(7) for j in range(7))
    arc = L.all_arcs(job.function(), list(job.inputs), list(job.outputs))[0]
    r = _moved(res, f"{'lh' if level == 'high' else 'll'}_a0_3_3", level, pct)
    if pct < 5:
        L._check_levels(job, d, r, 0, arc, loads)
    else:
        with pytest.raises(L.NotConverted, match=f"1 of 49 table points do not switch within {d.window_s:.6g} s"):
            L._check_levels(job, d, r, 0, arc, loads)


@pytest.mark.parametrize("level,pct", LEVEL_CASES)
def test_window_trial_levels_boundary(tmp_path, level, pct):
    """udvolt_lsdcvs_1's window trial at tt (A at the corner's VDDL), its X level at the largest
    slew and load moved to the limit, every other point as simulated: window_problem, which decides
    whether that window is the tables' (past every window tried, no table is written)."""
    job, d, res = _session("udvolt_lsdcvs_1", tmp_path, True)
    assert job.shifter and d.highs == {"A": corner(TT).vddl} and d.vddh == VDD
    assert L.window_problem(job, res, d) is None
    n = f"{'lh' if level == 'high' else 'll'}_a0_6_6"
    got = L.window_problem(job, _moved(res, n, level, pct), d)
    if pct < 5:
        assert got is None
    else:
        assert got.startswith(f"{n}: the output ends its span at"), got


# ---- pin-capacitance: 0.5 fF < C < 20 fF (VDDH inputs) or 50 fF (VDDL data inputs) ---

def _cap_cases():
    out = []
    for cell, pin, top in (("udvolt_inv_1", "A", LL.PIN_CAP_MAX_PF), ("udvolt_lsdcvs_1", "A", LL.PIN_CAP_MAX_LOW_PF),
                           ("udvolt_lsdcvs_en_1", "EN", LL.PIN_CAP_MAX_PF)):
        for what, value in (("lower_inside", LL.PIN_CAP_MIN_PF * 1.01), ("lower_past", LL.PIN_CAP_MIN_PF * 0.99),
                            ("zero", 0.0), ("negative", -LL.PIN_CAP_MIN_PF),
                            ("upper_inside", top * 0.99), ("upper_past", top * 1.01)):
            if cell == "udvolt_lsdcvs_en_1" and not what.startswith("upper"):
                continue
            out.append(pytest.param(cell, pin, "capacitance", value, id=f"{cell}-{pin}-{what}"))
    for attr in ("rise_capacitance", "fall_capacitance"):
        out.append(pytest.param("udvolt_inv_1", "A", attr, LL.PIN_CAP_MAX_PF * 1.01,
                                id=f"udvolt_inv_1-A-{attr}-upper_past"))
    return out


@pytest.mark.parametrize("cell,pin,attr,value", _cap_cases())
def test_pin_capacitance_boundary(tmp_path, cell, pin, attr, value):
    """The committed Liberty with one input pin's capacitance scaled to ``value``
    (pF): the lint (part of libcheck, before OpenSTA) finds it or not."""
    text, real = _set_pin_attr(_lib_text(), cell, pin, attr, value)
    low = _related_power(cell, pin) == "VDDL"
    assert LL.pin_capacitance_ok(real, low)           # the real value passes
    p = tmp_path / "cap.lib"
    p.write_text(text)
    errs = LL.lint(p)
    top = LL.PIN_CAP_MAX_LOW_PF if low else LL.PIN_CAP_MAX_PF
    if LL.PIN_CAP_MIN_PF < value < top:
        assert errs == []
    else:
        assert len(errs) == 1, errs
        assert f"cell {cell} pin {pin}: {attr}" in errs[0] and f"{LL.PIN_CAP_MIN_PF:g} .. {top:g} pF" in errs[0]
        assert re.match(rf"{re.escape(str(p))}:\d+: ", errs[0])


# ---- liberty-table-size: values exactly the indices' size -----------------------------

@pytest.mark.parametrize("change", ["as_written", "value_short", "value_over", "row_short", "row_over"])
def test_table_size_boundary(tmp_path, change):
    """The first cell_fall table of the committed Liberty (7 x 7) with one value or
    one row taken away or added."""
    text = _lib_text()
    v = text.index("values (", text.index("cell_fall ("))
    end = text.index(");", v)
    parts = text[v:end].split('"')
    rows = parts[1::2]
    if change == "value_short":
        rows[0] = rows[0].split(", ", 1)[1]
    elif change == "value_over":
        rows[0] = rows[0] + ", " + rows[0].rsplit(", ", 1)[1]
    elif change == "row_short":
        rows = rows[:-1]
    elif change == "row_over":
        rows = rows + rows[-1:]
    body = 'values ("' + '", \\\n          "'.join(rows) + '"'
    p = tmp_path / "table.lib"
    p.write_text(text[:v] + body + text[end:])
    errs = LL.lint(p)
    if change == "as_written":
        assert errs == []
    else:
        assert len(errs) == 1 and "cell_fall" in errs[0] and "give 7 x 7" in errs[0], errs


# ---- opensta-clean: exit 0, not one warning or error, a timed path --------------------

@pytest.fixture(scope="module")
def clean_sta(tmp_path_factory):
    r = S.check(LIB, tmp_path_factory.mktemp("sta"))
    assert r.ok, r.problems
    return r


@pytest.mark.parametrize("edit", ["committed", "timing_sense_misspelled", "index_not_increasing"])
def test_opensta_liberty_warning(tmp_path, edit):
    """OpenSTA on the committed Liberty, and on a copy the lint passes but OpenSTA
    warns about (one warning each): the warning fails the check."""
    text = _lib_text()
    if edit == "timing_sense_misspelled":
        text = text.replace("timing_sense : negative_unate", "timing_sense : negative_unat", 1)
    elif edit == "index_not_increasing":
        text = text.replace('index_1 ("0.01, 0.023,', 'index_1 ("0.023, 0.01,', 1)
    p = tmp_path / "edited.lib"
    p.write_text(text)
    assert LL.lint(p) == []
    r = S.check(p, tmp_path / "sta")
    assert r.returncode == 0 and r.arrival_ns
    if edit == "committed":
        assert r.ok and r.problems == []
    else:
        assert not r.ok and len(r.problems) == 1 and "Warning" in r.problems[0], r.problems


@pytest.mark.parametrize("change", ["as_run", "one_error_line", "exit_status_1", "no_path_reported"])
def test_opensta_verdict(clean_sta, change):
    """The clean run's own output, changed: an Error line, a non-zero exit, or no
    path timed each fail."""
    out, rc = clean_sta.log.read_text(), 0
    if change == "one_error_line":
        out += f"Error: {LIB} line 3, syntax error\n"
    elif change == "exit_status_1":
        rc = 1
    elif change == "no_path_reported":
        out = "\n".join(ln for ln in out.splitlines() if "data arrival time" not in ln)
    assert S.sta_clean(rc, out, "") is (change == "as_run")


# ---- tie-output-level: a tie cell's DC output within 5 % of VDDH of its rail ----------

TIE = json.loads((CASES / "sim" / "tie_levels.json").read_text())["levels"]
TIE_CASES = [pytest.param(cell, cn, side, pct, id=f"{cell}-{cn}-{side}-{pct}pct")
             for cell in ("udvolt_tiehi", "udvolt_tielo") for cn in ROW_SIM
             for side in ("inside_rails", "beyond_rail") for pct in (4.9, 5.1)]


@pytest.mark.parametrize("cell,cn,side,pct", TIE_CASES)
def test_tie_level_boundary(cell, cn, side, pct):
    """The tie cell's simulated level moved ``pct`` % of VDDH off its rail, toward the
    other rail or beyond its own."""
    t = TIE[cell][cn]
    vddh, level = t["vddh"], t["level_v"]
    assert sim.tie_on_rail(level, t["want"], vddh)
    off = pct / 100 * vddh * (1 if side == "beyond_rail" else -1) * (1 if t["want"] else -1)
    moved = level + (t["want"] * vddh + off - level)     # the real level shifted to rail + off
    assert moved == pytest.approx(t["want"] * vddh + off, abs=1e-12)
    assert sim.tie_on_rail(moved, t["want"], vddh) is (pct < sim.TIE_RAIL_FRAC * 100)


# ---- logic-level: 1 above 90 %, 0 below 10 % of VDDH -----------------------------------

@pytest.fixture(scope="module")
def inverter_levels(tmp_path_factory):
    """The written inverter netlist's logic check at each ROW_SIM corner: (vddh, Y at A=0, Y at A=1)."""
    out = {}
    for cn in ROW_SIM:
        r = sim.logic_check(HW, "udvolt_inv_hw", sim.subckt_ports(HW, "udvolt_inv_hw"), ["A"], ["Y"],
                            lambda v: {"Y": 1 - v["A"]}, cn, tmp_path_factory.mktemp(cn))
        assert r.passed
        out[cn] = (r.vddh, r.vectors[0].levels["Y"], r.vectors[1].levels["Y"])
    return out


LOGIC_CASES = [pytest.param(cn, level, where, id=f"{cn}-{level}-{where}") for cn in ROW_SIM
               for level in ("high", "low") for where in ("inside", "past")]


@pytest.mark.parametrize("cn,level,where", LOGIC_CASES)
def test_logic_level_boundary(inverter_levels, cn, level, where):
    """A simulated output level scaled to 0.1 % of VDDH inside or past the 90 % / 10 % threshold."""
    vddh, hi, lo = inverter_levels[cn]
    frac = {("high", "inside"): sim.HIGH_FRAC + 0.001, ("high", "past"): sim.HIGH_FRAC - 0.001,
            ("low", "inside"): sim.LOW_FRAC - 0.001, ("low", "past"): sim.LOW_FRAC + 0.001}[(level, where)]
    real = hi if level == "high" else lo
    moved = real * (frac * vddh / real)
    assert sim.reads_as(moved, vddh, 1 if level == "high" else 0) is (where == "inside")


# ---- tap-fill-no-short: no device, under 1 pA ----------------------------------------

@pytest.fixture(scope="module")
def tap_dc(tmp_path_factory):
    return sim.shorts_and_devices(HW, "udvolt_tap_hw", sim.subckt_ports(HW, "udvolt_tap_hw"), ROW_SIM[0],
                                  tmp_path_factory.mktemp("tap"))


@pytest.mark.parametrize("case", ["as_simulated", "plus_0.99pA", "plus_1.01pA", "minus_0.99pA", "minus_1.01pA",
                                  "one_device"])
def test_tap_fill_boundary(tap_dc, case):
    """The written tap netlist's DC result, its supply current shifted or one device added."""
    assert tap_dc.device_count == 0 and abs(tap_dc.supply_current_a) < 1e-15
    shift = {"plus_0.99pA": 0.99e-12, "plus_1.01pA": 1.01e-12, "minus_0.99pA": -0.99e-12,
             "minus_1.01pA": -1.01e-12}.get(case, 0.0)
    devices = tap_dc.device_count + (case == "one_device")
    ok = sim.tap_fill_clean(devices, tap_dc.supply_current_a + shift)
    assert ok is (case in ("as_simulated", "plus_0.99pA", "minus_0.99pA"))


# ---- what OpenSTA passes in silence, the lint catches -----------------------------------

@pytest.mark.parametrize("what", ["cell", "pin"])
def test_duplicate_caught_by_lint(tmp_path, what):
    """A cell defined twice (OpenSTA reads, links and times it without a word: the
    last definition wins), or an input pin defined twice within a cell."""
    text = _lib_text()
    start, stop = _cell_span(text, "udvolt_inv_1")
    if what == "cell":
        text = text[:stop] + text[start - 2:stop] + text[stop:]
    else:
        p = text.index("pin (A)", start)
        end = text.index("\n    pin (", p + 1)
        text = text[:end] + text[p - 5:end] + text[end:]
    bad = tmp_path / "dup.lib"
    bad.write_text(text)
    errs = LL.lint(bad)
    assert len(errs) == 1 and "defined again" in errs[0] and "udvolt_inv_1" in errs[0], errs
    if what == "cell":
        assert S.check(bad, tmp_path / "sta").problems == []     # why the lint must
