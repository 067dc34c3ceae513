"""No cell of ours equals a kit cell: KLayout XOR of diff, poly, li1 and met1.

Every top cell of our GDS files is compared with every cell of the kit's
sky130_fd_sc_hd and sky130_fd_sc_hdll libraries (read where they lie), after
aligning origins, in all eight orientations (verify/klayout/xor_cells.py, run
by the klayout Python named by $PYTHON_EXE).
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass
from pathlib import Path

from udvolt.corners import kit_gds
from udvolt.rules import gds_layer
from udvolt.verify._run import ToolFailedError, ToolMissingError, prepare_workdir, run_tool

KIT_LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
XOR_LAYERS = ("diff", "poly", "li1", "met1")
SCRIPT = Path(__file__).with_name("klayout") / "xor_cells.py"


@dataclass
class XorResult:
    ours: int          # our cells compared
    kit: int           # kit cells compared
    pairs: int
    xored: int         # pair-orientations actually XORed (the rest differ in box or area)
    equal: list        # [ours, kit, orientation]
    seconds: float


def klayout_python() -> str:
    exe = os.environ.get("PYTHON_EXE", "")
    if not exe or not os.access(exe, os.X_OK):
        raise ToolMissingError(f"PYTHON_EXE ({exe or 'unset'}) is not the klayout Python")
    return exe


def compare_with_kit(ours: list[Path], workdir: Path, kit: list[Path] | None = None) -> XorResult:
    workdir = prepare_workdir(workdir)
    kit = kit if kit is not None else [kit_gds(lib) for lib in KIT_LIBS]
    spec = {"ours": [str(Path(p).resolve()) for p in ours], "kit": [str(Path(p).resolve()) for p in kit],
            "layers": [list(gds_layer(n)) for n in XOR_LAYERS]}
    (workdir / "spec.json").write_text(json.dumps(spec, indent=1))
    out = workdir / "xor.json"
    out.unlink(missing_ok=True)
    run = run_tool([klayout_python(), str(SCRIPT), str(workdir / "spec.json"), str(out)],
                   workdir, "xor.log")
    if not out.is_file():
        raise ToolFailedError("kit XOR wrote no result", run.log)
    r = json.loads(out.read_text())
    return XorResult(r["ours"], r["kit"], r["pairs"], r["xored"], r["equal"], run.seconds)
