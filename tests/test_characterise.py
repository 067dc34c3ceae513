"""Tests of udvolt.characterise.sim (ngspice 45 + sky130A at $PDK_ROOT)."""
import shutil
from pathlib import Path

import pytest

from udvolt.characterise import (
    CORNERS,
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

CASES = Path(__file__).parent / "cases" / "sim"
HW = CASES / "inv_handwritten.spice"

needs_sim = pytest.mark.skipif(
    shutil.which("ngspice") is None or not sim.model_lib().exists(),
    reason="ngspice or sky130A models not available",
)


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


@pytest.mark.skipif(not sim.kit_spice().exists(), reason="kit not available")
def test_kit_reference():
    path, name, ports = kit_netlist("inv_1")
    assert name == "sky130_fd_sc_hd__inv_1"
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit_netlist("buf_1")[2][-1] == "X"
    assert kit_area("inv_1") == pytest.approx(1.38 * 2.72)
    assert count_devices(path, name) == 2


# ---- simulation ---------------------------------------------------------


@needs_sim
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_inverter_logic(tmp_path, corner):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    r = logic_check(HW, "udvolt_inv_hw", ports, ["A"], ["Y"], inv, corner, tmp_path)
    assert r.passed, r.vectors
    assert len(r.vectors) == 2
    vddh = CORNERS[corner][2]
    assert r.vectors[0].levels["Y"] > 0.9 * vddh  # A=0
    assert r.vectors[1].levels["Y"] < 0.1 * vddh  # A=1
    # the **FLOATING marker was stripped into a copy in the run directory
    assert (r.workdir / "clean_inv_handwritten.spice").exists()
    assert (r.workdir / "deck.cir").exists() and (r.workdir / "run.log").exists()


@needs_sim
def test_wrong_function_fails(tmp_path):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    r = logic_check(HW, "udvolt_inv_hw", ports, ["A"], ["Y"], lambda v: {"Y": v["A"]}, "tt", tmp_path)
    assert not r.passed
    assert len(r.failures) == 2


@needs_sim
def test_kit_inv1_delay_tt(tmp_path):
    path, name, ports = kit_netlist("inv_1")
    d = delay(path, name, ports, "A", "Y", "tt", tmp_path, 5.0, inverting=True)
    print(f"kit inv_1 tt 5fF: rise {d.rise_ps:.1f} ps, fall {d.fall_ps:.1f} ps")
    # measured 74.3 / 43.6 ps
    assert 20 < d.rise_ps < 200
    assert 10 < d.fall_ps < 150
    assert d.fall_ps < d.rise_ps  # the pull-up is the weaker


@needs_sim
def test_our_style_delay_same_bench(tmp_path):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    d = delay(HW, "udvolt_inv_hw", ports, "A", "Y", "tt", tmp_path, 5.0, inverting=True)
    # same devices as kit inv_1 plus a little extracted capacitance
    assert 20 < d.rise_ps < 200 and 10 < d.fall_ps < 150


@needs_sim
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tie_within_5pct(tmp_path, corner):
    ports = subckt_ports(HW, "udvolt_tie_hw")
    r = logic_check(HW, "udvolt_tie_hw", ports, [], ["HI", "LO"],
                    lambda v: {"HI": 1, "LO": 0}, corner, tmp_path)
    vddh = CORNERS[corner][2]
    assert r.passed
    assert abs(r.levels["HI"] - vddh) < 0.05 * vddh
    assert abs(r.levels["LO"]) < 0.05 * vddh


@needs_sim
def test_kit_conb_within_5pct(tmp_path):
    path, name, ports = kit_netlist("conb_1")
    r = logic_check(path, name, ports, [], ["HI", "LO"], lambda v: {"HI": 1, "LO": 0}, "tt", tmp_path)
    assert abs(r.levels["HI"] - 1.8) < 0.09 and abs(r.levels["LO"]) < 0.09


@needs_sim
def test_tap_no_current(tmp_path):
    r = shorts_and_devices(HW, "udvolt_tap_hw", ["VDDH", "VSS"], "tt", tmp_path)
    assert r.device_count == 0
    assert abs(r.supply_current_a) < 1e-9


@needs_sim
def test_inverter_leakage_reported(tmp_path):
    ports = subckt_ports(HW, "udvolt_inv_hw")
    r = shorts_and_devices(HW, "udvolt_inv_hw", ports, "tt", tmp_path)
    assert r.device_count == 2
    assert 0 < r.supply_current_a < 1e-6  # off-state leakage, not a short


@needs_sim
def test_failure_raises_with_log(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt badcell A Y VDDH VSS\nX0 Y A VSS VSS no_such_model w=1 l=0.15\n.ends\n")
    with pytest.raises(SimError, match="run.log"):
        logic_check(bad, "badcell", ["A", "Y", "VDDH", "VSS"], ["A"], ["Y"], inv, "tt", tmp_path)
