"""The sequential cells (issue 18) and their clocked bench (characterise/sequential.py).

The bench passes on the latch's Magic-extracted netlist (the built cell while it is from
this source, else synthesised here; extracted here as `make sim` extracts it) at tt and ss,
and on the flip-flop's CDL (written apart from the layout) simulated directly (its layout does not route yet);
it fails on a latch whose input gate is clocked on the wrong phase, on a flip-flop whose clock
phases are swapped (falling-edge) and on the true flip-flop judged against a falling-edge model. The
boundary cases of its gates (tests/gates.py rows seq-level, seq-hold, seq-capture,
seq-coverage) are the latch's real extracted waveform at tt, shifted in level or in
time just inside and just past each limit, judged again by the bench's own code."""
from pathlib import Path

import pytest

from built import views

from udvolt.block import design
from udvolt.characterise import sequential as S
from udvolt.characterise import spice
from udvolt.corners import ROW_SIM
from udvolt.flow import LOAD_FF, lib_cells
from udvolt.library import CELLS, SEQUENTIAL, SEQUENTIAL_BY_NAME
from udvolt.verify.pex import extract_pex

LATCH, FLOP = SEQUENTIAL_BY_NAME["udvolt_dlxtp_1"], SEQUENTIAL_BY_NAME["udvolt_dfxtp_1"]
TT = ROW_SIM[0]


def _bench(net, cell, corner, wd, **kw):
    return S.clocked_bench(net, cell.name, spice.subckt_ports(net, cell.name), cell, corner, wd, LOAD_FF, **kw)


def _python_model(cell, events):
    """Q per interval of a plain latch (transparent while the clock is high) or rising-edge
    flip-flop, written here apart from the Verilog models: None until the first capture."""
    q, out = None, []
    for st, ev in zip(S.input_states(events), events):
        if cell is LATCH and st["C"]:
            q = st["D"]
        elif cell is FLOP and ev == ("C", 1):
            q = st["D"]
        out.append(q)
    return out


# ---- the library and the models -------------------------------------------------------

def test_sequential_cells_in_the_library():
    """The latch and the flip-flop are in CELLS. None has Liberty or a place in the
    block before issue 20."""
    assert {c.name for c in SEQUENTIAL} == {"udvolt_dlxtp_1", "udvolt_dfxtp_1"}
    for c in SEQUENTIAL:
        assert c.sequential and c.clock in c.inputs and c.outputs == ("Q",)
        assert c in CELLS
        assert c.cdl.is_file() and c.verilog.is_file()
        text = c.verilog.read_text()
        assert "`ifdef USE_POWER_PINS" in text and "`timescale 1ns / 1ps" in text
    assert not [c for c in lib_cells() if c.sequential]
    assert not [c for c in design.block_cells() if c.sequential]


@pytest.mark.parametrize("cell", [LATCH, FLOP], ids=lambda c: c.name)
def test_verilog_models_on_the_stimulus(cell):
    """The .v files, run in iverilog on the bench's stimulus, give what a latch and a
    rising-edge flip-flop written in Python give."""
    want = S.expected_q(cell.verilog, cell.name, cell.clock, S.data_input(cell), "Q", S.STIMULUS)
    assert want == _python_model(cell, S.STIMULUS)
    assert want[0] is None and None not in want[1:]


@pytest.mark.parametrize("cell", [LATCH, FLOP], ids=lambda c: c.name)
def test_stimulus_exercises_the_cell(cell):
    """D = 0 and 1 at both clock edges, captures up and down at clock edges, holds at 0 and 1
    while D toggles, and at least two D toggles in every clock phase."""
    want = S.expected_q(cell.verilog, cell.name, cell.clock, S.data_input(cell), "Q", S.STIMULUS)
    cov = S.coverage(S.STIMULUS, want)
    assert S.exercised(cov), cov
    assert cov["min_phase_toggles"] == S.MIN_TOGGLES


# ---- the latch, extracted ---------------------------------------------------------------

@pytest.fixture(scope="module")
def latch_extracted(tmp_path_factory):
    """The latch's GDS (built by `make cells` while from this source, else synthesised here from
    its CDL) extracted with parasitic C (verify.pex, as `make sim`)."""
    tmp = tmp_path_factory.mktemp("latch")
    gds = views(LATCH.name) / f"{LATCH.name}.gds"
    return extract_pex(gds, LATCH.name, tmp / "pex"), tmp


@pytest.fixture(scope="module")
def latch_runs(latch_extracted):
    """`make sim`'s step for a sequential cell (check_cell) on the extracted latch: record and lines."""
    net, tmp = latch_extracted
    lines = []
    rec = S.check_cell(net, LATCH, spice.subckt_ports(net, LATCH.name), ROW_SIM, tmp / "sim", LOAD_FF,
                       say=lines.append)
    return rec, lines


@pytest.mark.parametrize("corner", ROW_SIM)
def test_latch_extracted_passes(latch_runs, corner):
    rec, lines = latch_runs
    r = rec[corner]
    print(f"\n{[ln for ln in lines if corner in ln][0]}")
    assert r["pass"] and r["exercised"] and not r["failures"], r
    assert r["captures"] == 13 and r["holds"] == 17 and r["intervals"] == len(S.STIMULUS) - 1
    v = r["vddh"]
    assert r["high_end_min_v"] >= (1 - S.LEVEL_FRAC) * v and r["low_end_max_v"] <= S.LEVEL_FRAC * v
    assert r["glitch_frac"] < S.GLITCH_FRAC
    assert 0 < r["settle_rise_ps"] <= S.CAPTURE_NS * 1e3 and 0 < r["settle_fall_ps"] <= S.CAPTURE_NS * 1e3


def test_one_line_per_corner(latch_runs):
    rec, lines = latch_runs
    assert list(rec) == list(ROW_SIM)
    assert [ln.split()[2] for ln in lines] == list(ROW_SIM)
    assert all(ln.startswith(f"[sim]   {LATCH.name}") and " clocked: pass;" in ln for ln in lines)


# ---- damage the bench must catch ----------------------------------------------------------

def _regated(cell, devices: dict[str, dict[str, str]], out: Path) -> Path:
    """A copy of the cell's CDL with the gate net of each named device renamed."""
    lines = []
    for line in cell.cdl.read_text().splitlines():
        tok = line.split()
        if tok and tok[0] in devices:
            tok[2] = devices[tok[0]].get(tok[2], tok[2])
            line = " ".join(tok)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    assert out.read_text() != cell.cdl.read_text()
    return out


def _swap(a, b):
    return {a: b, b: a}


@pytest.mark.parametrize("corner", ROW_SIM)
def test_latch_schematic_passes(tmp_path, corner):
    """The undamaged CDL passes: what fails below is the damage, not the schematic."""
    assert _bench(LATCH.cdl, LATCH, corner, tmp_path).passed


@pytest.mark.parametrize("corner", ROW_SIM)
def test_damaged_latch_fails(tmp_path, corner):
    """The input transmission gate on the wrong clock phase (n gate GN, p gate GATE): the latch is
    transparent while GATE is low, where it must hold. The bench sees Q follow D through the holds
    and miss the captures of the high phases."""
    bad = _regated(LATCH, {"XMNT": _swap("GATE", "GN"), "XMPT": _swap("GATE", "GN")}, tmp_path / "bad.cdl")
    r = _bench(bad, LATCH, corner, tmp_path)
    assert not r.passed
    assert any(c.kind == "hold" and not c.held_ok for c in r.checks)
    assert any(c.kind == "capture" and not c.captured_ok for c in r.checks)


FLOP_CLOCKED = ("XMNT0", "XMPT0", "XMNK1", "XMPK1", "XMNT2", "XMPT2", "XMNL1", "XMPL1")


@pytest.mark.parametrize("corner", ROW_SIM)
def test_flop_schematic_passes(tmp_path, corner):
    """udvolt_dfxtp_1's CDL simulated directly, before its layout exists."""
    r = _bench(FLOP.cdl, FLOP, corner, tmp_path)
    print(f"\n{S.progress_line(FLOP.name, r)}")
    assert r.passed, r.summary()["failures"]
    s = r.summary()
    assert s["captures"] == 3 and s["holds"] == 27


@pytest.mark.parametrize("corner", ROW_SIM)
def test_falling_edge_flop_fails(tmp_path, corner):
    """The flip-flop with CLKN and CLKP swapped at every clocked device (a falling-edge flop)."""
    bad = _regated(FLOP, {d: _swap("CLKN", "CLKP") for d in FLOP_CLOCKED}, tmp_path / "bad.cdl")
    r = _bench(bad, FLOP, corner, tmp_path)
    assert not r.passed
    # Q changes at the falling edges, where the model holds it
    assert any(c.kind == "hold" and "CLK fall" in c.edge and not c.held_ok for c in r.checks)


def test_flop_against_a_falling_edge_model_fails(tmp_path):
    """The true flip-flop judged against its model with the edge inverted (negedge)."""
    neg = tmp_path / "udvolt_dfxtp_1.v"
    neg.write_text(FLOP.verilog.read_text().replace("posedge", "negedge"))
    r = _bench(FLOP.cdl, FLOP, TT, tmp_path, verilog=neg)
    assert not r.passed
    assert any(c.kind == "capture" and "CLK fall" in c.edge and not c.captured_ok for c in r.checks)


# ---- the gates' boundary cases, on the extracted latch's tt waveform ------------------------

@pytest.fixture(scope="module")
def real(latch_extracted):
    net, tmp = latch_extracted
    r = _bench(net, LATCH, TT, tmp / "gates")
    assert r.passed
    return r


def _interval(r, kind, want, edge=""):
    """The first interval of this kind holding (or capturing, from a known Q) ``want`` whose edge
    names ``edge``."""
    return next(iv for iv in r.intervals
                if iv.kind == kind and iv.want == want and iv.prev is not None and edge in iv.edge)


def _shifted(r, iv, delta):
    """Q moved by ``delta`` V throughout interval ``iv``."""
    return [v + delta if iv.t0 <= t <= iv.t1 else v for t, v in zip(r.t, r.q)]


def _check(r, t, q, iv):
    return next(c for c in S.judge(t, q, r.intervals, r.vddh) if c.k == iv.k)


LEVEL_CASES = [pytest.param(want, side, frac, verdict, id=f"{'high' if want else 'low'}-{side}-{frac * 100:g}pct")
               for want in (1, 0) for side in ("toward", "beyond")
               for frac, verdict in ((0.049, "pass"), (0.051, "fail"))]


@pytest.mark.parametrize("want,side,frac,verdict", LEVEL_CASES)
def test_level_boundary(real, want, side, frac, verdict):
    """A held interval's waveform shifted so that Q ends ``frac`` x VDDH off its rail, toward
    the other rail or beyond its own."""
    iv = _interval(real, "hold", want)
    c = _check(real, real.t, real.q, iv)
    sign = (-1 if want else 1) * (1 if side == "toward" else -1)
    target = want * real.vddh + sign * frac * real.vddh
    c = _check(real, real.t, _shifted(real, iv, target - c.level), iv)
    assert c.level == pytest.approx(target, abs=1e-9)
    assert c.level_ok is (verdict == "pass")


HOLD_CASES = [pytest.param(want, up, frac, verdict,
                           id=f"held-{'high' if want else 'low'}-glitch-{'up' if up else 'down'}-{frac * 100:g}pct")
              for want, up in ((0, True), (1, False), (0, False), (1, True))
              for frac, verdict in ((0.099, "pass"), (0.101, "fail"))]


@pytest.mark.parametrize("want,up,frac,verdict", HOLD_CASES)
def test_hold_boundary(real, want, up, frac, verdict):
    """A held interval (D toggling away from the capturing edge) shifted so that Q's farthest
    point from its rail is ``frac`` x VDDH: up from held-low and down from held-high (toward
    the other rail), and past the rail itself the other way."""
    iv = _interval(real, "hold", want, "D ")
    c = _check(real, real.t, real.q, iv)
    rail = want * real.vddh
    peak = c.high if up else c.low
    target = rail + (1 if up else -1) * frac * real.vddh
    c = _check(real, real.t, _shifted(real, iv, target - peak), iv)
    assert (c.high if up else c.low) == pytest.approx(target, abs=1e-9)
    assert c.held_ok is (verdict == "pass")


def _time_shifted(r, iv, d):
    """Q's samples of interval ``iv`` moved ``d`` s later (Q at its old level until then)."""
    t, q = [], []
    for ti, qi in zip(r.t, r.q):
        if ti < iv.t0 or ti > iv.t1:
            t.append(ti)
            q.append(qi)
        elif ti == iv.t0 or ti + d <= iv.t1:
            t.append(ti if ti == iv.t0 else ti + d)
            q.append(qi)
    order = sorted(range(len(t)), key=t.__getitem__)
    return [t[i] for i in order], [q[i] for i in order]


CAPTURE_CASES = [pytest.param(want, target, verdict, id=f"{'rise' if want else 'fall'}-{target * 1e9:g}ns")
                 for want in (1, 0) for target, verdict in ((1.99e-9, "pass"), (2.01e-9, "fail"))]


@pytest.mark.parametrize("want,target,verdict", CAPTURE_CASES)
def test_capture_boundary(real, want, target, verdict):
    """The capture at a GATE rising edge (Q rising: D = 1; falling: D = 0), moved later so
    that Q settles on its new rail ``target`` after the edge."""
    iv = _interval(real, "capture", want, "GATE rise")
    c = _check(real, real.t, real.q, iv)
    assert 0 < c.settle_s < 1e-9
    t, q = _time_shifted(real, iv, target - c.settle_s)
    c = _check(real, t, q, iv)
    assert c.settle_s == pytest.approx(target, abs=1e-15)
    assert c.level_ok
    assert c.captured_ok is (verdict == "pass")


COVERAGE_KEYS = ("rise_d0", "rise_d1", "fall_d0", "fall_d1", "capture_up", "capture_down", "clock_capture_up",
                 "clock_capture_down", "hold_q0_toggles", "hold_q1_toggles")
COVERAGE_CASES = ([pytest.param(k, 1, "pass", id=f"{k}-1") for k in COVERAGE_KEYS]
                  + [pytest.param(k, 0, "fail", id=f"{k}-0") for k in COVERAGE_KEYS]
                  + [pytest.param("min_phase_toggles", 2, "pass", id="min_phase_toggles-2"),
                     pytest.param("min_phase_toggles", 1, "fail", id="min_phase_toggles-1")])


@pytest.mark.parametrize("key,count,verdict", COVERAGE_CASES)
def test_coverage_boundary(real, key, count, verdict):
    """The latch's real coverage with one count set just inside (1; 2 toggles per phase) or just
    past (0; 1 toggle per phase) its limit."""
    cov = {**real.coverage, key: count}
    assert S.exercised(cov) is (verdict == "pass")


def test_a_phase_with_one_toggle_is_not_exercised():
    """The stimulus without its last edge: its last clock phase holds one D toggle."""
    events = S.STIMULUS[:-1]
    want = S.expected_q(LATCH.verilog, LATCH.name, LATCH.clock, "D", "Q", events)
    cov = S.coverage(events, want)
    assert cov["min_phase_toggles"] == 1 and not S.exercised(cov)
