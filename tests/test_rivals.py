"""The rival shifter topologies of issue 9 (udvolt_lscc_<d>, udvolt_lsdiode_<d>): sized as
udvolt_lsdcvs_<d> wherever they share a device, gated by the acceptance where their topology
converts (RIVAL_VDDL) and only reported at 0.4 V. DRC, LVS and the tapped/array checks are
test_signoff's, which runs them for every library cell."""
import json
from pathlib import Path

import pytest

from udvolt.characterise import shifter as S
from udvolt.corners import SHIFTER_REQUIRED
from udvolt.characterise.acceptance import shifter_gate
from udvolt.flow import RESULTS, RIVAL_VDDL
from udvolt.library import CELLS, spec
from udvolt.netlist import read_cell

RIVALS = ["udvolt_lscc_1", "udvolt_lsdiode_1", "udvolt_lscc_2", "udvolt_lsdiode_2"]
LOAD_F = S.LOADS_F[0]


def _devices(name):
    return {d.name: d for d in read_cell(spec(name).cdl, name).devices}


def _shape(d):
    return d.model, d.w, d.l, d.domain


def test_rivals_are_library_shifters_never_product():
    assert [c.name for c in CELLS if c.rival] == RIVALS
    for n in RIVALS:
        c = spec(n)
        assert c.shifter and c.inputs == ("A",) and c.outputs == ("X",)
        assert read_cell(c.cdl, n).pins == ["A", "X", "VDDL", "VDDH", "VSS"]
        assert c.verilog.exists() and "`ifdef USE_POWER_PINS" in c.verilog.read_text()
    assert not any(spec(f"udvolt_lsdcvs_{d}").rival for d in (1, 2, 4))


@pytest.mark.parametrize("name", RIVALS)
def test_same_input_pair_inverter_and_output_stage_as_lsdcvs(name):
    ref, got = _devices("udvolt_lsdcvs_" + name[-1]), _devices(name)
    for d in ("XMPI", "XMNI", "XMN1", "XMN2"):
        assert _shape(got[d]) == _shape(ref[d]), d
    # the output: the rivals keep the stage that drove X before issue 17 (they are comparison
    # cells), MP9/MN3 of the drive's size on X; lsdcvs's MP9/MN3 now drive Q
    assert got["XMP9"].drain == got["XMN3"].drain == "X" and ref["XMP9"].drain == "Q"
    # the latch pfets are lsdcvs_1's MP3/MP4 (the cross-coupled one calls them MP1/MP2)
    latch = ("XMP1", "XMP2") if name.startswith("udvolt_lscc") else ("XMP3", "XMP4")
    for d in latch:
        assert _shape(got[d]) == _shape(ref["XMP3"]), d


@pytest.mark.parametrize("d", (1, 2))
def test_lsdiode_is_lsdcvs_without_boost_and_with_a_plain_inverter(d):
    ref, got = _devices(f"udvolt_lsdcvs_{d}"), _devices(f"udvolt_lsdiode_{d}")
    # issue 17's output stage (Q's regeneration) is lsdcvs's alone
    stage = {"XMP14", "XMN8", "XMP15", "XMN9", "XMN6", "XMN7", "XMP18", "XMP19"}
    assert set(ref) - set(got) == {"XMP5", "XMP6", "XMP7", "XMP8"} | stage and set(got) <= set(ref)
    for n, d in got.items():
        if n not in ("XMP9", "XMN3"):
            assert _shape(d) == _shape(ref[n]), n
    assert got["XMP9"].gate == got["XMN3"].gate == "NH"          # plain inverter on NH
    assert ref["XMP9"].gate == "NHH" and ref["XMN3"].gate == "NH"  # lsdcvs: split buffer


@pytest.mark.parametrize("d", (1, 2))
def test_lscc_is_cross_coupled_without_diodes(d):
    got = _devices(f"udvolt_lscc_{d}")
    assert (got["XMP1"].drain, got["XMP1"].gate) == ("NH", "NL")
    assert (got["XMP2"].drain, got["XMP2"].gate) == ("NL", "NH")
    assert not any(d.gate == d.drain for d in got.values())   # no diode-connected device


# ---- the gate ----------------------------------------------------------------


def _row(cell, corner, converts, *, rival=False, kit=False, check=True, settle=1e-6):
    # issue 6's tt figures (energy, standby, conversion at 0.33 V) within their bounds: these
    # cases are about conversion and settling
    return {"cell": cell, "corner": corner, "kit": kit, "rival": rival, "required": corner in SHIFTER_REQUIRED,
            "converts": converts, "ok": converts, "settle_s": settle, "settle_rise_s": settle,
            "settle_fall_s": settle, "v_high": 1.8 if converts else 0.0, "v_low": 0.0,
            "rise_ps": 300e3 if converts else None, "fall_ps": 300e3 if converts else None,
            "energy_fj": 300.0, "standby_high_w": 0.2e-9, "standby_low_w": 0.2e-9,
            "min_vddl_check": {"converts": True, "vddl": S.MIN_VDDL_ASKED},
            **({"rival_check": {"converts": check}} if rival else {})}


def test_gate_reports_rivals_at_0v4_and_holds_them_where_they_convert():
    rows = [_row("udvolt_lsdcvs_1", "tt", True), _row("udvolt_lscc_1", "tt", False, rival=True, settle=float("inf")),
            _row("udvolt_lsdiode_1", "fs_m25", False, rival=True, settle=float("inf"))]
    g = shifter_gate(rows, listed=set())
    assert g["new"] == g["stale"] == g["late"] == g["rival_bad"] == [] and g["unmet"] == {}
    assert g["rival_miss"] == ["udvolt_lscc_1 tt", "udvolt_lsdiode_1 fs_m25"]
    g = shifter_gate(rows + [_row("udvolt_lscc_1", "sf_125", True, rival=True, check=False)], listed=set())
    assert g["rival_bad"] == ["udvolt_lscc_1 sf_125"]


def test_gate_still_holds_the_product_cell():
    """A product point that misses issue 6 fails the step unless UNMET.md lists it; one that
    does not settle within the held step fails it regardless; a listed point that passes
    (or, on the whole set, names no measured point) fails it too."""
    dead = [_row("udvolt_lsdcvs_1", "tt", False, settle=float("inf"))]
    ids = ["shifter-convert udvolt_lsdcvs_1 tt", "shifter-settle udvolt_lsdcvs_1 tt"]
    g = shifter_gate(dead, listed=set())
    assert g["new"] == ids and sorted(g["unmet"]) == ids and g["late"] == ["udvolt_lsdcvs_1 tt"]
    g = shifter_gate(dead, listed=set(ids))
    assert g["new"] == g["stale"] == [] and g["late"] == ["udvolt_lsdcvs_1 tt"]
    slow = [_row("udvolt_lsdcvs_1", "tt", True, settle=10e-6)]   # converts, settles late
    g = shifter_gate(slow, listed=set(ids))
    assert g["new"] == g["late"] == [] and g["stale"] == ["shifter-convert udvolt_lsdcvs_1 tt"]
    g = shifter_gate([_row("udvolt_lsdcvs_1", "tt", True)], listed={"shifter-settle udvolt_lsdcvs_2 tt"})
    assert g["stale"] == ["shifter-settle udvolt_lsdcvs_2 tt"]   # a row naming no measured point
    g = shifter_gate([_row("udvolt_lsdcvs_1", "tt", True)], listed={"shifter-settle udvolt_lsdcvs_2 tt"},
                     whole=False)
    assert g["stale"] == []   # a run of some cells judges only the rows of what it measured
    g = shifter_gate([_row("udvolt_lsdcvs_1", "tt", True)], listed={"shifter-sites udvolt_lsdcvs_1"})
    assert g["stale"] == []   # rows of other kinds are not this gate's


# ---- what make shifter-accept measured on the extracted rivals ---------------


@pytest.mark.parametrize("name", RIVALS)
@pytest.mark.parametrize("corner", SHIFTER_REQUIRED)
def test_rival_extracted_converts_rival_vddl_and_is_recorded_at_0v4(name, corner):
    path = RESULTS / "shifter_accept.json"
    assert path.exists(), f"{path} missing: run make shifter-accept"
    rows = [r for r in json.loads(path.read_text())["rows"] if r["cell"] == name and r["corner"] == corner]
    assert len(rows) == 1
    r = rows[0]
    assert r["rival"] and r["vddl"] == 0.4 and isinstance(r["converts"], bool)
    c = r["rival_check"]
    assert c["vddl"] == RIVAL_VDDL and c["converts"], c
    assert c["v_high"] >= 0.95 * 1.8 and c["v_low"] <= 0.05 * 1.8, c


# ---- the schematic: why the rivals are not gated at 0.4 V ---------------------


@pytest.mark.parametrize("name", RIVALS[:2])
def test_rival_schematic_fails_0v4_converts_rival_vddl_at_tt(name, tmp_path: Path):
    """The claim of the CDL comments and the README, on the schematic (devices folded as
    drawn): at tt/27 the input pair at 0.4 V cannot beat the latch; at RIVAL_VDDL it converts."""
    net = S.folded_netlist(spec(name).cdl, name, tmp_path / "f.spice")
    low = S.shifter_bench(net, name, "tt", 0.4, LOAD_F, tmp_path, hold=False)
    high = S.shifter_bench(net, name, "tt", RIVAL_VDDL, LOAD_F, tmp_path, hold=False)
    assert not low.converts, low
    assert high.converts and high.rise_ps and high.fall_ps, high


def test_shifter_report_findings_keep_rivals_apart():
    """The X1 headline is the product cell's even though udvolt_lscc_1 sorts first."""
    from udvolt.report import _shifter_findings
    cc = {**_row("udvolt_lscc_1", "tt", False, rival=True), "standby_nw": 579.0, "energy_fj": 1449.0,
          "delay_ps": None, "rival_check": {"converts": True, "vddl": RIVAL_VDDL}}
    ds = {**_row("udvolt_lsdcvs_1", "tt", True), "standby_nw": 0.25, "energy_fj": 441.0, "delay_ps": 298e3}
    text = "\n".join(_shifter_findings({"rows": [cc, ds], "required": list(SHIFTER_REQUIRED)}))
    assert "standby 0.25 nW" in text and "energy 441 fJ" in text and "1449" not in text
    assert "convert 0.4 V at 0 of 1" in text and f"{RIVAL_VDDL:g} V (the acceptance's gate for them) at 1 of 1" in text
