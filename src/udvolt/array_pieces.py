"""The abutment array cut into overlapping pieces, so that Magic checks it on every core.

One Magic drc(full) of the whole array is one process for minutes.  The array is
cut across its rows into pieces, each a GDS of its own with every cell where the
whole array has it (so error boxes are in the array's coordinates), and the
pieces' errors are merged under the array's name.

Coverage, by construction: every piece holds every row.  The rows are cut at
points c_0 < ... < c_n, each core [c_k, c_k+1] holding as much row as the next
(rows differ in length); piece k takes, in each row, every cell that comes within
``half`` = (widest abutted pair) / 2 + ``reach`` of its core, and then the cells
out to the next tap cell on either side, so that each row of a piece begins and
ends with a tap as the array's rows do.  An abutted pair, side by side or in
adjacent rows (which share a rail), has its centre in some core and is at most
the widest pair wide, so every cell within ``reach`` of it, in x and in y, lies
in that piece: the pair has there the neighbourhood the whole array gives it.

``reach`` is how far Magic's drc(full) looks (context_um): the latch-up rules
LU.2/LU.3 grow each tap by 15 um along its well, the farthest local rule of the
deck; spacing, width and enclosure rules reach less than 3 um.  (The wide-metal
rules look at plates over 30 um across, which rows of 4.08 um with 0.48 um rails
do not hold.)  The rules that follow a whole connected well (nwell_missing_tap)
are not local, but a piece holds only parts of such a well: a well untapped in
the array is untapped in every piece that holds part of it.

Errors found by several pieces (a pair in an overlap) are counted once: the same
rule text and the same box in array coordinates.  Nothing any piece finds is
dropped, not even near a piece's ends, where it has less context than the array
(a false error there fails the check; it does not pass it).
"""
from __future__ import annotations

import json
import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .verify.drc import DrcError, DrcResult
from .verify._run import VerifyError
from .write.gds import array_placements


@dataclass(frozen=True)
class Piece:
    top: str                                   # its own GDS top cell
    spans: tuple[tuple[int, int, int], ...]    # (row, first, last) cell indices, both included
    core: tuple[float, float]                  # x span: the pairs centred here have all their context here


def context_um() -> float:
    """How far Magic drc(full) looks from a shape: the latch-up reach LU.2/LU.3
    (the kit's tech file says 15 um), read from the kit."""
    from .template import latchup_reach
    return latchup_reach()


def abutted_pairs(rows: list[list[tuple[str, bool]]], widths: dict[str, float]):
    """Every abutted pair ((row, i), (row', j)): neighbours in a row, and cells of
    adjacent rows (which share a rail) whose x spans meet, corners included."""
    xs = array_placements(rows, widths)
    for r, row in enumerate(xs):
        for i in range(len(row) - 1):
            yield (r, i), (r, i + 1)
    for r in range(len(xs) - 1):
        lower, upper, j = xs[r], xs[r + 1], 0
        for i, (a, b) in enumerate(lower):
            while j < len(upper) and upper[j][1] < a:
                j += 1
            k = j
            while k < len(upper) and upper[k][0] <= b:
                yield (r, i), (r + 1, k)
                k += 1


def _cut(lengths: list[float], share: float) -> float:
    """The x left of which the rows hold ``share`` of all their length."""
    want, lo, hi = share * sum(lengths), 0.0, max(lengths)
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if sum(min(n, mid) for n in lengths) < want else (lo, mid)
    return round(hi, 4)


def array_pieces(top: str, rows: list[list[tuple[str, bool]]], widths: dict[str, float],
                 piece_um: float, reach_um: float, tap: str = "udvolt_tap") -> list[Piece]:
    """The array cut into pieces of about ``piece_um`` of row each (the rows' lengths
    summed, before the overlap), cut where each holds as much row as the others
    (rows differ in length), every pair with ``reach_um`` around it (module docstring)."""
    if piece_um <= 0 or reach_um < 0:
        raise ValueError(f"piece {piece_um} um of row and reach {reach_um} um: need piece > 0, reach >= 0")
    xs = array_placements(rows, widths)
    lengths = [row[-1][1] for row in xs if row]
    if not lengths or max(lengths) <= 0:
        raise ValueError(f"array {top} has no cells")
    widest = 0.0
    for (r, i), (s, j) in abutted_pairs(rows, widths):
        widest = max(widest, max(xs[r][i][1], xs[s][j][1]) - min(xs[r][i][0], xs[s][j][0]))
    half = widest / 2 + reach_um
    n = max(1, math.ceil(sum(lengths) / piece_um - 1e-9))
    cuts = [0.0] + [_cut(lengths, k / n) for k in range(1, n)] + [max(lengths)]
    pieces = []
    for k in range(n):
        lo, hi = cuts[k] - half, cuts[k + 1] + half
        spans = []
        for r, (row, places) in enumerate(zip(rows, xs)):
            inside = [i for i, (a, b) in enumerate(places) if b >= lo - 1e-9 and a <= hi + 1e-9]
            if not inside:
                continue
            first, last = inside[0], inside[-1]
            while first > 0 and row[first][0] != tap:
                first -= 1
            while last < len(row) - 1 and row[last][0] != tap:
                last += 1
            spans.append((r, first, last))
        pieces.append(Piece(f"{top}__p{k}", tuple(spans), (cuts[k], cuts[k + 1])))
    return pieces


# ---------------------------------------------------------------- the pieces on disk
def manifest_path(check_dir: Path, top: str) -> Path:
    return Path(check_dir) / f"{top}.pieces.json"


def manifest_text(top: str, pieces: list[Piece], piece_um: float, reach_um: float) -> str:
    """The list the DRC step reads (build_cells writes it beside the pieces' GDS)."""
    return json.dumps({"array": top, "piece_um": piece_um, "reach_um": reach_um,
                       "pieces": [p.top for p in pieces]}, indent=1)


def read_manifest(check_dir: Path, top: str) -> list[tuple[str, Path]]:
    """Each piece of ``top`` as (its top cell, its GDS); a missing or garbled list,
    or a piece whose GDS is missing, fails."""
    path = manifest_path(check_dir, top)
    try:
        data = json.loads(path.read_text())
        tops = data["pieces"]
        ok = data["array"] == top and isinstance(tops, list) and tops and all(isinstance(t, str) for t in tops)
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise VerifyError(f"{path}: cannot read the pieces of {top} ({exc}): run 'make cells'") from None
    if not ok:
        raise VerifyError(f"{path}: not a list of the pieces of {top}: run 'make cells'")
    out = [(t, Path(check_dir) / f"{t}.gds") for t in tops]
    missing = [str(g) for _, g in out if not g.is_file()]
    if missing:
        raise VerifyError(f"{path}: piece GDS missing: {', '.join(missing)}: run 'make cells'")
    return out


def merge_pieces(top: str, results: dict[str, DrcResult]) -> DrcResult:
    """The array's Magic result from its pieces': every error any piece found; an
    error found by several pieces (same rule text, same box: a pair in an overlap)
    counts as often as the piece that lists it most often. Seconds are summed."""
    if not results:
        raise VerifyError(f"{top}: no piece was checked")
    most: Counter = Counter()
    rules: dict[tuple[str, str], str] = {}
    for r in results.values():
        here = Counter((e.message, e.where) for e in r.errors)
        if r.count != sum(here.values()):
            raise VerifyError(f"{top}: a piece counted {r.count} Magic errors but listed {sum(here.values())}")
        for key, n in here.items():
            most[key] = max(most[key], n)
        rules.update({(e.message, e.where): e.rule for e in r.errors})
    errors = [DrcError(rules[key], key[0], top, key[1]) for key, n in sorted(most.items()) for _ in range(n)]
    log = next(iter(results.values())).log.parent.parent
    return DrcResult(len(errors), dict(Counter(e.rule for e in errors)), log, errors,
                     sum(r.seconds for r in results.values()))
