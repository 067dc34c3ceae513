"""Boundary cases of the level-shifter bench's gates (characterise/shifter.py: on_rail,
settles_in_time, current_settled, settles_in_hold), on a real simulated waveform: the
two held steps of the bench on the extracted udvolt_lsdcvs_1 at tt/27 C
(tests/cases/shifter/udvolt_lsdcvs_1_tt_hold.txt, written by make_hold.py beside it),
shifted or scaled just inside and just past each limit and read back through the
bench's own `_settling`. Each case is a row of tests/gates.py."""
from pathlib import Path

import pytest

from udvolt.characterise import shifter as S

HOLD = Path(__file__).parent / "cases" / "shifter" / "udvolt_lsdcvs_1_tt_hold.txt"
E2 = S.T_WARM + 2 * S.HALF_S          # A rises and is held high
E3 = E2 + S.HOLD_S                    # A falls and is held low
TSTOP = E3 + S.HOLD_S
EDGES = {"rise": (E2, E3, S.VDDH), "fall": (E3, TSTOP, 0.0)}   # hold window and X's rail


def _rows() -> list[list[float]]:
    out = []
    for line in HOLD.read_text().splitlines():
        try:
            out.append([float(v) for v in line.split()[:4]])
        except ValueError:   # the header lines
            continue
    return out


def _write(path: Path, rows) -> Path:
    path.write_text("".join(f"{t:.12e} {x:.9e} {ih:.9e} {il:.9e}\n" for t, x, ih, il in rows))
    return path


def _settle(path: Path, edge: str, t_end: float | None = None):
    t0, t1, rail = EDGES[edge]
    return S._settling(path, t0, t1 if t_end is None else t_end, rail)


def _in(r, edge) -> bool:
    t0, t1, _ = EDGES[edge]
    return t0 <= r[0] <= t1


def test_fixture_is_the_real_hold(tmp_path):
    """The fixture as read: both edges settle late (current-limited: X alone is on its
    rail within 1 us, the VDDH current within 2x its final value only after 9-11 us),
    the figures make shifter-accept measures at tt (UNMET.md shifter-settle ... tt)."""
    for edge in EDGES:
        st, fh, fl, sx = _settle(HOLD, edge)
        assert 9e-6 < st < 11e-6 and 0 < sx < 1e-6, (edge, st, sx)
        assert 1e-11 < abs(fh) < 1e-9, (edge, fh)
        assert not S.settles_in_time(st) and S.settles_in_hold(st)


# ---- shifter-rail: X within 5 % of VDDH of its rail ------------------------------

RAIL_CASES = [pytest.param(edge, frac, verdict, id=f"{'high' if edge == 'rise' else 'low'}-{frac}")
              for edge in EDGES for frac, verdict in ((0.049, "pass"), (0.051, "fail"))]


@pytest.mark.parametrize("edge,frac,verdict", RAIL_CASES)
def test_rail_level(tmp_path, edge, frac, verdict):
    """The held level moved ``frac`` x VDDH off its rail (high held: X lowered; low
    held: X raised): at 4.9 % X counts as on its rail and settles, at 5.1 % it never
    does (X alone's settling time is infinite)."""
    _, t_end, rail = EDGES[edge]
    off = -frac * S.VDDH if rail else frac * S.VDDH
    rows = [[t, x + off, ih, il] if _in([t], edge) else [t, x, ih, il] for t, x, ih, il in _rows()]
    level = [r for r in rows if r[0] <= t_end - 1e-9][-1][1]   # X at the end of the held state
    assert abs(abs(level - rail) - frac * S.VDDH) < 1e-3 * S.VDDH, level
    *_, settle_x = _settle(_write(tmp_path / "h.txt", rows), edge)
    assert S.on_rail(level, rail) == (verdict == "pass")
    assert S.settles_in_hold(settle_x) == (verdict == "pass"), settle_x


# ---- shifter-settle-time: settled within 5 us after the edge ----------------------

TIME_CASES = [pytest.param(edge, target, verdict, id=f"{edge}-{target * 1e6:g}us")
              for edge in EDGES for target, verdict in ((4.95e-6, "pass"), (5.05e-6, "fail"))]
SCALED_S = 20e-6   # the first 20 us after the edge are played faster; the rest shifted


@pytest.mark.parametrize("edge,target,verdict", TIME_CASES)
def test_settling_time(tmp_path, edge, target, verdict):
    """The first SCALED_S of the hold time-compressed so the measured settling lands at
    ``target``; the rest of the hold (its final current included) only shifted."""
    t0, t1, _ = EDGES[edge]
    st0, *_ = _settle(HOLD, edge)
    k = target / st0
    cut = (1 - k) * SCALED_S

    def t_new(t):
        if not _in([t], edge):
            return t if t < t0 else t - cut   # the other hold keeps its place after this one
        return t0 + (t - t0) * k if t - t0 <= SCALED_S else t - cut
    rows = [[t_new(t), x, ih, il] for t, x, ih, il in _rows()]
    st, *_ = _settle(_write(tmp_path / "h.txt", rows), edge, t1 - cut)
    assert abs(st - target) < 1e-12, (st, target)
    assert S.settles_in_time(st) == (verdict == "pass")


# ---- shifter-settle-current: VDDH current within 2x its final value ---------------

CURRENT_CASES = [pytest.param(edge, factor, verdict, id=f"{edge}-{factor}x")
                 for edge in EDGES for factor, verdict in ((1.9, "pass"), (2.1, "fail"))]
BUMP_S = (20e-6, 22e-6)   # after the edge: long settled, before the final microsecond


@pytest.mark.parametrize("edge,factor,verdict", CURRENT_CASES)
def test_settling_current(tmp_path, edge, factor, verdict):
    """The settled VDDH current of 20-22 us after the edge scaled so its largest value
    there is ``factor`` x the final one: at 1.9x the settling time stays as measured,
    at 2.1x the hold is unsettled until the bump ends (later than 5 us)."""
    t0, _, _ = EDGES[edge]
    st0, fh, *_ = _settle(HOLD, edge)
    rows = _rows()
    bump = [r for r in rows if t0 + BUMP_S[0] <= r[0] <= t0 + BUMP_S[1]]
    assert len(bump) >= 5
    peak = max(abs(r[2]) for r in bump)
    for r in bump:
        r[2] *= factor * abs(fh) / peak
    st, fh2, *_ = _settle(_write(tmp_path / "h.txt", rows), edge)
    assert fh2 == pytest.approx(fh, rel=1e-6)   # the final current is not touched
    assert S.current_settled(max(abs(r[2]) for r in bump), fh) == (verdict == "pass")
    if verdict == "pass":
        assert st == pytest.approx(st0, abs=1e-12)
    else:
        assert BUMP_S[1] <= st <= BUMP_S[1] + S.SETTLE_MAX_S, st
        assert not S.settles_in_time(st)


# ---- shifter-settle-hold: settled before the hold's last microsecond --------------

HOLD_CASES = [pytest.param(edge, end, verdict, id=f"{edge}-{name}")
              for edge in EDGES for end, verdict, name in ((-0.3e-6, "pass", "before"),
                                                           (0.3e-6, "fail", "inside"))]


@pytest.mark.parametrize("edge,end,verdict", HOLD_CASES)
def test_settling_within_hold(tmp_path, edge, end, verdict):
    """X pulled to the other rail from 3 us before the hold's final microsecond (where the
    final current is taken) until ``end`` from its start: ending 0.3 us before it, the
    settling time is finite (just under 49 us); ending 0.3 us into it, X never settled."""
    _, t1, rail = EDGES[edge]
    w0 = t1 - S.STANDBY_AVG_S
    rows = _rows()
    glitch = [r for r in rows if w0 - 3e-6 <= r[0] <= w0 + end]
    assert glitch and (max(r[0] for r in glitch) < w0) == (verdict == "pass")
    for r in glitch:
        r[1] = S.VDDH - rail
    st, *_ = _settle(_write(tmp_path / "h.txt", rows), edge)
    assert S.settles_in_hold(st) == (verdict == "pass"), st
    if verdict == "pass":
        assert w0 - 1e-6 < EDGES[edge][0] + st <= w0 + S.STANDBY_AVG_S, st
