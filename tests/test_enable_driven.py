"""Enabled shifters with EN low: every internal node of the extracted cell is held by a
device, not by the simulator's gmin (gate shifter-enable-driven, characterise/shifter.py
nodes_driven). At each Liberty corner (its VDDH and VDDL), A low and A at VDDL, the DC
operating point at every bench's gmin (corners.GMIN_S) against the same point at 1e-12 S and
at corners.GMIN_CHECK_S: no internal node may move by more than DRIVEN_MAX_V (10 mV).
The cell before its enable pull-ups on NL, NS and PK (tests/cases/shifter/
udvolt_lsdcvs_en_1_floating.spice, extracted at bfb200c) is the failing case: NL moved by
about 1 V there at tt."""
from pathlib import Path

import pytest

from built import views

from udvolt import corners
from udvolt.characterise import shifter as S
from udvolt.library import CELLS, spec
from udvolt.netlist import read_cell
from udvolt.verify.pex import extract_pex

EN_SHIFTERS = [c.name for c in CELLS if "enabled_shifter" in c.tags]
FLOATING = Path(__file__).parent / "cases" / "shifter" / "udvolt_lsdcvs_en_1_floating.spice"


def test_the_product_enabled_shifters_are_checked():
    assert EN_SHIFTERS == ["udvolt_lsdcvs_en_1", "udvolt_lsdcvs_en_2"]
    assert corners.LIBERTY == ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
    assert corners.GMIN_S in (1e-15,) and S.DRIVEN_GMINS == (1e-12, corners.GMIN_CHECK_S)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Each enabled shifter's Magic-extracted netlist (parasitic C), from the views of this source."""
    out = {}
    for name in EN_SHIFTERS:
        wd = tmp_path_factory.mktemp(name)
        out[name] = extract_pex(views(name) / f"{name}.gds", name, wd / "pex",
                                ports=read_cell(spec(name).cdl, name).pins)
    return out


@pytest.mark.parametrize("a_high", [False, True], ids=["A-low", "A-high"])
@pytest.mark.parametrize("corner", corners.LIBERTY)
@pytest.mark.parametrize("name", EN_SHIFTERS)
def test_enable_low_nodes_driven(extracted, name, corner, a_high, tmp_path):
    r = S.enable_low_point(extracted[name], name, corner, a_high, tmp_path)
    worst = r["worst"]
    assert len(r["moves"]) >= 10, r["moves"]
    assert S.on_rail(r["vx"], 0.0), r["vx"]            # X clamped low as well
    assert S.nodes_driven(r["moves"]), (worst, r["volts"][worst])


@pytest.fixture(scope="module")
def real_moves(extracted, tmp_path_factory):
    """udvolt_lsdcvs_en_1 at tt, EN low, A low, as simulated: its moves (V) per internal node."""
    r = S.enable_low_point(extracted["udvolt_lsdcvs_en_1"], "udvolt_lsdcvs_en_1", corners.LIBERTY[0], False,
                           tmp_path_factory.mktemp("moves"))
    assert S.nodes_driven(r["moves"])
    return r["moves"]


@pytest.mark.parametrize("move,ok", [(0.0099, True), (0.0101, False), (-0.0101, False)],
                         ids=["9.9mV", "10.1mV", "minus-10.1mV"])
def test_enable_driven_boundary(real_moves, move, ok):
    """The real moves of udvolt_lsdcvs_en_1 at tt, the node that moved most set to 9.9 / 10.1 mV."""
    moves = dict(real_moves)
    moves[max(moves, key=moves.get)] = move
    assert S.nodes_driven(moves) is ok
    assert not S.nodes_driven({})        # nothing looked at is no pass


@pytest.mark.parametrize("a_high", [False, True], ids=["A-low", "A-high"])
def test_floating_circuit_caught(a_high, tmp_path):
    """The cell before MPE3-MPE5 (extracted at bfb200c): NL, NLL, NS and BR are set by gmin."""
    name = "udvolt_lsdcvs_en_1_floating"
    r = S.enable_low_point(FLOATING, name, corners.LIBERTY[0], a_high, tmp_path)
    assert not S.nodes_driven(r["moves"])
    moved = {n for n, v in r["moves"].items() if v > S.DRIVEN_MAX_V}
    # NL (a_895_625#), NLL (a_67_625#), NS (a_2269_65#), BR (a_1165_625#): 0.05 to 1.1 V at 1e-12 S
    assert {"a_895_625#", "a_67_625#", "a_2269_65#", "a_1165_625#"} <= moved, r["moves"]
    assert r["moves"]["a_895_625#"] > (0.5 if not a_high else 0.3), r["moves"]


# ---- the EN arc's history bench (characterise/enable_history.py, python -m udvolt en-history) ----

def test_history_stimuli_are_timed_50_to_50():
    from udvolt.characterise import enable_history as E
    vh, vl = 1.8, 0.4
    for h in E.HISTORIES:
        en, a, ten, edges = h.stimulus(vh, vl)
        assert en[-1] == (ten + E.EDGE_S, vh) and a[-1][1] == vl        # EN rises last, A ends high
        assert ten in edges and all(t >= 0 for t, _ in en + a)
        mid_en = ten + E.EDGE_S / 2
        if h.kind == "low":      # EN's fall to its rise, 50 % to 50 %
            assert mid_en - (E.T0 + E.EDGE_S / 2) == pytest.approx(h.t, abs=1e-15)
        if h.kind in ("a_rose", "a_pulse"):   # A's last rise to EN's, 50 % to 50 %
            ta = a[-2][0]
            assert mid_en - (ta + E.A_EDGE_S / 2) == pytest.approx(h.t, abs=1e-15)
    kinds = [h.kind for h in E.HISTORIES]
    assert kinds.count("dc") == 1 and kinds.count("low") == 5 and "a_rose" in kinds and "a_pulse" in kinds


def test_slowest_history_ignores_pulses_too_short_to_clamp():
    from udvolt.characterise import enable_history as E
    rows = [{"status": "rise", "delay_s": 1e-7}, {"status": "rise", "delay_s": 2e-7},
            {"status": "X did not fall", "delay_s": None}]
    assert E.slowest(rows)["delay_s"] == 2e-7
    rows.append({"status": "X did not rise", "delay_s": None})
    assert E.slowest(rows)["status"] == "X did not rise"


def test_en_rise_from_dc_on_the_extracted_cell(extracted, tmp_path):
    """EN low from DC, A high, tt: X rises once (reports/level_shifter.md: about 170 ns into 51.84 fF)."""
    from udvolt.characterise import enable_history as E
    name = "udvolt_lsdcvs_en_1"
    r = E.en_rise(extracted[name], name, corners.LIBERTY[0], E.HISTORIES[0], 51.84e-15, tmp_path)
    assert r["status"] == "rise" and 50e-9 < r["delay_s"] < 500e-9, r
    assert r["x_before_v"] < 0.09 and r["x_end_v"] > 1.71


def test_report_section_is_replaced_or_kept():
    from udvolt.flow import replace_section, section_of
    text = "# T\n\nintro\n\n## A\n\nold\n\n## B\nb\n"
    new = replace_section(text, "## A", ["## A", "", "new", ""])
    assert new == "# T\n\nintro\n\n## A\n\nnew\n\n## B\nb\n"
    assert section_of(new, "## A") == ["## A", "", "new", ""] and section_of(new, "## C") is None
    assert replace_section("# T\n", "## C", ["## C", "", "c"]) == "# T\n\n## C\n\nc\n"
