"""The Liberty sessions' charge readings (characterise/table_deck.py), on a probe whose charges are
known exactly (tests/cases/liberty/rc_leak.spice): an input's RC of 10 fF and a 1 aF coupling to VDDH
beside a leakage, in ngspice with the kit's models read as make lib reads them.

* Under Gear (a level shifter's method) a pin's charge over its span is C x V: read from the
  per-edge integrators, not from a trapezoidal sum of a current Gear did not integrate by that rule
  (that sum missed 0.4-0.9 % here and 10 % of udvolt_lsdcvs_en_1's A charge at ff).
* An edge of a few aJ over a span of 256 us that carries 0.67 pJ of leakage is the coupling's
  -C V VDDH to 1e-4: the leakage is taken away at full precision (a string of 6 digits, or a
  measure of 7 over the whole span, left 0.19 % here and 1.7 % of udvolt_lsdcvs_en_2's A rise at ss).
* The same edge counted beyond the transient's own current over the span's last fifth (a level
  shifter's baseline, Deck.tail_baseline) is the same -C V VDDH to 1e-4.
* Under the trapezoidal rule (logic cells) the measure's INTEG is the simulator's own sum."""
from pathlib import Path

import pytest

from udvolt.characterise import spice
from udvolt.characterise import table_deck as TD
from udvolt.corners import corner

PROBE = Path(__file__).parent / "cases" / "liberty" / "rc_leak.spice"
TT = "tt_025C_1v80"
VDD = 1.8
C_PIN, C_COUPLE = 10e-15, 1e-18
WINDOW_S = 256e-6


def _deck(method: str, tail: bool = False) -> TD.Deck:
    d = TD.Deck("rc_leak", ["A", "Y", "VDDH", "VSS"], ["A"], ["Y"], {"A": VDD}, {"VDDH": VDD, "VDDL": 0.4}, VDD,
                WINDOW_S, 1.0, 1.0, method, 1e-6, 4, tail_baseline=tail)
    d.points.append(d.pin_cap_point(0, "A", {}))
    d.points.append(d.inpower_point(0, 3, "A", {}, 0.1225))
    return d


def _run(d: TD.Deck, tmp_path) -> dict:
    lines = d.circuit(spice.header(corner(TT), PROBE, "charge probe")[0]) + d.control()
    return spice.run(tmp_path, lines, TD.result_names(d), "charge probe", quiet=True)


@pytest.fixture(scope="module")
def gear(tmp_path_factory):
    return _run(_deck("gear"), tmp_path_factory.mktemp("gear"))


@pytest.fixture(scope="module")
def gear_tail(tmp_path_factory):
    return _run(_deck("gear", tail=True), tmp_path_factory.mktemp("gear_tail"))


def test_gear_pin_charge_is_c_times_v(gear):
    """Both edges' charge through the pin's source is (10 fF + 1 aF) x 1.8 V to 1e-5, opposite in sign."""
    q = (C_PIN + C_COUPLE) * VDD
    assert gear["qf_p0"] == pytest.approx(q, rel=1e-5)
    assert gear["qr_p0"] == pytest.approx(-q, rel=1e-5)


def test_gear_edge_energy_beyond_a_long_leakage(gear):
    """The pin's rise draws -C_couple x V x VDDH beyond the leakage of its span (0.67 pJ), its fall as much
    back, each to 1e-4; the from-DC rise the same."""
    e = C_COUPLE * VDD * VDD
    assert gear["eir_i0_3"] == pytest.approx(-e, rel=1e-4)
    assert gear["eif_i0_3"] == pytest.approx(e, rel=1e-4)
    assert gear["dr_i0_3"] == pytest.approx(-e, rel=1e-4)


def test_edge_energy_beyond_the_spans_own_tail(gear_tail):
    """Counted beyond the transient's own current over each span's last fifth (a level shifter's
    baseline): the pin's rise and fall are -+C_couple x V x VDDH to 1e-4 beside the 0.67 pJ of leakage
    (the tail's charge taken span / tail times: 4 or 6 times would leave 0.13 pJ)."""
    e = C_COUPLE * VDD * VDD
    assert gear_tail["eir_i0_3"] == pytest.approx(-e, rel=1e-4)
    assert gear_tail["eif_i0_3"] == pytest.approx(e, rel=1e-4)
    assert gear_tail["dr_i0_3"] == pytest.approx(-e, rel=1e-4)


def test_tail_baseline_reads_no_operating_point():
    """Deck.tail_baseline: every energy is its span's charge less span / tail times the last fifth's, and
    the session runs no operating point for it; without it, the state's pdc_s<k>."""
    t, o = _deck("gear", tail=True), _deck("gear")
    lets = [m for p in t.points for m in p.meas if m.startswith("let eir_i0_3 =")]
    assert lets == [f"let eir_i0_3 = {VDD}*eir_i0_3_vddh - 5*({VDD}*eir_i0_3t_vddh)"]
    assert not any(ln == "op" for ln in t.control())
    assert [m for p in o.points for m in p.meas if m.startswith("let eir_i0_3 =")] == \
        [f"let eir_i0_3 = {VDD}*eir_i0_3_vddh - pdc_s1*{WINDOW_S:.9g}"]
    assert any(ln == "op" for ln in o.control())


def test_charges_read_by_the_method():
    """Gear: integrators, one per source and edge, started at the edge; the trapezoidal rule: INTEG."""
    g, t = _deck("gear"), _deck("trap")
    assert g.integrated and not t.integrated
    gl, tl = "\n".join(g.circuit([])), "\n".join(t.circuit([]))
    for k, te in enumerate(g.gate_times()):
        assert f"Bq_vs_vddh_{k} 0 q_vs_vddh_{k} I = i(Vs_vddh) * (time > {te:.12g} ? 1 : 0)" in gl
        assert f"Bq_vin_a_{k} 0 q_vin_a_{k} I = i(Vin_a) * (time > {te:.12g} ? 1 : 0)" in gl
    assert "Bq_" not in tl
    assert any(m.startswith("meas tran qf_p0 INTEG i(Vin_a)") for m in t.points[0].meas)
    assert not any("INTEG" in m for p in g.points for m in p.meas)


def test_leakage_kept_at_full_precision():
    """Each state's DC power is a vector of the const plot, never a string (which keeps 6 digits)."""
    d = _deck("trap")
    ctl = d.control()
    assert not any('"$&pdc"' in ln for ln in ctl)
    for k in range(2):
        assert f"let pdc_s{k} = {{$udvolt_op}}.pdc" in ctl
    assert all("$pdc_s" not in m for p in d.points for m in p.meas)
