"""make bench: what synthesis and the block take, in seconds, beside the counts.

    python -m udvolt bench            # every library cell on both back ends, then the block

Per library cell and back end (laygo2, and the plain gdstk path that
``UDVOLT_BACKEND=gdstk`` selects): wall and CPU seconds of synthesis (place,
route, draw; imports and rule tables warm, best of ``RUNS``) and the counted
work it took (udvolt.limits: placements tried, routing attempts, maze nodes
expanded), which is what bounds synthesis; then the two-domain block's wall
time (``udvolt.block.run.run_block`` into build/bench/block, the build's
cells, its own report there: reports/block.md is left alone). Printed and
written to reports/bench.md. The seconds are measured here only: no test
reads a clock, and no limit is a time.
"""
from __future__ import annotations

import os
import subprocess
import time
from pathlib import Path

from .library import CELLS, ROOT, CellSpec
from .limits import COUNTS, limit_of
from .staging import write_text_atomic

BACKENDS = ("laygo2", "gdstk")
RUNS = 3                  # synthesis runs per cell and back end; the fastest counts
REPORT = ROOT / "reports" / "bench.md"


def say(msg: str):
    print(msg, flush=True)


def timed_synthesis(path, name: str, role: str = "logic", sites: int | None = None, runs: int = 1):
    """(layout, wall s, CPU s): one cell synthesised ``runs`` times, the fastest of them."""
    from .synth import synthesise_file
    wall = cpu = float("inf")
    for _ in range(runs):
        w0, c0 = time.perf_counter(), time.thread_time()
        lay = synthesise_file(path, name, role, sites)
        cpu = min(cpu, time.thread_time() - c0)
        wall = min(wall, time.perf_counter() - w0)
    return lay, wall, cpu


def synth_seconds(cells: list[CellSpec], backend: str, runs: int = RUNS) -> dict[str, dict]:
    """{cell: {"wall_s", "cpu_s", "sites", counts...}} on one back end."""
    from .synth import synthesise_file
    old = os.environ.get("UDVOLT_BACKEND")
    os.environ["UDVOLT_BACKEND"] = backend
    try:
        c0 = cells[0]
        synthesise_file(c0.cdl, c0.name, c0.role, c0.sites)   # imports, rule tables
        out = {}
        for c in cells:
            lay, wall, cpu = timed_synthesis(c.cdl, c.name, c.role, c.sites, runs)
            if lay.canvas.backend != backend:
                raise RuntimeError(f"bench: {c.name} was drawn on {lay.canvas.backend}, not {backend}")
            out[c.name] = {"wall_s": round(wall, 3), "cpu_s": round(cpu, 3), "sites": lay.sites,
                           **lay.work.counts()}
            say(f"[bench] {backend:6s} {c.name:20s} {wall:6.3f} s wall {cpu:6.3f} s CPU  "
                + "  ".join(f"{k} {v}" for k, v in lay.work.counts().items()))
        return out
    finally:
        if old is None:
            os.environ.pop("UDVOLT_BACKEND", None)
        else:
            os.environ["UDVOLT_BACKEND"] = old


def block_seconds(scratch: Path) -> dict:
    """The two-domain block run into ``scratch`` (views, P&R, sign-off, STA, PNG):
    its wall time as measured here and the steps' seconds the run records."""
    from .block.run import run_block
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / "cases").mkdir(exist_ok=True)
    t0 = time.perf_counter()
    record = run_block(wd=scratch / "work", cases=scratch / "cases", report=scratch / "block.md",
                       results=scratch / "results", strict=False)
    wall = round(time.perf_counter() - t0, 1)
    say(f"[bench] block {wall} s wall ({'pass' if record.get('pass') else 'FAIL'} sign-off)")
    return {"wall_s": wall, "steps_s": record.get("seconds", {}), "pass": bool(record.get("pass")),
            "dir": str(scratch)}


def _short(p) -> str:
    """A path inside the repository relative to it, any other as it is."""
    p = Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        return head + (" (with uncommitted changes in the tree)" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def command(names=()) -> str:
    """The command as run: the environment that moves the build or the jobs, then the step."""
    env = " ".join(f"{k}={os.environ[k]}" for k in ("UDVOLT_BUILD", "UDVOLT_JOBS") if k in os.environ)
    return " ".join(x for x in (env, ".venv/bin/python -m udvolt bench", *names) if x)


def _made_by(cmd: str, make: bool = True) -> str:
    """The report's first sentence: the command (``make``: the one `make bench` runs), the commit,
    the machine as it was."""
    load = os.getloadavg()
    return (f"Made by `{cmd}`{' (`make bench`)' if make else ''} at {_commit()}: "
            f"{len(os.sched_getaffinity(0))} cores allowed, "
            f"load average {load[0]:.1f} when it ended (other jobs share the machine: the seconds move with them).")


def write_report(synth: dict[str, dict], block: dict | None, cmd: str, path: Path = REPORT) -> str:
    names = list(next(iter(synth.values())))
    lines = [
        "# Bench: synthesis per cell and the block's wall time",
        "",
        _made_by(cmd),
        "",
        f"Synthesis: wall and CPU seconds of one cell (place, route, draw; imports warm, best of {RUNS} runs), "
        "laygo2 and `UDVOLT_BACKEND=gdstk`, and the work counted against the limits of udvolt.limits "
        "(the same on both back ends: the drawing differs, not the search). The limits bound synthesis; "
        "the seconds are what it took here.",
        "",
        "| limit | " + " | ".join(f"{COUNTS[k][1]}" for k in COUNTS) + " |",
        "|---|" + "---|" * len(COUNTS),
        "| per cell (udvolt.limits) | " + " | ".join(f"{limit_of(k)} ({COUNTS[k][0]})" for k in COUNTS) + " |",
        "",
        "| cell | sites | laygo2 wall s | laygo2 CPU s | gdstk wall s | gdstk CPU s | "
        + " | ".join(COUNTS[k][1] for k in COUNTS) + " |",
        "|---|---|---|---|---|---|" + "---|" * len(COUNTS),
    ]
    la, gd = synth.get("laygo2", {}), synth.get("gdstk", {})
    for n in names:
        a, g = la.get(n, {}), gd.get(n, {})
        r = a or g
        lines.append(f"| {n} | {r['sites']} | {a.get('wall_s', '-')} | {a.get('cpu_s', '-')} | "
                     f"{g.get('wall_s', '-')} | {g.get('cpu_s', '-')} | "
                     + " | ".join(str(r[k]) for k in COUNTS) + " |")
    for b, rows in synth.items():
        tot_w = sum(r["wall_s"] for r in rows.values())
        tot_c = sum(r["cpu_s"] for r in rows.values())
        slow = max(rows, key=lambda n: rows[n]["wall_s"])
        lines.append("")
        lines.append(f"{b}: {len(rows)} cells in {tot_w:.1f} s wall ({tot_c:.1f} s CPU); slowest {slow} "
                     f"{rows[slow]['wall_s']} s.")
    if la and gd and any(la[n][k] != gd[n][k] for n in names for k in COUNTS):
        lines += ["", "**The counts differ between the back ends.**"]
    top = {k: max(names, key=lambda n: (la or gd)[n][k]) for k in COUNTS}
    lines.append("")
    lines.append("Most work: " + "; ".join(f"{COUNTS[k][1]} {(la or gd)[top[k]][k]} ({top[k]}, limit {limit_of(k)})"
                                          for k in COUNTS) + ".")
    lines += ["", "## The block", ""]
    if block is None:
        lines.append("Not run (`python -m udvolt bench synth`).")
    else:
        steps = ", ".join(f"{k} {v} s" for k, v in block["steps_s"].items() if k != "total")
        from .block import CELL_DIR
        lines.append(f"`udvolt.block.run.run_block` into {_short(block['dir'])} (the cells of {_short(CELL_DIR)}): "
                     f"**{block['wall_s']} s "
                     f"wall** (the run's own total {block['steps_s'].get('total', '-')} s; sign-off "
                     f"{'passed' if block['pass'] else 'failed'}). Steps: {steps}.")
    text = "\n".join(lines) + "\n"
    write_text_atomic(path, text)
    return text


def run_bench(names=()):
    """python -m udvolt bench [synth]: synthesis of every library cell on both
    back ends, then (unless 'synth' is given) the block; reports/bench.md."""
    from .flow import BUILD
    synth = {b: synth_seconds(list(CELLS), b) for b in BACKENDS}
    block = None if "synth" in names else block_seconds(BUILD / "bench" / "block")
    text = write_report(synth, block, command(names))
    say(text)
    say(f"[bench] {REPORT.relative_to(ROOT)}")
    return synth, block

