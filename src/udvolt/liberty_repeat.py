"""make bench's Liberty figures: the simulator's repeatability on the library's entries, and lib/
entry by entry against a revision's.

    python -m udvolt bench repeat [REV]

* the same decks again: the ALWAYS_CHARACTERISED cells characterised anew (no deck cache) against
  the committed lib/;
* a rounding-only perturbation: those cells and every level shifter with ngspice's default sparse
  solver instead of KLU (the same decks otherwise), against lib/: how far another host's arithmetic
  may move an entry, per cell kind and entry kind (libkeys.tolerance is set from it);
* lib/ against lib/ at REV (default the revision before the characterisation changed, BASE_REV),
  every entry within 1 %, each one past it listed.

Written to build/bench/liberty_repeat.json; reports/ci_cost.md (make ci-cost) quotes it. Runs in
build/bench/repeat, never touching lib/.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from .library import ROOT, spec
from .staging import write_text_atomic

BASE_REV = "196bcf1"      # lib/ before KLU and the shifters' two-load first run
BEFORE_AFTER_TOL = 0.01
OUT = "bench/liberty_repeat.json"


def _stats(old: dict[str, str], new: dict[str, str], names: list[str]) -> dict:
    """Per (cell kind, entry kind) of ``names``: entries, changed, largest deviation and where
    (libkeys.compare_libraries); a cell or text that does not pair raises."""
    from .characterise import libkeys as K
    from .characterise.liberty import kind_of

    def group(cell, kind):
        ck = "shifter" if kind_of(spec(cell)) == "shifter" else "logic"
        return f"{ck} {'capacitance' if kind in K.CAP_KINDS else kind}"
    r = K.compare_libraries(old, new, float("inf"), cells=names, group=group)
    if r["unpaired"]:
        raise ValueError(f"not in both sets of Liberty files, or their text differs: {r['unpaired'][0]}")
    return r["kinds"]


def _characterise(names: list[str], folder: Path, sparse: bool, say) -> dict[str, str]:
    """Liberty texts of ``names`` characterised into ``folder`` (no deck cache), KLU or the sparse solver."""
    import os
    import shutil

    from .characterise.liberty import build_libraries
    from .corners import LIBERTY
    from .flow import CELL_DIR, _lib_texts
    cache = os.environ.get("UDVOLT_CACHE")
    shutil.rmtree(folder, ignore_errors=True)
    os.environ["UDVOLT_CACHE"] = str(folder / "cache")      # every deck simulated here
    try:
        build_libraries([spec(n) for n in names], CELL_DIR, folder / "work", folder / "lib", LIBERTY,
                        say=say, committed=False, sparse=sparse)
    finally:
        if cache is None:
            os.environ.pop("UDVOLT_CACHE", None)
        else:
            os.environ["UDVOLT_CACHE"] = cache
    return _lib_texts(str(folder / "lib"))


def run_repeat(args=(), say=print) -> Path:
    from .characterise.libkeys import compare_libraries
    from .characterise.liberty import ALWAYS_CHARACTERISED, kind_of
    from .flow import BUILD, _lib_texts, lib_cells
    if len(args) > 1:
        raise SystemExit("usage: python -m udvolt bench repeat [REV]")
    rev = args[0] if args else BASE_REV
    t0 = time.time()
    committed = _lib_texts("lib")
    work = BUILD / "bench" / "repeat"
    shifters = [c.name for c in lib_cells() if kind_of(c) == "shifter"]
    again = list(ALWAYS_CHARACTERISED)
    perturbed = again + [n for n in shifters if n not in again]
    say(f"[bench repeat] the same decks again: {', '.join(again)}")
    same = _stats(committed, _characterise(again, work / "again", False, say), again)
    say(f"[bench repeat] the sparse solver instead of KLU: {', '.join(perturbed)}")
    rounding = _stats(committed, _characterise(perturbed, work / "sparse", True, say), perturbed)
    before = compare_libraries(_lib_texts(rev), committed, BEFORE_AFTER_TOL)
    import subprocess
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip())
    record = {"commit": head + (" (with uncommitted changes)" if dirty else ""),
              "base_rev": rev, "again": again, "perturbed": perturbed, "same_decks": same,
              "rounding": rounding, "before_after": before, "seconds": round(time.time() - t0, 1),
              "command": f"python -m udvolt bench repeat {rev}"}
    out = BUILD / OUT
    write_text_atomic(out, json.dumps(record, indent=1, sort_keys=True) + "\n")
    say(f"[bench repeat] {out} ({record['seconds']:.0f} s)")
    return out


def section(path: Path | None = None) -> list[str]:
    """reports/ci_cost.md's Liberty section from build/bench/liberty_repeat.json; says so when there is none."""
    from .characterise.libkeys import (REPEAT_TOL, SHIFTER_CAP_REPEAT_TOL, SHIFTER_REPEAT_TOL)
    path = Path(path or (ROOT / "build" / OUT))
    head = ["## Liberty: repeatability, and every entry before and after", ""]
    if not path.is_file():
        return head + [f"Not measured for this report: {path} is missing (`python -m udvolt bench repeat`).", ""]
    r = json.loads(path.read_text())

    def table(stats: dict) -> list[str]:
        rows = ["| cell kind, entry kind | entries | changed | largest move | where |", "|---|---|---|---|---|"]
        for k, v in sorted(stats.items()):
            if k.endswith(" index"):
                continue
            rows.append(f"| {k} | {v['entries']} | {v['changed']} | {v['max'] * 100:.4f} % | {v['where']} |")
        return rows

    b = r["before_after"]
    lines = head + [
        f"From `{r['command']}` at {r.get('commit', 'a commit not recorded')} (build/bench/liberty_repeat.json, "
        f"{r['seconds']:.0f} s, on the cores `UDVOLT_JOBS` gave it).", "",
        f"**The same decks again** ({', '.join(r['again'])}, every corner, no deck cache) against the committed "
        "lib/:", ""] + table(r["same_decks"]) + [
        "", f"**A rounding-only perturbation**: {', '.join(r['perturbed'])} with ngspice's default sparse solver "
        "instead of KLU, the decks otherwise the same, against the committed lib/ (what another host's "
        f"arithmetic may move). From it the tolerances of the check that a fresh entry equals the committed one "
        f"(libkeys.tolerance): {REPEAT_TOL:g} for logic, isolation and tie cells, {SHIFTER_REPEAT_TOL * 100:g} % "
        f"for level shifters, {SHIFTER_CAP_REPEAT_TOL * 100:g} % for their VDDL input's capacitance.", ""
    ] + table(r["rounding"]) + [
        "", f"**lib/ against lib/ at {r['base_rev']}** (before KLU and the shifters' two-load first run), every "
        f"entry (`python -m udvolt libdiff {r['base_rev']} lib`): {sum(k['entries'] for k in b['kinds'].values())} "
        f"entries, {sum(k['changed'] for k in b['kinds'].values())} changed, {len(b['past'])} past "
        f"{b['tol'] * 100:g} %, {len(b['unpaired'])} not paired.", ""]
    lines += ["| entry kind | entries | changed | largest move | where |", "|---|---|---|---|---|"]
    lines += [f"| {k} | {v['entries']} | {v['changed']} | {v['max'] * 100:.4f} % | {v['where']} |"
              for k, v in sorted(b["kinds"].items()) if not k.endswith(" index")]
    if b["past"]:
        lines += ["", f"Past {b['tol'] * 100:g} %, each beside the largest move of its kind under the rounding-only "
                  "perturbation above (a move within it is as far as the simulator's arithmetic alone moves "
                  "that kind of entry):", ""] + [f"- {x}; {_beside(x, r['rounding'])}" for x in b["past"]]
    return lines + [""]


def _beside(past: str, rounding: dict) -> str:
    """'within/beyond the rounding-only move of its kind' for one entry of compare_libraries' past list."""
    import re
    from .characterise import libkeys as K
    from .characterise.liberty import kind_of
    m = re.match(r"\S+ (\S+) .*: (\w+), line \d+: .*\(([\d.]+) %\)$", past)
    if not m:
        return "its kind not read"
    cell, kind, pct = m.group(1), m.group(2), float(m.group(3))
    ck = "shifter" if kind_of(spec(cell)) == "shifter" else "logic"
    got = rounding.get(f"{ck} {'capacitance' if kind in K.CAP_KINDS else kind}")
    if got is None:
        return f"no rounding-only figure for {ck} {kind}"
    return (f"{'within' if pct <= got['max'] * 100 + 1e-9 else 'BEYOND'} the rounding-only move of "
            f"{ck} {kind} ({got['max'] * 100:.2f} %)")
