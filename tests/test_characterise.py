"""Tests of udvolt.characterise.sim (ngspice 45 + sky130A at $PDK_ROOT)."""
import shutil
from pathlib import Path

import pytest

from udvolt.characterise import (
    SimError,
    count_devices,
    delay,
    kit_area,
    kit_netlist,
    logic_check,
    shorts_and_devices,
    subckt_ports,
)
from udvolt.characterise import sim
from udvolt.corners import ROW_SIM, corner as get_corner

CASES = Path(__file__).parent / "cases" / "sim"
HW = CASES / "inv_handwritten.spice"

TT = ROW_SIM[0]


def test_tools_present():
    """The simulation tests need ngspice and the kit's models: a missing one fails here."""
    assert shutil.which("ngspice"), "ngspice not on PATH"
    assert sim.model_lib().exists(), sim.model_lib()


def inv(v):
    return {"Y": 1 - v["A"]}


# ---- no simulation ------------------------------------------------------


def test_subckt_ports_reads_order():
    assert subckt_ports(HW, "udvolt_inv_hw") == ["VSS", "A", "VDDH", "Y"]
    assert subckt_ports(HW, "UDVOLT_TAP_HW") == ["VDDH", "VSS"]
    with pytest.raises(KeyError):
        subckt_ports(HW, "nonesuch")


def test_subckt_ports_continuation(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text(".subckt foo A B\n+ VDDH VSS\nX0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert subckt_ports(p, "foo") == ["A", "B", "VDDH", "VSS"]
    assert count_devices(p, "foo") == 1


def test_count_devices():
    assert count_devices(HW, "udvolt_inv_hw") == 2
    assert count_devices(HW, "udvolt_tap_hw") == 0


def test_kit_reference():
    path, name, ports = kit_netlist("inv_1")
    assert name == "sky130_fd_sc_hd__inv_1"
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit_netlist("buf_1")[2][-1] == "X"
    assert kit_area("inv_1") == pytest.approx(1.38 * 2.72)
    assert count_devices(path, name) == 2


# ---- simulation ---------------------------------------------------------


@pytest.mark.parametrize("corner", ROW_SIM)
def test_inverter_logic(tmp_path, corner):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    r = logic_check(HW, "udvolt_inv_hw", ports, ["A"], ["Y"], inv, corner, tmp_path)
    assert r.passed, r.vectors
    assert len(r.vectors) == 2
    vddh = get_corner(corner).vddh
    assert r.vectors[0].levels["Y"] > 0.9 * vddh  # A=0
    assert r.vectors[1].levels["Y"] < 0.1 * vddh  # A=1
    # the **FLOATING marker was stripped into a copy in the run directory
    assert (r.workdir / "clean_inv_handwritten.spice").exists()
    assert (r.workdir / "deck.cir").exists() and (r.workdir / "run.log").exists()


def test_wrong_function_fails(tmp_path):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    r = logic_check(HW, "udvolt_inv_hw", ports, ["A"], ["Y"], lambda v: {"Y": v["A"]}, TT, tmp_path)
    assert not r.passed
    assert len(r.failures) == 2


def test_kit_inv1_delay_tt(tmp_path):
    path, name, ports = kit_netlist("inv_1")
    d = delay(path, name, ports, "A", "Y", TT, tmp_path, 5.0, inverting=True)
    print(f"kit inv_1 tt 5fF: rise {d.rise_ps:.1f} ps, fall {d.fall_ps:.1f} ps")
    # measured 74.3 / 43.6 ps
    assert 20 < d.rise_ps < 200
    assert 10 < d.fall_ps < 150
    assert d.fall_ps < d.rise_ps  # the pull-up is the weaker


def test_our_style_delay_same_bench(tmp_path):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    d = delay(HW, "udvolt_inv_hw", ports, "A", "Y", TT, tmp_path, 5.0, inverting=True)
    # same devices as kit inv_1 plus a little extracted capacitance
    assert 20 < d.rise_ps < 200 and 10 < d.fall_ps < 150


@pytest.mark.parametrize("corner", ROW_SIM)
def test_tie_within_5pct(tmp_path, corner):
    ports = subckt_ports(HW, "udvolt_tie_hw")
    r = logic_check(HW, "udvolt_tie_hw", ports, [], ["HI", "LO"],
                    lambda v: {"HI": 1, "LO": 0}, corner, tmp_path)
    vddh = get_corner(corner).vddh
    assert r.passed
    assert abs(r.levels["HI"] - vddh) < 0.05 * vddh
    assert abs(r.levels["LO"]) < 0.05 * vddh


def test_kit_conb_within_5pct(tmp_path):
    path, name, ports = kit_netlist("conb_1")
    r = logic_check(path, name, ports, [], ["HI", "LO"], lambda v: {"HI": 1, "LO": 0}, TT, tmp_path)
    assert abs(r.levels["HI"] - 1.8) < 0.09 and abs(r.levels["LO"]) < 0.09


def test_tap_no_current(tmp_path):
    r = shorts_and_devices(HW, "udvolt_tap_hw", ["VDDH", "VSS"], TT, tmp_path)
    assert r.device_count == 0
    assert abs(r.supply_current_a) < 1e-9


def test_inverter_leakage_reported(tmp_path):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    r = shorts_and_devices(HW, "udvolt_inv_hw", ports, TT, tmp_path)
    assert r.device_count == 2
    assert 0 < r.supply_current_a < 1e-6  # off-state leakage, not a short


def test_failure_raises_with_log(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt badcell A Y VDDH VSS\nX0 Y A VSS VSS no_such_model w=1 l=0.15\n.ends\n")
    with pytest.raises(SimError, match="run.log"):
        logic_check(bad, "badcell", ["A", "Y", "VDDH", "VSS"], ["A"], ["Y"], inv, TT, tmp_path)


def test_one_corner_table():
    """The row benches take their corners from udvolt.corners: tt 25 C 1.8 V, ss 100 C 1.6 V."""
    assert not hasattr(sim, "CORNERS")
    tt, ss = (get_corner(c) for c in ROW_SIM)
    assert (tt.section, tt.temp_c, tt.vddh) == ("tt", 25, 1.8)
    assert (ss.section, ss.temp_c, ss.vddh) == ("ss", 100, 1.6)


def test_header_from_corners(tmp_path):
    from udvolt.characterise.spice import header
    lines, c = header("ss_100C_1v60", HW, "t")
    from udvolt.corners import model_section
    assert ".temp 100" in lines and f'.include "{model_section("ss")}"' in lines
    assert c.vddh == 1.6


def test_pex_shares_subckt_ports():
    from udvolt.characterise import spice
    from udvolt.verify import pex
    assert pex.subckt_ports is spice.subckt_ports


def test_arcs_non_controlling_side_inputs():
    nand = lambda v: {"Y": 1 - (v["A"] & v["B"])}  # noqa: E731
    a = sim.arcs(nand, ["A", "B"], ["Y"])
    assert [(x.input, x.side, x.inverting) for x in a] == [("A", {"B": 1}, True), ("B", {"A": 1}, True)]
    mux = lambda v: {"X": v["A1"] if v["S"] else v["A0"]}  # noqa: E731
    m = {x.input: x for x in sim.arcs(mux, ["A0", "A1", "S"], ["X"])}
    assert m["A0"].side["S"] == 0 and m["A1"].side["S"] == 1 and not m["A0"].inverting
    assert m["S"].side == {"A0": 0, "A1": 1}


def test_canonical_netlist_ignores_magic_order():
    """Magic writes the same extraction with its capacitors in another order from run
    to run; the canonical text (what the Liberty runs and their cache see) is the same."""
    from udvolt.characterise.spice import canonical
    a = (".subckt c A Y VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
         "C0 A Y 0.1f\nC1 Y VSS 0.2f **FLOATING\n.ends\n")
    b = (".subckt c A Y VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
         "C0 VSS Y 0.2f\nC1 A Y 0.1f\n.ends\n")
    assert canonical(a) == canonical(b)
    assert "FLOATING" not in canonical(a)
    assert canonical(a) != canonical(b.replace("0.2f", "0.3f"))
