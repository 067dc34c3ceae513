"""make mc (issue 9): mismatch Monte Carlo of every shifter topology.

At VDDL 0.4 V and corners.MC (tt/27 C), for each topology of the sweep
(sweep.topologies), MC_N samples (default 1000) of the acceptance bench
(shifter.py ``shifter_bench_mc``: the same deck builder, stimulus, load and
measurements) on the kit's mismatch models: the ``tt_mm`` section of
sky130.lib.spice (MC_MM_SWITCH=1), in which every device instance draws its
own AGAUSS threshold offset scaled by 1/sqrt(W L mult).  Sample i runs with
ngspice's ``setseed MC_SEED + i`` and ``mc_source``, so a rerun gives the same
figures; chunks of CHUNK samples are one ngspice run each, in parallel on
udvolt.engine's workers (udvolt.library.jobs()), one progress line per chunk,
cached like every bench.

Per sample, without the held step (the bench's 100 kHz part, ``hold=False``):
delay = mean of the rise and fall delays (50 % VDDL to 50 % VDDH), energy per
transition (both supplies, the half period's static current included), and
whether it converts (X within 5 % of its rail at the end of every half
period).  The time step at the edges is MC_STEP_PS (100 ps; the sweep and the
acceptance use 20 ps: the nominal sample differs by well under 1 % in delay).
"""
from __future__ import annotations

import math
import os
import statistics
import time
from pathlib import Path
from typing import Callable, Sequence

from udvolt import engine
from udvolt.corners import MC, corner as get_corner
from udvolt.library import ROOT, jobs

from . import shifter as sh
from .sweep import provenance, topologies

VDDL = 0.4
MC_SEED = 20260916          # sample i: setseed MC_SEED + i
MC_N = 1000                 # samples per topology (environment MC_N)
CHUNK = 50                  # samples per ngspice run
MC_STEP_PS = 100.0
# the paper's spread, sigma/mu
PAPER = {"delay": 0.21, "energy": 0.26}


def samples(net: Path, cell: str, load_f: float, n: int, workdir: Path, *, seed: int = MC_SEED,
            chunk: int = CHUNK, n_jobs: int | None = None,
            say: Callable[[str], None] = print) -> list[sh.ShifterResult]:
    """``n`` mismatch samples of ``cell`` (seeds seed .. seed+n-1), in chunks on udvolt.engine's
    workers (``n_jobs`` is kept for callers: the engine's cluster sets the parallelism)."""
    sh._one_thread_per_ngspice()
    seeds = list(range(seed, seed + n))
    chunks = [seeds[k:k + chunk] for k in range(0, n, chunk)]
    done = [0]

    def each(i, out):
        rs, seconds = out
        ch = chunks[i]
        done[0] += 1
        ok = sum(r.converts for r in rs)
        say(f"[mc {cell} {done[0]}/{len(chunks)}] seeds {ch[0]}..{ch[-1]}: {ok}/{len(rs)} convert "
            f"({'cached' if rs[0].seconds == 0 else f'{seconds:.0f} s'})")

    args = [(net, cell, load_f, workdir, ch) for ch in chunks]
    return [r for rs, _ in engine.map_tasks(_chunk, args, label=f"mc-{cell}", each=each) for r in rs]


def _chunk(args) -> tuple:
    """One chunk of samples, one ngspice run (an engine task): the results and seconds."""
    net, cell, load_f, workdir, ch = args
    t0 = time.monotonic()
    rs = sh.shifter_bench_mc(net, cell, MC, VDDL, load_f, workdir, seeds=ch, fine_ps=MC_STEP_PS)
    return rs, time.monotonic() - t0


def _spread(xs: Sequence[float]) -> dict:
    if not xs:
        return {"n": 0, "mean": None, "sigma": None, "sigma_mu": None}
    mu = statistics.fmean(xs)
    sd = statistics.stdev(xs) if len(xs) > 1 else 0.0
    return {"n": len(xs), "mean": mu, "sigma": sd, "sigma_mu": sd / mu if mu else None}


def stats(rs: Sequence[sh.ShifterResult]) -> dict:
    """Delay (ns, converting samples) and energy (fJ, every sample) spread and
    the fraction of samples that fail to convert."""
    conv = [r for r in rs if r.converts]
    return {"n": len(rs), "fail": 1 - len(conv) / len(rs) if rs else None,
            "delay_ns": _spread([r.delay_ps / 1e3 for r in conv]),
            "rise_ns": _spread([r.rise_ps / 1e3 for r in conv]),
            "fall_ns": _spread([r.fall_ps / 1e3 for r in conv]),
            "energy_fj": _spread([r.energy_fj for r in rs]),
            "energy_conv_fj": _spread([r.energy_fj for r in conv])}


def to_md(st: dict[str, dict], meta: dict) -> str:
    c = get_corner(MC)

    def f(s, k, fmt):
        v = s[k]
        return "-" if v is None else format(v, fmt)

    out = ["# Mismatch Monte Carlo of the shifter topologies (issue 9)", "",
           f"Written by `make mc` from {meta['provenance']}: {meta['n']} samples per topology, seed "
           f"{MC_SEED} (sample i: ngspice `setseed {MC_SEED} + i`, then `mc_source`), "
           f"{meta['seconds']:.0f} s on {meta['jobs']} jobs.", "",
           f"VDDL {VDDL} V, {c.label}, the kit's mismatch models (section `{c.section}_mm` of "
           "sky130.lib.spice: MC_MM_SWITCH=1, every device instance of the extracted netlist draws its own "
           "threshold offset). Bench: shifter.py `shifter_bench_mc`, the acceptance's deck builder and "
           f"stimulus (100 kHz, load {meta['load_f'] * 1e15:.2f} fF) without the held step, step "
           f"{MC_STEP_PS:g} ps at the edges. Delay: mean of rise and fall (50 % VDDL to 50 % VDDH), over the "
           "samples that convert; energy per transition over every sample; fails: X not within 5 % of its "
           "rail at the end of every 5 us half period.", "",
           "| topology | samples | fail to convert | delay mean ns | sigma ns | sigma/mu | "
           "energy mean fJ | sigma fJ | sigma/mu |",
           "|---|---|---|---|---|---|---|---|---|"]
    for cell, s in st.items():
        d, e = s["delay_ns"], s["energy_fj"]
        out.append(f"| {cell} | {s['n']} | {s['fail'] * 100:.1f} % | {f(d, 'mean', '.1f')} | "
                   f"{f(d, 'sigma', '.1f')} | {f(d, 'sigma_mu', '.3f')} | {f(e, 'mean', '.0f')} | "
                   f"{f(e, 'sigma', '.0f')} | {f(e, 'sigma_mu', '.3f')} |")
    out.append(f"| paper | | | | | {PAPER['delay']} | | | {PAPER['energy']} |")
    out += ["", "Rise and fall apart (converting samples), sigma/mu: "
            + "; ".join(f"{cell} rise {f(s['rise_ns'], 'sigma_mu', '.3f')}, fall "
                        f"{f(s['fall_ns'], 'sigma_mu', '.3f')}" for cell, s in st.items()) + ".", "",
            "![histograms](mc_hist.png)", ""]
    return "\n".join(out)


def plot(res: dict[str, Sequence[sh.ShifterResult]], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for k, (cell, rs) in enumerate(res.items()):
        d = [r.delay_ps / 1e3 for r in rs if r.converts]
        e = [r.energy_fj for r in rs]
        if d:
            a1.hist(d, bins=40, histtype="step", color=f"C{k}", label=f"{cell} ({len(d)})")
        lo, hi = min(e), max(e)
        bins = [lo * (hi / lo) ** (j / 40) for j in range(41)] if 0 < lo < hi else 40
        a2.hist(e, bins=bins, histtype="step", color=f"C{k}", label=cell)
    a1.set_xlabel("delay, converting samples (ns)")
    a2.set_xlabel("energy per transition (fJ)")
    a2.set_xscale("log")
    for a in (a1, a2):
        a.set_ylabel("samples")
        a.legend(fontsize=7)
    fig.suptitle(f"mismatch MC, VDDL {VDDL} V, {get_corner(MC).label}, seed {MC_SEED}", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def run(names=()):
    """python -m udvolt mc [topology ...]: MC_N samples per topology, reports/mc.md and
    reports/mc_hist.png (with names: those only, build/results/mc_partial.json)."""
    from udvolt import flow
    t0 = time.monotonic()
    n = int(os.environ.get("MC_N", MC_N))
    if n < 2:
        raise SystemExit(f"udvolt mc: MC_N={n}: at least 2 samples")
    cells = topologies(names)
    _, load = flow.shifter_load("mc")
    res = {}
    for c in cells:
        flow.say(f"[mc] {c.name}: {n} samples at VDDL {VDDL} V, {get_corner(MC).label}, seed {MC_SEED}")
        res[c.name] = samples(flow.shifter_netlist(c.name), c.name, load, n, flow.SHIFTER_WORK / "mc",
                              say=flow.say)
    st = {cell: stats(rs) for cell, rs in res.items()}
    for cell, s in st.items():
        d, e = s["delay_ns"], s["energy_fj"]
        flow.say(f"[mc] {cell}: fail {s['fail'] * 100:.1f} %, delay sigma/mu {_fmt(d['sigma_mu'])}, "
                 f"energy sigma/mu {_fmt(e['sigma_mu'])} (paper {PAPER['delay']}, {PAPER['energy']})")
    cmd = "make mc" + (f" MC_N={n}" if n != MC_N else "")
    meta = {"provenance": provenance(cmd if not names else f"python -m udvolt mc {' '.join(names)}"),
            "n": n, "seconds": time.monotonic() - t0, "jobs": jobs(), "load_f": load, "seed": MC_SEED}
    flow.save("mc" if not names else "mc_partial", {"meta": meta, "stats": st})
    if names:
        return st
    rep = ROOT / "reports"
    rep.mkdir(exist_ok=True)
    (rep / "mc.md").write_text(to_md(st, meta))
    plot(res, rep / "mc_hist.png")
    flow.say("[mc] reports/mc.md, reports/mc_hist.png")
    return st


def _fmt(v):
    return "-" if v is None or (isinstance(v, float) and math.isnan(v)) else f"{v:.3f}"
