"""Which Liberty entries must be characterised again: per cell and corner, the
SHA-256 of every input that decides its entries, kept beside the Liberty in
lib/ (KEYS_FILE), and the committed entry of a cell whose key is unchanged.

A key is the SHA-256 of these parts, each itself a SHA-256 (or a version string):

* ``netlist``: the extracted netlist the cell is simulated on (canonical order);
* ``decks``: the decks that can be written before any simulation: the first window
  trial's (liberty.first_deck: every later deck of the cell at the corner is a function
  of its results, of the code and of these inputs), include lines reduced to
  what they name (the netlist and the models are parts of their own);
* ``models``: the kit's model files the corner's section includes, by content;
* ``ngspice``: the simulator's version line;
* ``code``: the characterisation and Liberty-writer code (CODE_FILES);
* ``cell``: what the library says of the cell (kind, pins, the inputs that swing
  to VDDL, its Verilog model, its area from the LEF) and the corner's process
  section, temperature and supplies.

A part that cannot be computed leaves the key None: that cell and corner is
characterised again; nothing is reused on a guess.
"""
from __future__ import annotations

import functools
import hashlib
import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from udvolt.corners import Corner
from udvolt.gates import gate

KEYS_FILE = "udvolt.keys.json"
KEYS_VERSION = 1
# the code that decides a Liberty entry (paths below src/udvolt)
CODE_FILES = ("characterise/liberty.py", "characterise/table_deck.py", "characterise/spice.py",
              "characterise/sim.py", "characterise/verilog_truth.py", "corners.py", "write/liberty.py")
SRC = Path(__file__).resolve().parents[1]


def sha(data: bytes | str) -> str:
    return hashlib.sha256(data.encode() if isinstance(data, str) else data).hexdigest()


@functools.lru_cache(maxsize=None)
def code_hash(src: Path = SRC) -> str:
    h = hashlib.sha256()
    for rel in CODE_FILES:
        h.update(rel.encode() + b"\0" + (Path(src) / rel).read_bytes() + b"\0")
    return h.hexdigest()


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    """ngspice's version line ("ngspice-45 ..."); a simulator that does not say raises."""
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"ngspice-\S+.*", out)
    if not m:
        raise RuntimeError(f"ngspice -v printed no version line: {out[:200]!r}")
    return m.group(0).strip()


def models_hash(section_file: Path) -> str:
    """The content of the kit's model files a section file includes (by name, not path)."""
    h = hashlib.sha256()
    seen: set[Path] = set()

    def walk(p: Path):
        if p in seen:
            return
        seen.add(p)
        text = p.read_text()
        for ln in text.splitlines():
            tok = ln.split()
            if tok and tok[0].lower() == ".include":
                inc = Path(tok[1].strip('"'))
                h.update(inc.name.encode() + b"\0" + sha(inc.read_bytes()).encode() + b"\0")
                walk(inc)
            elif tok and not ln.startswith("*"):
                h.update(ln.encode() + b"\n")
    walk(Path(section_file))
    return h.hexdigest()


def deck_text(deck: list[str]) -> str:
    """A deck as its key sees it: an .include line reduced to its file's name, a model
    section to 'models' (both have parts of their own), so clones and build folders agree."""
    out = []
    for ln in deck:
        if ln.startswith(".include"):
            name = Path(ln.split(None, 1)[1].strip('"')).name
            out.append(".include models" if name.startswith("sky130_") else f".include {name}")
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def corner_fields(c: Corner) -> dict:
    return {"name": c.name, "section": c.section, "temp_c": c.temp_c, "vddh": c.vddh, "vddl": c.vddl,
            "liberty": c.liberty}


def key_of(parts: dict) -> str:
    return sha(json.dumps(parts, sort_keys=True))


def compute(netlist: Path, probe_deck: list[str] | None, models: str | Path | None, cell: dict,
            c: Corner) -> dict:
    """{"key": ..., part: ...} of one cell at one corner; "key" None when a part cannot be computed
    (the reason under "error").  ``models``: the corner's model section file or its models_hash;
    None: they could not be read."""
    if models is None:
        return {"key": None, "error": "the corner's model files could not be read"}
    try:
        parts = {"netlist": sha(Path(netlist).read_bytes()),
                 "decks": sha(deck_text(probe_deck)) if probe_deck is not None else None,
                 "models": models if isinstance(models, str) else models_hash(models),
                 "ngspice": ngspice_version(),
                 "code": code_hash(),
                 "cell": sha(json.dumps({**cell, "corner": corner_fields(c)}, sort_keys=True))}
    except (OSError, RuntimeError, subprocess.SubprocessError) as exc:
        return {"key": None, "error": f"{type(exc).__name__}: {exc}"}
    return {"key": key_of(parts), **parts}


def read_keys(lib_dir: Path) -> dict:
    """cell -> corner -> record from lib/KEYS_FILE; {} when there is none or it cannot be read
    (every entry is then characterised again)."""
    p = Path(lib_dir) / KEYS_FILE
    try:
        d = json.loads(p.read_text())
    except (OSError, ValueError):
        return {}
    if not isinstance(d, dict) or d.get("version") != KEYS_VERSION or not isinstance(d.get("cells"), dict):
        return {}
    return d["cells"]


def keys_text(keys: dict) -> str:
    return json.dumps({"version": KEYS_VERSION, "cells": keys}, indent=1, sort_keys=True) + "\n"


def reusable(new: dict | None, old: dict | None) -> bool:
    """A committed entry may stand only where both keys exist and are equal."""
    return bool(new and old and new.get("key") and new.get("key") == old.get("key"))


# --------------------------------------------------------------------------
# the committed entries


def cell_groups(text: str) -> dict[str, str]:
    """cell name -> its group's text in a Liberty file written by udvolt.write.liberty
    (from '  cell (NAME) {' to the next line '  }'); a group without its end is left out."""
    out: dict[str, str] = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        m = re.fullmatch(r"  cell \((\S+)\) \{", lines[i])
        if m:
            try:
                j = lines.index("  }", i + 1)
            except ValueError:
                break
            out[m.group(1)] = "\n".join(lines[i:j + 1])
            i = j + 1
        else:
            i += 1
    return out


_NUM = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
_ATTR_NUM = re.compile(r"^(\s*\w+ : )(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(;)$")
_RANGE = re.compile(r"^(\s*(?:input|output)_voltage_range \()([^)]*)(\);)$")
_QUOTED_ROW = re.compile(r'^(\s*(?:index_\d \(|values \()?)("[^"]*")(.*)$')


def entries(group: str) -> tuple[str, list[tuple[str, list[float]]]]:
    """(the group's text with every value replaced by '#', [(where, values)] per line that holds
    values): a simple attribute's number (``area : 5.63;``), a voltage range, or the numbers of an
    index or a table row inside its quotes.  Names (cells, pins, templates, functions) stay text.
    The text must agree exactly, the values within a tolerance."""
    frame, nums = [], []
    ctx = ""
    for k, ln in enumerate(group.splitlines()):
        s = ln.strip()
        if s.endswith("{"):
            ctx = s[:-1].strip()
        m = _ATTR_NUM.match(ln) or _RANGE.match(ln)
        q = None if m else _QUOTED_ROW.match(ln)
        if m:
            vals = [float(x) for x in _NUM.findall(m.group(2))]
            frame.append(m.group(1) + "#" + m.group(3))
            kind = m.group(1).strip().split()[0]
        elif q and (s.startswith(("index_", "values", '"'))):
            vals = [float(x) for x in q.group(2).strip('"').split(",")]
            frame.append(q.group(1) + "#" + q.group(3))
            kind = ctx.split()[0] + (" index" if s.startswith("index_") else "")
        else:
            frame.append(ln)
            continue
        nums.append((f"{ctx}: {kind}, line {k + 1}", kind, vals))
    return "\n".join(frame), nums


@dataclass
class Difference:
    cell: str
    where: str
    old: float | None
    new: float | None

    def __str__(self) -> str:
        return f"{self.cell} {self.where}: {self.old} -> {self.new}"


# The simulator's repeatability on a Liberty entry, measured (reports/ci_cost.md, 'Repeatability'):
# the same decks run again on this machine kind give every entry identical; the same decks with
# ngspice's other linear solver (a rounding-only perturbation, as another host's arithmetic may
# give) leave every logic, isolation and tie entry identical to the written five digits, and move
# the level shifters' entries (whose slow internal nodes the adaptive steps follow) by up to
# SHIFTER_REPEAT_TOL, their VDDL input's capacitance (the charge over a 0.1 ns ramp, integrated at
# steps of 1/300 of a window of hundreds of ns) by up to SHIFTER_CAP_REPEAT_TOL.  A value is
# judged relative to the larger of the two, or near zero to REPEAT_FLOOR_FRACTION of its line's
# largest magnitude, or for leakage to LEAKAGE_FLOOR_NW: 1 pA (ngspice's default abstol, below
# which a current is not resolved) at 1.8 V.
REPEAT_TOL = 2e-4                 # one unit in the fifth written digit, and more
SHIFTER_REPEAT_TOL = 1e-2
SHIFTER_CAP_REPEAT_TOL = 2.5e-2
REPEAT_FLOOR_FRACTION = 1e-2
LEAKAGE_FLOOR_NW = 1.8e-3
LEAKAGE_KINDS = ("cell_leakage_power", "value")
CAP_KINDS = ("capacitance", "rise_capacitance", "fall_capacitance")


def tolerance(cell_kind: str, entry_kind: str) -> float:
    """The repeatability tolerance of an entry kind of a cell of ``cell_kind`` (liberty.kind_of)."""
    if cell_kind != "shifter":
        return REPEAT_TOL
    return SHIFTER_CAP_REPEAT_TOL if entry_kind in CAP_KINDS else SHIFTER_REPEAT_TOL


def floor_of(entry_kind: str, scale: float) -> float:
    """The magnitude below which an entry is judged against this floor, not itself."""
    return max(REPEAT_FLOOR_FRACTION * scale, LEAKAGE_FLOOR_NW if entry_kind in LEAKAGE_KINDS else 0.0)


@gate("liberty-committed", "every entry of a freshly characterised cell within its repeatability tolerance "
      "(libkeys.tolerance: 2e-4 for logic, isolation and tie cells; 1 %, 2.5 % for the VDDL input's capacitance, "
      "for level shifters) of the committed lib/ entry, relative to the larger value or, near zero, to 1 % of its "
      "line's largest magnitude (1 pA x 1.8 V for leakage); the rest of the cell's text identical")
def within(old: float, new: float, floor: float, tol: float = REPEAT_TOL) -> bool:
    """One entry against the committed one: |new - old| within ``tol`` of the larger magnitude,
    or of ``floor`` (floor_of) where both are smaller."""
    return abs(new - old) <= tol * max(abs(old), abs(new), floor)


def compare_groups(cell: str, old: str | None, new: str, cell_kind: str = "logic",
                   tol: float | None = None) -> list[Difference]:
    """What differs between a committed cell group and a fresh one: frame lines that differ, a
    line whose count of numbers differs, and every number past ``within`` (``tol``, else the
    repeatability tolerance of ``cell_kind`` and the entry's kind)."""
    if old is None:
        return [Difference(cell, "no committed entry", None, None)]
    f_old, n_old = entries(old)
    f_new, n_new = entries(new)
    diffs: list[Difference] = []
    if f_old != f_new:
        a, b = f_old.splitlines(), f_new.splitlines()
        k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        diffs.append(Difference(cell, f"text line {k + 1}: {a[k].strip() if k < len(a) else '(end)'!r} -> "
                                      f"{b[k].strip() if k < len(b) else '(end)'!r}", None, None))
        return diffs
    for (where, kind, xs), (_, _, ys) in zip(n_old, n_new):
        if len(xs) != len(ys):
            diffs.append(Difference(cell, f"{where}: {len(xs)} -> {len(ys)} numbers", None, None))
            continue
        floor = floor_of(kind, max(abs(v) for v in xs + ys))
        t = tolerance(cell_kind, kind) if tol is None else tol
        diffs += [Difference(cell, where, x, y) for x, y in zip(xs, ys) if not within(x, y, floor, t)]
    return diffs


def deviation(old: float, new: float, floor: float) -> float:
    """|new - old| relative as ``within`` judges it (the larger value, or the floor)."""
    den = max(abs(old), abs(new), floor)
    return abs(new - old) / den if den else 0.0


def compare_libraries(old: dict[str, str], new: dict[str, str], tol: float, cells=None,
                      group=lambda cell, kind: kind, judge=None) -> dict:
    """Entry by entry, two sets of Liberty texts (corner -> text): per ``group(cell, entry kind)``
    (the entry kind unless given) its count, largest deviation and where; every entry past ``tol``;
    cells or texts that do not pair.  ``cells``: only these (each must be in both), else all.
    ``judge(old, new, floor)``: the verdict on one entry (a gate's), else deviation within ``tol``."""
    kinds: dict[str, dict] = {}
    past, unpaired = [], []
    for cn in sorted(set(old) | set(new)):
        if cn not in old or cn not in new:
            unpaired.append(f"{cn}: only in {'the new' if cn in new else 'the old'} set")
            continue
        go, gn = cell_groups(old[cn]), cell_groups(new[cn])
        names = set(go) | set(gn) if cells is None else set(cells)
        unpaired += [f"{cn} {c}: only in {'the new' if c in gn else 'the old'} file"
                     for c in sorted(names) if (c in go) != (c in gn) or c not in go]
        for c in sorted(names & set(go) & set(gn)):
            fo, no = entries(go[c])
            fn, nn = entries(gn[c])
            if fo != fn or len(no) != len(nn):
                unpaired.append(f"{cn} {c}: the text around the values differs")
                continue
            for (where, kind, xs), (_, _, ys) in zip(no, nn):
                if len(xs) != len(ys):
                    unpaired.append(f"{cn} {c} {where}: {len(xs)} -> {len(ys)} values")
                    continue
                floor = floor_of(kind, max(abs(v) for v in xs + ys))
                k = kinds.setdefault(group(c, kind), {"entries": 0, "changed": 0, "max": 0.0, "where": ""})
                for x, y in zip(xs, ys):
                    d = deviation(x, y, floor)
                    k["entries"] += 1
                    k["changed"] += x != y
                    if d > k["max"]:
                        k["max"], k["where"] = d, f"{cn} {c} {where}: {x:g} -> {y:g}"
                    if (d > tol) if judge is None else not judge(x, y, floor):
                        past.append(f"{cn} {c} {where}: {x:g} -> {y:g} ({d * 100:.2f} %)")
    return {"kinds": kinds, "past": past, "unpaired": unpaired, "tol": tol}
