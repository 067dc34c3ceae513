"""The views OpenROAD reads, generated into the build directory.

- tech LEF: the kit's sky130_fd_sc_hd tech LEF, read where it lies, with our
  SITE (template.SITE_NAME) added after the kit's sites;
- cells LEF: every library cell's MACRO from the build's per-cell LEFs (the
  same run as the GDS the sign-off merges), in library order;
- tracks: li1 pins sit on the template's met1 tracks (x = TRACK_X0 + k SITE_W,
  y = TRACK_Y0 + k TRACK_PITCH); the other layers keep the kit's pitches.
"""
from __future__ import annotations

import os
from pathlib import Path

from ..kit import techlef
from ..library import CELLS, ROOT
from ..template import SITE_W, TRACK_PITCH, TRACK_X0, TRACK_Y0
from ..write.lef import site_lef

BUILD = Path(os.environ.get("UDVOLT_BUILD", ROOT / "build"))
CELL_DIR = BUILD / "cells"
BLOCK_DIR = BUILD / "block"
TCL = Path(__file__).with_name("flow.tcl")


class BlockError(Exception):
    """Bad or missing input to the block flow; the message names the file."""


def write_tech_lef(out: Path) -> Path:
    """Kit tech LEF + our SITE, inserted before the kit's first LAYER."""
    src = techlef()
    try:
        text = src.read_text()
    except OSError as exc:
        raise BlockError(f"{src}: cannot read the kit's tech LEF ({exc.strerror})") from None
    at = text.find("\nLAYER ")
    if at < 0:
        raise BlockError(f"{src}: no LAYER statement")
    site = f"\n# udvolt: 12-track site, added to {src.name} by udvolt.block\n" + site_lef()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:at] + "\n" + site + text[at:])
    return out


def _macro_text(lef: Path, name: str) -> str:
    try:
        lines = lef.read_text().splitlines()
    except OSError as exc:
        raise BlockError(f"{lef}: cannot read ({exc.strerror}); run 'make cells'") from None
    start = next((i for i, l in enumerate(lines) if l.strip() == f"MACRO {name}"), None)
    end = next((i for i, l in enumerate(lines) if l.strip() == f"END {name}"), None)
    if start is None or end is None or end < start:
        raise BlockError(f"{lef}: no MACRO {name} ... END {name}")
    return "\n".join(lines[start:end + 1]) + "\n"


def write_cells_lef(out: Path, cell_dir: Path = CELL_DIR) -> Path:
    """One LEF with every library cell's MACRO (no SITE: the tech LEF has it)."""
    text = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    text += [_macro_text(cell_dir / f"{c.name}.lef", c.name) for c in CELLS]
    text.append("END LIBRARY\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out


def tracks_tcl() -> str:
    """make_tracks: met1 on the template's tracks; the rest at the kit's pitches."""
    x0, px, y0, py = TRACK_X0, SITE_W, TRACK_Y0, TRACK_PITCH
    lines = [f"make_tracks li1 -x_offset {x0} -x_pitch {px} -y_offset {y0} -y_pitch {py}",
             f"make_tracks met1 -x_offset {x0} -x_pitch {px} -y_offset {y0} -y_pitch {py}"]
    # met2..met5: the kit tech LEF's PITCH/OFFSET (read, not typed)
    from .techinfo import routing_layers
    for layer, (pitch, offset) in routing_layers().items():
        if layer in ("li1", "met1"):
            continue
        lines.append(f"make_tracks {layer} -x_offset {offset} -x_pitch {pitch} "
                     f"-y_offset {offset} -y_pitch {pitch}")
    return "\n".join(lines) + "\n"
