"""PNG of a layout through KLayout in batch mode (one KLayout run for any number of cells)."""
from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

from ..rules import layer_props_path

SCRIPT = Path(__file__).with_name("layout_png.py")


def write_pngs(pairs: list[tuple[Path, Path]]) -> list[Path]:
    """Render each (gds, png) pair in one KLayout run; every PNG must come out."""
    if not pairs:
        return []
    for _, png in pairs:
        Path(png).parent.mkdir(parents=True, exist_ok=True)
        Path(png).unlink(missing_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as fh:
        fh.write("".join(f"{gds}\t{png}\n" for gds, png in pairs))
        listing = fh.name
    try:
        cmd = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"list={listing}", "-rd", f"lyp={layer_props_path()}"]
        res = subprocess.run(cmd, capture_output=True, text=True)
    finally:
        Path(listing).unlink(missing_ok=True)
    missing = [str(g) for g, p in pairs if not Path(p).exists()]
    if res.returncode != 0 or missing:
        raise RuntimeError(f"klayout could not render {', '.join(missing) or pairs[0][0]}: "
                           f"{res.stderr.strip()[-400:]}")
    return [Path(p) for _, p in pairs]


def write_png(gds: Path, png: Path) -> Path:
    return write_pngs([(gds, png)])[0]
