"""UNMET.md, the one list of figures not yet met.

A row: ``| id | figure | target (asked in) | measured | command |``.  The id
names what measures it (``shifter-convert udvolt_lsdcvs_1 sf_m25``,
``block-max-transition ls0/X tt_025C_1v80``, ...); the tests that re-measure
a figure look its id up here, and fail when a figure is met but keeps its row
or is unmet without one.  `python -m udvolt release` refuses while any row
exists.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .library import ROOT

UNMET = ROOT / "UNMET.md"
COLUMNS = ("id", "figure", "target", "measured", "command")


class UnmetError(Exception):
    """UNMET.md cannot be read; the message names the file and line."""


@dataclass(frozen=True)
class Row:
    id: str
    figure: str
    target: str
    measured: str
    command: str
    line: int


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def rows(path: Path = UNMET) -> list[Row]:
    """The rows of the table headed ``| id | figure | target | measured | command |``."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise UnmetError(f"{path}: cannot read ({exc.strerror})") from None
    out, seen, in_table = [], {}, False
    for n, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith("|"):
            in_table = False
            continue
        cells = _cells(line)
        if [c.lower().split(" ")[0] for c in cells] == list(COLUMNS):
            in_table = True
            continue
        if not in_table or all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(COLUMNS):
            raise UnmetError(f"{path}:{n}: a row has {len(cells)} cells, the table {len(COLUMNS)}")
        if not all(cells):
            raise UnmetError(f"{path}:{n}: an empty cell (every row needs id, figure, target, measured, command)")
        rid = re.sub(r"\s+", " ", cells[0].strip("`"))
        if rid in seen:
            raise UnmetError(f"{path}:{n}: id {rid!r} also on line {seen[rid]}")
        seen[rid] = n
        out.append(Row(rid, *cells[1:], n))
    return out


def ids(prefix: str = "", path: Path = UNMET) -> set[str]:
    """The ids of the rows whose id starts with ``prefix`` (a kind and a space)."""
    return {r.id for r in rows(path) if r.id.startswith(prefix)}


def release(version: str, path: Path = UNMET, repo: Path = ROOT) -> str:
    """Tag ``version`` (git tag -a) unless UNMET.md holds a row; returns the tag."""
    import subprocess
    if not re.fullmatch(r"v?\d+(\.\d+)*", version or ""):
        raise UnmetError(f"release: version {version!r} is not a version number (e.g. 0.2.0)")
    left = rows(path)
    if left:
        raise UnmetError(f"release refused: {path} holds {len(left)} figure(s) not met "
                         f"(first: {left[0].id}, line {left[0].line})")
    tag = version if version.startswith("v") else f"v{version}"
    p = subprocess.run(["git", "-C", str(repo), "tag", "-a", tag, "-m", f"udvolt {tag}"],
                       capture_output=True, text=True)
    if p.returncode:
        raise UnmetError(f"release: git tag {tag} failed: {p.stderr.strip().splitlines()[-1:]}")
    return tag
