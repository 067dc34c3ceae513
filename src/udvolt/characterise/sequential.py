"""The clocked bench of the sequential cells (issue 18): a latch or flip-flop, on its
Magic-extracted netlist (or any netlist: the CDL schematic, the kit's cell), against
its Verilog model.

One stimulus serves every sequential cell: ``STIMULUS`` is a list of input edges, one
at the start of each interval of ``INTERVAL_NS`` (the first interval has none), on the
cell's clock (a latch's enable) and its data input, 100 ps ramps.  It takes the clock
through rising edges with D at 0 and at 1 and falling edges with D at 0 and at 1, and
toggles D two to four times in every phase in which the clock stands still.  The
expected Q of every interval comes from the cell's own Verilog model, run in Icarus
Verilog on the same edges (``expected_q``): a flip-flop's Q changes only at rising
CLK edges, a latch's follows D while GATE is high and holds while it is low; Q is x
until the model's first capture, and those intervals are not judged.

ngspice (the project's plumbing, characterise/spice.py: one thread per run) writes Q at
every time point, at most ``SAMPLE_PS`` apart, and each interval is judged where the
verdict is computed here:

* ``settled_level``: Q at the end of every interval (10 ps before the next edge)
  within ``LEVEL_FRAC`` = 5 % of VDDH of the model's rail;
* ``held``: in every interval where the model holds Q (an input edge that does not
  capture: D toggling away from the capturing edge, the clock's other edge), Q within
  ``GLITCH_FRAC`` = 10 % of VDDH of its rail at every time point (no glitch);
* ``captured``: after every edge where the model changes Q, Q within 5 % of VDDH of
  its new rail within ``CAPTURE_NS`` of the edge and from then to the interval's end;
* ``exercised``: the stimulus, against the model, did what issue 18 asks of the bench
  (``coverage``): D = 0 and D = 1 at rising and at falling clock edges, Q captured
  rising and falling at clock edges, Q held at 0 and at 1 while D toggles, and at
  least two D toggles in every phase of the clock after its first edge.

The cell passes at a corner when every judged interval passes all of its verdicts and
the stimulus is exercised.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

from udvolt.gates import gate

from . import spice
from .verilog_truth import VerilogModelError, run_testbench, testbench_head, testbench_tail

INTERVAL_NS = 4.0      # one input edge at the start of each interval
EDGE_PS = 100.0        # input ramps, 0-100 %
SAMPLE_PS = 5.0        # ngspice's largest time step: Q is judged at every point
LEVEL_FRAC = 0.05      # settled: within 5 % of VDDH of the rail
GLITCH_FRAC = 0.10     # held: within 10 % of VDDH of the rail at every point
CAPTURE_NS = 2.0       # a capture settles within the first half of its interval
LEVEL_BEFORE_PS = 10.0  # the settled level is read this long before the next edge
MIN_TOGGLES = 2        # D toggles in every phase of the clock (after its first edge)

# The input edges, one per interval: ("C", v) the clock to v, ("D", v) the data to v;
# the first interval holds C = 0, D = 0.  Against a rising-edge flip-flop: captures
# of 0 at interval 1, of 1 at 16, of 0 at 25; the falling edges at 5 (D = 1) and 20
# (D = 0) must not capture.  Against a latch transparent while high: Q follows D in
# the high phases (1-4, 9-11, 16-19, 25-27), captures 0 at the opening edge 9 and 1 at
# 16, and holds 1 from 5 and 0 from 12, 20 and 28 while D toggles.
STIMULUS: tuple[tuple[str, int] | None, ...] = (
    None,
    ("C", 1), ("D", 1), ("D", 0), ("D", 1),
    ("C", 0), ("D", 0), ("D", 1), ("D", 0),
    ("C", 1), ("D", 1), ("D", 0),
    ("C", 0), ("D", 1), ("D", 0), ("D", 1),
    ("C", 1), ("D", 0), ("D", 1), ("D", 0),
    ("C", 0), ("D", 1), ("D", 0), ("D", 1), ("D", 0),
    ("C", 1), ("D", 1), ("D", 0),
    ("C", 0), ("D", 1), ("D", 0),
)


class StimulusError(ValueError):
    """A stimulus the bench cannot apply (an edge that changes nothing, an unknown pin)."""


def input_states(events: Sequence[tuple[str, int] | None]) -> list[dict[str, int]]:
    """{"C": clock, "D": data} in each interval."""
    state, out = {"C": 0, "D": 0}, []
    for k, ev in enumerate(events):
        if ev is not None:
            pin, v = ev
            if pin not in state or v not in (0, 1) or state[pin] == v or k == 0:
                raise StimulusError(f"interval {k}: edge {ev} changes nothing or names no input")
            state = {**state, pin: v}
        elif k:
            raise StimulusError(f"interval {k} has no edge")
        out.append(dict(state))
    return out


# --------------------------------------------------------------------------
# the model's Q


def expected_q(verilog: Path, module: str, clock: str, data: str, output: str,
               events: Sequence[tuple[str, int] | None], interval_ns: float = INTERVAL_NS) -> list[int | None]:
    """Q of the Verilog model in each interval (None: x or z), from Icarus Verilog on the
    same edges at the same times, read in the middle of each interval."""
    states = input_states(events)
    pins = {"C": clock, "D": data}
    half = f"{interval_ns / 2:g}"
    lines = testbench_head(module, [clock, data], [output])
    lines += [f"    {clock} = {states[0]['C']}; {data} = {states[0]['D']};"]
    for k, ev in enumerate(events):
        if ev is not None:
            lines.append(f"    #{half} {pins[ev[0]]} = {ev[1]};")
        lines.append(f'    #{half} $display("S {k} %b", {output});')
    lines += testbench_tail()
    got = dict(re.findall(r"^S (\d+) (\S+)$", run_testbench(verilog, lines), re.M))
    if len(got) != len(events):
        raise VerilogModelError(f"{verilog}: the model gave Q for {len(got)} of {len(events)} intervals")
    return [int(got[str(k)]) if got[str(k)] in ("0", "1") else None for k in range(len(events))]


# --------------------------------------------------------------------------
# what the stimulus exercises


def coverage(events: Sequence[tuple[str, int] | None], want: Sequence[int | None]) -> dict[str, int]:
    """Counts of what the stimulus does to the model: clock edges by D, captures by
    direction (at clock edges, and in all), D toggles with Q held at 0 and at 1, and the
    fewest D toggles in a phase of the clock after its first edge."""
    states = input_states(events)
    cov = {k: 0 for k in ("rise_d0", "rise_d1", "fall_d0", "fall_d1", "capture_up", "capture_down",
                          "clock_capture_up", "clock_capture_down", "hold_q0_toggles", "hold_q1_toggles")}
    phases: list[int] = []
    for k, ev in enumerate(events):
        if ev is None:
            continue
        pin, v = ev
        prev, now = want[k - 1], want[k]
        changed = prev is not None and now is not None and prev != now
        if pin == "C":
            cov[f"{'rise' if v else 'fall'}_d{states[k]['D']}"] += 1
            phases.append(0)
            if changed:
                cov[f"clock_capture_{'up' if now else 'down'}"] += 1
        elif phases:
            phases[-1] += 1
        if changed:
            cov[f"capture_{'up' if now else 'down'}"] += 1
        elif pin == "D" and now is not None and prev == now:
            cov[f"hold_q{now}_toggles"] += 1
    cov["min_phase_toggles"] = min(phases) if phases else 0
    return cov


@gate("seq-coverage", "the clocked bench's stimulus, against the cell's Verilog model: D = 0 and D = 1 at rising "
      "and at falling clock edges, Q captured rising and falling at clock edges, Q held at 0 and at 1 while D "
      "toggles, and at least 2 D toggles (MIN_TOGGLES) in every phase of the clock after its first edge")
def exercised(cov: Mapping[str, int]) -> bool:
    """The stimulus ``coverage`` counted exercises what issue 18 asks of the bench."""
    return all(cov[k] >= 1 for k in cov if k != "min_phase_toggles") and cov["min_phase_toggles"] >= MIN_TOGGLES


# --------------------------------------------------------------------------
# the verdicts


@gate("seq-level", "Q at the end of every interval (LEVEL_BEFORE_PS before the next input edge) within 5 % of "
      "VDDH (LEVEL_FRAC) of the rail the Verilog model gives, on either side of it")
def settled_level(v: float, want: int, vddh: float) -> bool:
    """Q's level ``v`` (V) sits on the rail of bit ``want``."""
    return abs(v - want * vddh) <= LEVEL_FRAC * vddh


@gate("seq-hold", "in every interval where the Verilog model holds Q (an input edge that does not capture), Q "
      "within 10 % of VDDH (GLITCH_FRAC) of its rail at every time point (SAMPLE_PS apart at most): no glitch up "
      "or down")
def held(samples: Sequence[float], want: int, vddh: float) -> bool:
    """Every sample of Q (V) in a hold interval within GLITCH_FRAC of the rail of bit ``want``."""
    return bool(samples) and all(abs(v - want * vddh) <= GLITCH_FRAC * vddh for v in samples)


@gate("seq-capture", "after every input edge at which the Verilog model changes Q, Q within 5 % of VDDH of its "
      "new rail within CAPTURE_NS = 2 ns of the edge and from then to the end of the interval, rising and falling")
def captured(settle_s: float | None) -> bool:
    """A capture's settling time (s after the edge; None: not on its rail at the interval's end)."""
    return settle_s is not None and settle_s <= CAPTURE_NS * 1e-9


@dataclass
class Interval:
    k: int
    t0: float            # its input edge starts (s)
    t1: float            # the next one starts
    edge: str            # "CLK rise", "D fall", ... ("" for the first)
    want: int | None     # the model's Q
    prev: int | None     # the model's Q in the interval before

    @property
    def kind(self) -> str:
        if self.want is None:
            return "unknown"
        return "hold" if self.prev == self.want else "capture"


@dataclass
class Check:
    k: int
    kind: str            # "capture" or "hold"
    edge: str
    want: int
    level: float         # Q at the end (V)
    level_ok: bool
    low: float           # Q's extremes over the interval (V)
    high: float
    held_ok: bool | None = None       # hold intervals
    settle_s: float | None = None     # capture intervals: Q on its new rail from this long after the edge
    delay_s: float | None = None      # capture intervals: edge 50 % to Q 50 %
    captured_ok: bool | None = None

    @property
    def ok(self) -> bool:
        return self.level_ok and self.held_ok is not False and self.captured_ok is not False

    def describe(self, vddh: float) -> str:
        what = [f"interval {self.k} ({self.edge or 'start'}, {self.kind} Q={self.want}): end {self.level:.3f} V"]
        if self.kind == "hold":
            what.append(f"Q {self.low:.3f}..{self.high:.3f} V")
        else:
            what.append("never settled" if self.settle_s is None else f"settled {self.settle_s * 1e9:.2f} ns")
        return ", ".join(what)


def intervals(events: Sequence[tuple[str, int] | None], want: Sequence[int | None], clock: str, data: str,
              interval_ns: float = INTERVAL_NS) -> list[Interval]:
    T = interval_ns * 1e-9
    pins = {"C": clock, "D": data}
    out = []
    for k, ev in enumerate(events):
        edge = "" if ev is None else f"{pins[ev[0]]} {'rise' if ev[1] else 'fall'}"
        out.append(Interval(k, k * T, (k + 1) * T, edge, want[k], want[k - 1] if k else None))
    return out


def _at(t: Sequence[float], v: Sequence[float], x: float) -> float:
    """v at time x, linear between time points."""
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return v[0]
    if x >= t[hi]:
        return v[hi]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if t[mid] <= x else (lo, mid)
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def judge(t: Sequence[float], q: Sequence[float], ivs: Sequence[Interval], vddh: float,
          edge_ps: float = EDGE_PS) -> list[Check]:
    """Every interval the model knows Q in, judged on the waveform (t, q) by the gates."""
    out = []
    for iv in ivs:
        if iv.want is None:
            continue
        idx = [i for i, ti in enumerate(t) if iv.t0 <= ti <= iv.t1]
        seg = [q[i] for i in idx]
        level = _at(t, q, iv.t1 - LEVEL_BEFORE_PS * 1e-12)
        c = Check(iv.k, iv.kind, iv.edge, iv.want, level, settled_level(level, iv.want, vddh),
                  min(seg), max(seg))
        if iv.kind == "hold":
            c.held_ok = held(seg, iv.want, vddh)
        else:
            rail = iv.want * vddh
            off = [i for i in idx if abs(q[i] - rail) > LEVEL_FRAC * vddh]
            if not off:
                c.settle_s = 0.0
            elif off[-1] != idx[-1]:
                c.settle_s = t[off[-1] + 1] - iv.t0
            half, mid = vddh / 2, iv.t0 + edge_ps * 0.5e-12
            # Q through VDDH/2, linear between time points
            cross = [t[i - 1] + (half - q[i - 1]) * (t[i] - t[i - 1]) / (q[i] - q[i - 1]) for i in idx[1:]
                     if (q[i - 1] - half) * (q[i] - half) <= 0 and q[i] != q[i - 1]]
            c.delay_s = cross[0] - mid if cross else None
            c.captured_ok = captured(c.settle_s)
        out.append(c)
    return out


# --------------------------------------------------------------------------
# the bench


@dataclass
class SequentialResult:
    cell: str
    corner: str
    vddh: float
    checks: list[Check]
    coverage: dict
    t: list[float] = field(repr=False)
    q: list[float] = field(repr=False)
    intervals: list[Interval] = field(repr=False)
    workdir: Path | None = None
    seconds: float = 0.0

    @property
    def exercised(self) -> bool:
        return exercised(self.coverage)

    @property
    def failures(self) -> list[Check]:
        return [c for c in self.checks if not c.ok]

    @property
    def passed(self) -> bool:
        return self.exercised and not self.failures and bool(self.checks)

    def summary(self) -> dict:
        """What build/results keeps: the verdict, the worst figure of each kind, the failures."""
        v = self.vddh
        ends = {b: [c.level for c in self.checks if c.want == b] for b in (0, 1)}
        holds = {b: [c for c in self.checks if c.kind == "hold" and c.want == b] for b in (0, 1)}
        caps = {b: [c for c in self.checks if c.kind == "capture" and c.want == b] for b in (0, 1)}

        def worst(xs, fn):
            xs = [x for x in xs if x is not None]
            return fn(xs) if xs else None

        def ps(s):
            return None if s is None else round(s * 1e12, 1)

        def slowest(cs):   # None: no capture, or one that never settled
            times = [c.settle_s for c in cs]
            return None if not times or None in times else ps(max(times))

        return {
            "pass": self.passed, "exercised": self.exercised, "coverage": dict(self.coverage),
            "vddh": v, "intervals": len(self.checks),
            "captures": sum(len(x) for x in caps.values()), "holds": sum(len(x) for x in holds.values()),
            # settled levels: the worst end of an interval at each rail (V)
            "high_end_min_v": worst(ends[1], min), "low_end_max_v": worst(ends[0], max),
            # the largest excursion from the rail in a hold interval, V and fraction of VDDH
            "hold_high_min_v": worst([c.low for c in holds[1]], min),
            "hold_low_max_v": worst([c.high for c in holds[0]], max),
            "glitch_frac": worst([max(abs(c.low - c.want * v), abs(c.high - c.want * v)) / v
                                  for c in holds[0] + holds[1]], max),
            # the slowest capture to within 5 % of the rail, and edge 50 % to Q 50 %
            "settle_rise_ps": slowest(caps[1]), "settle_fall_ps": slowest(caps[0]),
            "delay_rise_ps": ps(worst([c.delay_s for c in caps[1]], max)),
            "delay_fall_ps": ps(worst([c.delay_s for c in caps[0]], max)),
            "failures": [c.describe(v) for c in self.failures],
        }


def data_input(cell) -> str:
    """A sequential cell's data input: the input that is not its clock."""
    (d,) = [i for i in cell.inputs if i != cell.clock]
    return d


def read_wrdata(path: Path) -> tuple[list[float], list[float]]:
    """(t, first vector) from ngspice ``wrdata`` with a single scale."""
    t, v = [], []
    for line in path.read_text().splitlines():
        tok = line.split()
        try:
            row = [float(x) for x in tok[:2]]
        except ValueError:
            continue     # the header
        if len(row) == 2:
            t.append(row[0])
            v.append(row[1])
    return t, v


def clocked_bench(netlist: Path, subckt: str, ports: Sequence[str], cell, corner: str, workdir: Path,
                  load_ff: float = 10.0, *, verilog: Path | None = None,
                  events: Sequence[tuple[str, int] | None] = STIMULUS,
                  port_map: Mapping[str, str] | None = None, tag: str = "") -> SequentialResult:
    """The clocked bench on ``subckt`` of ``netlist`` (ports by name: the cell's clock, data
    and output, the supplies as spice.DEFAULT_PORT_MAP maps them) at ``corner``, ``load_ff``
    on Q, against ``cell``'s Verilog model (``verilog``: another model file)."""
    clock, data, output = cell.clock, data_input(cell), cell.outputs[0]
    want = expected_q(verilog or cell.verilog, cell.name, clock, data, output, events)
    ivs = intervals(events, want, clock, data)
    pmap = spice.merged_map(port_map)
    wd = Path(workdir) / f"{subckt}-{corner}-clocked{tag}"
    wd.mkdir(parents=True, exist_ok=True)
    include = spice.prepare_netlist(netlist, wd)
    deck, cn = spice.header(corner, include, f"clocked bench {subckt} {corner}")
    vddh = cn.vddh
    deck += spice.supplies(ports, pmap, vddh, cn.vddl)
    T, tr = INTERVAL_NS * 1e-9, EDGE_PS * 1e-12
    states = input_states(events)
    for key, pin in (("C", clock), ("D", data)):
        pts = [(0.0, states[0][key] * vddh)]
        for k in range(1, len(states)):
            if states[k][key] != states[k - 1][key]:
                pts += [(k * T, states[k - 1][key] * vddh), (k * T + tr, states[k][key] * vddh)]
        deck.append(f"Vin_{pin} {spice.net(pin, pmap)} 0 {spice.pwl(pts)}")
    deck.append(spice.instance(subckt, ports, pmap))
    q = spice.net(output, pmap)
    deck.append(f"Cload {q} 0 {load_ff}f")
    tstop = len(events) * T
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {EDGE_PS / 10:g}p {tstop:.6g} 0 {SAMPLE_PS:g}p",
             f"wrdata q.txt v({q})",
             f"meas tran qend FIND v({q}) AT={tstop - LEVEL_BEFORE_PS * 1e-12:.6g}",
             'echo "@@ qend $&qend"', ".endc", ".end"]
    (wd / "q.txt").unlink(missing_ok=True)
    res = spice.run(wd, deck, ["qend"], f"{subckt} {corner} clocked bench ({len(events)} intervals)", quiet=True)
    t, v = read_wrdata(wd / "q.txt")
    return SequentialResult(subckt, corner, vddh, judge(t, v, ivs, vddh), coverage(events, want), t, v, ivs,
                            wd, res["_seconds"])


def progress_line(name: str, r: SequentialResult) -> str:
    """One line per cell and corner for `make sim`."""
    s = r.summary()

    def ns(ps):
        return "never" if ps is None else f"{ps / 1e3:.2f} ns"

    def volts(v):
        return "-" if v is None else f"{v:.3f}"

    line = (f"{name:16s} {r.corner} clocked: {'pass' if s['pass'] else 'FAIL'}; {s['captures']} captures settle "
            f"rise {ns(s['settle_rise_ps'])} fall {ns(s['settle_fall_ps'])} (limit {CAPTURE_NS:g} ns), "
            f"ends high >= {volts(s['high_end_min_v'])} low <= {volts(s['low_end_max_v'])} V of {r.vddh:g} V, "
            f"{s['holds']} holds within {100 * (s['glitch_frac'] or 0):.2f} % of VDDH of the rail "
            f"(limit {100 * GLITCH_FRAC:g} %)")
    if not s["exercised"]:
        line += f"; stimulus NOT exercised: {s['coverage']}"
    if s["failures"]:
        line += f"; {len(s['failures'])} failing: " + "; ".join(s["failures"][:3])
    return line + f" ({r.seconds:.1f} s)"


def check_cell(net: Path, cell, ports: Sequence[str], corners: Sequence[str], workdir: Path, load_ff: float,
               say=print) -> dict:
    """`make sim` for a sequential cell: the clocked bench at every corner, one line each;
    the record build/results/sim.json keeps for it."""
    rec = {}
    for corner in corners:
        r = clocked_bench(net, cell.name, ports, cell, corner, workdir, load_ff)
        rec[corner] = r.summary()
        say(f"[sim]   {progress_line(cell.name, r)}")
    return rec
