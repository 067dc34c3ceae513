"""PNG of a layout through KLayout in batch mode."""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..rules import layer_props_path

SCRIPT = Path(__file__).with_name("layout_png.py")


def write_png(gds: Path, png: Path) -> Path:
    png.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"png={png}",
           "-rd", f"lyp={layer_props_path()}"]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or not png.exists():
        raise RuntimeError(f"klayout could not render {gds}: {res.stderr.strip()[-400:]}")
    return png
