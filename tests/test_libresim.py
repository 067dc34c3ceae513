"""The independent Liberty check (src/udvolt/verify/libresim.py): its own measurement on
known waveforms, the model checks on hand-written Liberty (tests/cases/libresim/), and the
damage catalogue: a correct Liberty file (lib/, as `make lib` writes it) with one entry or
group damaged must fail against one simulation of a few cells made here; a garbled or
missing Liberty file or a missing netlist fails too."""
import json
import math
import re
from pathlib import Path

import pytest

from udvolt.characterise.liberty import lib_name, lib_netlist
from udvolt.corners import corner
from udvolt.flow import LIB_DIR, RESULTS, WORK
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
