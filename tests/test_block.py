"""LEF versus layout for every library cell, and a LEF pin moved off its shape
in a copy is caught."""
import re
from pathlib import Path

import pytest

from udvolt.flow import CELL_DIR
from udvolt.library import CELLS
from udvolt.verify.lef_layout import check_cell, check_lef, read_lef


def _built(name: str) -> tuple[Path, Path]:
    lef, gds = CELL_DIR / f"{name}.lef", CELL_DIR / f"{name}.gds"
    assert lef.is_file() and gds.is_file(), f"{lef} / {gds} missing: run 'make cells'"
    return lef, gds


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_lef_matches_layout(name):
    lef, _ = _built(name)
    assert check_lef(lef, CELL_DIR, [name]) == {name: []}


def _first_signal_cell():
    return next(c for c in CELLS if c.inputs)


def test_moved_lef_pin_is_caught(tmp_path):
    """Damage generated from the clean cell: its first input pin's RECTs moved
    right by their own width plus one site, in a copy of the LEF."""
    c = _first_signal_cell()
    lef, gds = _built(c.name)
    pin = c.inputs[0]
    mac = read_lef(lef)[c.name]
    rects = [r for _, r in mac.pins[pin].rects]
    dx = max(r[2] for r in rects) - min(r[0] for r in rects) + 0.46
    text, out, inside = lef.read_text().splitlines(), [], False
    for line in text:
        s = line.strip()
        inside = True if s == f"PIN {pin}" else (False if s == f"END {pin}" else inside)
        if inside and s.startswith("RECT"):
            x0, y0, x1, y1 = (float(v) for v in s[4:].strip(" ;").split())
            line = re.sub(r"RECT .*", f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;", line)
        out.append(line)
    bad = tmp_path / lef.name
    bad.write_text("\n".join(out) + "\n")
    faults = check_cell(read_lef(bad)[c.name], gds)
    assert any(f.startswith(f"{c.name}.{pin}:") and "label" in f for f in faults), faults
    # the clean copy is still clean, so the damage is what was caught
    assert check_cell(read_lef(lef)[c.name], gds) == []


def test_wrong_size_is_caught(tmp_path):
    c = _first_signal_cell()
    lef, gds = _built(c.name)
    text = lef.read_text()
    w = read_lef(lef)[c.name].size[0]
    bad = tmp_path / lef.name
    bad.write_text(text.replace(f"SIZE {w:.3f} BY", f"SIZE {w + 0.46:.3f} BY"))
    faults = check_cell(read_lef(bad)[c.name], gds)
    assert any("LEF SIZE" in f for f in faults), faults
