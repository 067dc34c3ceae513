"""Isolation clamps: no wider than the kit's counterparts, and a clamp-low with A
and SLEEP swapped (a copy written here) is caught both by LVS and by the
comparison of its extracted netlist with the cell's Verilog model."""
import json
import re

import pytest

from built import views

from udvolt import kit
from udvolt.characterise import shifter as S
from udvolt.characterise import sim
from udvolt.characterise.shifter import clamped_off
from udvolt.characterise.verilog_truth import model_function
from udvolt.corners import ROW_SIM
from udvolt.flow import RESULTS
from udvolt.library import CELLS, spec
from udvolt.synth import synthesise_file
from udvolt.verify.lvs import extract_lvs, netgen_lvs
from udvolt.verify.pex import extract_pex
from udvolt.write.gds import write_cell_gds

ISO = [c for c in CELLS if c.isolation]
KIT = {"isolo": "lpflow_inputiso0p_1", "isohi": "lpflow_inputiso1p_1"}


def _kit_counterpart(name):
    return KIT[name.split("_")[1]]


def test_isolation_cells_in_library():
    assert {c.name for c in ISO} >= {"udvolt_isolo_1", "udvolt_isolo_2", "udvolt_isohi_1", "udvolt_isohi_2"}
    for c in ISO:
        assert c.inputs == ("A", "SLEEP") and c.outputs == ("X",)
        assert "VDDH" in c.verilog.read_text() and "USE_POWER_PINS" in c.verilog.read_text()


@pytest.mark.parametrize("c", ISO, ids=lambda c: c.name)
def test_models_clamp(c):
    f = model_function(c.verilog, c.name, ["A", "SLEEP"], ["X"])
    clamp = 0 if "isolo" in c.name else 1
    assert f({"A": 0, "SLEEP": 1})["X"] == clamp and f({"A": 1, "SLEEP": 1})["X"] == clamp
    assert f({"A": 0, "SLEEP": 0})["X"] == 0 and f({"A": 1, "SLEEP": 0})["X"] == 1


@pytest.mark.parametrize("c", ISO, ids=lambda c: c.name)
def test_no_wider_than_kit(c):
    """Our sites (0.46 um, as the kit's unithd) against the kit cell's width read from its LEF."""
    path = RESULTS / "cells.json"
    assert path.exists(), f"{path} missing: run make cells"
    ours = json.loads(path.read_text())[c.name]["sites"]
    k = kit.macro(_kit_counterpart(c.name))
    assert kit.within_kit_width(ours, k), f"{c.name}: {ours} sites, kit {k.name} {k.sites}"


def _swapped(tmp_path, name="udvolt_isolo_1"):
    """A copy of the clamp-low with A and SLEEP swapped at every device (same ports)."""
    text = spec(name).cdl.read_text()
    swap = {"A": "SLEEP", "SLEEP": "A"}
    out = []
    for line in text.splitlines():
        if line[:1] in "xX":
            tok = line.split()
            tok[1:5] = [swap.get(t, t) for t in tok[1:5]]
            line = " ".join(tok)
        out.append(line)
    p = tmp_path / f"{name}.cdl"
    p.write_text("\n".join(out) + "\n")
    assert p.read_text() != text
    return p


def test_swap_caught_by_lvs(tmp_path):
    name = "udvolt_isolo_1"
    gds = views(name) / f"{name}.gds"      # the built cell while it is from this source
    sp = extract_lvs(gds, name, tmp_path / "ext", join_same_labels=True)
    good = netgen_lvs(sp, name, spec(name).cdl, name, tmp_path / "good")
    bad = netgen_lvs(sp, name, _swapped(tmp_path), name, tmp_path / "bad")
    assert good.match
    assert not bad.match, bad.summary


def test_swap_caught_by_verilog_comparison(tmp_path):
    name = "udvolt_isolo_1"
    c = spec(name)
    model = model_function(c.verilog, name, list(c.inputs), list(c.outputs))
    lay = synthesise_file(_swapped(tmp_path), name)
    gds = tmp_path / f"{name}.gds"
    write_cell_gds(lay, gds)
    net = extract_pex(gds, name, tmp_path / "pex")
    ports = sim.subckt_ports(net, name)
    r = sim.logic_check(net, name, ports, list(c.inputs), list(c.outputs), model, ROW_SIM[0], tmp_path)
    assert not r.passed
    # the swapped cell gives X = SLEEP & !A: wrong at A=1,SLEEP=0 and A=0,SLEEP=1
    assert sorted(tuple(v.inputs.values()) for v in r.failures) == [(0, 1), (1, 0)]


# ---- level shifters with an enable ------------------------------------------

EN_SHIFTERS = ["udvolt_lsdcvs_en_1", "udvolt_lsdcvs_en_2"]


def _off_domain_op(cdl, name, a_volts, en_volts, vddl, tmp_path):
    """DC point of the schematic with VDDH 1.8 V, VDDL at ``vddl`` (0: switched off),
    A held at ``a_volts`` (what a dead domain's wire may sit at) and EN at ``en_volts``."""
    from udvolt.characterise import spice
    ports = spice.subckt_ports(cdl, name)
    deck, c = spice.header(ROW_SIM[0], cdl, f"off-domain {name}")
    nets = {"A": "a", "EN": "en", "X": "x", "VDDL": "vddl", "VDDH": "vddh", "VSS": "0"}
    deck += ["Vvddh vddh 0 1.8", f"Vvddl vddl 0 {vddl}", f"Va a 0 {a_volts}", f"Ven en 0 {en_volts}",
             "X1 " + " ".join(nets[p] for p in ports) + f" {name}",
             ".control", "op", "let ih = -i(vvddh)", 'echo "@@ ih $&ih"', 'echo "@@ vx $&v(x)"',
             ".endc", ".end"]
    return spice.run(tmp_path, deck, ["ih", "vx"], f"{name} off-domain op", quiet=True)


@pytest.mark.parametrize("name", EN_SHIFTERS)
@pytest.mark.parametrize("a", [0.0, 0.2, 0.9, 1.8])
def test_enable_low_clamps_and_cuts(name, a, tmp_path):
    """EN low, VDDL switched off, A anywhere: X is held low and VDDH draws leakage only."""
    cdl = spec(name).cdl
    r = _off_domain_op(cdl, name, a, 0.0, 0.0, tmp_path)
    assert clamped_off(r["vx"], r["ih"]), r


@pytest.fixture(scope="module")
def clamped_point(tmp_path_factory):
    """udvolt_lsdcvs_en_1 with EN low, VDDL off and A at mid-rail, simulated once."""
    return _off_domain_op(spec("udvolt_lsdcvs_en_1").cdl, "udvolt_lsdcvs_en_1", 0.9, 0.0, 0.0,
                          tmp_path_factory.mktemp("clamp"))


@pytest.mark.parametrize("what,value,ok", [
    ("x", 0.049, True), ("x", 0.051, False),              # X's level as a fraction of VDDH
    ("ih", 4.9e-9, True), ("ih", 5.1e-9, False),          # I(VDDH), A
], ids=["x-4.9pct", "x-5.1pct", "ih-4.9nA", "ih-5.1nA"])
def test_enable_clamp_boundary(clamped_point, what, value, ok):
    """The real clamped point, with X raised to 4.9 / 5.1 % of VDDH, or I(VDDH) set to 4.9 / 5.1 nA
    (the other figure as simulated)."""
    r = dict(clamped_point)
    assert clamped_off(r["vx"], r["ih"])
    if what == "x":
        r["vx"] = value * S.VDDH
    else:
        r["ih"] = value
    assert clamped_off(r["vx"], r["ih"]) is ok


def test_without_enable_a_dead_domain_drives_x(tmp_path):
    """The same conditions with the enable tied on (a copy): a dead domain's A at
    mid-rail drives X high, where the enabled cell holds it low."""
    cdl = spec("udvolt_lsdcvs_en_1").cdl
    base = cdl.read_text().replace("XMNE NS EN VSS VSS", "XMNE NS VDDH VSS VSS") \
        .replace("XMPE1 NH EN VDDH VDDH", "XMPE1 NH VDDH VDDH VDDH").replace("XMPE2 NHH EN VDDH VDDH",
                                                                          "XMPE2 NHH VDDH VDDH VDDH")
    p = tmp_path / "always_enabled.cdl"
    p.write_text(base)
    on = _off_domain_op(p, "udvolt_lsdcvs_en_1", 0.9, 0.0, 0.0, tmp_path / "on")
    off = _off_domain_op(cdl, "udvolt_lsdcvs_en_1", 0.9, 0.0, 0.0, tmp_path / "off")
    assert on["vx"] > 0.9 * 1.8 and clamped_off(off["vx"], off["ih"]), (on, off)
