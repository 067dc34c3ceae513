"""Tests of udvolt.characterise.shifter: the level-shifter bench (ngspice +
sky130A at $PDK_ROOT; missing tools fail, they do not skip).  Each bench is
one transient: ~5 s without the held step, ~8 s with it."""
import math
import re
import shutil
from pathlib import Path

import pytest

from udvolt import corners
from udvolt.characterise import shifter as S

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "udvolt_lsdcvs_1.cdl"
CASES = ROOT / "tests" / "cases"
VDDL = 0.4
LOAD_F = S.LOADS_F[0]


def test_tools_are_there():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert corners.model_lib().exists(), f"no kit models at {corners.model_lib()}"


# ---- no simulation ------------------------------------------------------


def test_bench_corners_come_from_the_table():
    assert not hasattr(S, "SHIFTER_CORNERS") and not hasattr(S, "corner_spec")
    assert S.SHIFTER_REQUIRED == corners.SHIFTER_REQUIRED
    with pytest.raises(KeyError):
        S.shifter_bench(CELL, "udvolt_lsdcvs_1", "xx", VDDL, LOAD_F, CASES / "never")


def test_sized_cdl_rewrites_devices():
    s = S.Sizing(mn_w=3.4, pu_l=0.5, pu_model="pfet_01v8", boost_w=0.84, mp9_w=1.26,
                 mn3_w=0.65, diode_model="pfet_01v8_hvt", mni_model="nfet_01v8_lvt", mni_w=0.85,
                 mpi_w=1.7, sw_model="pfet_01v8", sw_gate="nn")
    text = S.sized_cdl(CELL.read_text(), s, "lsv")
    assert ".subckt lsv A X VDDL VDDH VSS" in text
    assert re.search(r"^XMN1 NH A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.4 L=0.15 \$domain", text, re.M)
    assert re.search(r"^XMP3 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ", text, re.M)
    assert re.search(r"^XMP1 NH NH NHH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ", text, re.M)
    assert re.search(r"^XMP6 BL NLL VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.84 ", text, re.M)
    assert re.search(r"^XMP8 BR NHH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.84 ", text, re.M)
    assert re.search(r"^XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.85 L=0.15", text, re.M)
    assert re.search(r"^XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.7 L=0.15", text, re.M)
    with pytest.raises(ValueError):  # not whole 0.85 um fingers
        S.sized_cdl(CELL.read_text(), S.Sizing(mn_w=3.0), "x")
    with pytest.raises(ValueError):  # lvt pull-ups are not allowed
        S.sized_cdl(CELL.read_text(), S.Sizing(pu_model="pfet_01v8_lvt"), "x")
    with pytest.raises(ValueError):
        S.sized_cdl(CELL.read_text(), S.Sizing(mn_w=1.003), "x")


def _hold_file(path: Path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("time v(x) i(vvddh) i(vvddl)\n" + "\n".join(" ".join(f"{v:.9g}" for v in r)
                                                              for r in rows) + "\n")
    return path


def test_settling_reads_the_last_excursion(tmp_path):
    """X reaches its rail at 1 us, the VDDH current falls below 2x its final
    10 pA at 3 us: settled at 3 us; X alone at 1 us."""
    rows = []
    for k in range(0, 501):
        t = k * 0.1e-6
        x = 1.8 if t >= 1e-6 else 0.5
        i = -(10e-12 + (1e-9 if t < 3e-6 else 0.0))
        rows.append((t, x, i, -1e-13))
    st, fh, fl, sx = S._settling(_hold_file(tmp_path / "h.txt", rows), 0.0, 50e-6, 1.8)
    assert abs(st - 3.0e-6) < 0.11e-6 and abs(sx - 1.0e-6) < 0.11e-6
    assert abs(fh - 10e-12) < 1e-15 and abs(fl - 1e-13) < 1e-16
    # never settles: the current is still high at the end
    rows = [(t, x, -1e-9 if t > 49.5e-6 else i, il) for t, x, i, il in rows]
    st, *_ = S._settling(_hold_file(tmp_path / "h2.txt", rows), 0.0, 50e-6, 1.8)
    assert math.isinf(st)


# ---- simulation ---------------------------------------------------------


def test_schematic_bench_with_the_hold(tmp_path):
    r = S.shifter_bench(CELL, "udvolt_lsdcvs_1", "tt", VDDL, LOAD_F, tmp_path)
    print(r.summary())
    assert r.corner == "tt" and r.hold
    assert r.converts, r.summary()
    assert 0 < r.rise_ps < S.HALF_S * 1e12 and 0 < r.fall_ps < S.HALF_S * 1e12
    assert r.energy_fj > 0.5 * LOAD_F * S.VDDH ** 2 * 1e15  # at least the load's own
    assert 0 < r.settle_x_rise_s <= r.settle_rise_s and 0 < r.settle_x_fall_s <= r.settle_fall_s
    assert r.standby_high_w > 0 and r.standby_low_w > 0
    assert r.ok == (r.settle_s < S.SETTLE_MAX_S)
    assert (r.workdir / "deck.cir").exists() and (r.workdir / "hold.txt").exists()
    assert "method=gear" in (r.workdir / "deck.cir").read_text()


def cut_mp1(text: str) -> str:
    """MP1's gate-drain tie opened: the gate sits on its own node G1, joined
    to NH only through 1 Tohm (a floating gate with a leakage path; time
    constant ~ms, far longer than the 100 kHz bench)."""
    out, n = re.subn(r"^(XMP1\s+NH\s+)NH(\s+NHH\s+VDDH\s)", r"\1G1\2", text, flags=re.M)
    assert n == 1
    return out.replace("\n.ends", "\nRCUT G1 NH 1e12\n.ends")


def test_mp1_open_is_detected(tmp_path):
    cut = tmp_path / "cut" / "udvolt_lsdcvs_1_cut.cdl"
    cut.parent.mkdir()
    cut.write_text(cut_mp1(CELL.read_text()))
    assert "RCUT G1 NH" in cut.read_text()
    good = S.shifter_bench(CELL, "udvolt_lsdcvs_1", "tt", VDDL, LOAD_F, tmp_path / "good", hold=False)
    bad = S.shifter_bench(cut, "udvolt_lsdcvs_1", "tt", VDDL, LOAD_F, tmp_path / "bad", hold=False)
    print("good", good.summary())
    print("bad", bad.summary())
    assert good.converts
    changed = (
        not bad.converts
        or abs(bad.delay_ps / good.delay_ps - 1) > 0.2
        or abs(bad.energy_fj / good.energy_fj - 1) > 0.2
    )
    assert changed, (good.summary(), bad.summary())


def test_ideal_input_variant_replaces_the_inverter(tmp_path):
    src = tmp_path / "c.cdl"
    src.write_text(S.sized_cdl(CELL.read_text(), S.Sizing(ideal_input=True), "lsi"))
    text = S.folded_netlist(src, "lsi", tmp_path / "f.spice", ideal_input=True).read_text()
    assert "EAN AN VSS VDDL A 1" in text
    assert not re.search(r"^XMPI|^XMNI", text, re.M | re.I)


def test_kit_lsbuf_tap_1(tmp_path):
    r = S.shifter_bench(None, "lpflow_lsbuf_lh_isowell_tap_1", "tt", 1.2, LOAD_F, tmp_path,
                        kit=True, hold=False)
    print(r.summary())
    assert r.cell == "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
    assert r.converts
    assert 10 < r.rise_ps < 5000 and 10 < r.fall_ps < 5000
    assert 1 < r.energy_fj < 1000


def test_folded_as_drawn_converts(tmp_path):
    """The kit's models are binned by finger width: the schematic with every
    device split into the fingers the layout draws must convert too."""
    net = S.folded_netlist(CELL, "udvolt_lsdcvs_1", tmp_path / "f.spice")
    mn1 = [d for d in net.read_text().splitlines() if d.startswith("XMN1_f")]
    assert len(mn1) == math.ceil(S.CHOSEN_SIZING[1].mn_w / S.NFIN_W - 1e-9)
    assert all(float(re.search(r"W=(\S+)", d).group(1)) <= S.NFIN_W + 1e-9 for d in mn1)
    r = S.shifter_bench(net, "udvolt_lsdcvs_1", "tt", VDDL, LOAD_F, tmp_path, hold=False)
    print(r.summary())
    assert r.converts, r.summary()


@pytest.mark.parametrize("d", [1, 2, 4])
def test_cells_carry_the_sweeps_choice(tmp_path, d):
    """cells/udvolt_lsdcvs_<d>.cdl holds the sizes make sizing chose."""
    from udvolt.netlist import read_cdl
    src = ROOT / "cells" / f"udvolt_lsdcvs_{d}.cdl"
    want = tmp_path / "want.cdl"
    want.write_text(S.sized_cdl(src.read_text(), S.CHOSEN_SIZING[d], f"udvolt_lsdcvs_{d}"))
    a = {x.name: (x.model, x.w, x.l, x.gate) for x in read_cdl(src)[f"udvolt_lsdcvs_{d}"].devices}
    b = {x.name: (x.model, x.w, x.l, x.gate) for x in read_cdl(want)[f"udvolt_lsdcvs_{d}"].devices}
    assert a == b


def test_sizing_counts_area_and_the_gate(tmp_path):
    """make sizing weighs each candidate's synthesised width beside the corners: the
    chosen X1 sizing places and routes as the library cell does, a smaller input pair
    is narrower, and the gate is issue 6's, which make shifter-accept holds a product cell to
    (conversion within every half period and settling within 5 us at every required corner)."""
    from udvolt.report import _area_findings
    from built import layout
    lib = layout("udvolt_lsdcvs_1").sites
    src = tmp_path / "a.cdl"
    src.write_text(S.sized_cdl(CELL.read_text(), S.CHOSEN_SIZING[1], "lsa"))
    assert S.candidate_sites(src, "lsa") == lib
    small = tmp_path / "b.cdl"
    small.write_text(S.sized_cdl(CELL.read_text(), S.Sizing(**{**S.asdict(S.CHOSEN_SIZING[1]), "mn_w": 1.7}),
                                 "lsb"))
    assert S.candidate_sites(small, "lsb") < lib
    good = {c: {"converts": True, "settle_s": 4e-6, "ok": True} for c in S.SHIFTER_REQUIRED}
    assert S.meets_gate(good)
    late = {**good, "fs_m25": {"converts": False, "settle_s": math.inf, "ok": False}}
    assert not S.meets_gate(late)
    dead = {**good, "tt": {"converts": False, "settle_s": 4e-6, "ok": False}}
    assert not S.meets_gate(dead)
    slow = {**good, "sf_m25": {"converts": True, "settle_s": 6e-6, "ok": False}}
    assert not S.meets_gate(slow)
    rows = [{"label": "a", "sites": lib, "results": good, "key": [0]},
            {"label": "b", "sites": 18, "results": late, "key": [1]}]
    text = "\n".join(_area_findings({"table": rows}, S.SHIFTER_REQUIRED))
    assert "1 fit within 20" in text and f"narrowest of them is {lib} sites" in text


def test_area_candidates_are_the_narrowest_that_miss_no_more_corners():
    """key[0] is the number of required corners a candidate misses (judge): the narrower
    candidates that miss at most as many as the chosen core, narrowest first."""
    ok = {c: {"converts": True, "settle_s": 4e-6} for c in S.SHIFTER_REQUIRED}
    table = [{"label": "chosen", "sites": 29, "results": ok, "key": [2]},
             {"label": "a", "sites": 25, "results": ok, "key": [3]},     # misses more: not a peer
             {"label": "b", "sites": 25, "results": ok, "key": [2]},
             {"label": "c", "sites": 24, "results": ok, "key": [1]},
             {"label": "d", "sites": 30, "results": ok, "key": [0]}]    # wider
    assert [r["label"] for r in S.area_candidates(table, "chosen", n=2)] == ["chosen", "c", "b"]


def test_corners_missed_counts_issue_6s_gate():
    ok = {c: {"converts": True, "settle_s": 4e-6} for c in S.SHIFTER_REQUIRED}
    late = {**ok, "tt": {"converts": True, "settle_s": 6e-6}}
    stuck = {**late, "fs_m25": {"converts": False, "settle_s": 4e-6}}
    assert [S.corners_missed(r) for r in (ok, late, stuck)] == [0, 1, 2]
    assert S.meets_gate(ok) and not S.meets_gate(late)
