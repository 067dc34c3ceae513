"""Which source a cell's built views came from.

`make cells` writes ``<cell>.source`` beside each cell's views: a digest of
everything synthesis reads (this package's source, the cell's CDL, the kit's
rule and layer files, the drawing back end and the laygo2 and gdstk versions)
and the SHA-256 of each view. A reader takes a view from the build only when
``stale`` finds nothing: the digest is the one of the tree it runs in and each
file still has the bytes the stamp names.
"""
from __future__ import annotations

import hashlib
import json
import os
from functools import lru_cache
from importlib import metadata
from pathlib import Path

VIEWS = (".gds", ".lef", ".gen.spice")
PACKAGE = Path(__file__).resolve().parent


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _version(dist: str) -> str:
    try:
        return metadata.version(dist)
    except metadata.PackageNotFoundError:
        return "absent"


@lru_cache(maxsize=None)
def _tree(kit_files: tuple[str, ...], backend: str) -> str:
    """The part every cell shares; a file edited while a process runs is seen by the next one."""
    from .rules import klayout_deck_path, layer_props_path, magic_tech_path
    h = hashlib.sha256()
    # the whole package, not a list of the modules synthesis imports: a list could miss one
    for f in sorted(p for p in PACKAGE.rglob("*") if p.is_file() and "__pycache__" not in p.parts):
        h.update(f"{f.relative_to(PACKAGE)}\0".encode() + f.read_bytes() + b"\0")
    for f in (magic_tech_path(), klayout_deck_path(), layer_props_path()):
        h.update(f"{f}\0".encode() + Path(f).read_bytes() + b"\0")
    h.update(f"backend={backend} laygo2={_version('laygo2')} gdstk={_version('gdstk')}".encode())
    return h.hexdigest()


def source_digest(cdl: Path) -> str:
    from .rules import klayout_deck_path, layer_props_path, magic_tech_path
    kit = tuple(str(p) for p in (magic_tech_path(), klayout_deck_path(), layer_props_path()))
    tree = _tree(kit, os.environ.get("UDVOLT_BACKEND", "laygo2"))
    return hashlib.sha256(f"{tree}\0".encode() + Path(cdl).read_bytes()).hexdigest()


def stamp_path(folder: Path, name: str) -> Path:
    return Path(folder) / f"{name}.source"


def write_stamp(name: str, cdl: Path, folder: Path) -> Path:
    """After the views of ``name`` are written into ``folder``."""
    rec = {"source": source_digest(cdl),
           "files": {f"{name}{v}": _sha(Path(folder) / f"{name}{v}") for v in VIEWS}}
    p = stamp_path(folder, name)
    p.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return p


def stale(name: str, cdl: Path, folder: Path) -> str | None:
    """Why the views of ``name`` in ``folder`` are not from this source, or None when they are."""
    p = stamp_path(folder, name)
    if not p.is_file():
        return f"{p} is missing"
    try:
        rec = json.loads(p.read_text())
        files, source = rec["files"], rec["source"]
    except (ValueError, KeyError, TypeError) as exc:
        return f"{p} unreadable: {exc}"
    if source != source_digest(cdl):
        return f"{p}: built from another source (package, CDL, kit files or back end differ)"
    for v in VIEWS:
        f = Path(folder) / f"{name}{v}"
        if not f.is_file():
            return f"{f} is missing"
        if files.get(f.name) != _sha(f):
            return f"{f} is not the file {p.name} names"
    return None
