"""Write a GDS cell (and the cells below it) as Magic .mag files."""
from __future__ import annotations

from pathlib import Path

from udvolt.verify._run import ToolFailedError, check_input, prepare_workdir, run_magic


def write_mag(gds: Path, top: str, out_dir: Path) -> Path:
    """Returns ``out_dir/<top>.mag``; subcells go beside it, the Magic log is
    ``out_dir/<top>.write_mag.log``."""
    gds = check_input(gds, "GDS")
    out_dir = prepare_workdir(out_dir)
    out = out_dir / f"{top}.mag"
    out.unlink(missing_ok=True)
    run = run_magic("write_mag.tcl", {"gds": gds, "top": top, "out": out_dir}, out_dir,
                    f"{top}.write_mag")
    if not out.is_file():
        raise ToolFailedError(f"Magic wrote no {out}", run.log)
    return out
