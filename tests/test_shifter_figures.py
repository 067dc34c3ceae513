"""Issue 6's figures at tt/27 C beyond conversion and settling: X1's energy per transition
(characterise/shifter.py energy_within, at most ENERGY_MAX_FJ) and standby power
(standby_within, at most STANDBY_MAX_W in each held input state), and every drive converting at
MIN_VDDL_ASKED. Boundary cases on real bench data of the extracted udvolt_lsdcvs_1 at tt:
the results of make shifter-accept's benches (tests/cases/shifter/udvolt_lsdcvs_1_tt_bench.json,
written by make_bench.py beside it; energy from its half-period integrals scaled) and the held
steps' waveform (udvolt_lsdcvs_1_tt_hold.txt; standby from its final currents scaled, read back
through the bench's own `_settling` and `standby_powers`). Each verdict is checked at the gate
and where the flow turns it into an UNMET.md id (acceptance.shifter_unmet). Each case is a row of
tests/gates.py."""
import json
from pathlib import Path

import pytest
from test_shifter_gates import HOLD as GATE_HOLD, _rows

from udvolt.characterise import shifter as S
from udvolt.characterise.acceptance import SHIFTER_FIGURES_CORNER, SHIFTER_X1, shifter_gate, shifter_unmet
from udvolt.flow import _shifter_fields

CASES = Path(__file__).parent / "cases" / "shifter"
BENCH = CASES / f"{SHIFTER_X1}_{SHIFTER_FIGURES_CORNER}_bench.json"
HOLD = CASES / f"{SHIFTER_X1}_{SHIFTER_FIGURES_CORNER}_hold.txt"
assert HOLD == GATE_HOLD     # one real waveform serves both tables
E2 = S.T_WARM + 2 * S.HALF_S          # A rises and is held high
E3 = E2 + S.HOLD_S                    # A falls and is held low
HOLDS = {"high": (E2, E3, S.VDDH), "low": (E3, E3 + S.HOLD_S, 0.0)}   # window, X's rail
POINT = f"{SHIFTER_X1} {SHIFTER_FIGURES_CORNER}"


def _result(which: str = "vddl_nominal") -> S.ShifterResult:
    d = json.loads(BENCH.read_text())[which]
    d["e_rise_raw"], d["e_fall_raw"] = tuple(d["e_rise_raw"]), tuple(d["e_fall_raw"])
    return S.ShifterResult(**d)


def _row(r: S.ShifterResult, low: S.ShifterResult | None = None) -> dict:
    """X1's tt row as flow.run_shifter records it (min_vddl_check: the bench at 0.33 V)."""
    return {"cell": r.cell, "corner": r.corner, "kit": False, "rival": False, "required": True,
            "area_um2": 0.0, **_shifter_fields(r),
            "min_vddl_check": _shifter_fields(low or _result("vddl_min_asked"))}


def test_fixture_is_the_real_bench():
    """The fixture as read: the figures make shifter-accept measures for X1 at tt (460 fJ, an
    UNMET.md row; standby about 0.21 and 0.26 nW, met; no conversion at 0.33 V, a row)."""
    r, low = _result(), _result("vddl_min_asked")
    assert r.cell == SHIFTER_X1 and r.corner == SHIFTER_FIGURES_CORNER and r.vddl == 0.4 and r.hold
    assert 450 < r.energy_fj < 470 and not S.energy_within(r.energy_fj)
    assert 0.1e-9 < r.standby_high_w < 0.5e-9 and 0.1e-9 < r.standby_low_w < 0.5e-9
    assert low.vddl == S.MIN_VDDL_ASKED and not low.hold and not low.converts
    unmet = shifter_unmet([_row(r)])
    assert {f"shifter-energy {POINT}", f"shifter-min-vddl {POINT}"} <= set(unmet)
    assert f"shifter-standby {POINT}" not in unmet


def test_hold_fixture_standby_is_the_bench_figure():
    """The held steps' waveform gives the bench's standby power per state (decimated: 0.1 %)."""
    r = _result()
    for state, (t0, t1, rail) in HOLDS.items():
        _, fh, fl, _ = S._settling(HOLD, t0, t1, rail)
        assert sum(S.standby_powers(fh, fl, r.vddl)) == pytest.approx(
            getattr(r, f"standby_{state}_w"), rel=1e-3), state


# ---- shifter-energy: at most 400 fJ per transition ----------------------------------

ENERGY_CASES = [pytest.param(fj, verdict, id=f"{fj}fJ") for fj, verdict in ((399.9, "pass"), (400.1, "fail"))]


@pytest.mark.parametrize("fj,verdict", ENERGY_CASES)
def test_energy_bound(fj, verdict):
    """The real bench's half-period energies (both supplies, rise and fall) scaled by one
    factor so that the energy per transition is ``fj``."""
    r = _result()
    k = fj / r.energy_fj
    r.e_rise_raw = tuple(e * k for e in r.e_rise_raw)
    r.e_fall_raw = tuple(e * k for e in r.e_fall_raw)
    assert r.energy_fj == pytest.approx(fj, rel=1e-12)
    assert S.energy_within(r.energy_fj) == (verdict == "pass")
    assert (f"shifter-energy {POINT}" in shifter_unmet([_row(r)])) == (verdict == "fail")


# ---- shifter-standby: at most 1 nW in each held input state ---------------------------

STANDBY_CASES = [pytest.param(state, nw, verdict, id=f"{state}-{nw}nW")
                 for state in HOLDS for nw, verdict in ((0.99, "pass"), (1.01, "fail"))]


@pytest.mark.parametrize("state,nw,verdict", STANDBY_CASES)
def test_standby_bound(tmp_path, state, nw, verdict):
    """The supply currents (VDDH and VDDL) of one held state of the real waveform scaled by
    one factor so that its standby power, read back through the bench's own final-current
    mean, is ``nw``; the other state keeps the bench's figure (met)."""
    t0, t1, rail = HOLDS[state]
    r = _result()
    _, fh, fl, _ = S._settling(HOLD, t0, t1, rail)
    k = nw * 1e-9 / sum(S.standby_powers(fh, fl, r.vddl))
    rows = [[t, x, ih * k, il * k] if t0 <= t <= t1 else [t, x, ih, il] for t, x, ih, il in _rows()]
    path = tmp_path / "hold.txt"
    path.write_text("".join(f"{t:.12e} {x:.9e} {ih:.9e} {il:.9e}\n" for t, x, ih, il in rows))
    _, fh, fl, _ = S._settling(path, t0, t1, rail)
    vddh_w, vddl_w = S.standby_powers(fh, fl, r.vddl)
    setattr(r, f"standby_{state}_vddh_w", vddh_w)
    setattr(r, f"standby_{state}_vddl_w", vddl_w)
    standby = getattr(r, f"standby_{state}_w")
    assert standby == pytest.approx(nw * 1e-9, rel=1e-6)
    assert S.standby_within(standby) == (verdict == "pass")
    assert (f"shifter-standby {POINT}" in shifter_unmet([_row(r)])) == (verdict == "fail")


# ---- min VDDL: the conversion verdict at 0.33 V, and the gate both ways ---------------


def test_min_vddl_is_the_conversion_at_the_asked_vddl():
    """X1 at 0.33 V ends a high half period at 1.51 V, under the rail's 1.71 V: the point is
    unmet; the 0.4 V bench (which converts) in its place meets it."""
    r, low = _result(), _result("vddl_min_asked")
    assert not S.on_rail(low.v_high, S.VDDH) and not low.converts
    assert f"shifter-min-vddl {POINT}" in shifter_unmet([_row(r, low)])
    assert f"shifter-min-vddl {POINT}" not in shifter_unmet([_row(r, r)])


def test_gate_holds_the_tt_figures_both_ways():
    """make shifter-accept fails on an unmet tt figure without an UNMET.md row and on a row
    whose figure is met; the figures are judged at tt only, energy and standby for X1 only."""
    r = _result()
    row = _row(r)
    unmet = sorted(i for i in shifter_unmet([row]) if not i.startswith("shifter-settle"))
    assert unmet == [f"shifter-energy {POINT}", f"shifter-min-vddl {POINT}"]
    listed = {f"shifter-settle {POINT}"}
    g = shifter_gate([row], listed=listed)
    assert g["new"] == unmet and g["stale"] == []
    g = shifter_gate([row], listed=listed | set(unmet) | {f"shifter-standby {POINT}"})
    assert g["new"] == [] and g["stale"] == [f"shifter-standby {POINT}"]
    # the same figures of another drive, or at another corner, are not asked
    other = {**row, "cell": "udvolt_lsdcvs_2"}
    assert not any(i.startswith(("shifter-energy", "shifter-standby")) for i in shifter_unmet([other]))
    hot = {**row, "corner": "sf_125"}
    assert not any(i.split(" ")[0] in ("shifter-energy", "shifter-standby", "shifter-min-vddl")
                   for i in shifter_unmet([hot]))
    # a tt row without its 0.33 V bench is an error, not a pass
    with pytest.raises(ValueError, match="min_vddl_check"):
        shifter_unmet([{k: v for k, v in row.items() if k != "min_vddl_check"}])
