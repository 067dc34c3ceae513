"""NLDM characterisation of a cell on its Magic-extracted netlist (ngspice).

Per cell and corner (udvolt.corners.LIBERTY) three kinds of run, each one
ngspice deck:

* timing: for every arc (sim.arcs: each input to each output, the other
  inputs at a value that lets it through) one transient holding 7 x 7
  instances of the cell, one per (input slew, output load), each with its own
  input ramp and its own supply sense source: per point one instance whose
  input rises at T0 and one whose input falls at T0, each from the DC state
  of the level before it, run to T0 + WINDOW.  Delay 50 % of the input swing to 50 % of VDDH;
  transition 20 %-80 % of VDDH; the input slew of the table is its 20-80 %
  time (the ramp is 0-100 % over slew / 0.6).  Internal energy per edge:
  VDDH x the charge the cell draws from its supply over that edge's run,
  less C_load x VDDH^2 on the output's rising edge (the load's
  share, which the timer counts itself).
* pin capacitance: two instances per input pin, the pin rising in one and
  falling in the other (from DC) with PIN_CAP_SLEW_NS, the charge into the pin
  over the edge / the swing.
* leakage: one instance per input state, DC operating point, sum over the
  supplies of V x I.

Runs are cached by the SHA-256 of the extracted netlist and the deck in
``cache_dir``: an unchanged cell is not re-simulated.
"""
from __future__ import annotations

import dataclasses
import hashlib
import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from udvolt.corners import LEAKAGE_GMIN_CHECK_S, LEAKAGE_GMIN_S, Corner, cache_root, corner as get_corner
from udvolt.gates import gate
from udvolt.staging import write_text_atomic

from . import libkeys, spice
from .sim import Arc, arcs

# 20-80 % input slews (ns) and output loads (pF, times the drive)
SLEWS_NS = (0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5)
LOADS_PF = (0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694)
SLEW_LO, SLEW_HI = 0.2, 0.8
WINDOW_NS = 10.0        # each edge's run, from T0
T0_NS = 1.0
TMAX_PS = 100.0         # ngspice max step in the timing runs, away from the input edges
# Time points of the logic cells' timing runs: FINE_STEP_PS apart while the input ramps (the
# row's own ramp: one deck per input slew), then each gap FINE_RATIO x the one before up to
# TMAX_PS, so that an edge lasting t has steps of a few % of t.  A uniform 25 ps max step made
# udvolt_mux2_1's small-load transitions 1.6-2x too long at tt; 2.5 ps everywhere is within 1 %
# of 1.25 ps but costs 4x; 2 ps over the 10 ps slew's ramp left udvolt_inv_1's fall_power
# (the input's coupled charge, -0.6 fJ) 1.1 % from its value at 1 ps.  STEP_CHECK: every step (TMAX_PS, FINE_STEP_PS, FINE_RATIO - 1,
# the shifters' max step and fine step) halved must move no table value by more than 1 %
# (python -m udvolt bench step; reports/liberty.md).
FINE_STEP_PS = 0.5
FINE_RATIO = 1.05
# ... or, for a slow ramp, this fraction of it (the output follows the input there, its edge
# lasting a good part of the ramp: 5 ps over the 2.5 ns ramp of the 1.5 ns slew)
FINE_RAMP_FRACTION = 1 / 500
PIN_CAP_SLEW_NS = 0.1
# Energy of an edge: the supplies' charge over its run less the instance's own
# current at the end of the run times the run (its leakage in the new state), which counts
# the energy until the output and both supply currents have settled; the run's last
# SETTLE_TAIL_FRAC must then hold no more than SETTLE_FRAC of the edge's internal energy
# (SETTLE_FLOOR_J at least) beyond that leakage, or the table is refused (edge_settled).
SETTLE_TAIL_FRAC = 0.2
SETTLE_FRAC = 0.002
# 60 aJ: 4 % of the smallest table load's C V^2 (0.5 fF at 1.8 V: 1.6 fJ).  A node that a pfet
# pulls towards 0 (udvolt_xor2_1's pm through MPC once X is low) ends in subthreshold: its current
# falls as 1/t for microseconds (64 nA at 3 ns, 1.2 nA at 100 ns, 0.45 nA at 300 ns at tt), and the
# excess over a 1/t tail's last fifths is the same whatever the window (15 aJ there, 18 aJ for
# udvolt_nor3_2's C at tt); the tables count that creep up to the window's end and no further
SETTLE_FLOOR_J = 6e-17
# the probe's settling level: the output within this fraction of VDDH of its rail
SETTLE_LEVEL = 1e-3
# the settling runs (a logic cell's table corners, a shifter's first run) hold each edge to this
# fraction of SETTLE_FRAC, so that the table points between them settle within SETTLE_FRAC
SETTLE_PROBE_MARGIN = 0.5
# leakage: the DC operating point at corners.LEAKAGE_GMIN_S and again at LEAKAGE_GMIN_CHECK_S; each state's
# leakage must agree within GMIN_TOL (GMIN_FLOOR_W at least): set by the devices, not by gmin
GMIN_TOL = 0.01
# 1e-6 nW: under a third of the kit's smallest leakage entry (3.3e-6 nW).  At ff/-40 an off
# device passes ~1e-18 A, as much as gmin 1e-19 S carries at 10 mV, so the nodes between off
# devices in a stack sit where gmin puts them and the cell's leakage, itself 1e-7 nW there, moves
# with it: udvolt_nand3_2, every input low, +1.35e-8 nW at one gmin and -1.35e-8 at the other;
# udvolt_o21ai_1 4.7e-7 against 6.1e-7 nW
GMIN_FLOOR_W = 1e-15
SUPPLIES = ("VDDH", "VDDL")
GROUND = "VSS"
LEVEL_TOL = 0.05        # an output must end its run within this fraction of its rail


@dataclass(frozen=True)
class Timing:
    """How a cell's windows are chosen.  A probe (one instance per arc at the
    slowest table point: largest input slew and load) runs ``probe_ns`` per edge
    with max step ``probe_tmax_ps``; the tables then run ``factor`` x the slowest
    edge (delay plus 0-100 % output transition) per half, rounded up to ``step_ns``
    and kept within [``min_ns``, ``max_ns``], with max step ``tmax_ps`` or, when
    that is None, ``tmax_fraction`` of the window."""
    probe_ns: float
    probe_tmax_ps: float
    factor: float
    step_ns: float
    min_ns: float
    max_ns: float
    tmax_ps: float | None = None
    tmax_fraction: float = 0.0
    sweep: bool = False      # add_arc_swept: each edge from its DC state, loads stepped in one session


# logic cells: 25 ps steps (a 50 ps step moves the transition tables by over 10 %); the
# probe runs 4 x the 10 ns the windows had before it, so a weak cell's slowest edge
# (udvolt_nor3_1, three series pfets, into the largest load: 1.709 of 1.8 V after 10 ns)
# completes and sets its own window; a cell whose edge fits 10 ns keeps the window it had
LOGIC_PROBE_NS = 4 * WINDOW_NS
LOGIC_TIMING = Timing(LOGIC_PROBE_NS, TMAX_PS, 1.5, 0.5, 2.0, LOGIC_PROBE_NS, tmax_ps=TMAX_PS)
LOGIC_SETTLE_GROWTH = 2
LOGIC_SETTLE_TRIES = 2
# level shifters at 0.4-0.45 V: delays of tens to hundreds of ns; the loads are
# stepped in one session (add_arc_swept) and the max step is 1/4000 of the window (since
# issue 17 X switches in about a nanosecond after a delay of ~100 ns: a window of a few
# hundred ns, steps under 100 ps)
SHIFTER_TIMING = Timing(4000.0, 2000.0, 2.0, 50.0, WINDOW_NS, 20000.0, tmax_fraction=1 / 300, sweep=True)
# ... and time points SHIFTER_FINE_PS apart around each arc's output edges, from
# SHIFTER_FINE_BEFORE_S before the earliest delay of a first run of the same deck without them to
# SHIFTER_FINE_AFTER_S after the latest (coarse_delays): since issue 17 X switches in ~0.4 ns after
# ~200 ns; udvolt_lsdcvs_en_1 at tt, 20-80 % transitions at the smallest load:
# 40 ps around the edges 0.359/0.246 ns, 100 ps everywhere 0.370/0.257 ns (4x the run time),
# 1/1000 of the window everywhere 0.794/0.604 ns, 1/300 with trtol 1 1.64/1.20 ns
# (80 ps: 0.360/0.247 ns, 20 ps: 0.359/0.246 ns, at 0.6 / 1.9 x the run time of 40 ps). The delays
# come from the first run, not the probe: the coarse steps move a slow edge (36 ns of 1050 at
# ff/-40, VDDL 0.45 V, against the probe's), and the same steps before the stretch keep it in place
SHIFTER_FINE_PS = 80.0
# ... or, where an arc's output edge is faster (EN -> X of the enabled shifters: a logic path in VDDH,
# 0.09 ns falls at tt), this fraction of the fastest 20-80 % transition its first run found in that
# direction. udvolt_lsdcvs_en_1 at tt, EN -> X at the smallest slew and load, fall_transition at 80 / 40 /
# 20 / 10 ps: 0.0939 / 0.0892 / 0.0888 / 0.0887 ns, rise_transition 0.1834 / 0.1820 / 0.1818 / 0.1817 ns
SHIFTER_FINE_FRACTION = 1 / 4
# The first run, which only places the stretches, steps the smallest and the largest table
# load (indices): a shifter's delay grows with its load (every cell_rise and cell_fall table of
# lib/ at 196bcf1, earliest in the first load column and latest in the last), so these two give the
# stretches the seven gave, at 2/7 of the run.  An edge that falls outside its stretch all the
# same stops the table (_check_fine), never a silent entry.
COARSE_LOADS = (0, len(LOADS_PF) - 1)
SHIFTER_FINE_BEFORE_S = 3e-9
SHIFTER_FINE_AFTER_S = 3e-9
# the probe's window grown SHIFTER_SETTLE_GROWTH x at a time, SHIFTER_SETTLE_TRIES times at most, until
# the energy has settled (700 ns at tt to 11 us: the steps after the edges' window grow, so a longer
# run costs little and one try less saves a run)
SHIFTER_SETTLE_GROWTH = 4
SHIFTER_SETTLE_TRIES = 4
# Gear integration in the shifters' runs: their windows reach tens of microseconds with steps of
# 1/300 of them, and the trapezoidal rule's step-to-step ringing of the supply currents
# (+-0.2 uA at tt, 90 us window) swamped the leakage their energy is measured against
SHIFTER_METHOD = ".options method=gear"
# after the edges' stretches each gap grows by this ratio up to the run's max step
SHIFTER_RATIO = 1.05
SHIFTER_STATIC_GROWTH = 16
# ... grown SHIFTER_SETTLE_GROWTH x at a time, SHIFTER_STATIC_TRIES times at most, while an input
# edge's energy has not settled (udvolt_lsdcvs_en_1 at ff/-40, EN rising with A low: the supply
# power dips to 68.4 pW at 300 us and climbs back to its 70.5 pW leakage only by 4 ms)
SHIFTER_STATIC_TRIES = 2


@dataclass(frozen=True)
class Window:
    """Times of a transient: every input edge at t0, from the DC state of the level before it,
    run to t1 (``window_ns`` after t0).  ``fine``: stretches (s) where time points are ``fine_ps`` apart whatever tmax_ps
    (a level shifter's output edges: a nanosecond after a delay of ~100 ns)."""
    window_ns: float = WINDOW_NS
    tmax_ps: float = TMAX_PS
    t0_ns: float = T0_NS
    fine: tuple = ()
    fine_ps: float = 0.0
    ratio: float = 1.0       # > 1: the gaps after each stretch grow by it (spice.graded_points)
    base: tuple = ()         # stretches with time points base_ps apart (graded after by ratio)
    base_ps: float = 0.0

    @property
    def t0(self) -> float:
        return self.t0_ns * 1e-9

    @property
    def t1(self) -> float:
        return (self.t0_ns + self.window_ns) * 1e-9

    def tran(self) -> str:
        return f"tran 1p {self.t1:.6g} 0 {self.tmax_ps}p"

    def points(self, node: str, end: float | None = None) -> list[str]:
        """The deck lines that force this window's fine time points (none without stretches)."""
        end = self.t1 if end is None else end
        out = []
        for tag, stretches, step in (("", self.fine, self.fine_ps), ("b", self.base, self.base_ps)):
            if not stretches:
                continue
            if self.ratio > 1:
                src = spice.graded_points(node + tag, stretches, step * 1e-12, self.ratio, self.tmax_ps * 1e-12, end)
            else:
                src = spice.fine_points(node + tag, stretches, step * 1e-12)
            out += [src, f"R{node}{tag} {node}{tag} 0 1k"]
        return out


LOGIC_WINDOW = Window()


class NotConverted(RuntimeError):
    """A shifter's output did not reach its rail within the window: no table from that run."""


@gate("liberty-output-on-rails", "every table instance's output ends its run to high at or above 95 % of VDDH "
      "and its run to low at or below 5 % of VDDH (LEVEL_TOL)")
def ends_on_rails(high_v: float, low_v: float, vddh: float) -> bool:
    """An output that ended its run to high at ``high_v`` and its run to low at ``low_v``
    (V) reached both rails: a table from a run that did not is no timing of the cell."""
    return high_v >= (1 - LEVEL_TOL) * vddh and low_v <= LEVEL_TOL * vddh


def drive(name: str) -> int:
    tail = name.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def loads_pf(name: str) -> tuple[float, ...]:
    return tuple(round(c * drive(name), 6) for c in LOADS_PF)


@dataclass
class ArcTables:
    input: str
    output: str
    sense: str                       # positive_unate or negative_unate (one state's arc)
    side: dict
    tables: dict = field(default_factory=dict)   # cell_rise, ... , rise_power, fall_power: 7x7
    when: str = ""                   # the other inputs' state ("" for a one-input cell)


@dataclass
class CellChar:
    name: str
    corner: str
    inputs: list
    outputs: list
    ports: list
    function: dict                   # output -> Liberty function
    caps: dict                       # input -> (rise pF, fall pF)
    arcs: list                       # ArcTables
    leakage: list                    # (when, nW)
    slews: tuple = SLEWS_NS
    loads: tuple = ()
    vddl: float | None = None
    cached: bool = False
    input_power: dict = field(default_factory=dict)   # input -> (when, rise pJ, fall pJ) per slew
    unsettled: dict = field(default_factory=dict)     # input -> (tail J, energy J, slew ns, edge): a shifter's
    low_inputs: tuple = ()           # inputs that swing 0..VDDL
    window_ns: float = WINDOW_NS     # each edge's run in the timing decks


# --------------------------------------------------------------------------
# Boolean function as a Liberty expression


def liberty_function(function: Callable, inputs: list[str], output: str) -> str:
    """A sum of prime implicants (Quine-McCluskey, greedy cover) of ``output``."""
    n = len(inputs)
    ones = [k for k in range(2 ** n)
            if function({x: (k >> (n - 1 - i)) & 1 for i, x in enumerate(inputs)})[output]]
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    # implicants as (value, mask) with mask bits set where the variable is free
    terms = {(k, 0) for k in ones}
    primes: set = set()
    while terms:
        nxt, used = set(), set()
        for (a, m), (b, m2) in itertools.combinations(sorted(terms), 2):
            d = a ^ b
            if m == m2 and d and not d & (d - 1) and not d & m:
                nxt.add((a & ~d, m | d))
                used |= {(a, m), (b, m2)}
        primes |= terms - used
        terms = nxt
    cover, left = [], set(ones)
    for p in sorted(primes, key=lambda t: (-bin(t[1]).count("1"), t)):
        hits = {k for k in left if (k & ~p[1]) == p[0]}
        if hits:
            cover.append(p)
            left -= hits
    prods = []
    for v, m in cover:
        lits = [("" if (v >> (n - 1 - i)) & 1 else "!") + x
                for i, x in enumerate(inputs) if not (m >> (n - 1 - i)) & 1]
        prods.append("&".join(lits))
    return "|".join(f"({p})" for p in prods)


def when(state: dict) -> str:
    return "&".join(("" if v else "!") + k for k, v in state.items())


def timing_sense(function: Callable, inputs: list[str], pin: str, output: str) -> str:
    ups = downs = False
    others = [x for x in inputs if x != pin]
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        lo, hi = function({**side, pin: 0})[output], function({**side, pin: 1})[output]
        ups |= hi > lo
        downs |= hi < lo
    return "non_unate" if ups and downs else ("negative_unate" if downs else "positive_unate")


# --------------------------------------------------------------------------
# running with a cache


def cached_run(netlist: Path, workdir: Path, deck: list[str], expect: list[str], what: str,
               cache_dir: Path | None) -> dict[str, float]:
    """spice.run, but the results of an identical (netlist, deck) pair are
    read from ``cache_dir`` instead of simulated again."""
    key = None
    if cache_dir is not None:
        h = hashlib.sha256(Path(netlist).read_bytes())
        # an .include counts by its file name only (the netlist's is the cell's; a model
        # section's carries its content hash), so the key holds across clones and build dirs
        h.update("\n".join(Path(ln.split(None, 1)[1].strip('"')).name if ln.startswith(".include") else ln
                           for ln in deck).encode())
        key = Path(cache_dir) / f"{h.hexdigest()}.json"
        if key.exists():
            return {**json.loads(key.read_text()), "_cached": 1.0}
    res = spice.run(workdir, deck, expect, what, quiet=True)
    if key is not None:
        write_text_atomic(key, json.dumps(res, sort_keys=True))
    return res


# --------------------------------------------------------------------------
# decks


class _Bench:
    """Instances of one cell, each with its own supply sense sources."""

    def __init__(self, netlist: Path, subckt: str, ports: list[str], c: Corner, workdir: Path,
                 title: str, vddl: float | None):
        self.subckt, self.ports, self.c = subckt, ports, c
        include = spice.prepare_netlist(netlist, workdir)
        self.deck, _ = spice.header(c, include, title)
        self.vsup = {"VDDH": c.vddh, "VDDL": c.vddl if vddl is None else vddl}
        self.deck += [f"Vsup_{s} sup_{s.lower()} 0 {self.vsup[s]}" for s in SUPPLIES if s in ports]

    def inst(self, tag: str, nets: dict[str, str]) -> None:
        """Instance ``tag``: signal ports on ``nets``, supplies through sense sources."""
        conn = []
        for p in self.ports:
            if p in SUPPLIES:
                conn.append(f"{p.lower()}_{tag}")
                self.deck.append(f"Vs_{p.lower()}_{tag} sup_{p.lower()} {p.lower()}_{tag} 0")
            elif p == GROUND:
                conn.append("0")
            else:
                conn.append(nets.get(p, f"nc_{p.lower()}_{tag}"))
        self.deck.append(f"X{tag} " + " ".join(conn) + f" {self.subckt}")

    def energy(self, tag: str, name: str, t_from: float, t_to: float) -> list[str]:
        """Measure lines giving ``name``: the energy (J) the supplies deliver to instance tag
        from t_from until it has settled, less its leakage: over [t_from, t_to], each supply's
        charge less the instance's own mean current over the span's last SETTLE_TAIL_FRAC (its
        leakage in the state it settled in: a mean, which a step's ringing does not move) times
        the span; and ``<name>x``: the charge beyond that current over the SETTLE_TAIL_FRAC
        before, which is ~0 once the currents have settled (edge_settled)."""
        lines = []
        parts, tails = [], []
        span = t_to - t_from
        tail = SETTLE_TAIL_FRAC * span
        for s in SUPPLIES:
            if s in self.ports:
                src = f"i(Vs_{s.lower()}_{tag})"
                q, qt, qp = f"{name}_{s.lower()}", f"{name}t_{s.lower()}", f"{name}p_{s.lower()}"
                lines += [f"meas tran {q} INTEG {src} FROM={t_from:.9g} TO={t_to:.9g}",
                          f"meas tran {qt} INTEG {src} FROM={t_to - tail:.9g} TO={t_to:.9g}",
                          f"meas tran {qp} INTEG {src} FROM={t_to - 2 * tail:.9g} TO={t_to - tail:.9g}"]
                parts.append(f"{self.vsup[s]}*({q} - {qt}*{span / tail:.9g})")
                tails.append(f"{self.vsup[s]}*({qp} - {qt})")
        lines += [f"let {name} = " + " + ".join(parts), f"let {name}x = " + " + ".join(tails)]
        return lines


def _step(t0: float, full: float, v0: float, v1: float) -> str:
    """An input at ``v0`` (its DC level) ramping to ``v1`` from t0, 0-100 % in ``full`` s."""
    return spice.pwl([(0, v0), (t0, v0), (t0 + full, v1)])


def _arc_inputs(b: _Bench, k: int, arc: Arc, highs: dict) -> None:
    for name, v in arc.side.items():
        b.deck.append(f"Vside_a{k}_{name} side_a{k}_{name.lower()} 0 {v * highs[name]}")


def _arc_inst(b: _Bench, k: int, arc: Arc, i: int, inp: str, tag: str, cl: float) -> None:
    nets = {arc.input: inp, arc.output: f"out_{tag}"}
    nets.update({x: f"side_a{k}_{x.lower()}" for x in arc.side})
    b.inst(tag, nets)
    b.deck.append(f"Cl_{tag} out_{tag} 0 {cl}p")


def add_arc(b: _Bench, k: int, arc: Arc, slews, loads, highs: dict, w: Window = LOGIC_WINDOW,
            levels: bool = False, rows: tuple | None = None) -> list[str]:
    """A logic arc's table points (``rows``: only these slew indices): per input slew and load
    two instances, ``a<k>_<i>_<j>u`` whose input rises at t0 and ``..d`` whose input falls at
    t0, each from the DC state of the level before it, so every edge starts from the same
    state however the deck is cut (an edge that follows the opposite one can find an internal
    node where that edge left it: udvolt_nor2_1's A fall with B high drew 1.80 fJ after a rise,
    2.91 fJ from DC at tt).  Returns the measure lines (names ``<q>_a<k>_<i>_<j>``).
    ``highs``: each input's high level; ``levels``: also each output's level at t1
    (``lh_``/``ll_``: after the edge that drives it high / low)."""
    _arc_inputs(b, k, arc, highs)
    hi = highs[arc.input]
    meas = []
    for i, s in enumerate(slews):
        if rows is not None and i not in rows:
            continue
        full = s * 1e-9 / (SLEW_HI - SLEW_LO)
        for tag, (v0, v1) in (("u", (0, hi)), ("d", (hi, 0))):
            inp = f"in_a{k}_{i}{tag}"
            b.deck.append(f"Vin_a{k}_{i}{tag} {inp} 0 {_step(w.t0, full, v0, v1)}")
            for j, cl in enumerate(loads):
                inst = f"a{k}_{i}_{j}{tag}"
                _arc_inst(b, k, arc, i, inp, inst, cl)
                lines = _edge_meas(b, arc, inp, inst, f"a{k}_{i}_{j}", hi, w, tag == "u")
                meas += [ln for ln in lines if levels or not ln.startswith(("meas tran lh_", "meas tran ll_"))]
    return meas


def _edge_meas(b: _Bench, arc: Arc, inp: str, inst: str, name: str, input_high: float, w: Window,
               input_rises: bool) -> list[str]:
    """The measures of one input edge at t0 (instance ``inst``, its input from its
    DC level), results ``<q>_<name>``: the output's delay, transition, level at
    t1 and the supplies' energy over [t0, t1]."""
    vdd = b.c.vddh
    out_rises = input_rises != arc.inverting
    edge, oedge = ("RISE" if input_rises else "FALL"), ("RISE" if out_rises else "FALL")
    o = f"v(out_{inst})"
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    d, t, lv, e = ("cr", "tr", "lh", "er") if out_rises else ("cf", "tf", "ll", "ef")
    return [f"meas tran {d}_{name} TRIG v({inp}) VAL={input_high / 2} {edge}=1 TARG {o} VAL={vdd / 2} {oedge}=1",
            f"meas tran {t}_{name} TRIG {o} VAL={lo if out_rises else hi} {oedge}=1 "
            f"TARG {o} VAL={hi if out_rises else lo} {oedge}=1",
            f"meas tran {lv}_{name} FIND {o} AT={w.t1 * (1 - 1e-6):.9g}"] + b.energy(inst, f"{e}_{name}", w.t0, w.t1)


def add_arc_swept(b: _Bench, k: int, arc: Arc, slews, loads, highs: dict, w: Window,
                  levels: bool = True, dirs: tuple = ("u", "d")) -> tuple[list[str], list[str]]:
    """A level shifter's arc: per input slew two instances, one whose input rises
    at t0 and one whose input falls at t0, each from the DC state of the level
    before (its self-adapting pull-ups settled: the slowest case; an edge that
    follows the previous one within the settling time is faster), run to t1.
    The load is stepped by ``alter`` between transients of one ngspice session:
    the instances' edges fall together and share the time points.  Returns
    (control lines, result names ``<q>_a<k>_<i>_<j>``), each echoed after its
    own transient."""
    _arc_inputs(b, k, arc, highs)
    hi = highs[arc.input]
    insts = []
    for i, s in enumerate(slews):
        full = s * 1e-9 / (SLEW_HI - SLEW_LO)
        for tag, (v0, v1) in (("u", (0, hi)), ("d", (hi, 0))):
            if tag not in dirs:
                continue
            inp, inst = f"in_a{k}_{i}{tag}", f"a{k}_{i}{tag}"
            b.deck.append(f"Vin_{inst} {inp} 0 {_step(w.t0, full, v0, v1)}")
            _arc_inst(b, k, arc, i, inp, inst, loads[0])
            insts.append((i, inp, inst, tag == "u"))
    if w.fine or w.base:
        b.deck += w.points(f"bpf_a{k}", end=w.t1)
    ctrl, names = [], []
    for j, cl in enumerate(loads):
        if j:
            ctrl += [f"alter Cl_{inst} = {cl}p" for _, _, inst, _ in insts]
        meas = []
        for i, inp, inst, up in insts:
            meas += _edge_meas(b, arc, inp, inst, f"a{k}_{i}_{j}", hi, w, up)
        ctrl += [f"tran 1p {w.t1:.6g} 0 {w.tmax_ps}p"] + meas + _echo(meas)
        names += _names(meas)
    if not levels:
        names = [n for n in names if not n.startswith(("lh_", "ll_"))]
    return ctrl, names


def _driven(b: _Bench, tag: str, pin: str, side: dict, highs: dict, full: float, w: Window,
            rising: bool) -> None:
    """Instance ``tag`` with ``pin`` ramped (0-100 % in ``full`` s) up (``rising``) or down at t0
    from its DC level by ``Vin_<tag>``, the other inputs held at ``side``."""
    nets = {pin: f"in_{tag}"}
    v0, v1 = (0, highs[pin]) if rising else (highs[pin], 0)
    b.deck.append(f"Vin_{tag} in_{tag} 0 {_step(w.t0, full, v0, v1)}")
    for s, v in side.items():
        nets[s] = f"side_{s.lower()}_{tag}"
        b.deck.append(f"Vside_{s}_{tag} side_{s.lower()}_{tag} 0 {v * highs[s]}")
    b.inst(tag, nets)


def add_pin_caps(b: _Bench, pins: dict[str, dict], highs: dict[str, float],
                 w: Window = LOGIC_WINDOW) -> list[str]:
    """Two instances per input pin (``pins``: input -> the others' values while it is
    ramped), ``p<k>u`` whose pin rises at t0 and ``p<k>d`` whose pin falls, each from
    its DC level; measures ``qr_p<k>``/``qf_p<k>``, the charge through each one's source."""
    full = PIN_CAP_SLEW_NS * 1e-9
    meas = []
    for k, (pin, side) in enumerate(pins.items()):
        for tag, q in ((f"p{k}u", f"qr_p{k}"), (f"p{k}d", f"qf_p{k}")):
            _driven(b, tag, pin, side, highs, full, w, tag.endswith("u"))
            # ngspice: i(V) flows + to - through the source, so the charge into the pin is -integ
            meas.append(f"meas tran {q} INTEG i(Vin_{tag}) FROM={w.t0:.6g} TO={w.t1:.6g}")
    return meas


def blocking_side(function: Callable, inputs: list[str], outputs: list[str], pin: str) -> dict | None:
    """The first state of the other inputs (binary count) under which no output
    follows ``pin``: where its toggling draws internal energy with the outputs
    still.  None when every state lets it through (an inverter's input)."""
    others = [x for x in inputs if x != pin]
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        if function({**side, pin: 0}) == function({**side, pin: 1}):
            return side
    return None


def add_input_power(b: _Bench, pins: dict[str, dict], highs: dict[str, float], slews,
                    w: Window = LOGIC_WINDOW, rows: tuple | None = None) -> list[str]:
    """Input-pin internal energy (outputs not switching): per input with a blocking
    state (``pins``: input -> that state) and input slew two instances, the pin rising
    and falling at t0 from its DC level, each one's supply energy over the run:
    ``eir_i<k>_<i>`` (pin rising), ``eif_i<k>_<i>`` (``rows``: only these slew indices)."""
    meas = []
    for k, (pin, side) in enumerate(pins.items()):
        for i, sl in enumerate(slews):
            if rows is not None and i not in rows:
                continue
            full = sl * 1e-9 / (SLEW_HI - SLEW_LO)
            for tag, e in ((f"i{k}_{i}u", f"eir_i{k}_{i}"), (f"i{k}_{i}d", f"eif_i{k}_{i}")):
                _driven(b, tag, pin, side, highs, full, w, tag.endswith("u"))
                meas += b.energy(tag, e, w.t0, w.t1)
    return meas


def add_leakage(b: _Bench, inputs: list[str], highs) -> tuple[list[str], list[dict]]:
    """One instance per input state, DC; ``p_s<k>`` = sum of V x I over the supplies."""
    states = [dict(zip(inputs, v)) for v in itertools.product((0, 1), repeat=len(inputs))] or [{}]
    lets = []
    for k, st in enumerate(states):
        tag = f"s{k}"
        nets = {}
        for x, v in st.items():
            nets[x] = f"in_{x.lower()}_{tag}"
            b.deck.append(f"Vin_{x}_{tag} {nets[x]} 0 {v * highs[x]}")
        b.inst(tag, nets)
        parts = [f"{b.vsup[s]}*i(Vs_{s.lower()}_{tag})" for s in SUPPLIES if s in b.ports]
        lets.append(f"let p_{tag} = " + " + ".join(parts))
    return lets, states


def row_window(w: Window, slew_ns: float, scale: float = 1.0) -> Window:
    """``w`` with fine time points while an input of 20-80 % slew ``slew_ns`` ramps at t0,
    graded after (FINE_STEP_PS, FINE_RATIO); ``scale``: the fine step and the growth
    times it (``w`` carries its own max step)."""
    full = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    fine_ps = max(FINE_STEP_PS, FINE_RAMP_FRACTION * full * 1e12)
    return Window(w.window_ns, w.tmax_ps, w.t0_ns, ((w.t0, w.t0 + full),),
                  fine_ps * scale, 1 + (FINE_RATIO - 1) * scale)


def all_arcs(function: Callable, inputs: list[str], outputs: list[str]) -> list[Arc]:
    """Every (input, output, state of the other inputs) under which the output follows the
    input: one timing group each, with its ``when`` (a non-unate pin's states split into its
    positive and negative ones, as the kit's Liberty writes them)."""
    out = []
    for o in outputs:
        for x in inputs:
            others = [y for y in inputs if y != x]
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo, hi = function({**side, x: 0})[o], function({**side, x: 1})[o]
                if lo != hi:
                    out.append(Arc(x, o, side, inverting=hi == 0))
    return out


def _names(lines: list[str]) -> list[str]:
    out = []
    for ln in lines:
        tok = ln.split()
        if tok[:2] == ["meas", "tran"] and not tok[2].endswith(("_vddh", "_vddl")):
            out.append(tok[2])
        elif tok[0] == "let" and not tok[1].startswith("_"):
            out.append(tok[1])
    return out


# --------------------------------------------------------------------------
# one cell at one corner


def side_for_pins(inputs: list[str], arc_list: list[Arc]) -> dict[str, dict]:
    """The other inputs' values while each input's capacitance is measured:
    those of its first arc, else all low."""
    out = {}
    for x in inputs:
        a = next((a for a in arc_list if a.input == x), None)
        out[x] = dict(a.side) if a else {y: 0 for y in inputs if y != x}
    return out


@dataclass
class Part:
    """One ngspice deck of a cell's characterisation at one corner."""
    deck: list
    names: list
    workdir: Path
    what: str
    kind: str = "arc"    # "static" (leakage, pin capacitance), "inpower" (one input slew's), "arc"


@dataclass
class Plan:
    netlist: Path
    subckt: str
    inputs: list
    outputs: list
    function: Callable
    corner: Corner
    ports: list
    arcs: list
    states: list
    highs: dict
    loads: tuple
    vddl: float | None
    parts: list          # Part: [static (leakage, pin caps), input power per input slew, the arcs']
    window: Window = LOGIC_WINDOW
    levels: bool = False
    power_pins: dict = field(default_factory=dict)   # input -> its blocking state
    arc_windows: dict = field(default_factory=dict)  # arc k -> Window with fine stretches (shifters)


def _echo(lines: list[str]) -> list[str]:
    return [f'echo "@@ {n} $&{n}"' for n in _names(lines)]


def plan(netlist: Path, subckt: str, inputs: list[str], outputs: list[str], function: Callable,
         corner: str, workdir: Path, *, vddl: float | None = None, low_inputs: tuple = (),
         window: Window = LOGIC_WINDOW, levels: bool = False, sweep: bool = False,
         probe: "Probe | None" = None, arc_loads: tuple | None = None, step_scale: float = 1.0,
         static_growth: float = SHIFTER_STATIC_GROWTH) -> Plan:
    """The decks that give every table of a cell at a corner: one for leakage and
    pin capacitance (DC then a transient), one per input slew for input-pin power, one per arc
    (a logic cell's: per arc and input slew).
    ``window``: the transients' times; ``levels``: measure every instance's
    output at the end of its run (assemble refuses a run that did not
    convert); ``sweep``: the loads stepped in one session (add_arc_swept);
    ``arc_loads``: the arc decks at these loads instead of the table's (the
    shifters' first run, COARSE_LOADS); ``step_scale``: every time step times it (1/2: the
    step check, STEP_CHECK); ``static_growth``: a shifter's static and input-power runs, times its
    arcs' window."""
    c = get_corner(corner)
    wd = Path(workdir) / c.name
    ports = spice.subckt_ports(netlist, subckt)
    arc_list = all_arcs(function, inputs, outputs)
    if step_scale != 1.0:
        window = dataclasses.replace(window, tmax_ps=window.tmax_ps * step_scale)

    def bench(tag, title):
        (wd / tag).mkdir(parents=True, exist_ok=True)
        return _Bench(netlist, subckt, ports, c, wd / tag, f"liberty {title} {subckt} {c.name}", vddl)

    b = bench("static", "leakage and pin capacitance")
    highs = {x: (b.vsup["VDDL"] if x in low_inputs else c.vddh) for x in inputs}
    loads = loads_pf(subckt)
    arc_loads = loads if arc_loads is None else tuple(arc_loads)
    lets, states = add_leakage(b, inputs, highs)
    # a shifter's static run: Gear, as its arcs, and static_growth x their window (its core
    # adapts for tens of us after EN toggles with A held: udvolt_lsdcvs_en_2 still drew 0.5 % of the
    # edge's energy beyond leakage in the last fifth of 44.8 us at tt, 1.4 % of 89.6 us at ss)
    # at the arcs' max step (steps of 1/300 of so long a window left Gear's supply current noise of a few fJ)
    sw = window if not sweep else dataclasses.replace(window, window_ns=static_growth * window.window_ns)
    if sweep:
        b.deck.append(SHIFTER_METHOD)
    meas = add_pin_caps(b, side_for_pins(inputs, arc_list), highs, sw) if inputs else []
    ctrl = [".control"]
    if meas:   # fine points over the pin ramps, graded after
        b.deck += row_window(sw, PIN_CAP_SLEW_NS * (SLEW_HI - SLEW_LO), step_scale).points("bps")
        ctrl += [sw.tran()] + meas + _echo(meas)
    # the leakage at LEAKAGE_GMIN_S, then again at LEAKAGE_GMIN_CHECK_S (gmin_check)
    glets = [ln.replace("let p_", "let pg_", 1) for ln in lets]
    ctrl += [f"option gmin={LEAKAGE_GMIN_S:g}", "op"] + lets + _echo(lets)
    ctrl += [f"option gmin={LEAKAGE_GMIN_CHECK_S:g}", "op"] + glets + _echo(glets)
    b.deck += ctrl + [".endc", ".end"]
    parts = [Part(b.deck, _names(lets) + _names(meas) + _names(glets), wd / "static",
                  f"{subckt} {c.name} static", "static")]
    # input-pin power: one deck per input slew, fine points while its inputs ramp, graded after (one
    # deck for all seven, its points as fine as the fastest ramp over the slowest, cost 8x; at the
    # slowest ramp's step, halving every step moved udvolt_lsdcvs_en_1's A rise_power at 0.01 ns 2.6 %)
    power_pins = {x: sd for x in inputs if (sd := blocking_side(function, inputs, outputs, x)) is not None}
    for i, slew in enumerate(SLEWS_NS if power_pins else ()):
        b = bench(f"inpower{i}", f"input-pin power slew {slew} ns")
        if sweep:
            b.deck.append(SHIFTER_METHOD)
        meas = add_input_power(b, power_pins, highs, SLEWS_NS, sw, rows=(i,))
        b.deck += row_window(sw, slew, step_scale).points("bpi") + [".control", sw.tran()] + meas + _echo(meas) \
            + [".endc", ".end"]
        parts.append(Part(b.deck, _names(meas), wd / f"inpower{i}", f"{subckt} {c.name} input power slew {i}",
                          "inpower"))
    arc_windows = {}
    for k, a in enumerate(arc_list):
        if sweep:
            # a level shifter: the input's rising and falling edges in decks of their own, so
            # that the fine time points around one output edge leave the other's run alone
            aw = probe.arc_window(k) if probe is not None else window
            if step_scale != 1.0:
                aw = dataclasses.replace(aw, tmax_ps=aw.tmax_ps * step_scale, fine_ps=aw.fine_ps * step_scale,
                                         ratio=1 + (aw.ratio - 1) * step_scale, base_ps=aw.base_ps * step_scale)
            arc_windows[k] = aw
            for tag in ("u", "d"):
                out_rises = (tag == "u") != a.inverting
                stretch = aw.fine[0 if out_rises else 1:][:1] if aw.fine else ()
                w1 = dataclasses.replace(aw, fine=stretch)
                if stretch and probe is not None:
                    w1 = dataclasses.replace(w1, fine_ps=probe.fine_ps(k, out_rises) * step_scale)
                b = bench(f"arc{k}{tag}", f"{a.label} input {'rising' if tag == 'u' else 'falling'}")
                b.deck.append(SHIFTER_METHOD)
                ctrl, names = add_arc_swept(b, k, a, SLEWS_NS, arc_loads, highs, w1, levels, dirs=(tag,))
                b.deck += [".control"] + ctrl + [".endc", ".end"]
                parts.append(Part(b.deck, names, wd / f"arc{k}{tag}", f"{subckt} {c.name} {a.label} {tag}"))
            continue
        # a logic cell: one deck per input slew (its 7 loads), fine time points while that
        # input ramps, graded after
        for i, slew in enumerate(SLEWS_NS):
            b = bench(f"arc{k}_{i}", f"{a.label} slew {slew} ns")
            w1 = row_window(window, slew, step_scale)
            meas = add_arc(b, k, a, SLEWS_NS, arc_loads, highs, window, levels, rows=(i,))
            b.deck += w1.points(f"bpf_a{k}") + [".control", w1.tran()] + meas + _echo(meas) + [".endc", ".end"]
            parts.append(Part(b.deck, _names(meas), wd / f"arc{k}_{i}", f"{subckt} {c.name} {a.label} slew {i}"))
    return Plan(Path(netlist), subckt, list(inputs), list(outputs), function, c, ports, arc_list, states,
                highs, loads, vddl, parts, window, levels, power_pins, arc_windows)


def run_part(p: Plan, part: Part, cache_dir: Path | None) -> dict:
    return cached_run(p.netlist, part.workdir, part.deck, part.names, part.what, cache_dir)


def assemble(p: Plan, results: list[dict]) -> CellChar:
    """CellChar from the results of ``p.parts`` (same order)."""
    r = {}
    for x in results:
        r.update(x)
    n_s, n_l = len(SLEWS_NS), len(p.loads)
    vdd = p.corner.vddh
    out_arcs = []
    for k, a in enumerate(p.arcs):
        t = ArcTables(a.input, a.output, "negative_unate" if a.inverting else "positive_unate", a.side,
                      when=when(a.side))

        def grid(pre, scale=1.0, minus=None):
            return [[(r[f"{pre}_a{k}_{i}_{j}"] - (minus[j] if minus else 0)) * scale for j in range(n_l)]
                    for i in range(n_s)]
        for key, pre in (("cell_rise", "cr"), ("cell_fall", "cf"), ("rise_transition", "tr"),
                         ("fall_transition", "tf")):
            t.tables[key] = grid(pre, 1e9)
        t.tables["rise_power"] = grid("er", 1e12, [cl * 1e-12 * vdd ** 2 for cl in p.loads])
        t.tables["fall_power"] = grid("ef", 1e12)
        if p.levels:
            _check_levels(p, r, k, a)
        _check_fine(p, r, k)
        _check_settled(p, r, k, a)
        out_arcs.append(t)
    caps = {x: (-r[f"qr_p{k}"] / p.highs[x] * 1e12, r[f"qf_p{k}"] / p.highs[x] * 1e12)
            for k, x in enumerate(p.inputs)}
    _check_gmin(p, r)
    leak = [(when(st), r[f"p_s{k}"] * 1e9) for k, st in enumerate(p.states)]
    ipower, ipnotes = _input_power(p, r)
    funcs = {o: liberty_function(p.function, p.inputs, o) for o in p.outputs}
    return CellChar(p.subckt, p.corner.name, p.inputs, p.outputs, p.ports, funcs, caps, out_arcs, leak,
                    SLEWS_NS, p.loads, p.vddl, cached=all("_cached" in x for x in results),
                    input_power=ipower, unsettled=ipnotes,
                    low_inputs=tuple(x for x in p.inputs if p.highs[x] != p.corner.vddh),
                    window_ns=p.window.window_ns)


def _check_fine(p: Plan, r: dict, k: int) -> None:
    """Every output edge of arc ``k`` inside the fine stretch its transition was measured
    in (a shifter's): its 50 % crossing (t0, the input's half ramp at most, the delay)."""
    w = p.arc_windows.get(k)
    if w is None or not w.fine:
        return
    for i, slew in enumerate(SLEWS_NS):
        half_ramp = 0.5 * slew * 1e-9 / (SLEW_HI - SLEW_LO)
        for j in range(len(p.loads)):
            for (a, b_), q in zip(w.fine, ("cr", "cf")):
                t = w.t0 + half_ramp + r[f"{q}_a{k}_{i}_{j}"]
                if not a <= t <= b_:
                    raise NotConverted(f"{p.subckt} {p.corner.name} arc {k}: the output edge at "
                                       f"{t * 1e9:.1f} ns lies outside its fine stretch "
                                       f"{a * 1e9:.1f}..{b_ * 1e9:.1f} ns (slew {slew} ns, load "
                                       f"{p.loads[j]} pF); no table written")


def _input_power(p: Plan, r: dict) -> tuple[dict, dict]:
    """(input -> (when, rise pJ per slew, fall pJ per slew), input -> what did not settle): the
    supply energy of each input edge with the outputs held (the blocking state), less the
    instance's leakage in the state after the edge (_Bench.energy).  A logic cell's edge that has
    not settled (edge_settled) writes no table; a level shifter's input-power run grows first
    (settle_inpower), and an edge still not settled then is written, integrated to the end of the
    run, with the shortfall in a comment of the pin's internal_power group and an UNMET.md row
    (liberty-settle)."""
    out, notes = {}, {}
    for k, (pin, side) in enumerate(p.power_pins.items()):
        for i in range(len(SLEWS_NS)):
            for q in ("eir", "eif"):
                n = f"{q}_i{k}_{i}"
                if edge_settled(r[n], r[n + "x"]):
                    continue
                msg = (f"{p.subckt} {p.corner.name} {pin} input power, slew {SLEWS_NS[i]} ns: the supplies still "
                       f"draw {r[n + 'x'] * 1e15:.3g} fJ beyond leakage in the last {SETTLE_TAIL_FRAC:.0%} of the "
                       f"run (edge energy {r[n] * 1e15:.3g} fJ)")
                if not p.levels or not p.arc_windows:
                    raise NotConverted(msg + "; no table written")
                worst = notes.get(pin)
                if worst is None or abs(r[n + "x"]) > abs(worst[0]):
                    notes[pin] = (r[n + "x"], r[n], SLEWS_NS[i], "rise" if q == "eir" else "fall")
        rise = [r[f"eir_i{k}_{i}"] * 1e12 for i in range(len(SLEWS_NS))]
        fall = [r[f"eif_i{k}_{i}"] * 1e12 for i in range(len(SLEWS_NS))]
        out[pin] = (when(side), rise, fall)
    return out, notes


@gate("liberty-energy-settled", "every edge's energy: what the supplies deliver beyond the instance's final "
      "current over the last 20 % of its run (SETTLE_TAIL_FRAC) is at most 0.2 % (SETTLE_FRAC) of the edge's "
      "energy, or 6e-17 J (SETTLE_FLOOR_J)")
def edge_settled(energy_j: float, tail_j: float, margin: float = 1.0) -> bool:
    """An edge whose energy was integrated for ``energy_j`` and whose run still drew ``tail_j``
    beyond its final current over the tail had settled: the energy is all there (``margin``:
    the limit times it, SETTLE_PROBE_MARGIN in the settling runs)."""
    return abs(tail_j) <= margin * max(SETTLE_FRAC * abs(energy_j), SETTLE_FLOOR_J)


def _check_settled(p: Plan, r: dict, k: int, a: Arc) -> None:
    """Every instance of arc ``k`` had settled at the end of its run (edge_settled: the
    tail against all the energy the edge drew, the load's C V^2 on a rising output included)."""
    vdd = p.corner.vddh
    for i in range(len(SLEWS_NS)):
        for j, cl in enumerate(p.loads):
            for q in ("er", "ef"):
                n = f"{q}_a{k}_{i}_{j}"
                if n not in r:
                    continue
                internal = r[n] - (cl * 1e-12 * vdd ** 2 if q == "er" else 0.0)
                if not edge_settled(r[n], r[n + "x"]):
                    raise NotConverted(
                        f"{p.subckt} {p.corner.name} {a.label}, slew {SLEWS_NS[i]} ns, load {cl} pF: the supplies "
                        f"still draw {r[n + 'x'] * 1e15:.3g} fJ beyond leakage in the last {SETTLE_TAIL_FRAC:.0%} of "
                        f"the {'rising' if q == 'er' else 'falling'} output's run ({p.window.window_ns:g} ns; "
                        f"internal energy {internal * 1e15:.3g} fJ): not settled, no table written")


@gate("liberty-leakage-gmin", "each input state's leakage at gmin 1e-21 S (corners.LEAKAGE_GMIN_CHECK_S) within "
      "1 % (GMIN_TOL) of that at 1e-19 S (LEAKAGE_GMIN_S), or 1e-15 W (GMIN_FLOOR_W)")
def gmin_check(p_w: float, p_low_gmin_w: float) -> bool:
    """A state's leakage ``p_w`` at corners.LEAKAGE_GMIN_S is the devices' when lowering gmin
    to LEAKAGE_GMIN_CHECK_S (``p_low_gmin_w``) moves it by no more than GMIN_TOL."""
    return abs(p_w - p_low_gmin_w) <= max(GMIN_TOL * abs(p_low_gmin_w), GMIN_FLOOR_W)


def _check_gmin(p: Plan, r: dict) -> None:
    for k, st in enumerate(p.states):
        a, b_ = r[f"p_s{k}"], r[f"pg_s{k}"]
        if not gmin_check(a, b_):
            raise NotConverted(f"{p.subckt} {p.corner.name} leakage in state {when(st) or '(none)'}: "
                               f"{a * 1e9:.4g} nW at gmin {LEAKAGE_GMIN_S:g} S, {b_ * 1e9:.4g} nW at {LEAKAGE_GMIN_CHECK_S:g} S: "
                               f"set by gmin, not by the devices; no table written")


def _check_levels(p: Plan, r: dict, k: int, a: Arc) -> None:
    """Every instance of arc ``k`` ended its run within LEVEL_TOL of its rail."""
    vdd = p.corner.vddh
    bad = [(i, j, r[f"lh_a{k}_{i}_{j}"], r[f"ll_a{k}_{i}_{j}"])
           for i in range(len(SLEWS_NS)) for j in range(len(p.loads))
           if not ends_on_rails(r[f"lh_a{k}_{i}_{j}"], r[f"ll_a{k}_{i}_{j}"], vdd)]
    if bad:
        i, j, hi, lo = bad[0]
        raise NotConverted(
            f"{p.subckt} {p.corner.name} {a.label} at VDDL {p.vddl} V: {len(bad)} of "
            f"{len(SLEWS_NS) * len(p.loads)} table points do not convert within {p.window.window_ns:g} ns "
            f"(first: slew {SLEWS_NS[i]} ns, load {p.loads[j]} pF: X high {hi:.3f} V, low {lo:.3f} V); "
            f"no table written")


def characterise(netlist: Path, subckt: str, inputs: list[str], outputs: list[str],
                 function: Callable, corner: str, workdir: Path, *, cache_dir: Path | None = None,
                 vddl: float | None = None, low_inputs: tuple = (), window: Window = LOGIC_WINDOW,
                 levels: bool = False) -> CellChar:
    """Every table of one cell at one corner, its decks run one after another.
    ``low_inputs`` swing 0..VDDL (a shifter's A); the others 0..VDDH."""
    p = plan(netlist, subckt, inputs, outputs, function, corner, workdir, vddl=vddl, low_inputs=low_inputs,
             window=window, levels=levels)
    return assemble(p, [run_part(p, part, cache_dir) for part in p.parts])


@dataclass
class Probe:
    """A shifter's slowest edges at one corner and the window they give."""
    edge_ns: float                   # slowest delay plus 0-100 % output transition over its arcs
    window: Window                   # the run: as long as the supplies take to settle
    delays: dict = field(default_factory=dict)   # arc k -> ((rise min, max), (fall min, max)) delay, s
    fastest: dict = field(default_factory=dict)  # arc k -> (fastest rise, fastest fall) transition, s
    edges: Window | None = None      # the window the probe's edges give (its steps find the edges)

    def coarse_window(self) -> Window:
        """The first run's: the edges' window at its own steps, then steps growing by
        SHIFTER_RATIO up to the run's (one stretch for each of the u and d decks)."""
        w, e = self.window, self.edges
        if e is None or e.window_ns >= w.window_ns:
            return w
        return Window(w.window_ns, w.tmax_ps, w.t0_ns, ratio=SHIFTER_RATIO, **self._base())

    def _base(self) -> dict:
        """The edges' window at the edges' own steps (both the first run and the tables' run
        integrate the ~100 ns before X switches alike, so the edges fall where the first found them)."""
        w, e = self.window, self.edges
        if e is None or e.window_ns >= w.window_ns:
            return {}
        return {"base": ((w.t0, w.t0 + e.window_ns * 1e-9),), "base_ps": e.tmax_ps}

    def fine_ps(self, k: int, out_rises: bool) -> float:
        """The fine step around arc ``k``'s output edges in one direction: SHIFTER_FINE_PS, or
        SHIFTER_FINE_FRACTION of the fastest transition the first run found there if that is less."""
        if k not in self.fastest:
            return SHIFTER_FINE_PS
        return min(SHIFTER_FINE_PS, SHIFTER_FINE_FRACTION * self.fastest[k][0 if out_rises else 1] * 1e12)

    def arc_window(self, k: int) -> Window:
        """The window with fine time points around arc ``k``'s two output edges: from
        SHIFTER_FINE_BEFORE_S before the earliest delay to SHIFTER_FINE_AFTER_S after the
        latest, plus the largest input slew's half ramp (``delays``: coarse_delays)."""
        w = self.window
        if k not in self.delays:
            return w
        t0, ramp = w.t0, 0.5 * SLEWS_NS[-1] * 1e-9 / (SLEW_HI - SLEW_LO)
        # the first run found each edge to within one of its time steps: the
        # stretch reaches at least that far past it (an edge at ff/-40 moved
        # 3 ns past a stretch of 3 ns margins with 6.8 ns steps)
        step = ((self.edges or w).tmax_ps or 0.0) * 1e-12
        before, after = max(SHIFTER_FINE_BEFORE_S, step), max(SHIFTER_FINE_AFTER_S, step)
        fine = tuple((max(0.0, t0 + lo - before), min(w.t1, t0 + hi + ramp + after)) for lo, hi in self.delays[k])
        return Window(w.window_ns, w.tmax_ps, w.t0_ns, fine, SHIFTER_FINE_PS, SHIFTER_RATIO, **self._base())


def probe_plan(netlist: Path, subckt: str, inputs: list[str], outputs: list[str], function: Callable,
               corner: str, workdir: Path, *, vddl: float | None, low_inputs: tuple,
               timing: Timing = SHIFTER_TIMING, window: Window | None = None) -> Part:
    """One deck: per arc one instance at the slowest table point (largest input
    slew and load) over ``timing.probe_ns`` per edge, its output levels measured; a
    logic cell's at the four corners of its table (smallest and largest slew and load),
    each with when its output settled and its energy (``window``: a settling run over
    the tables' window, with the fine time points of the largest slew's ramp)."""
    c = get_corner(corner)
    wd = Path(workdir) / c.name / ("probe" if window is None else f"settle{window.window_ns:g}")
    wd.mkdir(parents=True, exist_ok=True)
    ports = spice.subckt_ports(netlist, subckt)
    b = _Bench(netlist, subckt, ports, c, wd, f"liberty window probe {subckt} {c.name}", vddl)
    if timing.sweep:
        b.deck.append(SHIFTER_METHOD)
    highs = {x: (b.vsup["VDDL"] if x in low_inputs else c.vddh) for x in inputs}
    w = window or Window(timing.probe_ns, timing.probe_tmax_ps)
    if window is not None and not timing.sweep:
        w = row_window(window, SLEWS_NS[-1])
        b.deck += w.points("bpp")
    ctrl, logic_meas = [], []
    loads = loads_pf(subckt)
    for k, a in enumerate(all_arcs(function, inputs, outputs)):
        if timing.sweep:
            ctrl += add_arc_swept(b, k, a, SLEWS_NS[-1:], loads[-1:], highs, w)[0]
        else:
            corners4 = (SLEWS_NS[0], SLEWS_NS[-1])
            meas = add_arc(b, k, a, corners4, (loads[0], loads[-1]), highs, w, levels=True)
            # when each output last enters SETTLE_LEVEL of its rail after its input's edge at t0
            up, dn = ("d", "u") if a.inverting else ("u", "d")
            vdd = c.vddh
            for i in range(2):
                for j in range(2):
                    pt = f"a{k}_{i}_{j}"
                    meas += [f"meas tran sa_{pt} WHEN v(out_{pt}{up})={(1 - SETTLE_LEVEL) * vdd:.6g} RISE=LAST "
                             f"FROM={w.t0:.9g} TO={w.t1:.9g}",
                             f"meas tran sb_{pt} WHEN v(out_{pt}{dn})={SETTLE_LEVEL * vdd:.6g} FALL=LAST "
                             f"FROM={w.t0:.9g} TO={w.t1:.9g}",
                             f"let st_{pt} = sa_{pt} - {w.t0:.9g}", f"let su_{pt} = sb_{pt} - {w.t0:.9g}"]
            logic_meas += meas
    if logic_meas:   # every arc's instances in one transient (they share its times)
        ctrl += [w.tran()] + logic_meas + _echo(logic_meas)
    b.deck += [".control"] + ctrl + [".endc", ".end"]
    meas = [ln for ln in ctrl if ln.startswith(("meas", "let"))]
    # only the levels are required: a shifter that does not convert fails its edge
    # measures, and probe_window says so in one line
    # (a settling run must give every edge's energy and its tail: unsettled() judges them)
    need = ("lh_", "ll_") + (("er_", "ef_") if window is not None else ())
    return Part(b.deck, [n for n in _names(meas) if n.startswith(need)], wd,
                f"{subckt} {c.name} window probe")


def probe_window(subckt: str, corner: str, vddl: float | None, res: dict,
                 timing: Timing = SHIFTER_TIMING) -> Probe:
    """The tables' window from a probe's results (see Timing)."""
    import math
    vdd = get_corner(corner).vddh
    # the probed points: "<k>_<i>_<j>" (a logic cell's one, a shifter's four)
    pts = sorted({n.split("_", 1)[1][1:] for n in res if n.startswith("lh_a")})
    ks = sorted({int(pt.split("_")[0]) for pt in pts})
    for pt in pts:
        hi, lo = res[f"lh_a{pt}"], res[f"ll_a{pt}"]
        if not ends_on_rails(hi, lo, vdd):
            raise NotConverted(f"{subckt} {corner} arc {pt.split('_')[0]} at VDDL {vddl} V does not convert "
                               f"within {timing.probe_ns:g} ns (X high {hi:.3f} V, low {lo:.3f} V); no table written")
    need = [f"{q}_a{pt}" for pt in pts for q in ("cr", "cf", "tr", "tf")]
    if any(n not in res for n in need):
        raise NotConverted(f"{subckt} {corner} at VDDL {vddl} V: an edge does not complete within "
                           f"{timing.probe_ns:g} ns (missing {[n for n in need if n not in res]}); "
                           f"no table written")
    full = 1 / (SLEW_HI - SLEW_LO)
    edge = max(max(res[f"cr_a{pt}"] + full * res[f"tr_a{pt}"], res[f"cf_a{pt}"] + full * res[f"tf_a{pt}"])
               for pt in pts) * 1e9
    # a logic cell's probe also gives when its output settled within SETTLE_LEVEL of each rail
    settle = [res[f"{q}_a{pt}"] for pt in pts for q in ("st", "su") if f"{q}_a{pt}" in res]
    if not timing.sweep:
        if len(settle) != 2 * len(pts):
            raise NotConverted(f"{subckt} {corner}: the output does not settle within {SETTLE_LEVEL:.1%} of a "
                               f"rail in {timing.probe_ns:g} ns; no table written")
        edge = max(edge, max(settle) * 1e9)
    win = math.ceil(round(timing.factor * edge / timing.step_ns, 6)) * timing.step_ns
    win = min(max(win, timing.min_ns), timing.max_ns)
    tmax = timing.tmax_ps if timing.tmax_ps is not None else round(win * 1e3 * timing.tmax_fraction, 3)
    return Probe(edge, Window(win, tmax))


def settle_logic_window(pr: "Probe", netlist: Path, subckt: str, inputs: list[str], outputs: list[str],
                        function: Callable, corner: str, workdir: Path, cache_dir: Path | None) -> "Probe":
    """A logic cell's tables' window run at the four corners of its table: every edge's energy
    settled within it (unsettled), else ``pr.window`` grows LOGIC_SETTLE_GROWTH x, LOGIC_SETTLE_TRIES
    times at most; past that, NotConverted."""
    for attempt in range(LOGIC_SETTLE_TRIES + 1):
        part = probe_plan(netlist, subckt, inputs, outputs, function, corner, workdir, vddl=None, low_inputs=(),
                          timing=LOGIC_TIMING, window=pr.window)
        r = cached_run(netlist, part.workdir, part.deck, part.names, part.what, cache_dir)
        bad = unsettled(r)
        if bad is None:
            return pr
        if attempt == LOGIC_SETTLE_TRIES:
            raise NotConverted(f"{subckt} {corner}: the supplies have not settled within {pr.window.window_ns:g} ns "
                               f"after an edge ({bad}: {r[bad + 'x'] * 1e15:.3g} fJ beyond leakage in the "
                               f"last {SETTLE_TAIL_FRAC:.0%}, of {r[bad] * 1e15:.3g} fJ); no table written")
        pr.window = dataclasses.replace(pr.window, window_ns=LOGIC_SETTLE_GROWTH * pr.window.window_ns)
    return pr


def unsettled(res: dict) -> str | None:
    """The first edge energy in a settling run's results whose supplies had not settled
    (edge_settled with SETTLE_PROBE_MARGIN)."""
    for n in sorted(res):
        if n.startswith(("er_", "ef_")) and n + "x" in res and \
                not edge_settled(res[n], res[n + "x"], SETTLE_PROBE_MARGIN):
            return n
    return None


def coarse_transitions(res: dict, k: int) -> tuple[float, float]:
    """(fastest rise, fastest fall) 20-80 % transition of arc ``k`` over a table run's results, s."""
    return tuple(min(v for n, v in res.items() if n.startswith(f"{q}_a{k}_")) for q in ("tr", "tf"))


def coarse_delays(res: dict, k: int) -> tuple[tuple[float, float], tuple[float, float]]:
    """((rise min, max), (fall min, max)) delay of arc ``k`` over a table run's results, s."""
    return tuple((min(v for n, v in res.items() if n.startswith(f"{q}_a{k}_")),
                  max(v for n, v in res.items() if n.startswith(f"{q}_a{k}_"))) for q in ("cr", "cf"))


def physical(subckt: str, ports: list[str], corner: str) -> CellChar:
    """Tap and fill cells: power pins only, nothing to simulate."""
    return CellChar(subckt, corner, [], [], ports, {}, {}, [], [])


# --------------------------------------------------------------------------
# the library build (make lib)


def inpower_unsettled(p: Plan, r: dict) -> list[str]:
    """The input-pin energies in ``r`` (one input-power deck's results) whose edge has not settled."""
    return sorted(n for n in r if n.startswith(("eir_i", "eif_i")) and not n.endswith("x")
                  and n + "x" in r and not edge_settled(r[n], r[n + "x"]))


def settle_inpower(p: Plan, k: int, res: dict, replan: Callable[[float], Plan], cache_dir: Path | None) -> dict:
    """A shifter's input-power deck ``p.parts[k]`` grown (``replan(growth)``: the plan with its static
    and input-power runs that many times the arcs' window) SHIFTER_SETTLE_GROWTH x at a time,
    SHIFTER_STATIC_TRIES times at most, while one of its edges has not settled; the last run's
    results.  ``p.parts[k]`` becomes that run."""
    growth = SHIFTER_STATIC_GROWTH
    for _ in range(SHIFTER_STATIC_TRIES):
        if not inpower_unsettled(p, res):
            break
        growth *= SHIFTER_SETTLE_GROWTH
        p.parts[k] = replan(growth).parts[k]
        res = run_part(p, p.parts[k], cache_dir)
    return res


def lef_area(lef: Path, name: str) -> float:
    """Area (um2) from the cell's SIZE in its LEF."""
    inside = False
    for line in Path(lef).read_text().splitlines():
        tok = line.split()
        if tok[:1] == ["MACRO"]:
            inside = tok[1] == name
        elif inside and tok[:1] == ["SIZE"]:
            return round(float(tok[1]) * float(tok[3]), 4)
    raise KeyError(f"no MACRO {name} with SIZE in {lef}")


def kind_of(spec) -> str:
    if spec.sequential:   # no sequential Liberty (setup, hold, clock-to-Q) before issue 20
        raise ValueError(f"{spec.name}: a sequential cell has no Liberty before issue 20")
    if spec.role in ("tap", "fill"):
        return spec.role
    if spec.shifter or spec.vddl_inputs:
        return "shifter"
    if spec.isolation:
        return "isolation"
    return "logic" if spec.inputs else "tie"


def lib_netlist(work: Path, name: str) -> Path:
    """The extracted netlist the Liberty is simulated on, in canonical order
    (spice.canonical), under the lib step's work directory."""
    return Path(work) / name / "pex" / f"{name}.canon.spice"


def lib_name(c: Corner) -> str:
    return f"udvolt__{c.liberty}"


def low_inputs_of(spec) -> tuple:
    """The inputs that swing 0..VDDL: a shifter's data input."""
    return tuple(spec.vddl_inputs) or (("A",) if kind_of(spec) == "shifter" else ())


# Characterised in full on every run, keys or not, and held to the committed entries within the
# simulator's repeatability (libkeys.within): a logic cell and a level shifter, at every corner.
ALWAYS_CHARACTERISED = ("udvolt_inv_1", "udvolt_lsdcvs_1")


@dataclass
class LibraryBuild:
    """What build_libraries did: the files, which cell/corner entries were characterised and
    which kept their committed text, and every entry that differs from lib/ as it was."""
    written: dict                    # corner -> path
    characterised: list              # (cell, corner)
    reused: list                     # (cell, corner): key unchanged, committed entry kept
    differences: list                # libkeys.Difference: fresh entries beyond repeatability
    keys_changed: bool               # the keys file differs from the one that was there
    seconds: float = 0.0
    from_cache: list = field(default_factory=list)   # (cell, corner) whose every deck the cache gave


def cell_fields(spec, info: dict) -> dict:
    """What the library says of a cell that goes into its key (libkeys 'cell')."""
    return {"name": spec.name, "kind": info["kind"], "area": info["area"], "inputs": list(spec.inputs),
            "outputs": list(spec.outputs), "low_inputs": list(low_inputs_of(spec)),
            "verilog": libkeys.sha(Path(spec.verilog).read_bytes()) if spec.inputs else None}


def build_libraries(specs, cell_dir: Path, work: Path, out_dir: Path, corners, *, jobs: int = 2,
                    say=print, reuse: bool = True, committed: bool = True,
                    always: tuple = ALWAYS_CHARACTERISED, step_scale: float = 1.0) -> LibraryBuild:
    """Characterise every cell at every corner (extraction; for each level shifter
    and corner a window probe; then every deck of every cell and corner in one pool
    of ``jobs`` ngspice runs, one progress line per cell when its last deck is
    done) and write ``out_dir/<lib>.lib`` per corner.  Shifters run at the
    corner's VDDL (corners.CORNERS) and must convert at every table point.

    ``committed``: ``out_dir`` holds the library as committed (lib/): every cell and
    corner's key (libkeys) is computed and written to out_dir/KEYS_FILE; with ``reuse``
    an entry whose key equals the committed one keeps its committed text unsimulated,
    except the cells in ``always``; every freshly characterised entry is compared with the
    committed one (libkeys.compare_groups) and, where all its values are within the
    simulator's repeatability, the committed text stays; the differences are returned.
    Simulation results are also cached outside the repo and the build (cache_root()),
    keyed by the netlist's content and the deck.  ``step_scale``: the tables' runs with every
    time step times it (the step check, bench step: 0.5)."""
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    from udvolt.characterise.verilog_truth import model_function
    from udvolt.corners import model_section
    from udvolt.verify.pex import extract_pex
    from udvolt.write import liberty as W

    cache = cache_root() / "lib"
    t0 = time.time()
    info = {s.name: {"kind": kind_of(s), "area": lef_area(cell_dir / f"{s.name}.lef", s.name)} for s in specs}

    def cache_of(name):   # the cells characterised in full on every run are simulated, never read back
        return None if committed and name in always else cache

    def extract(s):
        net = extract_pex(cell_dir / f"{s.name}.gds", s.name, Path(work) / s.name / "pex")
        out = lib_netlist(work, s.name)
        out.write_text(spice.canonical(net.read_text()))
        return out

    def pool(fn, items):
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            return list(ex.map(fn, items))

    nets = dict(zip([s.name for s in specs], pool(extract, specs)))
    funcs = {s.name: model_function(s.verilog, s.name, list(s.inputs), list(s.outputs)) for s in specs
             if info[s.name]["kind"] not in ("tap", "fill")}
    say(f"[lib]   {len(specs)} cells extracted ({time.time() - t0:.0f} s)")

    def timing_of(s, cn):
        sh = info[s.name]["kind"] == "shifter"
        return (get_corner(cn).vddl, SHIFTER_TIMING) if sh else (None, LOGIC_TIMING)

    def probe_part(s, cn) -> Part:
        vddl, timing = timing_of(s, cn)
        return probe_plan(nets[s.name], s.name, list(s.inputs), list(s.outputs), funcs[s.name], cn,
                          Path(work) / s.name, vddl=vddl, low_inputs=low_inputs_of(s), timing=timing)

    # every cell and corner's key, and what lib/ holds now
    keys: dict[str, dict] = {}
    old_keys = libkeys.read_keys(out_dir) if committed else {}
    old_groups: dict[str, dict] = {}
    if committed:
        models = {}
        for cn in corners:
            try:
                models[cn] = libkeys.models_hash(model_section(get_corner(cn).section))
            except (OSError, KeyError) as exc:   # no key: every entry at the corner is characterised
                say(f"[lib]   {cn}: the model files cannot be read for the keys ({exc})")
                models[cn] = None
        for s in specs:
            keys[s.name] = {}
            for cn in corners:
                c = get_corner(cn)
                deck = probe_part(s, cn).deck if s.name in funcs and s.inputs else None
                keys[s.name][cn] = libkeys.compute(nets[s.name], deck, models[cn],
                                                   cell_fields(s, info[s.name]), c)
        for cn in corners:
            f = out_dir / f"{lib_name(get_corner(cn))}.lib"
            old_groups[cn] = libkeys.cell_groups(f.read_text()) if f.is_file() else {}
    todo = {(s.name, cn) for s in specs for cn in corners
            if not (reuse and committed and s.name not in always and s.name in old_groups.get(cn, {})
                    and libkeys.reusable(keys[s.name][cn], old_keys.get(s.name, {}).get(cn)))}
    reused = sorted((s.name, cn) for s in specs for cn in corners if (s.name, cn) not in todo)
    no_key = sorted((n, cn) for n, per in keys.items() for cn, k in per.items() if k.get("key") is None)
    say(f"[lib]   keys: {len(reused)} cell/corner entries unchanged and kept, {len(todo)} to characterise"
        + (f" ({len(no_key)} without a key: {', '.join(f'{n} {cn}' for n, cn in no_key[:5])})" if no_key else "")
        + f" ({time.time() - t0:.0f} s)")

    # every cell's window: one probe deck per cell with arcs and corner
    probe_jobs = [(s, cn) for s in specs for cn in corners if s.name in funcs and s.inputs and (s.name, cn) in todo]

    def probe(job):
        s, cn = job
        sh = info[s.name]["kind"] == "shifter"
        vddl, timing = timing_of(s, cn)
        part = probe_part(s, cn)
        res = cached_run(nets[s.name], part.workdir, part.deck, part.names, part.what, cache_of(s.name))
        try:
            pr = probe_window(s.name, cn, vddl, res, timing)
        except NotConverted as exc:
            say(f"[lib]   {s.name:16s} {cn}: {exc}")
            return exc
        if not sh:
            try:
                settle_logic_window(pr, nets[s.name], s.name, list(s.inputs), list(s.outputs), funcs[s.name], cn,
                                    Path(work) / s.name, cache_of(s.name))
            except NotConverted as exc:
                say(f"[lib]   {s.name:16s} {cn}: {exc}")
                return exc
        if sh:
            # the tables' own decks without fine stretches first: where each arc's edges fall
            # and where their energy has settled: a shifter's self-adapting pull-ups draw current
            # for microseconds after X has switched; the window grows until every edge's has
            # (edge_settled), SHIFTER_SETTLE_TRIES times at most
            loads = loads_pf(s.name)
            pr.edges = pr.window
            for attempt in range(SHIFTER_SETTLE_TRIES + 1):
                first = plan(nets[s.name], s.name, list(s.inputs), list(s.outputs), funcs[s.name], cn,
                             Path(work) / s.name / "coarse", vddl=vddl, low_inputs=low_inputs_of(s),
                             window=pr.coarse_window(), levels=True, sweep=True,
                             arc_loads=tuple(loads[j] for j in COARSE_LOADS))
                r = {}
                for part in (x for x in first.parts if x.kind == "arc"):
                    r.update(cached_run(nets[s.name], part.workdir, part.deck, part.names, part.what,
                                        cache_of(s.name)))
                bad = unsettled(r)
                if bad is None:
                    break
                if attempt == SHIFTER_SETTLE_TRIES:
                    exc = NotConverted(f"{s.name} {cn}: the supplies have not settled within {pr.window.window_ns:g} ns "
                                       f"after an edge ({bad}: {r[bad + 'x'] * 1e15:.3g} fJ beyond leakage in the "
                                       f"last {SETTLE_TAIL_FRAC:.0%}, of {r[bad] * 1e15:.3g} fJ); no table written")
                    say(f"[lib]   {s.name:16s} {cn}: {exc}")
                    return exc
                g = SHIFTER_SETTLE_GROWTH
                pr.window = Window(g * pr.window.window_ns, g * pr.window.tmax_ps)
            for k in range(len(first.arcs)):
                pr.delays[k] = coarse_delays(r, k)
                pr.fastest[k] = coarse_transitions(r, k)
            say(f"[lib]   {s.name:16s} {cn} VDDL {vddl:g} V: slowest edge {pr.edge_ns:.0f} ns -> window "
                f"{pr.window.window_ns:g} ns, max step {pr.window.tmax_ps:g} ps, "
                f"{min(pr.fine_ps(k, r_) for k in pr.fastest for r_ in (True, False)):.3g}-{SHIFTER_FINE_PS:g} ps "
                f"around the edges ({time.time() - t0:.0f} s)")
        return pr

    probes = dict(zip([(s.name, cn) for s, cn in probe_jobs], pool(probe, probe_jobs)))
    failed = [str(v) for v in probes.values() if isinstance(v, Exception)]
    if failed:
        raise NotConverted(f"{len(failed)} cell/corner points do not convert (a shifter at the corner's "
                           f"VDDL, src/udvolt/corners.py): {failed[0]}")
    say(f"[lib]   windows probed: {len(probe_jobs)} cell/corner points ({time.time() - t0:.0f} s)")

    by_name = {s.name: s for s in specs}

    def make_plan(name, cn, static_growth=SHIFTER_STATIC_GROWTH) -> Plan:
        s, net = by_name[name], nets[name]
        sh = info[name]["kind"] == "shifter"
        return plan(net, name, list(s.inputs), list(s.outputs), funcs[name], cn,
                    Path(work) / name, vddl=get_corner(cn).vddl if sh else None,
                    low_inputs=low_inputs_of(s),
                    window=probes[(name, cn)].window if s.inputs else LOGIC_WINDOW,
                    levels=True, sweep=sh, probe=probes[(name, cn)] if sh else None,
                    step_scale=step_scale, static_growth=static_growth)

    plans: dict[str, dict[str, Plan | CellChar]] = {}
    for s in specs:
        kind, net = info[s.name]["kind"], nets[s.name]
        per = {}
        for cn in corners:
            if (s.name, cn) not in todo:
                continue
            if kind in ("tap", "fill"):
                per[cn] = physical(s.name, spice.subckt_ports(net, s.name), cn)
                continue
            per[cn] = make_plan(s.name, cn)
        if per:
            plans[s.name] = per
    jobs_list = [(n, cn, k) for n, per in plans.items() for cn, p in per.items() if isinstance(p, Plan)
                 for k in range(len(p.parts))]
    left = {n: sum(1 for j in jobs_list if j[0] == n) for n in plans}
    results: dict[tuple, dict] = {}
    chars: dict[tuple, CellChar] = {}
    lock = threading.Lock()

    def done(n):
        per = plans[n]
        for cn, p in per.items():
            chars[(n, cn)] = assemble(p, [results[(n, cn, k)] for k in range(len(p.parts))]) \
                if isinstance(p, Plan) else p
        got = [chars[(n, cn)] for cn in per]
        cached = any(isinstance(p, Plan) for p in per.values()) and all(c.cached for c in got)
        say(f"[lib]   {n:16s} {info[n]['kind']:9s} {len(got[0].arcs)} arcs x {len(per)} corners, "
            f"{sum(len(p.parts) for p in per.values() if isinstance(p, Plan))} ngspice decks"
            f"{' (all cached)' if cached else ''} ({time.time() - t0:.0f} s)")

    def one(job):
        n, cn, k = job
        p = plans[n][cn]
        res = run_part(p, p.parts[k], cache_of(n))
        if p.parts[k].kind == "inpower" and p.arc_windows:
            res = settle_inpower(p, k, res, lambda g: make_plan(n, cn, g), cache_of(n))
        with lock:
            results[job] = res
            left[n] -= 1
            last = left[n] == 0
        if last:
            done(n)

    for n in plans:
        if left[n] == 0:
            done(n)
    # the costliest decks first keeps the pool busy to the end
    jobs_list.sort(key=lambda j: -_cost(plans[j[0]][j[1]], plans[j[0]][j[1]].parts[j[2]]))
    pool(one, jobs_list)

    # the cell groups: committed text where kept or within repeatability, else the fresh one
    out_dir.mkdir(parents=True, exist_ok=True)
    written, differences = {}, []
    for cn in corners:
        c = get_corner(cn)
        groups = []
        for s in specs:
            old = old_groups.get(cn, {}).get(s.name)
            if (s.name, cn) not in todo:
                groups.append(old)
                continue
            fresh = "\n".join(W.cell(chars[(s.name, cn)], info[s.name]["area"], info[s.name]["kind"],
                                       vddl=c.vddl, vddh=c.vddh))
            diff = libkeys.compare_groups(s.name, old, fresh, info[s.name]["kind"]) if committed else []
            differences += [dataclasses.replace(d, cell=f"{d.cell} {cn}") for d in diff]
            groups.append(old if committed and not diff else fresh)
        path = out_dir / f"{lib_name(c)}.lib"
        write_text_atomic(path, W.library(lib_name(c), c, c.vddl, groups, SLEWS_NS, LOADS_PF))
        written[cn] = path
        say(f"[lib]   {path}")
    keys_changed = False
    if committed:
        text = libkeys.keys_text(keys)
        kf = out_dir / libkeys.KEYS_FILE
        keys_changed = not kf.is_file() or kf.read_text() != text
        write_text_atomic(kf, text)
    from_cache = sorted(k for k, ch in chars.items() if ch.cached)
    return LibraryBuild(written, sorted(todo), reused, differences, keys_changed, round(time.time() - t0, 1),
                        from_cache)


def _cost(p: Plan, part: Part) -> float:
    """A deck's expected run time: instances x time points (window / max step)."""
    inst = sum(1 for ln in part.deck if ln.startswith("X"))
    return inst * max(p.window.window_ns * 1e3 / p.window.tmax_ps, 1)
