"""What `make` measured: every cell clean in both DRC decks between taps and in the
abutment array, LVS-matched, and working after extraction at both corners.
These read build/results, written by `make` (which `make test` runs first)."""
import json

import pytest

from udvolt.corners import ROW_SIM, SHIFTER_ALL, SHIFTER_REQUIRED
from udvolt.flow import ARRAY_TOP, RESULTS, TAP_PITCH_TOP
from udvolt.library import CELLS
from udvolt.verify.drc import magic_drc_clean
from udvolt.verify.klayout_drc import klayout_drc_clean


def _load(name):
    path = RESULTS / f"{name}.json"
    assert path.exists(), f"{path} missing: run make"
    return json.loads(path.read_text())


@pytest.mark.parametrize("c", CELLS, ids=lambda c: c.name)
def test_drc_clean_between_taps(c):
    r = _load("drc")[f"{c.name}_tapped"]
    assert magic_drc_clean(r["magic"]), r["magic_rules"]
    assert klayout_drc_clean(r["klayout"]), r["klayout_rules"]


def test_abutment_array_clean():
    r = _load("drc")[ARRAY_TOP]
    assert magic_drc_clean(r["magic"]) and klayout_drc_clean(r["klayout"]), r


def test_tap_pitch_array_clean():
    """Every logic cell midway between two taps the library's tap distance apart (README 'Taps')."""
    r = _load("drc")[TAP_PITCH_TOP]
    assert magic_drc_clean(r["magic"]) and klayout_drc_clean(r["klayout"]), r


@pytest.mark.parametrize("c", CELLS, ids=lambda c: c.name)
def test_lvs(c):
    r = _load("lvs")[c.name]
    assert r["match"] and r["unique"], r["summary"]


@pytest.mark.parametrize("c", [c for c in CELLS if not c.shifter], ids=lambda c: c.name)
def test_extracted_simulation(c):
    r = _load("sim")["cells"][c.name]
    assert r["pass"], r
    if c.sequential:   # the clocked bench against the Verilog model (characterise/sequential.py)
        assert set(r["sequential"]) == set(ROW_SIM) and "logic" not in r
        assert all(v["pass"] and v["exercised"] and not v["failures"] for v in r["sequential"].values())
    elif c.role == "logic":
        assert set(r["logic"]) == set(ROW_SIM)
        assert all(v["pass"] for v in r["logic"].values())
    else:
        assert r["dc"]["devices"] == 0 and abs(r["dc"]["supply_current_a"]) < 1e-12


def test_report_written_from_results():
    from udvolt.library import ROOT
    text = (ROOT / "reports" / "cells.md").read_text()
    for c in CELLS:
        if not c.shifter:
            assert f"| {c.name} |" in text


# the product drives issue 6 holds (rivals have their own gate at RIVAL_VDDL, test_rivals.py)
PRODUCT_SHIFTERS = [c for c in CELLS if (c.shifter or "enabled_shifter" in c.tags) and not c.rival]


def _shifter_row(c, corner):
    rows = [r for r in _load("shifter_accept")["rows"] if r["cell"] == c.name and r["corner"] == corner]
    assert len(rows) == 1, f"{c.name} {corner}: {len(rows)} rows in shifter_accept.json"
    return rows[0]


@pytest.mark.parametrize("c", PRODUCT_SHIFTERS, ids=lambda c: c.name)
@pytest.mark.parametrize("corner", SHIFTER_REQUIRED)
def test_shifter_issue6_point_or_unmet_row(c, corner):
    """Issue 6 at each required corner, on the extracted netlist at 0.4 V: X converts
    within every half period (both levels within 5 % of the rails at the end of each) and
    settles within 5 us after each edge, or the point is a row of UNMET.md; a point that
    passes has no row. The verdicts are the bench's own gate functions."""
    from udvolt.characterise import shifter as sh
    from udvolt.unmet import ids
    r = _shifter_row(c, corner)
    assert r["vddl"] == 0.4
    listed = ids(f"shifter-convert {c.name} {corner}") | ids(f"shifter-settle {c.name} {corner}")
    converts = (r["converts"] and sh.on_rail(r["v_high"], sh.VDDH) and sh.on_rail(r["v_low"], 0.0)
                and r["rise_ps"] is not None and r["fall_ps"] is not None)
    for kind, met in (("shifter-convert", converts), ("shifter-settle", sh.settles_in_time(r["settle_s"]))):
        rid = f"{kind} {c.name} {corner}"
        if met:
            assert rid not in listed, f"{rid} is met (remove its row from UNMET.md): {r}"
        else:
            assert rid in listed, f"{rid} is not met and has no UNMET.md row: {r}"


@pytest.mark.parametrize("c", PRODUCT_SHIFTERS, ids=lambda c: c.name)
def test_shifter_issue6_tt_figures_or_unmet_row(c):
    """Issue 6's other figures at tt/27 C, on the extracted netlist into 20 x C_in: every drive
    converts at VDDL 0.33 V (its min VDDL is at most 0.33 V: both levels on their rails at the
    end of every 100 kHz half period, both delays found); X1's energy per transition at 0.4 V
    at most 400 fJ and its standby power at most 1 nW with A held high and held low. Each is
    met with no UNMET.md row, or unmet with one; the verdicts are the bench's gate functions."""
    from udvolt.characterise import shifter as sh
    from udvolt.characterise.acceptance import SHIFTER_FIGURES_CORNER, SHIFTER_X1
    from udvolt.unmet import ids
    r = _shifter_row(c, SHIFTER_FIGURES_CORNER)
    low = r.get("min_vddl_check")
    assert low is not None, f"{c.name}: no bench at {sh.MIN_VDDL_ASKED} V in shifter_accept.json"
    assert low["vddl"] == sh.MIN_VDDL_ASKED and low["load_f"] == r["load_f"], low
    figures = {"shifter-min-vddl": (low["converts"] and sh.on_rail(low["v_high"], sh.VDDH)
                                    and sh.on_rail(low["v_low"], 0.0) and low["rise_ps"] is not None
                                    and low["fall_ps"] is not None)}
    if c.name == SHIFTER_X1:
        assert r["vddl"] == 0.4 and r["standby_high_w"] is not None and r["standby_low_w"] is not None, r
        figures["shifter-energy"] = sh.energy_within(r["energy_fj"])
        figures["shifter-standby"] = (sh.standby_within(r["standby_high_w"])
                                      and sh.standby_within(r["standby_low_w"]))
    for kind, met in figures.items():
        rid = f"{kind} {c.name} {SHIFTER_FIGURES_CORNER}"
        listed = ids(rid) == {rid}
        if met:
            assert not listed, f"{rid} is met (remove its row from UNMET.md): {r}"
        else:
            assert listed, f"{rid} is not met and has no UNMET.md row: {r}"


@pytest.mark.parametrize("c", PRODUCT_SHIFTERS, ids=lambda c: c.name)
@pytest.mark.parametrize("corner", SHIFTER_ALL)
def test_shifter_issue17_points_or_unmet_rows(c, corner):
    """Issue 17 on the extracted netlist into 4 udvolt_inv_1 + a capacitor (54 fF), where it
    converts: X's rise and fall each within 1.3 x udvolt_buf_<drive>'s into the same load at
    every corner; at the required corners the receivers within 10 % of the shifter's own energy
    and the total within 1.2 x the shifter's own figure before issue 17. Each met with no
    UNMET.md row or missed with one; the verdicts are the fan-out bench's gate functions."""
    from udvolt.characterise import fanout as fo
    from udvolt.unmet import ids
    rows = [r for r in _load("shifter_accept")["rows"] if r["cell"] == c.name and r["corner"] == corner]
    assert len(rows) == 1, f"{c.name} {corner}: {len(rows)} rows"
    f = rows[0]["fanout"]
    assert f["load_f"] == pytest.approx(_load("shifter_accept")["load_f"], rel=1e-9)
    assert f["buffer"] == f"udvolt_buf_{c.name.rsplit('_', 1)[1]}"
    figures = {}
    if f["converts"]:
        figures["shifter-edge"] = (fo.edge_within(f["x_rise_ps"], f["buf_rise_ps"])
                                   and fo.edge_within(f["x_fall_ps"], f["buf_fall_ps"]))
        if corner in SHIFTER_REQUIRED:
            figures["shifter-receivers"] = fo.receivers_within(f["e_receivers_fj"], f["e_shifter_fj"])
            figures["shifter-total"] = fo.total_within(f["e_total_fj"], f["before_fj"])
    for kind in ("shifter-edge", "shifter-receivers", "shifter-total"):
        rid = f"{kind} {c.name} {corner}"
        listed = ids(rid) == {rid}
        if figures.get(kind, True):
            assert not listed, f"{rid} is met or not measured (remove its row from UNMET.md): {f}"
        else:
            assert listed, f"{rid} is not met and has no UNMET.md row: {f}"


def test_shifter_unmet_rows_equal_the_measured_misses():
    """The shifter-convert/-settle/-energy/-standby/-min-vddl rows of UNMET.md are exactly
    the points make shifter-accept measured as missing issue 6 (acceptance.shifter_unmet): none more
    (a row naming a point that passes or is not measured), none fewer."""
    from udvolt.characterise.acceptance import SHIFTER_UNMET_KINDS, shifter_unmet
    from udvolt.unmet import ids
    measured = set(shifter_unmet(_load("shifter_accept")["rows"]))
    listed = set().union(*(ids(k + " ") for k in SHIFTER_UNMET_KINDS))
    assert not measured - listed, f"not met and without an UNMET.md row: {sorted(measured - listed)}"
    assert not listed - measured, f"UNMET.md rows of points that pass or were not measured: {sorted(listed - measured)}"


def test_shifter_required_corners_recorded():
    s = _load("shifter_accept")
    got = {(r["cell"], r["corner"]) for r in s["rows"]}
    want = {(c.name, k) for c in CELLS if c.shifter or "enabled_shifter" in c.tags for k in SHIFTER_REQUIRED}
    assert want <= got
    assert all("settle_s" in r and "ok" in r for r in s["rows"] if not r.get("fanout_only"))
    # issue 17: every product drive into the fan-out at every corner
    fan = {(r["cell"], r["corner"]) for r in s["rows"] if r.get("fanout")}
    assert fan == {(c.name, k) for c in PRODUCT_SHIFTERS for k in SHIFTER_ALL}


@pytest.mark.parametrize("c", PRODUCT_SHIFTERS, ids=lambda c: c.name)
@pytest.mark.parametrize("corner", SHIFTER_REQUIRED)
def test_shifter_settles_within_hold(c, corner):
    """At every required corner X ends on the right rail, the supply current settled,
    within the held step after each edge (the slow corners do convert, late):
    a finite settling time, and the held levels at the rails."""
    from udvolt.characterise.shifter import settles_in_hold
    r = _shifter_row(c, corner)
    assert settles_in_hold(r["settle_rise_s"]), r
    assert settles_in_hold(r["settle_fall_s"]), r


def test_shifter_load_is_20_measured_inverter_inputs():
    s = _load("shifter_accept")
    assert 1e-15 < s["cin_f"] < 10e-15
    assert abs(s["load_f"] - 20 * s["cin_f"]) < 1e-21
