"""Tests of udvolt.characterise.shifter: the level-shifter bench (ngspice 45 +
sky130A at $PDK_ROOT).  Slow: each bench is one 15.5 us transient (~10 s)."""
import re
import shutil
from pathlib import Path

import pytest

from udvolt.characterise import shifter as S
from udvolt.characterise import sim

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "udvolt_lsdcvs_1.cdl"
VDDL = 0.4
# 20 x C_in of udvolt_inv_1 (extracted, tt 27 C: 2.69 fF, see the report of
# inverter_input_cap); fixed here so the tests need no GDS/Magic.
LOAD_F = 20 * 2.69e-15

needs_sim = pytest.mark.skipif(
    shutil.which("ngspice") is None or not sim.model_lib().exists(),
    reason="ngspice or sky130A models not available",
)


# ---- no simulation ------------------------------------------------------


def test_corners():
    assert S.corner_spec("tt") == ("tt", 27.0)
    assert S.corner_spec("sf") == ("sf", -25.0)
    assert S.corner_spec("ss@100") == ("ss", 100.0)
    with pytest.raises(KeyError):
        S.corner_spec("xx")


def test_sized_cdl_rewrites_devices():
    s = S.Sizing(mn_w=2.0, pu_l=0.5, pu_model="pfet_01v8", boost_w=0.84, mp9_w=1.26,
                 mn3_w=0.65, diode_model="pfet_01v8")
    text = S.sized_cdl(CELL.read_text(), s, "lsv")
    assert ".subckt lsv A X VDDL VDDH VSS" in text
    assert re.search(r"^XMN1 NH A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 \$domain", text, re.M)
    assert re.search(r"^XMP3 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ", text, re.M)
    assert re.search(r"^XMP1 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ", text, re.M)
    assert re.search(r"^XMP6 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8_hvt W=0.84 ", text, re.M)
    assert re.search(r"^XMP9 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 W=1.26 ", text, re.M)
    assert "XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15" in text  # untouched
    with pytest.raises(ValueError):
        S.sized_cdl(CELL.read_text(), S.Sizing(pu_l=0.2), "x")
    with pytest.raises(ValueError):
        S.sized_cdl(CELL.read_text(), S.Sizing(mn_w=1.003), "x")


def cut_mp1(text: str) -> str:
    """MP1's gate-drain tie opened: the gate sits on its own node G1, joined
    to NH only through 1 Tohm (a floating gate with a leakage path; time
    constant ~ms, far longer than the 100 kHz bench)."""
    out, n = re.subn(r"^(XMP1\s+NH\s+)NH(\s+NHH\s+VDDH\s)", r"\1G1\2", text, flags=re.M)
    assert n == 1
    return out.replace("\n.ends", "\nRCUT G1 NH 1e12\n.ends")


# ---- simulation ---------------------------------------------------------


@needs_sim
@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_schematic_converts(tmp_path, corner):
    r = S.shifter_bench(CELL, "udvolt_lsdcvs_1", corner, VDDL, LOAD_F, tmp_path)
    print(r.summary())
    assert r.converts, r.summary()
    assert r.v_high > 0.95 * S.VDDH and r.v_low < 0.05 * S.VDDH
    assert 0 < r.rise_ps < S.HALF_S * 1e12 and 0 < r.fall_ps < S.HALF_S * 1e12
    assert r.energy_fj > 0 and r.leak_high_w > 0 and r.leak_low_w > 0
    assert (r.workdir / "deck.cir").exists() and (r.workdir / "run.log").exists()


@needs_sim
def test_mp1_open_is_detected(tmp_path):
    cut = tmp_path / "cut" / "udvolt_lsdcvs_1_cut.cdl"
    cut.parent.mkdir()
    cut.write_text(cut_mp1(CELL.read_text()))
    assert "RCUT G1 NH" in cut.read_text()
    good = S.shifter_bench(CELL, "udvolt_lsdcvs_1", "tt", VDDL, LOAD_F, tmp_path / "good")
    bad = S.shifter_bench(cut, "udvolt_lsdcvs_1", "tt", VDDL, LOAD_F, tmp_path / "bad")
    print("good", good.summary())
    print("bad", bad.summary())
    assert good.converts
    changed = (
        not bad.converts
        or abs(bad.delay_ps / good.delay_ps - 1) > 0.2
        or abs(bad.energy_fj / good.energy_fj - 1) > 0.2
        or abs(bad.leak_nw / good.leak_nw - 1) > 0.5
    )
    assert changed, (good.summary(), bad.summary())


@needs_sim
def test_kit_lsbuf_tap_1(tmp_path):
    r = S.shifter_bench(None, "lpflow_lsbuf_lh_isowell_tap_1", "tt", KIT_VDDL, LOAD_F, tmp_path,
                        kit=True)
    print(r.summary())
    assert r.cell == "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
    assert r.converts
    assert 10 < r.rise_ps < 5000 and 10 < r.fall_ps < 5000
    assert 1 < r.energy_fj < 1000
    assert 0 < r.leak_nw < 1000


KIT_VDDL = 1.2


@needs_sim
@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_folded_as_drawn_converts(tmp_path, corner):
    """The kit's models are binned by finger width: the schematic with every
    device split into the fingers the layout draws (the generator's own
    netlist, build/cells/*.gen.spice) must convert too."""
    gen = CELL.parents[1] / "build" / "cells" / "udvolt_lsdcvs_1.gen.spice"
    assert gen.exists(), "run make"
    assert gen.read_text().count("XXMN1_f") == 6
    r = S.shifter_bench(gen, "udvolt_lsdcvs_1", corner, VDDL, LOAD_F, tmp_path)
    print(r.summary())
    assert r.converts, r.summary()


@pytest.mark.parametrize("d", [1, 2, 4])
def test_cells_carry_the_sweeps_choice(tmp_path, d):
    """cells/udvolt_lsdcvs_<d>.cdl holds the sizes make sweep chose."""
    from udvolt.netlist import read_cdl
    src = ROOT / "cells" / f"udvolt_lsdcvs_{d}.cdl"
    want = tmp_path / "want.cdl"
    want.write_text(S.sized_cdl(src.read_text(), S.CHOSEN_SIZING[d], f"udvolt_lsdcvs_{d}"))
    a = {x.name: (x.model, x.w, x.l) for x in read_cdl(src)[f"udvolt_lsdcvs_{d}"].devices}
    b = {x.name: (x.model, x.w, x.l) for x in read_cdl(want)[f"udvolt_lsdcvs_{d}"].devices}
    assert a == b
