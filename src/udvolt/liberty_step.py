"""The Liberty's time step check: every table with every time step halved.

    python -m udvolt bench step [CELL ...] [--corners C1,C2]

The cells (default: every Liberty cell) are characterised twice at the corners (default
corners.LIBERTY) into build/bench/step/{full,half}: as `make lib` does, and with every time step
of the tables' runs halved (characterise/table_deck.py: the maximum step halved and the
truncation-error tolerance TRTOL divided by 8, which halves every step of ngspice's second-order
truncation-error control), each cell and corner at the window the full run found.  Each entry of the halved run
is compared with the full one (libkeys.compare_libraries: relative to the larger value, near
zero to 1 % of its line's largest magnitude); the check passes when none moves more than
the specification, [liberty] step_convergence, and every corner, cell and line pairs.  Written to build/bench/liberty_step.json; reports/liberty.md quotes it.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from .gates import gate
from .library import ROOT
from .staging import write_text_atomic

OUT = "bench/liberty_step.json"


def step_tolerance(path: Path | None = None) -> float:
    """The specification, [liberty] step_convergence; SpecError (one line naming the file and the key)
    when it cannot be read."""
    from .spec import spec_number
    from .verify.liberty_lint import library_spec_path
    return spec_number(Path(path) if path else library_spec_path(), "liberty.step_convergence")


@gate("liberty-step", "every Liberty entry characterised with every time step halved within the specification, "
      "[liberty] step_convergence (1 %) of the entry at full step, relative to the larger value or, near zero, "
      "to 1 % of its line's largest magnitude")
def step_within(full: float, half: float, floor: float, tol: float | None = None) -> bool:
    """One entry at full step against the same at half step (libkeys.within at ``tol``, else
    step_tolerance())."""
    from .characterise.libkeys import within
    return within(full, half, floor, step_tolerance() if tol is None else tol)


def step_verdict(r: dict) -> list[str]:
    """What fails the check in a comparison (libkeys.compare_libraries): every entry past the
    tolerance and everything that does not pair (a corner, cell or line missing or garbled in one run)."""
    return list(r["past"]) + list(r["unpaired"])


def step_moves(cells, corners, work: Path, say=print) -> dict:
    """Characterise ``cells`` (CellSpec) at ``corners`` at full and at half step under ``work``;
    libkeys.compare_libraries of the two (per entry kind the largest deviation, every entry past
    STEP_TOL) plus each run's seconds."""
    from .characterise import libkeys as K
    from .characterise.liberty import build_libraries, lib_name
    from .corners import corner
    from .flow import CELL_DIR
    texts, seconds, windows = {}, {}, None
    for tag, scale in (("full", 1.0), ("half", 0.5)):
        t0 = time.time()
        # the halved steps at the full run's windows: only the steps differ
        b = build_libraries(cells, CELL_DIR, work / "work", work / tag, corners, say=say,
                            reuse=False, committed=False, step_scale=scale, windows=windows)
        windows = {k: ch.window_ns * 1e-9 for k, ch in b.chars.items()}
        seconds[tag] = round(time.time() - t0, 1)
        texts[tag] = {cn: Path(b.written[cn]).read_text() for cn in corners}
    tol = step_tolerance()
    r = K.compare_libraries(texts["full"], texts["half"], tol, cells=[c.name for c in cells],
                            judge=lambda a, b, f: step_within(a, b, f, tol))
    r["seconds"] = seconds
    r["libs"] = {cn: lib_name(corner(cn)) for cn in corners}
    return r


def run_step(args, say=print) -> dict:
    from .corners import LIBERTY
    from .flow import BUILD, lib_cells
    corners = list(LIBERTY)
    names = []
    it = iter(args)
    for a in it:
        if a == "--corners":
            corners = next(it, "").split(",")
        else:
            names.append(a)
    cells = [c for c in lib_cells(names) if c.inputs]
    work = BUILD / "bench" / "step"
    r = step_moves(cells, corners, work, say=say)
    import subprocess
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    tol = step_tolerance()
    rec = {"cells": [c.name for c in cells], "corners": corners, "tol": tol, "kinds": r["kinds"],
           "past": r["past"], "unpaired": r["unpaired"], "seconds": r["seconds"],
           "command": "python -m udvolt bench step " + " ".join(args), "commit": head.stdout.strip() or None}
    write_text_atomic(BUILD / OUT, json.dumps(rec, indent=1, sort_keys=True))
    for kind, k in sorted(r["kinds"].items()):
        say(f"[step] {kind:24s} {k['entries']:7d} entries, largest move {k['max'] * 100:.3f} %  {k['where']}")
    say(f"[step] {len(r['past'])} entries past {tol:.0%}, {len(r['unpaired'])} not paired "
        f"({r['seconds']['full']:.0f} s full, {r['seconds']['half']:.0f} s half) -> {(BUILD / OUT).relative_to(ROOT)}")
    failing = step_verdict(r)
    if failing:
        for ln in failing[:20]:
            say(f"[step]   {ln}")
        raise SystemExit(f"udvolt bench step: {len(r['past'])} entries move more than {tol:.0%} with the "
                         f"time steps halved, {len(r['unpaired'])} do not pair")
    return rec
