"""python -m udvolt bench ci: what CI costs, measured on a clean clone and projected to the catalogue.

    python -m udvolt bench ci [--cores 0,1] [--env K=V ...] [--dir DIR] [--out FILE]   # CI run, then the report
    python -m udvolt bench ci --from CLONE [--from CLONE ...]     # the report only, from runs made before
    python -m udvolt bench ci --run --env UDVOLT_LIB_KEYS=ignore --from CLONE   # a new run beside an old one
    ... --conditions TEXT     # what else ran on the machine meanwhile, written under the Summary

A run: HEAD cloned into a scratch folder (build/bench/ci/<the --env given, or 'clean'>/udvolt,
../shared beside it a link to the real one), ``taskset -c CORES bash .ci/run`` there (CORES:
the first two this process may use) with an empty HOME (so empty caches) and no UDVOLT_*
variable but those given with ``--env``; its output echoed and kept in the scratch folder's
ci.log. The report is written from the run's build/ci (udvolt.ledger: steps.json,
ledger/*.jsonl, pytest.xml; bench.json: how the run was started) and from every ``--from``
clone, one section each, labelled with its mode (UDVOLT_LIB_KEYS=ignore: every cell
characterised; else keys reused): reports/ci_cost.md, or build/bench/ci_cost.md when a run
lacks a CI step (reports/ holds whole runs only).

The report per run: each step's wall and CPU seconds, cores and the work behind it (cells,
ngspice decks and their time points, Magic/KLayout/netgen runs, tests), the 15 heaviest tests
and ngspice decks; then the projection to the catalogue of the specification, [catalogue]:

- cells, drc, lvs, sim: the step's wall seconds per library cell, times the catalogue's cells;
- shifter-accept: per level shifter it benches, times the catalogue's level shifters (udvolt_ls*);
- lib: the wall seconds split by the ledger's CPU seconds into the logic cells' ngspice, the level
  shifters' ngspice and the rest (extraction, Python; per Liberty cell), each per unit times the
  catalogue's units (cell-corners of that kind: Liberty cells x corners);
- libcheck: per Liberty cell-corner;
- pytest: the tests naming a library cell (parametrised per cell) scale with the cells, the
  others stay; the wall seconds split by the tests' own seconds.

A figure that is missing (a step not run, a statistic ngspice did not print) is said to be
missing, never 0; a record that cannot be read (steps.json missing or without a step's CPU
seconds, a garbled ledger line, a broken pytest.xml) is one line naming the file and no report.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .gates import gate
from .library import ROOT
from .staging import write_text_atomic

# what `make test` runs (Makefile, test target), in order; tests/test_ci_cost.py holds them equal
CI_STEPS = ("cells", "drc", "lvs", "sim", "shifter-accept", "lib", "libcheck", "pytest")
# the CI service stops a run at 120 minutes: not the project's bound, which is the
# specification, [ci] max_minutes_on_2_cores
CI_HARD_MINUTES = 120
TOP = 15                       # heaviest tests and decks listed per run
REPORT = ROOT / "reports" / "ci_cost.md"
PARTIAL = "bench/ci_cost.md"   # under the build: a report of a run that lacks a CI step
PER_CELL = ("cells", "drc", "lvs", "sim")
RIVALS = ("udvolt_lscc_", "udvolt_lsdiode_")   # rival topologies: benched, never in the Liberty
# what starts a tool without udvolt.ledger (counted in its step's seconds, not in the work column)
NOT_IN_LEDGER = ("Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG "
                 "renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog "
                 "(udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves "
                 "(tests/test_models.py, test_sequential_resim.py, test_verify.py).")


class CiCostError(Exception):
    """A record that cannot be read; the message is one line naming the file."""


def spec_path() -> Path:
    return ROOT.parent / "shared" / "spec" / "library.toml"


# ---------------------------------------------------------------- reading a run

@dataclass
class Run:
    ci: Path                        # the folder holding steps.json
    head: dict                      # steps.json without its steps
    steps: dict[str, dict]          # by step, in the order run
    ledger: list[dict]
    tests: list[dict] | None        # {"id", "seconds", "outcome"}; None without a pytest step
    bench: dict | None              # bench.json: how udvolt bench ci started the run
    outside: int = 0                # ledger lines of no recorded step

    @property
    def library(self) -> dict:
        return self.head["library"]

    @property
    def absent(self) -> list[str]:
        return [s for s in CI_STEPS if s not in self.steps]

    def mode(self) -> str:
        keys = self.head.get("env", {}).get("UDVOLT_LIB_KEYS")
        if keys == "ignore":
            return "every cell characterised (UDVOLT_LIB_KEYS=ignore)"
        return f"keys reused (UDVOLT_LIB_KEYS={keys})" if keys else "keys reused (UDVOLT_LIB_KEYS unset)"


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and v >= 0


def _json(path: Path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise CiCostError(f"{path}: missing (scripts/ci_steps.sh writes it: no CI run recorded there)") from None
    except json.JSONDecodeError as exc:
        raise CiCostError(f"{path}:{exc.lineno}: not JSON ({exc.msg})") from None
    except OSError as exc:
        raise CiCostError(f"{path}: cannot read it ({exc.strerror})") from None


def read_steps(path: Path) -> tuple[dict, dict[str, dict]]:
    data = _json(path)
    if not isinstance(data, dict) or not isinstance(data.get("steps"), list):
        raise CiCostError(f"{path}: no list 'steps' (not a steps.json of scripts/ci_steps.sh)")
    lib = data.get("library")
    need = {"cells": list, "lib_kinds": dict, "liberty_corners": list, "shifters": list}
    if not isinstance(lib, dict) or any(not isinstance(lib.get(k), t) for k, t in need.items()):
        raise CiCostError(f"{path}: 'library' lacks {', '.join(need)} (the run's counts)")
    steps: dict[str, dict] = {}
    for i, s in enumerate(data["steps"]):
        name = s.get("step") if isinstance(s, dict) else None
        if not isinstance(name, str):
            raise CiCostError(f"{path}: steps[{i}] names no step")
        for key in ("wall_s", "cpu_s"):
            if not _num(s.get(key)):
                what = "CPU" if key == "cpu_s" else "wall"
                raise CiCostError(f"{path}: step {name}: no {what} seconds ({key} = {s.get(key)!r}): "
                                  "the figure is missing, not 0")
        if not isinstance(s.get("rc"), int) or not isinstance(s.get("cores"), int):
            raise CiCostError(f"{path}: step {name}: no exit status or cores ({s.get('rc')!r}, {s.get('cores')!r})")
        if name in steps:
            raise CiCostError(f"{path}: step {name} recorded twice (two runs in one steps.json)")
        steps[name] = s
    head = {k: v for k, v in data.items() if k != "steps"}
    return head, steps


def _ledger_fault(rec) -> str | None:
    if not isinstance(rec, dict):
        return "not an object"
    if not isinstance(rec.get("step"), str) or rec.get("kind") not in ("ngspice", "tool"):
        return f"step {rec.get('step')!r}, kind {rec.get('kind')!r}"
    for key in ("wall_s", "cpu_s"):
        if not _num(rec.get(key)):
            return f"{key} = {rec.get(key)!r}"
    if not isinstance(rec.get("what"), str) or not isinstance(rec.get("dir"), str):
        return "no 'what' or 'dir'"
    if rec["kind"] == "ngspice":
        pts = rec.get("points", "(absent)")
        if not (pts is None or (_num(pts) and isinstance(pts, int))):
            return f"points = {pts!r} (a count, or null when ngspice printed none)"
    elif not isinstance(rec.get("tool"), str):
        return "a tool line without 'tool'"
    return None


def read_ledger(folder: Path) -> list[dict]:
    """Every line of every ledger/*.jsonl; no folder is no run recorded there (an empty list)."""
    out = []
    for f in sorted(folder.glob("*.jsonl")) if folder.is_dir() else ():
        for n, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            try:
                rec = json.loads(line)
            except json.JSONDecodeError as exc:
                raise CiCostError(f"{f}:{n}: not a ledger record (not JSON: {exc.msg})") from None
            fault = _ledger_fault(rec)
            if fault:
                raise CiCostError(f"{f}:{n}: not a ledger record ({fault})")
            out.append(rec)
    return out


def read_junit(path: Path) -> list[dict]:
    try:
        root = ET.parse(path).getroot()
    except FileNotFoundError:
        raise CiCostError(f"{path}: missing though steps.json has a pytest step (ci_steps.sh passes "
                          "--junitxml)") from None
    except ET.ParseError as exc:
        raise CiCostError(f"{path}: not JUnit XML ({exc})") from None
    tests = []
    for tc in root.iter("testcase"):
        ident = f"{tc.get('classname', '')}::{tc.get('name', '')}"
        try:
            seconds = float(tc.get("time"))
        except (TypeError, ValueError):
            raise CiCostError(f"{path}: test {ident}: no seconds (time = {tc.get('time')!r})") from None
        kinds = {c.tag for c in tc}
        outcome = ("failed" if "failure" in kinds else "error" if "error" in kinds
                   else "skipped" if "skipped" in kinds else "passed")
        tests.append({"id": ident, "seconds": seconds, "outcome": outcome})
    return tests


def ci_folder(where: Path) -> Path:
    """A clone (its build/ci) or the ci folder itself."""
    where = Path(where)
    for d in (where / "build" / "ci", where):
        if (d / "steps.json").is_file():
            return d
    raise CiCostError(f"{where / 'build' / 'ci' / 'steps.json'}: missing (nor {where / 'steps.json'}): "
                      "no CI run recorded there")


def load_run(ci: Path) -> Run:
    ci = Path(ci)
    head, steps = read_steps(ci / "steps.json")
    ledger = read_ledger(ci / "ledger")
    tests = read_junit(ci / "pytest.xml") if "pytest" in steps else None
    bench = _json(ci / "bench.json") if (ci / "bench.json").is_file() else None
    outside = sum(1 for r in ledger if r["step"] not in steps)
    return Run(ci, head, steps, [r for r in ledger if r["step"] in steps], tests, bench, outside)


# ---------------------------------------------------------------- the figures

def heaviest(items, key, n: int = TOP, name=str) -> list:
    """The ``n`` items of largest ``key``, largest first; ties by ``name``, so the list
    does not hang on the order the records were read in."""
    return sorted(items, key=lambda x: (-key(x), name(x)))[:n]


@dataclass
class Work:
    decks: int = 0
    wall_s: float = 0.0
    cpu_s: float = 0.0
    points: int = 0
    points_missing: int = 0
    tools: dict = field(default_factory=dict)      # tool -> [runs, wall s, cpu s]


def work_by_step(run: Run) -> dict[str, Work]:
    out = {s: Work() for s in run.steps}
    for r in run.ledger:
        w = out[r["step"]]
        if r["kind"] == "ngspice":
            w.decks += 1
            w.wall_s += r["wall_s"]
            w.cpu_s += r["cpu_s"]
            if r["points"] is None:
                w.points_missing += 1
            else:
                w.points += r["points"]
        else:
            t = w.tools.setdefault(r["tool"], [0, 0.0, 0.0])
            t[0] += 1
            t[1] += r["wall_s"]
            t[2] += r["cpu_s"]
    return out


def _parts(rec: dict) -> list[str]:
    return Path(rec["dir"]).parts


def lib_runs(run: Run):
    """The lib step's ngspice ledger lines with the cell and corner their folder names (None where not)."""
    kinds, corners = run.library["lib_kinds"], set(run.library["liberty_corners"])
    for r in run.ledger:
        if r["step"] != "lib" or r["kind"] != "ngspice":
            continue
        parts = _parts(r)
        yield r, next((p for p in parts if p in kinds), None), next((p for p in parts if p in corners), None)


def lib_split(run: Run) -> dict[str, dict]:
    """The lib step's ngspice by the kind of its cell (the dir names the cell):
    {"logic"|"shifter"|"other": {"cpu_s", "decks", "simulated": set of (cell, corner)}}."""
    kinds = run.library["lib_kinds"]
    out = {k: {"cpu_s": 0.0, "decks": 0, "simulated": set()} for k in ("logic", "shifter", "other")}
    for r, cell, corner in lib_runs(run):
        o = out[kinds[cell]] if cell else out["other"]
        o["cpu_s"] += r["cpu_s"]
        o["decks"] += 1
        if cell and corner:
            o["simulated"].add((cell, corner))
    return out


def catalogue(path: Path | None = None) -> dict:
    """The specification's [catalogue] cells and Liberty corners and [ci] bound."""
    path = Path(path or spec_path())
    try:
        doc = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CiCostError(f"{path}: missing (the specification, beside the repository in ../shared)") from None
    except tomllib.TOMLDecodeError as exc:
        raise CiCostError(f"{path}: not TOML ({exc})") from None
    cat, ci = doc.get("catalogue", {}), doc.get("ci", {})
    for key, v in (("catalogue.cells", cat.get("cells")), ("catalogue.liberty_corners", cat.get("liberty_corners")),
                   ("catalogue.liberty_corners_low_voltage", cat.get("liberty_corners_low_voltage"))):
        if not isinstance(v, list):
            raise CiCostError(f"{path}: no list {key}")
    for key in ("max_minutes_on_2_cores", "max_minutes_on_2_cores_keys"):
        if not _num(ci.get(key)):
            raise CiCostError(f"{path}: no number ci.{key}")
    return {"cells": list(cat["cells"]),
            "corners": list(cat["liberty_corners"]) + list(cat["liberty_corners_low_voltage"]),
            "max_minutes": ci["max_minutes_on_2_cores"], "max_minutes_keys": ci["max_minutes_on_2_cores_keys"],
            "path": path}


def catalogue_kind(name: str) -> str:
    """A catalogue cell's place in the projection, from its name alone (most are not built
    yet): "rival" (benched, no Liberty), "shifter" (udvolt_ls*: benched and in the Liberty
    at the corner's VDDL), else "logic" (every other Liberty cell, the sequential ones too)."""
    if name.startswith(RIVALS):
        return "rival"
    return "shifter" if name.startswith("udvolt_ls") else "logic"


def catalogue_units(cat: dict, corners: int) -> dict[str, int]:
    kinds = [catalogue_kind(c) for c in cat["cells"]]
    lib_logic, lib_shift = kinds.count("logic"), kinds.count("shifter")
    return {"cell": len(kinds), "shifter benched": lib_shift + kinds.count("rival"),
            "logic cell-corner": lib_logic * corners, "shifter cell-corner": lib_shift * corners,
            "Liberty cell": lib_logic + lib_shift, "Liberty cell-corner": (lib_logic + lib_shift) * corners}


def _per_cell_tests(run: Run) -> tuple[float, float] | None:
    """(seconds of tests naming a library cell, seconds of the others), or None without tests."""
    if not run.tests:
        return None
    names = sorted(run.library["cells"], key=len, reverse=True)
    pat = re.compile(r"(?<![A-Za-z0-9_])(" + "|".join(map(re.escape, names)) + r")(?![A-Za-z0-9_])")
    per = sum(t["seconds"] for t in run.tests if pat.search(t["id"]))
    return per, sum(t["seconds"] for t in run.tests) - per


@dataclass
class Part:
    step: str
    unit: str
    wall_s: float | None        # the share of the step's wall seconds this part models; None: no figure
    now: int                    # units in the run
    why: str = ""               # why there is no figure


def parts(run: Run) -> list[Part]:
    """The run's steps cut into parts of one unit each (see the module's text)."""
    lib = run.library
    kinds = list(lib["lib_kinds"].values())
    n_corners = len(lib["liberty_corners"])
    out: list[Part] = []
    for s in CI_STEPS:
        if s not in run.steps:
            out.append(Part(s, "-", None, 0, "absent from this run"))
            continue
        wall = run.steps[s]["wall_s"]
        if s in PER_CELL:
            out.append(Part(s, "cell", wall, len(lib["cells"])))
        elif s == "shifter-accept":
            out.append(Part(s, "shifter benched", wall, len(lib["shifters"])))
        elif s == "libcheck":
            out.append(Part(s, "Liberty cell-corner", wall, len(kinds) * n_corners))
        elif s == "lib":
            split, cpu = lib_split(run), run.steps[s]["cpu_s"]
            rest = cpu - split["logic"]["cpu_s"] - split["shifter"]["cpu_s"]
            units = (("logic cell-corner", split["logic"]["cpu_s"], kinds.count("logic") * n_corners),
                     ("shifter cell-corner", split["shifter"]["cpu_s"], kinds.count("shifter") * n_corners),
                     ("Liberty cell", max(rest, 0.0), len(kinds)))
            for unit, c, n in units:
                out.append(Part(s, unit, wall * c / cpu if cpu > 0 else None, n,
                                "" if cpu > 0 else "the step's CPU seconds are 0: no split"))
        elif s == "pytest":
            tp = _per_cell_tests(run)
            total = sum(tp) if tp else 0
            if not total:
                out += [Part(s, "cell", None, len(lib["cells"]), "no test seconds in pytest.xml"),
                        Part(s, "fixed", None, 1, "no test seconds in pytest.xml")]
            else:
                out += [Part(s, "cell", wall * tp[0] / total, len(lib["cells"])),
                        Part(s, "fixed", wall * tp[1] / total, 1)]
    return out


def project(run: Run, cat: dict) -> list[dict]:
    """Per part: per-unit seconds and the projected seconds with the catalogue's cells at
    the run's corners and at the catalogue's corners (None where there is no figure)."""
    today = catalogue_units(cat, len(run.library["liberty_corners"]))
    full = catalogue_units(cat, len(cat["corners"]))
    rows = []
    for p in parts(run):
        per = p.wall_s / p.now if p.wall_s is not None and p.now else None
        row = {"part": p, "per_unit_s": per, "units_today": None, "units_full": None, "today_s": None,
               "full_s": None}
        if p.unit == "fixed":
            row.update(units_today=1, units_full=1)
        elif p.unit in today:
            row.update(units_today=today[p.unit], units_full=full[p.unit])
        if per is not None and row["units_today"] is not None:
            row.update(today_s=per * row["units_today"], full_s=per * row["units_full"])
        rows.append(row)
    return rows


def step_totals(rows: list[dict], key: str) -> dict[str, float | None]:
    """{step: projected seconds} in CI order; None when any part of the step has no figure."""
    out: dict[str, float | None] = {}
    for r in rows:
        s, v = r["part"].step, r[key]
        out[s] = None if v is None or (s in out and out[s] is None) else out.get(s, 0.0) + v
    return out


def crossings(totals: dict[str, float | None], minutes: float) -> str:
    """Where the running total of the steps (in CI order) passes ``minutes``, and which
    steps pass it alone."""
    run, over = 0.0, None
    for s, v in totals.items():
        if v is None and over is None:
            return f"not known: {s} has no figure"
        run += v or 0.0
        if over is None and run > minutes * 60:
            over = s
    alone = [s for s, v in totals.items() if v is not None and v > minutes * 60]
    where = f"during {over} (the steps before it and {over} together)" if over else "not passed"
    return where + (f"; alone past it: {', '.join(alone)}" if alone else "; no step alone")


# ---------------------------------------------------------------- the report

def _s(v, nd=1) -> str:
    return "missing" if v is None else f"{v:.{nd}f}"


def _min(v) -> str:
    return "missing" if v is None else f"{v / 60:.1f}"


def _n(n: int, word: str) -> str:
    return f"{n} {word}{'' if n == 1 else 's'}"


def _cell(text: str) -> str:
    return str(text).replace("|", "\\|")


def work_text(run: Run, step: str, w: Work) -> str:
    lib = run.library
    bits = []
    if step in PER_CELL:
        bits.append(f"{len(lib['cells'])} cells")
    if step == "shifter-accept":
        bits.append(f"{len(lib['shifters'])} shifters")
    if step == "lib":
        sp = lib_split(run)
        n_corners = len(lib["liberty_corners"])
        kinds = list(lib["lib_kinds"].values())
        bits.append(f"{len(kinds)} Liberty cells x {n_corners} corners; simulated here: "
                    f"{len(sp['logic']['simulated'])} of {kinds.count('logic') * n_corners} other cell-corners "
                    "(logic, isolation, tie; tap and fill have no deck) "
                    f"({_n(sp['logic']['decks'], 'deck')}, {sp['logic']['cpu_s']:.0f} CPU s), "
                    f"{len(sp['shifter']['simulated'])} of {kinds.count('shifter') * n_corners} shifter "
                    f"cell-corners ({_n(sp['shifter']['decks'], 'deck')}, {sp['shifter']['cpu_s']:.0f} CPU s)"
                    + (f", {_n(sp['other']['decks'], 'deck')} of no Liberty cell" if sp["other"]["decks"] else ""))
    if step == "pytest" and run.tests is not None:
        oc = {}
        for t in run.tests:
            oc[t["outcome"]] = oc.get(t["outcome"], 0) + 1
        bits.append(f"{len(run.tests)} tests (" + ", ".join(f"{n} {k}" for k, n in sorted(oc.items())) + ")")
    if w.decks:
        pts = f"{w.points} time points" + (f" ({w.points_missing} of the decks printed none: missing, "
                                           "not counted)" if w.points_missing else "")
        bits.append(f"ngspice {_n(w.decks, 'deck')}, {w.cpu_s:.0f} CPU s, {pts}")
    for t, (n, ws, cs) in sorted(w.tools.items()):
        bits.append(f"{t} {_n(n, 'run')}, {ws:.0f} s ({cs:.0f} CPU s)")
    return "; ".join(bits) or "no ngspice or tool run"


def _origin(run: Run) -> str:
    h, b = run.head, run.bench
    commit = (h.get("commit") or "unknown")[:12] + (" (with uncommitted changes)" if h.get("dirty") else "")
    if b:
        env = " ".join(f"{k}={v}" for k, v in b.get("env", {}).items())
        how = (f"`{' '.join(x for x in (env, b['command']) if x)}` in a clone of {commit} ({b['clone']}; HOME an "
               f"empty folder, UDVOLT_* unset but what is shown): .ci/run {b['wall_s']:.0f} s wall, venv "
               f"install included, exit status {b['rc']}")
    else:
        how = (f"a run of scripts/ci_steps.sh at {commit} (not started by `udvolt bench ci`: how it was started "
               "is not recorded)")
    env = ", ".join(f"{k}={v}" for k, v in h.get("env", {}).items()) or "none"
    cores = h.get("cores_allowed")
    return (f"{how}. Recorded in {run.ci.resolve()}; {cores} core{'' if cores == 1 else 's'} allowed; "
            f"the environment that changes the work: {env}.")


def run_section(run: Run, cat: dict, label: str) -> list[str]:
    work = work_by_step(run)
    lines = [f"## {label}: {run.mode()}", "", _origin(run), ""]
    if run.absent:
        lines += [f"**Absent from this run** (not measured: no figure, not 0): {', '.join(run.absent)}.", ""]
    lines += ["| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |",
              "|---|---|---|---|---|---|---|"]
    for s in CI_STEPS:
        if s not in run.steps:
            lines.append(f"| {s} | absent | - | - | - | - | not run here |")
            continue
        r = run.steps[s]
        ratio = f"{r['cpu_s'] / r['wall_s']:.2f}" if r["wall_s"] else "-"
        lines.append(f"| {s} | {r['rc']} | {r['wall_s']:.0f} | {r['cpu_s']:.0f} | {ratio} | {r['cores']} | "
                     f"{_cell(work_text(run, s, work[s]))} |")
    for s in (s for s in run.steps if s not in CI_STEPS):
        r = run.steps[s]
        lines.append(f"| {s} (not a CI step) | {r['rc']} | {r['wall_s']:.0f} | {r['cpu_s']:.0f} | - | {r['cores']} | "
                     f"{_cell(work_text(run, s, work[s]))} |")
    wall = sum(r["wall_s"] for r in run.steps.values())
    cpu = sum(r["cpu_s"] for r in run.steps.values())
    lines += ["", f"Steps together: **{wall:.0f} s wall ({wall / 60:.1f} min)**, {cpu:.0f} CPU s"
              + (" (the steps of this run only: the CI steps absent are not in it)" if run.absent else "")
              + f"; the specification, [ci] max_minutes_on_2_cores: {cat['max_minutes']} min; the CI service's "
              f"hard limit {CI_HARD_MINUTES} min."
              + (f" {_n(run.outside, 'ledger line')} of no recorded step left out." if run.outside else "")]
    failed = [t["id"] for t in run.tests or () if t["outcome"] not in ("passed", "skipped")]
    if failed:
        lines += ["", f"Tests that did not pass in this run ({len(failed)}): " + ", ".join(failed) + "."]
    lines += ["", f"Heaviest {TOP} tests (seconds from pytest.xml: setup, call and teardown):", ""]
    if run.tests is None:
        lines.append("No pytest step in this run.")
    else:
        lines += ["| test | s | outcome |", "|---|---|---|"]
        lines += [f"| {_cell(t['id'])} | {t['seconds']:.1f} | {t['outcome']} |"
                  for t in heaviest(run.tests, lambda t: t["seconds"], name=lambda t: t["id"])]
    decks = [r for r in run.ledger if r["kind"] == "ngspice"]
    lines += ["", f"Heaviest {TOP} ngspice decks (of {len(decks)}; time points: the `No. of Data Rows` "
              "ngspice printed, summed over the deck's analyses):", ""]
    if decks:
        lines += ["| step | deck | wall s | CPU s | time points |", "|---|---|---|---|---|"]
        lines += [f"| {r['step']} | {_cell(r['what'])} ({_cell(r['dir'])}) | {r['wall_s']:.1f} | {r['cpu_s']:.1f} | "
                  f"{'missing' if r['points'] is None else r['points']} |"
                  for r in heaviest(decks, lambda r: r["wall_s"], name=lambda r: (r["step"], r["what"], r["dir"]))]
    else:
        lines.append("No ngspice run in this run.")
    lines += ["", NOT_IN_LEDGER]
    return lines + [""] + projection_section(run, cat)


def projection_section(run: Run, cat: dict) -> list[str]:
    rows = project(run, cat)
    n_now, n_full = len(run.library["liberty_corners"]), len(cat["corners"])
    today_units = catalogue_units(cat, n_now)
    lines = ["### Projection to the catalogue", "",
             f"The catalogue (the specification, [catalogue]): {len(cat['cells'])} cells (this run: "
             f"{len(run.library['cells'])}), {today_units['Liberty cell']} of them in the Liberty (the rivals "
             f"udvolt_lscc_*, udvolt_lsdiode_* are not), {today_units['shifter benched']} level shifters benched, "
             f"{n_full} Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: {n_now}). "
             f"Each part costs its seconds per unit in this run, on this run's {run.head.get('cores_allowed')} "
             "cores, times the catalogue's units: linear, so a part whose work grows faster than its units "
             "(the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of "
             "today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run "
             "has none here."
             + ("" if run.head.get("env", {}).get("UDVOLT_LIB_KEYS") == "ignore" else
                " This run reused Liberty keys: its lib parts cost only what the reuse left to simulate (the "
                "work column above says how many cell-corners); a clean clone characterising every cell is the "
                "mode UDVOLT_LIB_KEYS=ignore."), "",
             "| step | unit | units in run | s per unit | catalogue units, "
             f"{n_now} corners | s | catalogue units, {n_full} corners | s |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        p = r["part"]
        if p.wall_s is None:
            lines.append(f"| {p.step} | {p.unit} | {p.now or '-'} | no figure: {p.why} | - | - | - | - |")
            continue
        lines.append(f"| {p.step} | {p.unit} | {p.now} | {_s(r['per_unit_s'], 2)} | {r['units_today']} | "
                     f"{_s(r['today_s'], 0)} | {r['units_full']} | {_s(r['full_s'], 0)} |")
    for key, what in (("today_s", f"catalogue cells at {n_now} corners"),
                      ("full_s", f"catalogue cells at {n_full} corners")):
        tot = step_totals(rows, key)
        known = [v for v in tot.values() if v is not None]
        total = sum(known) if len(known) == len(tot) else None
        lines += ["", f"- {what}: "
                  + (f"**{total:.0f} s ({total / 60:.0f} min)** for the steps"
                     if total is not None else "total not known (" + ", ".join(s for s, v in tot.items() if v is None)
                                               + " without a figure)")
                  + "; by step " + ", ".join(f"{s} {_min(v)} min" if v is not None else f"{s} no figure"
                                             for s, v in tot.items())
                  + f". Past {cat['max_minutes']} min: {crossings(tot, cat['max_minutes'])}. "
                  f"Past {CI_HARD_MINUTES} min: {crossings(tot, CI_HARD_MINUTES)}."]
    return lines


# The Liberty's ngspice CPU per cell-corner before the one-session characteriser: reports/ci_cost.md's
# run A at 3fea521 (UDVOLT_LIB_KEYS=ignore, `taskset -c 2,3`): 7921 CPU s over 96 logic, isolation and tie
# cell-corners, 8104 over 15 level-shifter cell-corners (16025 in all)
BEFORE_LIB = {"commit": "3fea521", "logic": (7921.0, 96), "shifter": (8104.0, 15)}
# the one-session characteriser's bound (the specification's [ci] bound is the run's): at most this much
# ngspice CPU for an every-cell `make lib` of today's cells at the three corners
LIB_CPU_BOUND_S = 3200.0
CLUSTER_WORKERS = 16
LIB_CPU_SECTION = "### Liberty: ngspice CPU per cell-corner"


@gate("lib-cpu", "an every-cell `make lib` of today's cells at the three corners takes at most LIB_CPU_BOUND_S "
      "(3200) CPU seconds of ngspice")
def lib_cpu_within(cpu_s: float, bound: float = LIB_CPU_BOUND_S) -> bool:
    return cpu_s <= bound


def read_lib_cpu(text: str) -> list[float]:
    """The every-cell lib CPU seconds of each run section of reports/ci_cost.md (none: no such run)."""
    return [float(m.group(1)) for m in re.finditer(r"^- Every-cell lib, [^:]*: \*\*(\d+(?:\.\d+)?) CPU s\*\*",
                                                    text, re.M)]


def task_cpu(run: Run) -> dict[tuple, float]:
    """(cell, corner) -> the lib step's ngspice CPU seconds for it (one task: its window trials and
    its tables session)."""
    out: dict[tuple, float] = {}
    for r, cell, corner in lib_runs(run):
        if cell and corner:
            out[(cell, corner)] = out.get((cell, corner), 0.0) + r["cpu_s"]
    return out


def liberty_cpu_section(run: Run, cat: dict) -> list[str]:
    """The lib step's ngspice CPU per logic and per level-shifter cell-corner, before (BEFORE_LIB) and
    in this run, the sequential cells projected, and the catalogue at its corners in CPU-hours with its
    wall time on two cores and on a CLUSTER_WORKERS-worker cluster (the CPU over the workers, or the
    longest single cell-corner task where that is longer)."""
    split, tasks = lib_split(run), task_cpu(run)
    lines = [LIB_CPU_SECTION, ""]
    n = {k: len(split[k]["simulated"]) for k in ("logic", "shifter")}
    if run.head.get("env", {}).get("UDVOLT_LIB_KEYS") != "ignore" or not n["logic"] or not n["shifter"]:
        return lines + [f"No figure: this run characterised {n['logic']} logic and {n['shifter']} level-shifter "
                        "cell-corners (a run with the Liberty keys reused simulates only what changed; the mode "
                        "UDVOLT_LIB_KEYS=ignore characterises every cell)."]
    per = {k: split[k]["cpu_s"] / n[k] for k in n}
    total = split["logic"]["cpu_s"] + split["shifter"]["cpu_s"]
    units = catalogue_units(cat, len(cat["corners"]))
    seq = sum(1 for c in cat["cells"] if re.match(r"udvolt_(dfr|dfs|dfx|dlx|dlclk)", c))
    cat_cpu = per["logic"] * units["logic cell-corner"] + per["shifter"] * units["shifter cell-corner"]
    longest = max(tasks.items(), key=lambda kv: kv[1]) if tasks else (("-", "-"), 0.0)
    b = BEFORE_LIB
    lines += [f"| kind | before: CPU s per cell-corner ({b['commit']}, run A of that report) | this run: cell-corners | "
              "CPU s | per cell-corner |", "|---|---|---|---|---|",
              f"| logic, isolation, tie | {b['logic'][0] / b['logic'][1]:.1f} ({b['logic'][0]:.0f} s / {b['logic'][1]}) | "
              f"{n['logic']} | {split['logic']['cpu_s']:.0f} | {per['logic']:.1f} |",
              f"| level shifter | {b['shifter'][0] / b['shifter'][1]:.1f} ({b['shifter'][0]:.0f} s / {b['shifter'][1]}) | "
              f"{n['shifter']} | {split['shifter']['cpu_s']:.0f} | {per['shifter']:.1f} |",
              f"| sequential (projected: none characterised yet) | - | - | - | {per['logic']:.1f} (a logic cell-corner's) |",
              "",
              f"- Every-cell lib, today's cells at {len(run.library['liberty_corners'])} corners: **{total:.0f} CPU s** of "
              f"ngspice (bound {LIB_CPU_BOUND_S:.0f}; before {b['logic'][0] + b['shifter'][0]:.0f}); "
              + ("within it." if lib_cpu_within(total) else "**past it**."),
              f"- The longest single cell-corner task: {longest[0][0]} at {longest[0][1]}, {longest[1]:.0f} CPU s.",
              f"- The catalogue ({units['logic cell-corner'] // len(cat['corners'])} logic cells, {seq} of them "
              f"sequential, and {units['shifter cell-corner'] // len(cat['corners'])} level shifters in the Liberty) "
              f"at its {len(cat['corners'])} corners: {cat_cpu / 3600:.2f} CPU-hours at this run's rates (a "
              "low-voltage corner counted as one of today's; its microsecond edges cost more), "
              f"{cat_cpu / 2 / 60:.0f} min of wall time on 2 cores, "
              f"{max(cat_cpu / CLUSTER_WORKERS, longest[1]) / 60:.1f} min on a {CLUSTER_WORKERS}-worker cluster "
              "(the CPU over the workers, at least the longest task)."]
    return lines


SUMMARY_HEAD = "| run | mode | commit | cores | .ci/run wall s | minutes | bound, minutes | within |"


def bound_minutes(run: Run, cat: dict) -> float:
    """The bound a run is held to: the specification's, [ci] max_minutes_on_2_cores, for a run that
    characterises every cell; [ci] max_minutes_on_2_cores_keys for one that reuses the keys."""
    every = run.head.get("env", {}).get("UDVOLT_LIB_KEYS") == "ignore"
    return float(cat["max_minutes"] if every else cat["max_minutes_keys"])


def run_wall_s(run: Run) -> float:
    """The whole .ci/run, venv install included (bench.json), else the steps together."""
    if run.bench and _num(run.bench.get("wall_s")):
        return float(run.bench["wall_s"])
    return float(sum(r["wall_s"] for r in run.steps.values()))


@gate("ci-minutes", "a whole .ci/run on two cores within its bound: the specification, [ci] "
      "max_minutes_on_2_cores, characterising every cell; [ci] max_minutes_on_2_cores_keys with the Liberty keys "
      "reused")
def within_bound(minutes: float, bound: float) -> bool:
    return minutes <= bound


def summary_section(runs: list[Run], cat: dict) -> list[str]:
    lines = ["## Summary", "",
             "Each run's whole `.ci/run` on its cores (venv install included) against its bound: the "
             f"specification, [ci] max_minutes_on_2_cores ({cat['max_minutes']} min), for a run that characterises "
             f"every cell; [ci] max_minutes_on_2_cores_keys ({cat['max_minutes_keys']} min) for a commit that changes "
             "no cell (the Liberty keys reused). "
             "A run over its bound is a row of UNMET.md (`ci-minutes <mode>`, tests/test_unmet.py).", "",
             SUMMARY_HEAD, "|---|---|---|---|---|---|---|---|"]
    for i, run in enumerate(runs):
        wall, bound = run_wall_s(run), bound_minutes(run, cat)
        every = run.head.get("env", {}).get("UDVOLT_LIB_KEYS") == "ignore"
        lines.append(f"| {chr(ord('A') + i)} | {'every-cell' if every else 'keys'} | "
                     f"{(run.head.get('commit') or 'unknown')[:12]} | {run.head.get('cores_allowed')} | {wall:.0f} | "
                     f"{wall / 60:.1f} | {bound:g} | {'yes' if within_bound(wall / 60, bound) else 'no'} |")
    return lines + [""]


def read_summary(text: str) -> list[dict]:
    """The Summary table of a written report: {"mode", "commit", "cores", "wall_s", "minutes", "bound",
    "within"} per run; a report without it, or a row that does not read, raises CiCostError."""
    lines = text.splitlines()
    try:
        k = lines.index(SUMMARY_HEAD)
    except ValueError:
        raise CiCostError("no Summary table in the report (udvolt.ci_cost writes one)") from None
    out = []
    for n, ln in enumerate(lines[k + 2:], k + 3):
        if not ln.startswith("|"):
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        try:
            if len(c) != 8 or c[1] not in ("every-cell", "keys") or c[7] not in ("yes", "no"):
                raise ValueError
            out.append({"mode": c[1], "commit": c[2], "cores": int(c[3]), "wall_s": float(c[4]),
                        "minutes": float(c[5]), "bound": float(c[6]), "within": c[7] == "yes"})
        except ValueError:
            raise CiCostError(f"report line {n}: not a Summary row: {ln!r}") from None
    if not out:
        raise CiCostError("the report's Summary table has no row")
    return out


def write_report(runs: list[Run], cmd: str, cat: dict, out: Path, conditions: str = "") -> str:
    lines = ["# CI cost: `.ci/run` measured and projected to the catalogue", "",
             f"Written by `{cmd}` from {len(runs)} run{'s' if len(runs) > 1 else ''} (each below names how it "
             "was made and its commit). Per step: wall and CPU seconds (user and system of the step's whole "
             "process tree), the cores it could use, its exit status (scripts/ci_steps.sh through udvolt.ledger: "
             "build/ci/steps.json); the work from the ledger every ngspice and sign-off tool run appends to "
             "(build/ci/ledger) and from pytest.xml.", ""]
    lines += summary_section(runs, cat)
    if conditions:   # what else the machine ran meanwhile, and how fast it was (--conditions)
        lines += [f"**Conditions of the runs.** {conditions.strip()}", ""]
    for i, run in enumerate(runs):
        lines += run_section(run, cat, f"Run {chr(ord('A') + i)}") + [""]
        lines += liberty_cpu_section(run, cat) + [""]
    from .liberty_repeat import section
    lines += section()
    text = "\n".join(lines).rstrip() + "\n"
    write_text_atomic(out, text)
    return text


# ---------------------------------------------------------------- running CI on a clone

def default_cores() -> str:
    return ",".join(str(c) for c in sorted(os.sched_getaffinity(0))[:2])


def _slug(env: dict) -> str:
    return "-".join(re.sub(r"[^a-z0-9]+", "-", f"{k}-{v}".lower()).strip("-") for k, v in env.items()) or "clean"


def _git(*args, cwd=None) -> str:
    cwd = cwd or ROOT
    p = subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0:
        raise CiCostError(f"git {' '.join(args)} in {cwd}: {(p.stderr.strip().splitlines() or ['failed'])[-1]}")
    return p.stdout.strip()


MARK = ".udvolt-bench-ci"      # a scratch folder this module made (and may empty again)


def run_ci(scratch: Path, cores: str, env_extra: dict[str, str], say=print) -> Path:
    """HEAD cloned into ``scratch``/udvolt, ../shared a link to the real one, and
    ``taskset -c cores bash .ci/run`` run there with an empty HOME; its output echoed
    and kept in ``scratch``/ci.log. The clone's ci folder (bench.json added)."""
    scratch = Path(scratch).resolve()
    if scratch.exists() and any(scratch.iterdir()) and not (scratch / MARK).exists():
        raise CiCostError(f"{scratch}: not empty and not a scratch folder of `udvolt bench ci`: name another "
                          "with --dir")
    shared = (ROOT.parent / "shared").resolve()
    if not shared.is_dir():
        raise CiCostError(f"{shared}: missing (CI clones the repository with ../shared beside it)")
    commit = _git("rev-parse", "HEAD")
    if _git("status", "--porcelain", "--untracked-files=no"):
        say(f"[bench ci] the tree has uncommitted changes: the clone holds {commit[:12]} without them")
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    (scratch / MARK).write_text("made by python -m udvolt bench ci\n")
    repo = scratch / "udvolt"
    _git("clone", "--quiet", str(ROOT), str(repo))
    _git("checkout", "--quiet", "--detach", commit, cwd=repo)
    (scratch / "shared").symlink_to(shared)
    home = Path(tempfile.mkdtemp(prefix="udvolt-ci-home-"))
    # what CI's machine would not have: our own switches, a virtualenv, caches outside HOME, and
    # the OpenMP thread count udvolt sets for its own ngspice runs (nproc reads it: a CI given it
    # would run one pytest worker); the machine's PYTHON_EXE (the klayout Python) stays
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("UDVOLT_", "XDG_", "OMP_"))
           and not (k.startswith("PYTHON") and k != "PYTHON_EXE")
           and k not in ("VIRTUAL_ENV", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(HOME=str(home), **env_extra)
    cmd = ["taskset", "-c", cores, "bash", ".ci/run"]
    say(f"[bench ci] {' '.join(cmd)} in {repo} (commit {commit[:12]}, HOME {home}"
        + "".join(f", {k}={v}" for k, v in env_extra.items()) + ")")
    t0 = time.monotonic()
    try:
        with open(scratch / "ci.log", "w") as log, subprocess.Popen(
                cmd, cwd=repo, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as p:
            for line in p.stdout:
                log.write(line)
                sys.stdout.write(line)
            rc = p.wait()
    finally:
        shutil.rmtree(home, ignore_errors=True)
    wall = time.monotonic() - t0
    ci = repo / "build" / "ci"
    ci.mkdir(parents=True, exist_ok=True)
    write_text_atomic(ci / "bench.json", json.dumps(
        {"command": " ".join(cmd), "cores": cores, "env": env_extra, "rc": rc, "wall_s": round(wall, 1),
         "commit": commit, "clone": str(repo)}, indent=1, sort_keys=True) + "\n")
    say(f"[bench ci] .ci/run exit status {rc}, {wall:.0f} s wall; log {scratch / 'ci.log'}")
    return ci


def _env_pair(text: str) -> tuple[str, str]:
    k, sep, v = text.partition("=")
    if not sep or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", k):
        raise argparse.ArgumentTypeError(f"--env takes NAME=VALUE, not {text!r}")
    return k, v


def parse(args) -> argparse.Namespace:
    ap = argparse.ArgumentParser(prog="python -m udvolt bench ci", description=__doc__.splitlines()[0])
    ap.add_argument("--from", dest="sources", action="append", default=[], metavar="CLONE",
                    help="a clone (or its build/ci) a CI run recorded into; alone: no new run")
    ap.add_argument("--run", action="store_true", help="with --from: run CI too")
    ap.add_argument("--cores", default=None, help="taskset -c list (default: the first two this process may use)")
    ap.add_argument("--env", action="append", default=[], type=_env_pair, metavar="NAME=VALUE",
                    help="into the CI run's environment (e.g. UDVOLT_LIB_KEYS=ignore)")
    ap.add_argument("--dir", default=None, help="the scratch folder (default build/bench/ci/<env or 'clean'>)")
    ap.add_argument("--out", default=None, help="the report (default reports/ci_cost.md; build/bench/ci_cost.md "
                    "when a run lacks a CI step)")
    ap.add_argument("--spec", default=None, help="the specification (default ../shared/spec/library.toml)")
    ap.add_argument("--conditions", default="", metavar="TEXT",
                    help="what else ran on the machine during the runs, written under the Summary")
    return ap.parse_args(list(args))


def command(args) -> str:
    """The command line as the report names it (a --conditions text stands under the Summary)."""
    args = list(args)
    shown = [("TEXT" if i and args[i - 1] == "--conditions" else a) for i, a in enumerate(args)]
    return " ".join([".venv/bin/python -m udvolt bench ci", *shown])


def main(args=()) -> Path:
    """python -m udvolt bench ci ...: see the module's text. The report's path."""
    from .ledger import build_dir
    a = parse(args)
    try:
        cat = catalogue(a.spec)
        folders = [ci_folder(Path(s)) for s in a.sources]
        runs = [load_run(f) for f in folders]       # a bad record stops here, before an hour of CI
        if not a.sources or a.run:
            env = dict(a.env)
            scratch = (Path(a.dir) if a.dir else build_dir() / "bench" / "ci" / _slug(env)).resolve()
            inside = [f for f in folders if f.resolve().is_relative_to(scratch)]
            if inside:
                raise CiCostError(f"{inside[0]}: inside the scratch folder {scratch} the new run would empty "
                                  "first: name another with --dir")
            runs.insert(0, load_run(run_ci(scratch, a.cores or default_cores(), env)))
        partial = any(r.absent for r in runs)
        out = Path(a.out) if a.out else (build_dir() / PARTIAL if partial else REPORT)
        text = write_report(runs, command(args), cat, out, a.conditions)
    except CiCostError as exc:
        raise SystemExit(f"udvolt bench ci: {exc}") from None
    print(text, flush=True)
    print(f"[bench ci] {out}" + (" (a run lacks a CI step: not reports/)" if partial and not a.out else ""),
          flush=True)
    return out
