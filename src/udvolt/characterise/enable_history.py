"""The enabled shifters' EN-to-X rise after each EN-low history (which one the Liberty EN
arc must be simulated from).

While EN is low the cell is parked (every internal node but A's inverter output held at VDDH
by the EN pull-ups); when EN rises with A high, X rises once the core has flipped. How long
that takes may depend on what happened before: how long EN was low, and whether A moved
while it was. One transient per history, on the extracted netlist at a Liberty corner (its
VDDH and VDDL), A high at the end, X into the acceptance's load:

    dc              EN low and A high from the DC operating point; EN rises at T0
    low <T>         EN high and A high from DC (X high); EN falls at T0, rises T later
                    (T = 2 ns, 20 ns, 190 ns, 2 us, 20 us, 50 % to 50 %)
    A rose <T>      EN low and A low from DC; A rises at T0, EN rises T after it
    A pulsed <T>    EN high and A high from DC; EN falls at T0, A falls 20 ns later and
                    rises 190 ns after that, EN rises T after A's rise

The delay is EN's 50 % rise to X's 50 % rise; X must then end on its rail. EN's edges are
EDGE_S (0-100 %), A's A_EDGE_S, as the acceptance's. Time step at most MAX_STEP_S, with
FINE_S points for FINE_WINDOW_S after every edge of EN and A.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from udvolt.corners import corner as get_corner, spice_header

from .spice import fine_points, prepare_netlist, pwl, run, subckt_ports

T0 = 20e-9            # the first edge of every history
EDGE_S = 100e-12      # EN's edges, 0-100 %
A_EDGE_S = 1e-9       # A's edges (the acceptance's)
AFTER_S = 4e-6        # simulated after EN's final rise (the slowest seen was 0.8 us, before the fix)
MAX_STEP_S = 1e-9
FINE_S = 20e-12
FINE_WINDOW_S = 5e-9
LOW_TIMES = (2e-9, 20e-9, 190e-9, 2e-6, 20e-6)
A_ROSE_TIMES = (2e-9, 20e-9, 190e-9, 2e-6)
A_PULSE_TIMES = (2e-9, 20e-9)
RAIL_FRAC = 0.05


def _t(s: float) -> str:
    return f"{s * 1e9:g} ns" if s < 1e-6 else f"{s * 1e6:g} us"


@dataclass(frozen=True)
class History:
    label: str
    kind: str        # dc | low | a_rose | a_pulse
    t: float = 0.0   # the history's time (s), see the module docstring

    def stimulus(self, vddh: float, vddl: float) -> tuple[list, list, float, list[float]]:
        """(EN's PWL points, A's PWL points, t of EN's final rise start, every edge's start)."""
        e, a = EDGE_S, A_EDGE_S
        if self.kind == "dc":
            ten = T0
            en = [(0, 0), (ten, 0), (ten + e, vddh)]
            ap = [(0, vddl)]
            edges = [ten]
        elif self.kind == "low":
            ten = T0 + self.t
            en = [(0, vddh), (T0, vddh), (T0 + e, 0), (ten, 0), (ten + e, vddh)]
            ap = [(0, vddl)]
            edges = [T0, ten]
        elif self.kind == "a_rose":
            ta = T0
            ten = ta + a / 2 + self.t - e / 2        # 50 % to 50 %
            en = [(0, 0), (ten, 0), (ten + e, vddh)]
            ap = [(0, 0), (ta, 0), (ta + a, vddl)]
            edges = [ta, ten]
        elif self.kind == "a_pulse":
            tf = T0 + 20e-9
            tr = tf + 190e-9
            ten = tr + a / 2 + self.t - e / 2
            en = [(0, vddh), (T0, vddh), (T0 + e, 0), (ten, 0), (ten + e, vddh)]
            ap = [(0, vddl), (tf, vddl), (tf + a, 0), (tr, 0), (tr + a, vddl)]
            edges = [T0, tf, tr, ten]
        else:
            raise ValueError(f"unknown EN history {self.kind!r}")
        return en, ap, ten, edges


HISTORIES: tuple[History, ...] = (
    (History("EN low from DC", "dc"),)
    + tuple(History(f"EN low {_t(t)}", "low", t) for t in LOW_TIMES)
    + tuple(History(f"A rose {_t(t)} before EN (EN low from DC)", "a_rose", t) for t in A_ROSE_TIMES)
    + tuple(History(f"A low for 190 ns while EN low, EN rises {_t(t)} after A", "a_pulse", t)
            for t in A_PULSE_TIMES))


def _cross(ts, vs, level, t_from, rising=True):
    """First time after t_from at which vs crosses level (linear interpolation), or None."""
    for k in range(1, len(ts)):
        if ts[k] < t_from:
            continue
        a, b = vs[k - 1], vs[k]
        if (a < level <= b) if rising else (a > level >= b):
            return ts[k - 1] + (level - a) / (b - a) * (ts[k] - ts[k - 1])
    return None


def en_rise(netlist: Path, subckt: str, corner: str, history: History, load_f: float, workdir: Path) -> dict:
    """One history: EN's 50 % rise to X's 50 % rise (s), X before EN rose and at the end."""
    c = get_corner(corner)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    include = prepare_netlist(Path(netlist), wd)
    ports = subckt_ports(include, subckt)
    nets = {"A": "a", "EN": "en", "X": "x", "VDDL": "vddl", "VDDH": "vddh", "VSS": "0"}
    en, ap, ten, edges = history.stimulus(c.vddh, c.vddl)
    tstop = ten + AFTER_S
    stretches = [(t, t + FINE_WINDOW_S) for t in edges]
    deck = spice_header(c, include, f"EN history {history.label}: {subckt}") + [
        ".options method=gear",
        f"Vvddh vddh 0 {c.vddh}", f"Vvddl vddl 0 {c.vddl}",
        f"Ven en 0 {pwl(en)}", f"Va a 0 {pwl(ap)}",
        fine_points("bp", stretches, FINE_S), "Rbp bp 0 1k",
        "Xdut " + " ".join(nets[p.upper()] for p in ports) + f" {subckt}",
        f"Cload x 0 {load_f:.6g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {FINE_S:g} {tstop:.9g} 0 {MAX_STEP_S:g}",
        "wrdata wave.txt v(en) v(x)",
        'echo "@@ done 1"', ".endc", ".end"]
    run(wd, deck, ["done"], f"EN history {subckt} {corner} {history.label}", quiet=True)
    ts, ven, vx = [], [], []
    for line in (wd / "wave.txt").read_text().splitlines()[1:]:
        p = line.split()
        ts.append(float(p[0]))
        ven.append(float(p[1]))
        vx.append(float(p[2]))
    h = c.vddh / 2
    t_en = _cross(ts, ven, h, ten - EDGE_S)
    t_x = _cross(ts, vx, h, ten - EDGE_S) if t_en is not None else None
    before = [v for t, v in zip(ts, vx) if t <= ten]
    x_before = before[-1] if before else math.nan
    x_end = vx[-1]
    ends_high = abs(x_end - c.vddh) <= RAIL_FRAC * c.vddh
    if not x_before < h:
        status, delay = "X did not fall", None       # the EN-low pulse too short to clamp X: no rise
    elif t_x is None or not ends_high:
        status, delay = "X did not rise", None
    else:
        status, delay = "rise", t_x - t_en
    return {"history": history.label, "kind": history.kind, "t_s": history.t, "status": status,
            "delay_s": delay, "x_before_v": x_before, "x_end_v": x_end, "tstop_s": tstop}


def slowest(rows: list[dict]) -> dict | None:
    """The row with the longest EN-to-X delay; a history after which X fell and did not rise
    counts as the slowest, one in which X never fell (no rise to time) does not count."""
    timed = [r for r in rows if r["status"] != "X did not fall"]
    if not timed:
        return None
    return max(timed, key=lambda r: math.inf if r["delay_s"] is None else r["delay_s"])
