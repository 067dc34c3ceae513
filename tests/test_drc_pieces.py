"""The DRC step's abutment array in pieces (udvolt.array_pieces): every abutted pair,
horizontal and vertical, inside one piece with its whole neighbourhood; an error
planted in one piece failing the array while the other pieces pass; a missing
piece, a garbled piece list and a garbled Magic result file failing."""
from __future__ import annotations

import bisect
import json
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from udvolt import flow
from udvolt.array_pieces import (abutted_pairs, array_pieces, context_um, manifest_path, manifest_text,
                                 merge_pieces, read_manifest)
from udvolt.canvas import Shape
from udvolt.flow import ARRAY_TOP, CHECK_DIR, array_rows
from udvolt.rules import gds_layer
from udvolt.template import ROW_H, SITE_W
from udvolt.verify import ToolFailedError, VerifyError
from udvolt.verify.drc import DrcResult, magic_drc, magic_drc_clean, read_magic_result
from udvolt.verify.klayout_drc import klayout_drc, klayout_drc_clean
from udvolt.write.gds import write_array_gds

TAP = "udvolt_tap"


# ---------------------------------------------------------------- coverage, checked apart from the code
def _boxes(rows, widths):
    """Each cell's box (x0, y0, x1, y1), row by row, laid as write_array_gds lays them."""
    out = []
    for r, row in enumerate(rows):
        x, boxes = 0.0, []
        for name, _ in row:
            boxes.append((x, r * ROW_H, round(x + widths[name], 4), (r + 1) * ROW_H))
            x = round(x + widths[name], 4)
        out.append(boxes)
    return out


def uncovered(boxes: list[list[tuple]], held: list[dict[int, set[int]]], reach: float) -> list:
    """The abutted pairs (cells of a row side by side, cells of adjacent rows whose
    boxes meet, corners included: found here from the boxes alone) for which no
    piece holds every cell within ``reach`` of the pair's box, in x and in y.
    ``held``: per piece, row -> the indices of the cells it holds."""
    pairs = [((r, i), (r, i + 1)) for r, row in enumerate(boxes) for i in range(len(row) - 1)]
    pairs += [((r, i), (r + 1, j)) for r in range(len(boxes) - 1) for i, a in enumerate(boxes[r])
              for j, b in enumerate(boxes[r + 1]) if a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9]
    x0s = [[b[0] for b in row] for row in boxes]
    x1s = [[b[2] for b in row] for row in boxes]
    assert all(x == sorted(x) for x in x0s + x1s), "boxes of a row out of order"
    ys = [(min(b[1] for b in row), max(b[3] for b in row)) if row else None for row in boxes]
    missed, last = [], 0
    for (r, i), (s, j) in pairs:
        a, b = boxes[r][i], boxes[s][j]
        lo, hi = min(a[0], b[0]) - reach, max(a[2], b[2]) + reach
        ylo, yhi = min(a[1], b[1]) - reach, max(a[3], b[3]) + reach
        need = {}
        for q, row in enumerate(boxes):
            if row and ys[q][1] >= ylo - 1e-9 and ys[q][0] <= yhi + 1e-9:
                first = bisect.bisect_left(x1s[q], lo - 1e-9)
                stop = bisect.bisect_right(x0s[q], hi + 1e-9)
                if first < stop:
                    need[q] = range(first, stop)
        order = [last] + [k for k in range(len(held)) if k != last]
        for k in order:
            if all(q in held[k] and held[k][q].issuperset(idx) for q, idx in need.items()):
                last = k
                break
        else:
            missed.append(((r, i), (s, j)))
    return missed


def _held(pieces) -> list[dict[int, set[int]]]:
    return [{r: set(range(i0, i1 + 1)) for r, i0, i1 in p.spans} for p in pieces]


def _fake(sites: dict[str, int]):
    """Rows of the abutment array (flow.array_rows) of cells of these widths, and their widths."""
    rows = array_rows(list(sites), tap=TAP, sites={**sites, TAP: 1})
    return rows, {**{n: round(w * SITE_W, 4) for n, w in sites.items()}, TAP: SITE_W}


CUTS = {   # cells (sites), piece size (um of row), reach (um)
    "small-cells-many-pieces": ({"a": 2, "b": 3, "c": 5, "d": 7}, 40.0, 15.48),
    "wide-cells": ({"a": 3, "w": 40, "x": 43, "b": 9}, 300.0, 15.48),
    "no-reach": ({"a": 2, "b": 4, "c": 6}, 25.0, 0.0),
    "one-piece": ({"a": 2, "b": 3}, 1e6, 15.48),
}


@pytest.mark.parametrize("case", CUTS)
def test_every_abutted_pair_lies_in_a_piece_with_its_neighbourhood(case):
    sites, piece_um, reach = CUTS[case]
    rows, widths = _fake(sites)
    pieces = array_pieces("arr", rows, widths, piece_um, reach, tap=TAP)
    total = sum(sum(widths[n] for n, _ in row) for row in rows)
    assert len(pieces) == max(1, -(-total // piece_um)) and len({p.top for p in pieces}) == len(pieces)
    assert uncovered(_boxes(rows, widths), _held(pieces), reach) == []
    for p in pieces:   # a piece's rows begin and end as the array's do: on a tap
        for r, i0, i1 in p.spans:
            assert rows[r][i0][0] == TAP and rows[r][i1][0] == TAP, (p.top, r, i0, i1)
    # the code's own pair list is the one found here from the boxes
    boxes = _boxes(rows, widths)
    mine = {((r, i), (r, i + 1)) for r, row in enumerate(boxes) for i in range(len(row) - 1)}
    mine |= {((r, i), (r + 1, j)) for r in range(len(boxes) - 1) for i, a in enumerate(boxes[r])
             for j, b in enumerate(boxes[r + 1]) if a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9}
    assert set(abutted_pairs(rows, widths)) == mine


@pytest.mark.parametrize("damage", ["less-reach", "a-piece-dropped", "a-row-cut-short"])
def test_coverage_check_sees_a_piece_short_of_context(damage):
    """The check above is not blind: pieces cut for a third of the reach asked, the middle
    piece left out, or the middle row of the middle piece cut at its middle each
    leave pairs uncovered (while the pieces as cut cover every pair)."""
    rows, widths = _fake({f"c{k}": 2 + k for k in range(8)})
    reach, size = 3.0, sum(widths[n] for row in rows for n, _ in row) / 3
    pieces = array_pieces("arr", rows, widths, size, reach, tap=TAP)
    assert len(pieces) == 3
    held = _held(pieces)
    if damage == "a-piece-dropped":
        held = held[:1] + held[2:]
    elif damage == "a-row-cut-short":
        r0, i0, i1 = pieces[1].spans[len(pieces[1].spans) // 2]
        held[1][r0] = set(range(i0, (i0 + i1) // 2))
    boxes = _boxes(rows, widths)
    assert uncovered(boxes, _held(array_pieces("arr", rows, widths, size, reach, tap=TAP)), reach) == []
    assert uncovered(boxes, held, 3 * reach if damage == "less-reach" else reach)


def _instances(gds: Path, top: str) -> dict:
    """Each instance of ``top``: (cell, origin, rotation, reflection) -> its drawn bounding box."""
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == top)
    out = {}
    for ref in cell.references:
        (x0, y0), (x1, y1) = ref.bounding_box()
        key = (ref.cell.name, round(ref.origin[0], 4), round(ref.origin[1], 4), round(ref.rotation or 0.0, 6),
               bool(ref.x_reflection))
        out[key] = (x0, y0, x1, y1)
    return out


def test_built_pieces_cover_the_built_array():
    """The pieces make wrote (build/checks, as the DRC step reads them) against the
    array it wrote: every instance at the array's own place, and every pair of
    instances whose drawn boxes meet (side by side, or rows sharing a rail) inside
    one piece together with every instance drawn within Magic's reach of them."""
    gds = CHECK_DIR / f"{ARRAY_TOP}.gds"
    assert gds.is_file(), f"{gds} not built: run make"
    whole = _instances(gds, ARRAY_TOP)
    pieces = read_manifest(CHECK_DIR, ARRAY_TOP)
    assert len(pieces) > 1
    inst = [_instances(g, t) for t, g in pieces]
    for (t, _), got in zip(pieces, inst):
        assert set(got) <= set(whole) and all(got[k] == whole[k] for k in got), t
    assert set().union(*inst) == set(whole)
    # rows by the centre of each box; within a row, boxes in x order
    by_row: dict[int, list] = {}
    for key, b in whole.items():
        by_row.setdefault(int((b[1] + b[3]) / 2 // ROW_H), []).append((b, key))
    rows = [sorted(by_row[r]) for r in sorted(by_row)]
    boxes = [[(b[0], b[1], b[2], b[3]) for b, _ in row] for row in rows]
    held = [{q: {i for i, (_, key) in enumerate(row) if key in got} for q, row in enumerate(rows)} for got in inst]
    # drawn boxes overlap their neighbours (wells, rails): the pairs are the boxes that meet
    assert uncovered(boxes, held, context_um()) == []


# ---------------------------------------------------------------- an error planted in one piece
@pytest.fixture(scope="module")
def small_array():
    """Three rows of udvolt_inv_1 and udvolt_nand2_1 as the abutment array lays them
    (a, b, tap, a MY, b MY, tap), long enough for three pieces at the step's own context."""
    from udvolt.library import spec
    from udvolt.synth import synthesise_file
    lays = {n: synthesise_file(spec(n).cdl, n, spec(n).role, spec(n).sites)
            for n in (TAP, "udvolt_inv_1", "udvolt_nand2_1")}
    group = [("udvolt_inv_1", False), ("udvolt_nand2_1", False), (TAP, False),
             ("udvolt_inv_1", True), ("udvolt_nand2_1", True), (TAP, False)]
    rows = [[(TAP, False)] + group * 24 for _ in range(3)]
    widths = {n: l.width for n, l in lays.items()}
    reach = flow.array_context_um(lays.values())
    total = sum(widths[n] for n, _ in rows[0]) * 3
    pieces = array_pieces("small", rows, widths, total / 3, reach)
    assert len(pieces) == 3
    return lays, rows, widths, pieces


def _planted(lay, name: str):
    """``lay`` with a met2 square 0.10 um on a side (met2.1: at least 0.14) over its middle."""
    x = round(lay.width / 2, 3)
    extra = Shape("met2", "drawing", x - 0.05, 3.0, x + 0.05, 3.1)
    canvas = SimpleNamespace(shapes=lambda: lay.canvas.shapes() + [extra], labels=lay.canvas.labels)
    return SimpleNamespace(name=name, width=lay.width, canvas=canvas)


@pytest.mark.parametrize("where", ["clean", "middle", "overlap"])
def test_planted_error_in_one_piece(small_array, tmp_path, where):
    """An error planted in the middle row, inside one piece only (or where two pieces
    overlap): the pieces that hold it fail, the others pass, and the array's merged
    Magic verdict fails with the error counted once, at the array's coordinates;
    KLayout on the whole array fails too. Nothing planted: every verdict passes."""
    lays, rows, widths, pieces = small_array
    held = _held(pieces)
    rows = [list(r) for r in rows]
    layouts = list(lays.values())
    holders = []
    if where != "clean":
        want = 1 if where == "middle" else 2
        spot = next(i for i, (n, m) in enumerate(rows[1]) if n == "udvolt_inv_1" and not m
                    and sum(i in h[1] for h in held) == want)
        holders = [k for k, h in enumerate(held) if spot in h[1]]
        rows[1][spot] = ("udvolt_inv_1_planted", False)
        layouts.append(_planted(lays["udvolt_inv_1"], "udvolt_inv_1_planted"))
        x0 = sum(widths[n] for n, _ in rows[1][:spot])
    results = {}
    for k, p in enumerate(pieces):
        gds = tmp_path / f"{p.top}.gds"
        write_array_gds(gds, p.top, layouts, rows, p.spans)
        results[p.top] = magic_drc(gds, p.top, tmp_path / "magic" / p.top)
        assert magic_drc_clean(results[p.top].count) is (k not in holders), (p.top, results[p.top].summary())
    merged = merge_pieces("small", results)
    assert magic_drc_clean(merged.count) is (where == "clean"), merged.summary()
    whole = tmp_path / "small.gds"
    write_array_gds(whole, "small", layouts, rows)
    k = klayout_drc(whole, "small", tmp_path / "klayout")
    assert klayout_drc_clean(k.count) is (where == "clean"), k.summary()
    if where != "clean":
        first = results[pieces[holders[0]].top]
        assert merged.count == first.count and {e.where for e in merged.errors} == {e.where for e in first.errors}
        assert all({(e.message, e.where) for e in results[pieces[h].top].errors}
                   == {(e.message, e.where) for e in first.errors} for h in holders)
        assert all(e.cell == "small" for e in merged.errors)
        # the boxes are the array's: over the planted cell in row 1
        for e in merged.errors:
            bx0, by0, bx1, by1 = map(float, e.where.split())
            assert x0 <= bx0 and bx1 <= x0 + widths["udvolt_inv_1"] and ROW_H <= by0 and by1 <= 2 * ROW_H, e


# ---------------------------------------------------------------- missing and garbled inputs
def _pieces_on_disk(tmp_path: Path, n: int = 2) -> Path:
    check = tmp_path / "checks"
    check.mkdir()
    tops = [f"{ARRAY_TOP}__p{k}" for k in range(n)]
    for t in tops:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        c = lib.new_cell(t)
        l, d = gds_layer("met1", "drawing")
        c.add(gdstk.rectangle((0, 0), (1, 1), layer=l, datatype=d))
        lib.write_gds(str(check / f"{t}.gds"))
    manifest_path(check, ARRAY_TOP).write_text(json.dumps({"array": ARRAY_TOP, "pieces": tops}))
    return check


def test_piece_list_reads_back(tmp_path):
    check = _pieces_on_disk(tmp_path)
    got = read_manifest(check, ARRAY_TOP)
    assert [t for t, _ in got] == [f"{ARRAY_TOP}__p0", f"{ARRAY_TOP}__p1"] and all(g.is_file() for _, g in got)
    rows, widths = _fake({"a": 2, "b": 3})
    pieces = array_pieces(ARRAY_TOP, rows, widths, 20.0, 1.0, tap=TAP)
    text = json.loads(manifest_text(ARRAY_TOP, pieces, 20.0, 1.0))
    assert text["pieces"] == [p.top for p in pieces] and text["array"] == ARRAY_TOP


@pytest.mark.parametrize("damage", ["piece-gds-missing", "list-missing", "list-not-json", "list-empty",
                                    "list-of-another-array"])
def test_missing_piece_or_garbled_list_fails_the_step(tmp_path, monkeypatch, damage):
    """The DRC step reads the piece list before any tool runs: a piece's GDS gone, or
    the list gone, garbled, empty or another array's, stops it with the file named."""
    check = _pieces_on_disk(tmp_path)
    m = manifest_path(check, ARRAY_TOP)
    if damage == "piece-gds-missing":
        (check / f"{ARRAY_TOP}__p1.gds").unlink()
    elif damage == "list-missing":
        m.unlink()
    elif damage == "list-not-json":
        m.write_text(m.read_text()[:-5])
    elif damage == "list-empty":
        m.write_text(json.dumps({"array": ARRAY_TOP, "pieces": []}))
    else:
        m.write_text(json.dumps({"array": "udvolt_other", "pieces": [f"{ARRAY_TOP}__p0"]}))
    monkeypatch.setattr(flow, "CHECK_DIR", check)
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    with pytest.raises(VerifyError) as e:
        flow.run_drc()
    assert str(m) in str(e.value)
    if damage == "piece-gds-missing":
        assert f"{ARRAY_TOP}__p1.gds" in str(e.value)
    assert not (tmp_path / "work").exists()     # no tool ran


@pytest.fixture(scope="module")
def magic_result(tmp_path_factory) -> tuple[Path, DrcResult]:
    """Magic's result file of two met1 bars 0.10 um apart (met1.2)."""
    d = tmp_path_factory.mktemp("garble")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("sp")
    l, dt = gds_layer("met1", "drawing")
    c.add(gdstk.rectangle((0, 0), (1, 0.3), layer=l, datatype=dt))
    c.add(gdstk.rectangle((0, 0.4), (1, 0.7), layer=l, datatype=dt))
    lib.write_gds(str(d / "sp.gds"))
    r = magic_drc(d / "sp.gds", "sp", d / "magic")
    assert r.count >= 1
    return d / "magic" / "magic_drc.txt", r


def _first_error_line(t: str) -> str:
    return next(l for l in t.splitlines() if "\t" in l)


GARBLE = {
    "an-error-line-dropped": lambda t: t.replace(_first_error_line(t) + "\n", "", 1),
    "a-box-of-three-numbers": lambda t: t.replace(_first_error_line(t), _first_error_line(t).rsplit(" ", 1)[0], 1),
    "total-one-more": lambda t: t.replace("total ", "total 1", 1),
    "total-missing": lambda t: "".join(l for l in t.splitlines(True) if not l.startswith("total ")),
    "total-unreadable": lambda t: t.replace("total ", "total x", 1),
    "cut-mid-line": lambda t: t[:t.index("\t") + 4],
    "text-after-the-total": lambda t: t + "why\t0 0 1 1\n",
    "a-stray-line": lambda t: t.replace("style ", "stray line\nstyle ", 1),
}


@pytest.mark.parametrize("how", GARBLE)
def test_garbled_magic_result_fails(magic_result, tmp_path, how):
    """A result file drc.tcl did not finish as it writes them fails, for a piece as for any target."""
    out, r = magic_result
    text = out.read_text()
    assert [e.where for e in read_magic_result(out, "sp")] == [e.where for e in r.errors]
    garbled = GARBLE[how](text)
    assert garbled != text
    bad = tmp_path / "magic_drc.txt"
    bad.write_text(garbled)
    with pytest.raises(ToolFailedError, match="Magic DRC result file"):
        read_magic_result(bad, "sp")


def test_merge_refuses_no_piece_and_a_piece_short_of_its_count(magic_result):
    """No piece checked is no verdict; a piece whose count and list differ is not merged."""
    out, r = magic_result
    with pytest.raises(VerifyError, match="no piece"):
        merge_pieces(ARRAY_TOP, {})
    short = DrcResult(r.count + 1, r.by_rule, r.log, r.errors, r.seconds)
    with pytest.raises(VerifyError, match="counted"):
        merge_pieces(ARRAY_TOP, {"p0": r, "p1": short})
    both = merge_pieces(ARRAY_TOP, {"p0": r, "p1": r})   # the same errors from two pieces: once
    assert both.count == r.count and not magic_drc_clean(both.count)
