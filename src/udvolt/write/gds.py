"""GDS through gdstk, layers from the kit's layer table."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import gdstk

from ..rules import gds_layer


def cell_to_gds(layout, lib: gdstk.Library | None = None) -> gdstk.Cell:
    cell = gdstk.Cell(layout.name)
    for s in layout.canvas.shapes():
        ln, dt = gds_layer(s.layer, s.purpose)
        cell.add(gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1), layer=ln, datatype=dt))
    for lb in layout.canvas.labels():
        ln, dt = gds_layer(lb.layer, "label")
        cell.add(gdstk.Label(lb.text, (lb.x, lb.y), layer=ln, texttype=dt))
    if lib is not None:
        lib.add(cell)
    return cell


def write_atomic(lib: gdstk.Library, path: Path):
    """Write to a temporary file and rename, so a failure leaves nothing half-written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(fd)
    try:
        lib.write_gds(tmp)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def new_library() -> gdstk.Library:
    return gdstk.Library("udvolt", unit=1e-6, precision=1e-9)


def write_cell_gds(layout, path: Path):
    lib = new_library()
    cell_to_gds(layout, lib)
    write_atomic(lib, path)


def array_placements(rows: list[list[tuple[str, bool]]], widths: dict[str, float]
                     ) -> list[list[tuple[float, float]]]:
    """Each row's cells as (x0, x1), abutted from x = 0: where write_array_gds puts them."""
    out = []
    for row in rows:
        x, xs = 0.0, []
        for name, _ in row:
            x1 = round(x + widths[name], 4)
            xs.append((x, x1))
            x = x1
        out.append(xs)
    return out


def write_array_gds(path: Path, top: str, layouts, rows: list[list[tuple[str, bool]]],
                    spans: list[tuple[int, int, int]] | None = None):
    """Rows of abutted cells; each entry is (cell name, mirrored about Y).
    Odd rows are flipped about X, as a placer's rows are, so rails are shared.
    ``spans`` (row, first, last) keeps only those cells of those rows, each where
    the whole array has it: a piece of the array with the array's coordinates."""
    from ..template import ROW_H
    lib = new_library()
    cells = {l.name: cell_to_gds(l, lib) for l in layouts}
    widths = {l.name: l.width for l in layouts}
    keep = {r: (i0, i1) for r, i0, i1 in spans} if spans is not None else None
    arr = gdstk.Cell(top)
    for k, (row, xs) in enumerate(zip(rows, array_placements(rows, widths))):
        if keep is not None and k not in keep:
            continue
        first, last = keep[k] if keep is not None else (0, len(row) - 1)
        flip_x = k % 2 == 1
        y = (k + 1) * ROW_H if flip_x else k * ROW_H
        for (name, mirror_y), (x, _) in list(zip(row, xs))[first:last + 1]:
            w = widths[name]
            # MY: reflect about X then turn 180 deg; MX: reflect about X
            if mirror_y and not flip_x:
                ref = gdstk.Reference(cells[name], (x + w, y), rotation=3.141592653589793, x_reflection=True)
            elif mirror_y and flip_x:
                ref = gdstk.Reference(cells[name], (x + w, y), rotation=3.141592653589793)
            elif flip_x:
                ref = gdstk.Reference(cells[name], (x, y), x_reflection=True)
            else:
                ref = gdstk.Reference(cells[name], (x, y))
            arr.add(ref)
    lib.add(arr)
    write_atomic(lib, path)
