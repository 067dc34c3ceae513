"""make sweep (issue 9): every shifter topology over VDDL at the sweep corners.

For each topology of the library (the X1 cell of every shifter topology in
udvolt.library: udvolt_lsdcvs_1 and the cells tagged ``rival``), VDDL 0.20 to
0.60 V in 0.05 V steps, at corners.SWEEP (tt/27, fs/-25, sf/125, sf/-25), the
acceptance bench (characterise/shifter.py ``shifter_bench``: 100 kHz input,
50 us held step, the same load 20 x C_in(udvolt_inv_1), the same step) on the
Magic-extracted netlists of the cells step.  Points run in parallel on
udvolt.engine's workers (udvolt.library.jobs()), one progress line each; a
point whose deck and netlist are unchanged is read from the bench's cache,
not rerun.

What a point reports
  converts     X ends each held state (50 us high, 50 us low) on its correct
               rail, within RAIL_FRAC (5 %) of VDDH: the cell converts at all.
  converts at 100 kHz
               X within 5 % of its rail at the end of every 5 us half period
               (the acceptance's ``converts``): it converts within the half
               period; rise and fall delay (50 % of VDDL to 50 % of VDDH) are
               those of the 100 kHz edges.
  settles      X and the VDDH current settled within the half period after
               the held edges (shifter.py ``settles``).
  energy       per transition at 100 kHz, both supplies, static current of
               the half period included (fJ).
  leakage      standby power of the worse held state, both supplies (nW).
  winner       at each VDDL and corner: among the topologies that convert at
               100 kHz, the lowest energy x delay; if none does, among those
               that convert at all, the lowest energy; else none.
"""
from __future__ import annotations

import csv
import io
import math
import subprocess
import time
from pathlib import Path
from typing import Callable, Sequence

from udvolt import engine
from udvolt.corners import SWEEP, corner as get_corner
from udvolt.library import CELLS, ROOT, CellSpec, jobs

from . import shifter as sh

VDDLS = tuple(round(0.20 + 0.05 * k, 2) for k in range(9))   # 0.20 .. 0.60 V
FIELDS = ("cell", "corner", "vddl", "converts", "converts_100k", "rise_ps", "fall_ps", "delay_ps",
          "settle_s", "settles", "energy_fj", "standby_nw")


def topologies(names: Sequence[str] = ()) -> list[CellSpec]:
    """The X1 cell of every shifter topology in the library (the product DCVS
    shifter and every cell tagged ``rival``), or the named ones."""
    cells = [c for c in CELLS if c.shifter and c.name.endswith("_1")]
    if names:
        known = {c.name for c in cells}
        bad = [n for n in names if n not in known]
        if bad:
            raise SystemExit(f"udvolt sweep: {', '.join(bad)} is not a shifter topology; "
                             f"known: {', '.join(sorted(known))}")
        cells = [c for c in cells if c.name in names]
    return cells


def row(r: sh.ShifterResult) -> dict:
    """A sweep row from a bench result (inf settling times as None: never)."""
    d = {"cell": r.cell, "corner": r.corner, "vddl": r.vddl, "converts": bool(r.converts_held),
         "converts_100k": r.converts, "rise_ps": r.rise_ps, "fall_ps": r.fall_ps, "delay_ps": r.delay_ps,
         "settle_s": r.settle_s if r.settle_s is not None and math.isfinite(r.settle_s) else None,
         "settles": r.settles, "energy_fj": r.energy_fj, "standby_nw": r.standby_nw,
         "cached": r.seconds == 0}
    return d


def sweep_points(nets: dict[str, Path], corners: Sequence[str], vddls: Sequence[float], load_f: float,
                 workdir: Path, *, fine_ps: float, n_jobs: int | None = None,
                 say: Callable[[str], None] = print) -> list[dict]:
    """Every (topology, corner, VDDL) point through shifter_bench, on udvolt.engine's workers
    (``n_jobs`` is kept for callers: the engine's cluster sets the parallelism), one progress
    line each as it finishes."""
    sh._one_thread_per_ngspice()
    pts = [(c, cn, v) for c in nets for cn in corners for v in vddls]
    n, done = len(pts), [0]

    def each(_, out):
        (cell, cn, v), d, seconds = out
        done[0] += 1
        say(f"[sweep {done[0]}/{n}] {cell} {cn} {v:.2f} V: converts {'yes' if d['converts'] else 'no'} "
            f"(100 kHz {'yes' if d['converts_100k'] else 'no'}), rise {_ns(d['rise_ps'])} fall "
            f"{_ns(d['fall_ps'])}, {d['energy_fj']:.0f} fJ, leakage {d['standby_nw']:.3g} nW "
            f"({'cached' if d['cached'] else f'{seconds:.0f} s'})")

    args = [(p, nets[p[0]], load_f, workdir, fine_ps) for p in pts]
    return [d for _, d, _ in engine.map_tasks(_point, args, label="sweep", each=each)]


def _point(args) -> tuple:
    """One sweep point (an engine task): its (cell, corner, VDDL), row and seconds."""
    p, net, load_f, workdir, fine_ps = args
    cell, cn, v = p
    t0 = time.monotonic()
    r = sh.shifter_bench(net, cell, cn, v, load_f, workdir, fine_ps=fine_ps)
    return p, row(r), time.monotonic() - t0


def winners(rows: Sequence[dict]) -> dict[tuple[str, float], str | None]:
    """(corner, VDDL) -> the winning topology (module docstring), or None."""
    out: dict[tuple[str, float], str | None] = {}
    for key in sorted({(r["corner"], r["vddl"]) for r in rows}):
        here = [r for r in rows if (r["corner"], r["vddl"]) == key]
        fast = [r for r in here if r["converts_100k"]]
        slow = [r for r in here if r["converts"]]
        if fast:
            out[key] = min(fast, key=lambda r: r["energy_fj"] * r["delay_ps"])["cell"]
        elif slow:
            out[key] = min(slow, key=lambda r: r["energy_fj"])["cell"]
        else:
            out[key] = None
    return out


def provenance(command: str) -> str:
    """'commit <sha>[ (+ uncommitted changes)], command `<command>`'."""
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    sha = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", "src", "cells")
    return f"commit {sha}{' (+ uncommitted changes in src/ or cells/)' if dirty else ''}, command `{command}`"


def to_csv(rows: Sequence[dict]) -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=FIELDS, lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow({k: _csv(r[k]) for k in FIELDS})
    return buf.getvalue()


def _csv(v):
    if isinstance(v, bool):
        return "yes" if v else "no"
    if v is None:
        return ""
    if isinstance(v, float):
        return f"{v:.6g}"
    return v


def to_md(rows: Sequence[dict], meta: dict) -> str:
    cells = sorted({r["cell"] for r in rows}, key=lambda c: (c != "udvolt_lsdcvs_1", c))
    corners = [c for c in SWEEP if any(r["corner"] == c for r in rows)]
    win = winners(rows)
    by = {(r["cell"], r["corner"], r["vddl"]): r for r in rows}
    out = [
        "# VDDL sweep of the shifter topologies (issue 9)",
        "",
        f"Written by `make sweep` from {meta['provenance']}. {len(rows)} points, "
        f"{meta['seconds']:.0f} s on {meta['jobs']} jobs ({meta['cached']} read from the bench cache).",
        "",
        f"Bench: characterise/shifter.py `shifter_bench` (the acceptance's), Magic-extracted netlists with "
        f"parasitic C, VDDH {sh.VDDH} V, load {meta['load_f'] * 1e15:.2f} fF (20 x C_in of udvolt_inv_1), "
        f"A a 100 kHz square wave 0..VDDL with 1 ns edges, then a {sh.HOLD_S * 1e6:.0f} us held step each "
        f"way; max step {meta['step_ps']} ps at the edges. Corners ({', '.join(get_corner(c).label for c in corners)}) "
        "from udvolt.corners.SWEEP.",
        "",
        "- **conv**: X ends both held states on its correct rail (within 5 % of VDDH); "
        "**100k**: X within 5 % of its rail at the end of every 5 us half period, i.e. converts within the "
        "half period (the acceptance's test); **settles**: X and the VDDH current settled within the half "
        "period after the held edges.",
        "- **rise / fall**: 50 % VDDL to 50 % VDDH at the 100 kHz edges (- : X did not cross within the "
        "half period); **E**: energy per transition at 100 kHz, both supplies, static current of the half "
        "period included; **leak**: standby power of the worse held state, both supplies.",
        "- **winner**: among the topologies that convert at 100 kHz, the lowest energy x delay; if none "
        "does, among those that convert at all, the lowest energy; '-' if none converts.",
        "",
    ]
    for cn in corners:
        out += [f"## {get_corner(cn).label} ({cn})", "",
                "| VDDL V | " + " | ".join(cells) + " | winner |",
                "|---|" + "---|" * len(cells) + "---|"]
        for v in VDDLS:
            if not any((c, cn, v) in by for c in cells):
                continue
            cols = []
            for c in cells:
                r = by.get((c, cn, v))
                cols.append("" if r is None else _cell_md(r))
            w = win.get((cn, v))
            out.append(f"| {v:.2f} | " + " | ".join(cols) + f" | {w or '-'} |")
        out += ["", f"![delay-energy {cn}](sweep_{cn}.png)", ""]
    counts: dict[str, int] = {}
    for w in win.values():
        counts[w or "none"] = counts.get(w or "none", 0) + 1
    out += ["## Wins", "", "Points won (of " + str(len(win)) + "): "
            + ", ".join(f"{k} {n}" for k, n in sorted(counts.items(), key=lambda t: -t[1])) + ".", ""]
    out += ["Cell entries: conv / 100k / settles, rise / fall, E, leak. Every figure: reports/sweep.csv.", ""]
    return "\n".join(out)


def _cell_md(r: dict) -> str:
    flags = "/".join("y" if r[k] else "n" for k in ("converts", "converts_100k", "settles"))
    return (f"{flags}, {_ns(r['rise_ps'])} / {_ns(r['fall_ps'])}, {r['energy_fj']:.0f} fJ, "
            f"{r['standby_nw']:.3g} nW")


def plot(rows: Sequence[dict], cn: str, path: Path) -> None:
    """Delay-energy plane at corner ``cn``: one line per topology through its
    VDDL points with both delays found (filled: converts at 100 kHz)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=80)
    cells = sorted({r["cell"] for r in rows}, key=lambda c: (c != "udvolt_lsdcvs_1", c))
    for k, c in enumerate(cells):
        pts = sorted((r for r in rows if r["cell"] == c and r["corner"] == cn and r["delay_ps"]),
                     key=lambda r: r["vddl"])
        if not pts:
            ax.plot([], [], color=f"C{k}", label=f"{c} (no 100 kHz delay)")
            continue
        xs = [r["delay_ps"] / 1e3 for r in pts]
        ys = [r["energy_fj"] for r in pts]
        ax.plot(xs, ys, "-", color=f"C{k}", label=c)
        for r, x, y in zip(pts, xs, ys):
            ax.plot([x], [y], "o", color=f"C{k}", mfc=f"C{k}" if r["converts_100k"] else "none")
            ax.annotate(f"{r['vddl']:.2f}", (x, y), textcoords="offset points", xytext=(3, 3), fontsize=7)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("delay at 100 kHz, mean of rise and fall (ns)")
    ax.set_ylabel("energy per transition (fJ)")
    ax.set_title(f"{get_corner(cn).label}: VDDL (V) beside each point; hollow: not within the half period",
                 fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write_reports(rows: Sequence[dict], meta: dict, outdir: Path) -> list[Path]:
    outdir.mkdir(parents=True, exist_ok=True)
    paths = [outdir / "sweep.csv", outdir / "sweep.md"]
    paths[0].write_text(to_csv(rows))
    paths[1].write_text(to_md(rows, meta))
    for cn in SWEEP:
        if any(r["corner"] == cn for r in rows):
            p = outdir / f"sweep_{cn}.png"
            plot(rows, cn, p)
            paths.append(p)
    return paths


def run(names=()):
    """python -m udvolt sweep [topology ...]: the whole sweep, reports/sweep.* (with
    names: those topologies only, results in build/results/sweep_partial.json)."""
    from udvolt import flow
    t0 = time.monotonic()
    cells = topologies(names)
    _, load = flow.shifter_load("sweep")
    nets = {c.name: flow.shifter_netlist(c.name) for c in cells}
    flow.say(f"[sweep] {len(cells)} topologies ({', '.join(nets)}) x {len(SWEEP)} corners x "
             f"{len(VDDLS)} VDDL = {len(cells) * len(SWEEP) * len(VDDLS)} points on {jobs()} jobs")
    rows = sweep_points(nets, SWEEP, VDDLS, load, flow.SHIFTER_WORK / "bench",
                        fine_ps=flow.SHIFTER_STEP_PS, say=flow.say)
    meta = {"provenance": provenance("make sweep" if not names else "python -m udvolt sweep " + " ".join(names)),
            "seconds": time.monotonic() - t0, "jobs": jobs(), "load_f": load,
            "step_ps": flow.SHIFTER_STEP_PS, "cached": sum(r["cached"] for r in rows)}
    flow.save("sweep" if not names else "sweep_partial", {"meta": meta, "rows": rows})
    if names:
        return rows
    for p in write_reports(rows, meta, ROOT / "reports"):
        flow.say(f"[sweep] {p.relative_to(ROOT)}")
    return rows


def _ns(ps):
    return "-" if ps is None else (f"{ps / 1e3:.1f} ns" if ps < 1e6 else f"{ps / 1e6:.2f} us")
