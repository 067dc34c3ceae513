"""Issue 9: the VDDL sweep and the mismatch Monte Carlo, reduced for CI.

A few sweep points and a few dozen Monte Carlo samples through the same
bench as make sweep / make mc, on the extracted netlists of the cells step
(flow.CELL_DIR; a missing build fails, it does not skip)."""
import math

import pytest

from udvolt import corners, flow
from udvolt.characterise import mc, sweep
from udvolt.characterise import shifter as S
from udvolt.library import CELLS

DUT = "udvolt_lsdcvs_1"
VDDL = 0.4


@pytest.fixture(scope="module")
def bench():
    """(netlists of every topology, the acceptance's load)."""
    _, load = flow.shifter_load("test")
    return {c.name: flow.shifter_netlist(c.name) for c in sweep.topologies()}, load


# ---- no simulation ------------------------------------------------------


def test_topologies_come_from_the_library():
    names = [c.name for c in sweep.topologies()]
    assert DUT in names
    rivals = {c.name.rsplit("_", 1)[0] for c in CELLS if "rival" in c.tags}   # every rival topology
    assert rivals and {f"{r}_1" for r in rivals} <= set(names), (rivals, names)
    assert not any(n.startswith("udvolt_lsdcvs_en") or n.endswith(("_2", "_4")) for n in names)
    with pytest.raises(SystemExit):
        sweep.topologies(["udvolt_inv_1"])


def test_sweep_grid_and_corners():
    assert sweep.VDDLS[0] == 0.2 and sweep.VDDLS[-1] == 0.6 and len(sweep.VDDLS) == 9
    assert corners.SWEEP == ("tt", "fs_m25", "sf_125", "sf_m25")
    assert [corners.corner(c).label for c in corners.SWEEP] == ["tt/27C", "fs/-25C", "sf/125C", "sf/-25C"]
    hdr = corners.spice_header("tt", flow.ROOT / "x.spice", "t", mismatch=True)
    assert "sky130_tt_mm_" in hdr[1] and "sky130_tt_mm_" not in corners.spice_header("tt", flow.ROOT, "t")[1]


def _row(cell, conv, fast, delay, energy):
    return {"cell": cell, "corner": "tt", "vddl": 0.4, "converts": conv, "converts_100k": fast,
            "rise_ps": delay, "fall_ps": delay, "delay_ps": delay, "settle_s": None, "settles": False,
            "energy_fj": energy, "standby_nw": 1.0, "cached": False}


def test_winner_rule_and_reports(tmp_path):
    rows = [_row("a", True, True, 100.0, 50.0), _row("b", True, True, 40.0, 100.0),
            _row("c", True, False, None, 1.0)]
    assert sweep.winners(rows) == {("tt", 0.4): "b"}           # lowest energy x delay
    assert sweep.winners(rows[2:]) == {("tt", 0.4): "c"}       # only a slow converter
    assert sweep.winners([_row("d", False, False, None, 1.0)]) == {("tt", 0.4): None}
    meta = {"provenance": "commit x, command `y`", "seconds": 1.0, "jobs": 1, "load_f": 5e-14,
            "step_ps": 20, "cached": 0}
    paths = sweep.write_reports(rows, meta, tmp_path)
    md = (tmp_path / "sweep.md").read_text()
    line = next(ln for ln in md.splitlines() if ln.startswith("| 0.40 |"))
    assert "commit x, command `y`" in md and line.endswith("| b |"), line
    assert (tmp_path / "sweep.csv").read_text().splitlines()[0].startswith("cell,corner,vddl,converts")
    assert (tmp_path / "sweep_tt.png").stat().st_size > 1000 and len(paths) == 3


# ---- simulation ---------------------------------------------------------


def test_reduced_sweep(bench, tmp_path):
    """The product shifter converts 0.4 V at tt, fs/-25 and sf/125 (the paper's three
    corners); plausible numbers; 0.2 V at tt does not convert (the bench can say no)."""
    nets, load = bench
    rows = sweep.sweep_points({DUT: nets[DUT]}, ("tt", "fs_m25", "sf_125"), (VDDL,), load, tmp_path,
                              fine_ps=flow.SHIFTER_STEP_PS, n_jobs=2)
    rows += sweep.sweep_points({DUT: nets[DUT]}, ("tt",), (0.2,), load, tmp_path,
                               fine_ps=flow.SHIFTER_STEP_PS, n_jobs=1)
    by = {(r["corner"], r["vddl"]): r for r in rows}
    for cn in ("tt", "fs_m25", "sf_125"):
        r = by[(cn, VDDL)]
        assert r["converts"], f"{DUT} does not convert {VDDL} V at {cn}: {r}"
        assert 10 < r["energy_fj"] < 5000 and math.isfinite(r["energy_fj"]), r
        assert 0.001 < r["standby_nw"] < 1000, r
    for cn in ("tt", "sf_125"):
        r = by[(cn, VDDL)]
        assert r["converts_100k"] and 1e3 < r["delay_ps"] < S.HALF_S * 1e12, r
    assert not by[("tt", 0.2)]["converts"], by[("tt", 0.2)]


def test_reduced_mc(bench, tmp_path):
    """A few dozen mismatch samples: they differ (mismatch is on), spread and
    fail fraction plausible, and a sample depends on its seed alone."""
    nets, load = bench
    rs = mc.samples(nets[DUT], DUT, load, 24, tmp_path / "a", chunk=12, n_jobs=2)
    st = mc.stats(rs)
    assert st["n"] == 24 and st["fail"] <= 0.25, st
    for k in ("delay_ns", "energy_fj"):
        s = st[k]
        assert all(math.isfinite(s[q]) for q in ("mean", "sigma", "sigma_mu")), st
        assert 0.01 < s["sigma_mu"] < 1.0, (k, s)
    assert 30 < st["delay_ns"]["mean"] < 3000 and 50 < st["energy_fj"]["mean"] < 3000, st
    again = mc.samples(nets[DUT], DUT, load, 3, tmp_path / "b", seed=mc.MC_SEED + 5, chunk=3, n_jobs=1)
    for r0, r1 in zip(rs[5:8], again):
        assert r0.energy_fj == pytest.approx(r1.energy_fj, rel=1e-6)
        assert (r0.delay_ps is None) == (r1.delay_ps is None)
        if r0.delay_ps is not None:
            assert r0.delay_ps == pytest.approx(r1.delay_ps, rel=1e-6)


@pytest.mark.parametrize("vddl", [1.2, 1.8])
def test_converts_up_to_vddh(bench, tmp_path, vddl):
    """A low domain need not be at 0.4 V: the product shifter converts a 1.2 V and a
    1.8 V (= VDDH) input too, at every required corner, at 100 kHz and held (its
    delay is set by the self-adapting pull-ups, not by the input: tens of ns at tt)."""
    nets, load = bench
    for c in corners.SHIFTER_REQUIRED:
        r = S.shifter_bench(nets[DUT], DUT, c, vddl, load, tmp_path / c)
        assert r.converts and r.converts_held, (c, vddl, r.summary())
        assert r.settle_s is not None and math.isfinite(r.settle_s), (c, vddl)
