"""The Liberty keys (udvolt.characterise.libkeys) and the lib step that uses them.

A key changes with each input that decides an entry and with nothing else; a
key that cannot be computed, a keys file that is missing or garbled, or a
committed entry that cannot be found makes the entry be characterised again;
a freshly characterised entry must equal the committed one within the
simulator's repeatability (the gate liberty-committed), and the build run here
on udvolt_inv_1 and udvolt_tap shows all of it on real decks.
"""
import json
import shutil
from pathlib import Path

import pytest

from udvolt.characterise import libkeys as K
from udvolt.characterise import liberty as L
from udvolt.corners import LIBERTY, corner
from udvolt.flow import CELL_DIR, LIB_DIR
from udvolt.library import spec

TT = corner("tt_025C_1v80")
LIB_TT = LIB_DIR / f"{L.lib_name(TT)}.lib"


def _parts(tmp_path, **change):
    net = tmp_path / "n.spice"
    net.write_text(change.get("netlist", ".subckt x A Y\n.ends\n"))
    model = tmp_path / "sky130_tt_abc.spice"
    inc = tmp_path / "params.spice"
    inc.write_text(change.get("model", ".param a=1\n"))
    model.write_text(f'.param MC=0\n.include "{inc}"\n')
    deck = change.get("deck", ["* probe", f'.include "{model}"', f'.include "{net}"', "Vx a 0 1"])
    cell = change.get("cell", {"name": "x", "area": 5.63})
    return K.compute(net, deck, model, cell, change.get("corner", TT))


def test_key_changes_with_each_input_and_nothing_else(tmp_path):
    base = _parts(tmp_path)["key"]
    assert base and base == _parts(tmp_path)["key"]
    for change in ({"netlist": ".subckt x A Y\nC0 A Y 1f\n.ends\n"}, {"model": ".param a=2\n"},
                   {"deck": ["* probe", "Vx a 0 1.1"]}, {"cell": {"name": "x", "area": 5.64}},
                   {"corner": corner("ss_100C_1v60")}):
        assert _parts(tmp_path, **change)["key"] != base, change


def test_key_holds_across_folders(tmp_path):
    """The same inputs in another clone or build folder give the same key."""
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir(), b.mkdir()
    assert _parts(a)["key"] == _parts(b)["key"]


def test_key_changes_with_code(tmp_path, monkeypatch):
    base = _parts(tmp_path)["key"]
    monkeypatch.setattr(K, "code_hash", lambda: "0" * 64)
    assert _parts(tmp_path)["key"] != base


def test_key_changes_with_simulator(tmp_path, monkeypatch):
    base = _parts(tmp_path)["key"]
    monkeypatch.setattr(K, "ngspice_version", lambda: "ngspice-46 : Circuit level simulation program")
    assert _parts(tmp_path)["key"] != base


def test_code_hash_covers_the_liberty_code():
    src = Path(L.__file__).resolve().parents[1]
    for rel in K.CODE_FILES:
        assert (src / rel).is_file(), rel
    assert {"characterise/liberty.py", "write/liberty.py", "characterise/spice.py"} <= set(K.CODE_FILES)


def test_key_that_cannot_be_computed_is_never_reused(tmp_path, monkeypatch):
    missing = K.compute(tmp_path / "no.spice", [], "0" * 64, {}, TT)
    assert missing["key"] is None and "no.spice" in missing["error"]
    assert not K.reusable(missing, missing)
    no_models = K.compute(tmp_path / "no.spice", [], None, {}, TT)
    assert no_models["key"] is None and "model" in no_models["error"]
    gone = K.compute(tmp_path / "no.spice", [], tmp_path / "no_models.spice", {}, TT)
    assert gone["key"] is None

    def broken():
        raise RuntimeError("ngspice -v printed no version line")
    monkeypatch.setattr(K, "ngspice_version", broken)
    r = _parts(tmp_path)
    assert r["key"] is None and not K.reusable(r, r)


def test_reusable_only_on_equal_keys(tmp_path):
    a = _parts(tmp_path)
    assert K.reusable(a, dict(a))
    assert not K.reusable(a, None) and not K.reusable(None, a)
    assert not K.reusable(a, {**a, "key": "0" * 64})


@pytest.mark.parametrize("text", ["", "{", '{"version": 1}', '{"version": 0, "cells": {}}', "[1, 2]"])
def test_missing_or_garbled_keys_file_reuses_nothing(tmp_path, text):
    if text:
        (tmp_path / K.KEYS_FILE).write_text(text)
    assert K.read_keys(tmp_path) == {}


def test_keys_file_round_trip(tmp_path):
    keys = {"udvolt_inv_1": {"tt_025C_1v80": _parts(tmp_path)}}
    (tmp_path / K.KEYS_FILE).write_text(K.keys_text(keys))
    assert K.read_keys(tmp_path) == keys


def test_committed_lib_has_keys_for_every_cell_and_corner():
    from udvolt.flow import lib_cells
    keys = K.read_keys(LIB_DIR)
    for c in lib_cells():
        for cn in LIBERTY:
            assert keys.get(c.name, {}).get(cn, {}).get("key"), f"lib/{K.KEYS_FILE}: no key for {c.name} {cn}"


# ---- the committed entries -----------------------------------------------------------------

def test_every_committed_cell_group_is_found():
    from udvolt.flow import lib_cells
    groups = K.cell_groups(LIB_TT.read_text())
    assert set(groups) == {c.name for c in lib_cells()}
    assert groups["udvolt_inv_1"].startswith("  cell (udvolt_inv_1) {") and groups["udvolt_inv_1"].endswith("\n  }")


def test_a_cut_file_loses_the_cut_group():
    text = LIB_TT.read_text()
    cut = text[:text.index("  cell (udvolt_nand2_1) {") + 300]
    groups = K.cell_groups(cut)
    assert "udvolt_nand2_1" not in groups and "udvolt_inv_1" in groups


def test_values_and_text_apart():
    g = K.cell_groups(LIB_TT.read_text())["udvolt_a21oi_1"]
    frame, nums = K.entries(g)
    assert "A1" in frame and 'function : "' in frame and "udvolt_delay_7x7" in frame
    kinds = {k for _, k, _ in nums}
    assert {"cell_rise", "fall_transition", "rise_power", "area", "capacitance", "value"} <= kinds
    assert all(len(v) == 7 for _, k, v in nums if k == "cell_rise")


def _scaled(group: str, kind: str, factor: float, nth: int = 0) -> str:
    """``group`` with the first value of the ``nth`` row of its first ``kind`` table times ``factor``."""
    lines = group.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.strip().startswith(f"{kind} ("))
    rows = [i for i in range(start, len(lines)) if lines[i].strip().startswith(('values', '"'))
            and "index_" not in lines[i]]
    i = rows[nth]
    head, q, rest = lines[i].partition('"')
    vals, q2, tail = rest.partition('"')
    v = vals.split(", ")
    v[0] = repr(float(v[0]) * factor)
    lines[i] = head + q + ", ".join(v) + q2 + tail
    return "\n".join(lines)


def test_identical_group_has_no_difference():
    g = K.cell_groups(LIB_TT.read_text())["udvolt_inv_1"]
    assert K.compare_groups("udvolt_inv_1", g, g) == []


COMMITTED_CASES = [pytest.param(cell, kind, sign, frac, id=f"{cell}-{kind}-{'above' if sign > 0 else 'below'}-{frac}x")
                   for cell, kind in (("udvolt_inv_1", "cell_rise"), ("udvolt_inv_1", "fall_transition"),
                                      ("udvolt_inv_1", "rise_power"), ("udvolt_lsdcvs_1", "cell_fall"),
                                      ("udvolt_lsdcvs_1", "rise_capacitance"))
                   for sign in (1, -1) for frac in (0.9, 1.1)]


def _move_largest(g: str, kind: str, factor_of) -> tuple[str, float]:
    """``g`` with the largest value of the first line of ``kind`` (a table's first row, or the
    attribute) moved by ``factor_of(value)``; the value it had."""
    lines = g.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.strip().startswith((f"{kind} (", f"{kind} :")))
    if lines[start].strip().startswith(f"{kind} :"):
        old = float(lines[start].split(":")[1].strip(" ;"))
        lines[start] = lines[start].split(":")[0] + f": {old * factor_of(old)!r};"
        return "\n".join(lines), old
    row = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("values"))
    parts = lines[row].split('"')
    vals = parts[1].split(", ")
    k = max(range(len(vals)), key=lambda j: abs(float(vals[j])))     # the line's largest: no floor
    old = float(vals[k])
    vals[k] = repr(old * factor_of(old))
    parts[1] = ", ".join(vals)
    lines[row] = '"'.join(parts)
    return "\n".join(lines), old


@pytest.mark.parametrize("cell,kind,sign,frac", COMMITTED_CASES)
def test_committed_boundary(cell, kind, sign, frac):
    """One value of the cell's committed tt group moved ``frac`` x its repeatability tolerance
    above or below (a value that sets its line's scale): within passes, past fails, only that entry."""
    g = K.cell_groups(LIB_TT.read_text())[cell]
    tol = K.tolerance(L.kind_of(spec(cell)), kind)
    moved, old = _move_largest(g, kind, lambda v: 1 + sign * frac * tol)
    diff = K.compare_groups(cell, g, moved, L.kind_of(spec(cell)))
    assert len(diff) == (0 if frac < 1 else 1)
    if diff:
        assert diff[0].old == old and kind in diff[0].where


def test_tolerances_by_kind():
    assert K.tolerance("logic", "cell_rise") == K.tolerance("isolation", "capacitance") == K.REPEAT_TOL
    assert K.tolerance("shifter", "cell_rise") == K.SHIFTER_REPEAT_TOL
    assert K.tolerance("shifter", "capacitance") == K.SHIFTER_CAP_REPEAT_TOL
    assert K.REPEAT_TOL < K.SHIFTER_REPEAT_TOL < K.SHIFTER_CAP_REPEAT_TOL


@pytest.mark.parametrize("frac", [0.9, 1.1])
def test_committed_floor_boundary(frac):
    """A value near zero is judged against 1 % of its line's largest magnitude: a move of
    ``frac`` x REPEAT_TOL x that floor passes below 1 and fails above, either way."""
    floor = K.floor_of("rise_power", 2.0)
    assert floor == K.REPEAT_FLOOR_FRACTION * 2.0
    assert K.within(0.0, frac * K.REPEAT_TOL * floor, floor) is (frac < 1)
    assert K.within(frac * K.REPEAT_TOL * floor, 0.0, floor) is (frac < 1)


@pytest.mark.parametrize("frac", [0.9, 1.1])
def test_committed_leakage_floor_boundary(frac):
    """A leakage near zero (a tie cell's, 1e-8 nW: below the simulator's current resolution) is
    judged against LEAKAGE_FLOOR_NW."""
    floor = K.floor_of("cell_leakage_power", 1e-8)
    assert floor == K.LEAKAGE_FLOOR_NW
    assert K.within(1e-8, 1e-8 + frac * K.REPEAT_TOL * floor, floor) is (frac < 1)
    assert K.within(1e-8 + frac * K.REPEAT_TOL * floor, 1e-8, floor) is (frac < 1)


def test_changed_text_and_missing_entry_are_differences():
    g = K.cell_groups(LIB_TT.read_text())["udvolt_nand2_1"]
    d = K.compare_groups("udvolt_nand2_1", g, g.replace('function : "(!A)|(!B)"', 'function : "(!A)&(!B)"'))
    assert len(d) == 1 and "text line" in d[0].where
    assert K.compare_groups("udvolt_nand2_1", None, g)[0].where == "no committed entry"
    shorter = g.replace("index_1 (\"0.01, ", "index_1 (\"", 1)
    assert K.compare_groups("udvolt_nand2_1", g, shorter)


def test_compare_libraries_finds_the_one_moved_entry():
    text = LIB_TT.read_text()
    g = K.cell_groups(text)["udvolt_inv_2"]
    moved = text.replace(g, _scaled(g, "cell_fall", 1.02, nth=3))
    r = K.compare_libraries({"tt": text}, {"tt": moved}, 0.01)
    assert len(r["past"]) == 1 and "udvolt_inv_2" in r["past"][0] and not r["unpaired"]
    assert r["kinds"]["cell_fall"]["max"] == pytest.approx(0.02 / 1.02, rel=1e-3)
    assert K.compare_libraries({"tt": text}, {"tt": text}, 0.0)["past"] == []
    assert K.compare_libraries({"tt": text}, {}, 0.01)["unpaired"]


# ---- the lib step on real decks: udvolt_inv_1 (always characterised) and udvolt_tap -----------

def test_always_characterised_cells_cover_a_logic_cell_and_a_shifter():
    kinds = {L.kind_of(spec(n)) for n in L.ALWAYS_CHARACTERISED}
    assert {"logic", "shifter"} <= kinds
    from udvolt.flow import lib_cells
    assert set(L.ALWAYS_CHARACTERISED) <= {c.name for c in lib_cells()}


@pytest.fixture(scope="module")
def small_lib(tmp_path_factory):
    """lib/ as committed, cut to udvolt_inv_1 and udvolt_tap (their groups, the header, their keys)."""
    for n in ("udvolt_inv_1", "udvolt_tap"):
        for ext in ("gds", "lef"):
            assert (CELL_DIR / f"{n}.{ext}").is_file(), f"{CELL_DIR / n}.{ext} missing: run make cells"
    d = tmp_path_factory.mktemp("lib")
    keys = K.read_keys(LIB_DIR)
    assert keys, f"lib/{K.KEYS_FILE} missing"
    for cn in LIBERTY:
        f = LIB_DIR / f"{L.lib_name(corner(cn))}.lib"
        text = f.read_text()
        groups = K.cell_groups(text)
        head = text[:text.index("  cell (")]
        (d / f.name).write_text(head + groups["udvolt_inv_1"] + "\n" + groups["udvolt_tap"] + "\n}\n")
    (d / K.KEYS_FILE).write_text(K.keys_text({n: keys[n] for n in ("udvolt_inv_1", "udvolt_tap")}))
    return d


def _build(src: Path, dst: Path, tmp_path, **kw):
    shutil.copytree(src, dst)
    return L.build_libraries([spec("udvolt_inv_1"), spec("udvolt_tap")], CELL_DIR, tmp_path / "work", dst,
                             LIBERTY, say=lambda m: None, **kw)


def test_lib_step_keeps_what_its_keys_allow_and_characterises_the_rest(small_lib, tmp_path):
    b = _build(small_lib, tmp_path / "out", tmp_path)
    assert b.reused == sorted(("udvolt_tap", cn) for cn in LIBERTY)
    assert b.characterised == sorted(("udvolt_inv_1", cn) for cn in LIBERTY)
    assert b.differences == [] and not b.keys_changed
    assert not [k for k in b.from_cache if k[0] in L.ALWAYS_CHARACTERISED]   # simulated, never read back
    for f in small_lib.iterdir():
        assert (tmp_path / "out" / f.name).read_text() == f.read_text(), f.name


def test_lib_step_without_keys_characterises_everything(small_lib, tmp_path):
    b = _build(small_lib, tmp_path / "out", tmp_path, reuse=False)
    assert b.reused == [] and len(b.characterised) == 2 * len(LIBERTY) and b.differences == []


def test_lib_step_garbled_key_characterises_that_entry(small_lib, tmp_path):
    src = tmp_path / "src"
    shutil.copytree(small_lib, src)
    keys = json.loads((src / K.KEYS_FILE).read_text())
    keys["cells"]["udvolt_tap"]["ss_100C_1v60"]["key"] = "garbled"
    (src / K.KEYS_FILE).write_text(json.dumps(keys))
    b = _build(src, tmp_path / "out", tmp_path)
    assert ("udvolt_tap", "ss_100C_1v60") in b.characterised and ("udvolt_tap", "tt_025C_1v80") in b.reused
    assert b.keys_changed and b.differences == []


def test_lib_step_fails_on_a_committed_entry_off_by_more_than_repeatability(small_lib, tmp_path):
    """The committed tt file with one udvolt_inv_1 delay 1 % off: the fresh characterisation
    differs in exactly that entry, and the written file holds the fresh value."""
    src = tmp_path / "src"
    shutil.copytree(small_lib, src)
    f = src / LIB_TT.name
    g = K.cell_groups(f.read_text())["udvolt_inv_1"]
    f.write_text(f.read_text().replace(g, _scaled(g, "cell_rise", 1.01, nth=2)))
    b = _build(src, tmp_path / "out", tmp_path)
    assert len(b.differences) == 1 and "udvolt_inv_1 tt_025C_1v80" in b.differences[0].cell
    assert K.cell_groups((tmp_path / "out" / LIB_TT.name).read_text())["udvolt_inv_1"] == \
        K.cell_groups(LIB_TT.read_text())["udvolt_inv_1"]


def test_lib_step_fails_without_committed_files(small_lib, tmp_path):
    src = tmp_path / "src"
    shutil.copytree(small_lib, src)
    (src / LIB_TT.name).unlink()
    b = _build(src, tmp_path / "out", tmp_path)
    assert ("udvolt_tap", "tt_025C_1v80") in b.characterised     # no committed entry to keep
    assert {d.where for d in b.differences} == {"no committed entry"}


@pytest.mark.parametrize("first,second", [(1.02, 1.03), (1.03, 1.02)])
def test_compare_libraries_reports_the_largest_move(first, second):
    """Two entries of one kind moved unequally, in both orders: the larger is the one reported."""
    text = LIB_TT.read_text()
    groups = K.cell_groups(text)
    moved = text.replace(groups["udvolt_inv_2"], _scaled(groups["udvolt_inv_2"], "cell_fall", first, nth=3))
    moved = moved.replace(groups["udvolt_inv_4"], _scaled(groups["udvolt_inv_4"], "cell_fall", second, nth=3))
    r = K.compare_libraries({"tt": text}, {"tt": moved}, 0.01)
    k = r["kinds"]["cell_fall"]
    assert k["max"] == pytest.approx(0.03 / 1.03, rel=1e-3) and k["changed"] == 2
    assert ("udvolt_inv_4" if second > first else "udvolt_inv_2") in k["where"]
