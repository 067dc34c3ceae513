"""NLDM characterisation of a cell on its Magic-extracted netlist (ngspice).

One cell at one corner is one task (``characterise_job``, run on the fan-out engine: udvolt.engine)
and one ngspice session per window tried (characterise/table_deck.py: the kit's models read once,
a single instance of the cell, every table point a transient of its own in a control loop, its time
points set by ngspice's truncation-error control):

* the window: the time T_H every edge is given to settle.  The table's corner points (smallest
  and largest input slew and load) of every arc, every input pin's held edges at the smallest
  and largest slew and its pin-capacitance edges run at a window that grows (LOGIC_WINDOWS_NS,
  SHIFTER_WINDOWS_US) until every output ends its span on its rail and every edge's energy has
  settled (edge_settled, within SETTLE_PROBE_MARGIN of the limit);
* the tables at that window: every arc (each state of the other inputs under which the output
  follows the input: all_arcs) at 7 x 7 (input slew, output load) points, each input pin's energy
  with the outputs held (blocking_side) at 7 slews, each pin's capacitance, every input state's
  leakage (DC, at two gmins: gmin_check).  The points the trial at that window ran are not run
  again: the tables' session holds the others and takes theirs from the trial (the same transients
  in the same circuit: tests/test_liberty.py holds the tables equal to a session that runs every point);
* the energies near zero: the table points whose energy is below REFINE_FRACTION of its table line's
  largest run again in a session of their own at RELTOL / REFINE_RELTOL_DIVISOR and TRTOL /
  REFINE_TRTOL_DIVISOR (refine_points), their
  results in place of the tables session's.

The history rule (README, Liberty): every edge a table holds follows the opposite edge of the same
input T_H earlier (table_deck: DC, then L0 -> L1 -> L0 -> L1, the last two measured), the other
inputs held; T_H is written into the Liberty cell as ``udvolt_history_ns``.  Delay 50 % of the
input swing to 50 % of VDDH; transition 20-80 % of VDDH; the input slew of the table is its 20-80 %
time (the ramp is 0-100 % over slew / 0.6).  Internal energy per edge: the supplies' energy over
the edge's span less the instance's leakage in the state it settled in, less VDDH x the charge into
the load on a rising output (the load's share, which the timer counts itself).  Pin capacitance:
the charge into the pin over its edge's span / the swing.  The from-DC energy of each held input
edge (a pin at rest) is measured too and reported beside the table (reports/liberty.md).

Runs are cached by the SHA-256 of the extracted netlist and the deck in ``cache_dir``: an
unchanged cell is not re-simulated.
"""
from __future__ import annotations

import dataclasses
import hashlib
import itertools
import json
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from udvolt.corners import LEAKAGE_GMIN_CHECK_S, LEAKAGE_GMIN_S, Corner, cache_root, corner as get_corner
from udvolt.gates import gate
from udvolt.staging import write_text_atomic

from . import libkeys, spice
from . import table_deck as TD
from .sim import Arc

# 20-80 % input slews (ns) and output loads (pF, times the drive)
SLEWS_NS = (0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5)
LOADS_PF = (0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694)
SLEW_LO, SLEW_HI = TD.SLEW_LO, TD.SLEW_HI
PIN_CAP_SLEW_NS = TD.PIN_CAP_SLEW_NS
# The windows tried, shortest first (the window that settles every corner point is the tables' and
# the history's T_H).  A logic cell's slowest edge (udvolt_nor3_1's three series pfets into the
# largest load) takes a few ns at tt; a level shifter's supplies settle over microseconds after its
# ~0.1-1 us delay, an enabled shifter's EN edge over milliseconds at ff/-40 (its supply power back
# at its 70.5 pW leakage only by ~4 ms).  The steps over a settled span grow to the window /
# table_deck.TMAX_DIVISOR, so a longer window costs few time points.
LOGIC_WINDOWS_NS = (10.0, 20.0, 40.0, 80.0)
SHIFTER_WINDOWS_US = (64.0, 256.0, 1024.0)
# ngspice's truncation-error tolerance (table_deck): a logic cell's falling-output energies near zero
# (udvolt_nor3_1's A fall_power, -46 aJ at the 0.01 ns slew and 0.0642 pF) moved 1.1-2.3 % with every step
# halved at TRTOL 0.25 and none past 0.1 % at 0.125 (RELTOL 1e-4: LOGIC_RELTOL); a level shifter's entries
# are hundreds of fJ and ns
LOGIC_TRTOL = 0.625
SHIFTER_TRTOL = 1.0
# The integration: the trapezoidal rule for a logic cell (a capacitor's current integrated on its own
# time points is then exactly C x its voltage step, so a falling output's energy, a small difference of
# coupled charges, converges: Gear's moved 1.1-4.8 % with every step halved where the trapezoidal rule's
# moved under 0.1 %); Gear for a level shifter, whose steps grow to microseconds over its settling
# supplies and whose currents the trapezoidal rule leaves ringing from step to step (udvolt_lsdcvs_1 at
# tt: tails of +-3 fJ beyond leakage, a 200 ns delay not found at every step halved); its charges are then
# read from integrators Gear integrates too (table_deck.Deck.charge: a trapezoidal sum of Gear's currents
# moved the shifters' pin capacitance 1.5-7.7 % and their input-pin energies up to 187 % with every step
# halved)
LOGIC_METHOD = "trap"
SHIFTER_METHOD = "gear"
# a level shifter's maximum step at most this: ngspice's smallest step is 1e-11 of the maximum, and at a
# millisecond window (maximum step 10 us) udvolt_lsdcvs_en_2's 17 ps input ramp at tt needed 3.5e-17 s
# steps, under that floor ("timestep too small")
SHIFTER_TMAX_S = 1e-6
# a level shifter's input ramps in this many straight pieces (table_deck.Deck.ramp_pieces): after a settled
# span of 64 us, Gear's first steps strode across udvolt_lsdcvs_en_1's 0.47 ns EN ramp at ff and missed 0.46 fC
# of its 4.15 fC into VDDH (every step halved, or the ramp in 4 or 8 pieces, agree within 0.01 %).  A logic
# cell's maximum step (the window / table_deck.TMAX_DIVISOR, 0.1-0.8 ns) is no longer than its ramps: one piece
SHIFTER_RAMP_PIECES = 4
# A logic cell's session at RELTOL 2e-5 (ngspice's Newton tolerance) and TRTOL 0.625 (table_deck's RELTOL
# 1e-4 and LOGIC_TRTOL 0.125 before: the truncation-error control, which scales with their product, steps
# the same).  Newton's error at each time point, some 1e-4 of the current at RELTOL 1e-4, stayed in a charge
# summed over the edge: udvolt_xor2_1's B fall at ss, 3.2 aJ in a table line whose largest is 220 aJ, moved
# 3.0 % with every step halved at RELTOL 1e-4, 1.3 % at 2e-5 and 0.1 % at 2e-5 with TRTOL / 8 (refine_points).
# The transients' ABSTOL 1e-12 A (ngspice's default; the operating points keep table_deck.ABSTOL, 1e-15 A, under
# a small cell's leakage): at 1e-15 A and RELTOL 2e-5, Newton's test on the supply's sense-source current,
# a sum of the cell's capacitor currents whose round-off the companion model of a 1e-22 s step makes large,
# stopped udvolt_buf_1 at ff ("timestep too small"); 1e-12 A moved udvolt_o21ai_2's energies at tt by at
# most 0.2 % (0.06 aJ) from 1e-13 A
LOGIC_RELTOL = 2e-5
LOGIC_TRAN_ABSTOL = 1e-12
# An energy below this fraction of its table line's largest magnitude is what is left of charges stored in
# and returned through the supply during its edge (udvolt_nand2_1's A fall at ss, -9.5 aJ beside 1.7 fJ
# through VDDH), and carries the truncation error of their trajectory, some 1e-4 of them, at full size
# (2.8 % with every step halved); so does every entry of a line whose largest is below REFINE_LINE_FRACTION
# of its table's (udvolt_xor2_1's B fall at tt and 0.01 ns, 89-102 aJ beside -1.2 fJ at the larger slews:
# 1.03 %).  Such points are run again in a session of their own at RELTOL / REFINE_RELTOL_DIVISOR and TRTOL /
# REFINE_TRTOL_DIVISOR (the truncation-error control, which scales with their product, 12 times tighter:
# every step it takes 0.44 times as long; Newton's noise half).  Every step halved, bench step at every cell
# and corner: at TRTOL / 8 (RELTOL as the tables') udvolt_xor2_1's B fall at ss, 3.1 aJ beside 220 aJ in its
# line, moved 1.09 %; at TRTOL / 12 udvolt_xnor2_1's A fall at tt, -2.4 aJ, 1.05 % (0.03 aJ: Newton's noise);
# at TRTOL / 27 ngspice stopped at a ramp's first corner (udvolt_inv_2 at ff: "timestep too small" on the
# VDDH sense source's current, whose round-off grows as the step shrinks).  0.3: udvolt_xnor2_1's A fall at
# tt, 0.23 of its line's largest, moved 1.6 % at full TRTOL.
REFINE_FRACTION = 0.3
REFINE_LINE_FRACTION = 0.1
REFINE_TRTOL_DIVISOR = 6.0
REFINE_RELTOL_DIVISOR = 2.0
# The table's corner points the window is tried at (slew index, load index)
PROBE_POINTS = ((0, 0), (0, len(LOADS_PF) - 1), (len(SLEWS_NS) - 1, 0), (len(SLEWS_NS) - 1, len(LOADS_PF) - 1))
PROBE_SLEWS = (0, len(SLEWS_NS) - 1)
# the from-DC energy of a held input edge (a pin at rest: reported beside the table, not tabled) at this slew
REST_SLEW = 3
# Energy of an edge: the supplies' energy over its span beyond the DC leakage of the state after it
# (table_deck.Deck.energy); what they deliver over the span's fifth before the last beyond the last
# (SETTLE_TAIL_FRAC: a current still changing at the span's end) must then be no more than SETTLE_FRAC
# of the edge's energy (SETTLE_FLOOR_J at least), or the table is refused (edge_settled).
SETTLE_TAIL_FRAC = TD.SETTLE_TAIL_FRAC
SETTLE_FRAC = 0.002
# 60 aJ: 4 % of the smallest table load's C V^2 (0.5 fF at 1.8 V: 1.6 fJ).  A node that a pfet
# pulls towards 0 (udvolt_xor2_1's pm through MPC once X is low) ends in subthreshold: its current
# falls as 1/t for microseconds (64 nA at 3 ns, 1.2 nA at 100 ns, 0.45 nA at 300 ns at tt), and the
# excess over a 1/t tail's last fifths is the same whatever the window (15 aJ there, 18 aJ for
# udvolt_nor3_2's C at tt); the tables count that creep up to the window's end and no further
SETTLE_FLOOR_J = 6e-17
# the window's trial points hold each edge to this fraction of SETTLE_FRAC, so that the table
# points between them settle within SETTLE_FRAC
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
SUPPLIES = TD.SUPPLIES
GROUND = TD.GROUND
LEVEL_TOL = 0.05        # an output must end its span within this fraction of its rail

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
    unsettled: dict = field(default_factory=dict)     # kept empty: an edge that has not settled writes no table
    low_inputs: tuple = ()           # inputs that swing 0..VDDL
    window_ns: float = 0.0           # T_H: each edge's span, and the time since the opposite edge (history)
    rest_power: dict = field(default_factory=dict)    # input -> (rise pJ, fall pJ) from DC at SLEWS_NS[REST_SLEW]
    seconds: float = 0.0             # the task's wall time
    decks: int = 0                   # ngspice sessions the task ran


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


def side_for_pins(inputs: list[str], arc_list: list[Arc]) -> dict[str, dict]:
    """The other inputs' values while each input's capacitance is measured:
    those of its first arc, else all low."""
    out = {}
    for x in inputs:
        a = next((a for a in arc_list if a.input == x), None)
        out[x] = dict(a.side) if a else {y: 0 for y in inputs if y != x}
    return out




def physical(subckt: str, ports: list[str], corner: str) -> "CellChar":
    """Tap and fill cells: power pins only, nothing to simulate."""
    return CellChar(subckt, corner, [], [], ports, {}, {}, [], [])

def cached_run(netlist: Path, workdir: Path, deck: list[str], expect: list[str], what: str,
               cache_dir: Path | None) -> dict[str, float]:
    """spice.run, but the results of an identical (netlist, deck) pair are
    read from ``cache_dir`` instead of simulated again."""
    key = None
    if cache_dir is not None:
        h = hashlib.sha256(Path(netlist).read_bytes())
        # an .include counts by its file name only (the netlist's is the cell's; a model
        # section's carries its content hash), so the key holds across clones and run folders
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
# one cell at one corner: the task


@dataclass(frozen=True)
class Job:
    """Everything a worker needs to characterise one cell at one corner (picklable: the netlist
    travels as text, the function as its truth table; the kit's models are read where the task runs)."""
    cell: str
    corner: str
    netlist: str                     # the extracted netlist, canonical text
    inputs: tuple
    outputs: tuple
    truth: tuple                     # ((input values...), ((output, value), ...)) for every input state
    low_inputs: tuple = ()
    shifter: bool = False
    step_scale: float = 1.0          # every time step times it (the step check: 0.5)
    cache_dir: str | None = None
    run_dir: str | None = None       # where the decks run (None: the engine's run folder of the worker)
    sparse: bool = False             # ngspice's sparse solver instead of KLU (the repeatability bench)
    window_s: float | None = None    # the window (T_H) given, not tried (the step check: the full run's)

    def function(self) -> Callable:
        table = {vals: dict(outs) for vals, outs in self.truth}
        return lambda v: table[tuple(v[x] for x in self.inputs)]

    @property
    def vddl(self) -> float | None:
        return get_corner(self.corner).vddl if self.shifter else None

    def windows_s(self) -> tuple:
        return tuple(w * 1e-6 for w in SHIFTER_WINDOWS_US) if self.shifter else \
            tuple(w * 1e-9 for w in LOGIC_WINDOWS_NS)


def truth_of(function: Callable, inputs, outputs) -> tuple:
    """The truth table Job carries: every input state (binary count) with its outputs."""
    return tuple((vals, tuple((o, function(dict(zip(inputs, vals)))[o]) for o in outputs))
                 for vals in itertools.product((0, 1), repeat=len(inputs)))


def power_pins(function: Callable, inputs: list, outputs: list) -> dict:
    """input -> the state of the others that holds every output (blocking_side), for the inputs
    that have one."""
    return {x: sd for x in inputs if (sd := blocking_side(function, inputs, outputs, x)) is not None}


def job_deck(job: Job, netlist: Path, window_s: float, probe: bool, tried: bool = False,
             again: frozenset | None = None) -> tuple[TD.Deck, list]:
    """The session of ``job`` at ``window_s``: its table deck (``probe``: the window's trial points
    only; ``tried``: the tables less those points, whose results the trial at this window gave;
    ``again``: only these table points (refine_points), at the tighter RELTOL and TRTOL) and its lines."""
    c = get_corner(job.corner)
    ports = spice.subckt_ports(netlist, job.cell)
    vddh, vsup = TD.corner_supplies(job.corner, job.vddl)
    highs = {x: (vsup["VDDL"] if x in job.low_inputs else vddh) for x in job.inputs}
    d = TD.Deck(job.cell, ports, list(job.inputs), list(job.outputs), highs, vsup, vddh, window_s, job.step_scale,
                (SHIFTER_TRTOL if job.shifter else LOGIC_TRTOL) / (REFINE_TRTOL_DIVISOR if again else 1.0),
                SHIFTER_METHOD if job.shifter else LOGIC_METHOD,
                SHIFTER_TMAX_S if job.shifter else 0.0, SHIFTER_RAMP_PIECES if job.shifter else 1,
                0.0 if job.shifter else LOGIC_RELTOL / (REFINE_RELTOL_DIVISOR if again else 1.0),
                0.0 if job.shifter else LOGIC_TRAN_ABSTOL,
                tail_baseline=job.shifter)
    fn = job.function()
    arcs = all_arcs(fn, list(job.inputs), list(job.outputs))
    loads = loads_pf(job.cell)
    every = tuple(itertools.product(range(len(SLEWS_NS)), range(len(loads))))
    pts = PROBE_POINTS if probe else tuple(x for x in every if not (tried and x in PROBE_POINTS))
    slews = PROBE_SLEWS if probe else tuple(i for i in range(len(SLEWS_NS)) if not (tried and i in PROBE_SLEWS))
    if again is not None:
        pts = slews = ()
    for k, a in enumerate(arcs):
        for i, j in pts or sorted((i, j) for kind, k_, i, j in again or () if (kind, k_) == ("arc", k)):
            d.points.append(d.arc_point(k, i, j, a.input, a.output, a.side, a.inverting, SLEWS_NS[i], loads[j]))
    for k, (pin, side) in enumerate(power_pins(fn, list(job.inputs), list(job.outputs)).items()):
        for i in slews or sorted(i for kind, k_, i, _ in again or () if (kind, k_) == ("pin", k)):
            d.points.append(d.inpower_point(k, i, pin, side, SLEWS_NS[i]))
        if not probe and again is None:
            d.points.append(d.inpower_rest_fall(k, REST_SLEW, pin, side, SLEWS_NS[REST_SLEW]))
    if not tried and again is None:
        for k, (x, side) in enumerate(side_for_pins(list(job.inputs), arcs).items()):
            d.points.append(d.pin_cap_point(k, x, side))
    if not probe and again is None:
        d.leak_states = [dict(zip(job.inputs, v)) for v in itertools.product((0, 1), repeat=len(job.inputs))]
    title = f"liberty {'window' if probe else 'tables'} {job.cell} {c.name} T_H {window_s:.6g} s"
    head = [ln for ln in spice.header(c, netlist, title)[0] if not (job.sparse and ln == ".option klu")]
    return d, d.circuit(head) + d.control()


def first_deck(job: Job, netlist: Path) -> list:
    """The first window's trial deck: every later deck is a function of its results, the code
    and the inputs (libkeys 'decks')."""
    return job_deck(job, netlist, job.windows_s()[0], True)[1]


def window_problem(job: Job, r: dict, d: TD.Deck, settle: bool = True) -> str | None:
    """What keeps the trial at ``d``'s window from being the tables' window: an edge that did not
    complete (a measure missing), an output off its rail at the end of a span, or an energy not
    settled within SETTLE_PROBE_MARGIN of the limit (``settle``); None when there is nothing."""
    vdd = d.vddh
    for n in TD.result_names(d):
        if n not in r:
            return f"{n}: no result (an edge did not complete within its span)"
    for n, v in sorted(r.items()):
        if n.startswith("lh_") and v < (1 - LEVEL_TOL) * vdd or n.startswith("ll_") and v > LEVEL_TOL * vdd:
            return f"{n}: the output ends its span at {v:.3f} V"
        # the from-DC edges (dr_, df_: a pin at rest, reported) count up to their span's end, unjudged
        if settle and n.startswith(("er_", "ef_", "eir_", "eif_")) and not n.endswith(("x", "a")) \
                and n + "x" in r \
                and not edge_settled(r.get(n + "a", v), r[n + "x"], SETTLE_PROBE_MARGIN):
            return (f"{n}: {r[n + 'x'] * 1e15:.3g} fJ beyond leakage in the span's last "
                    f"{SETTLE_TAIL_FRAC:.0%} of {v * 1e15:.3g} fJ")
    return None


def characterise_job(job: Job) -> "CellChar":
    """One cell at one corner (module docstring): the window, then the tables; NotConverted when no
    window settles or a table point does not."""
    from udvolt import engine
    t0 = time.time()
    wd = Path(job.run_dir) if job.run_dir else engine.run_folder(f"lib/{job.cell}/{job.corner}")
    wd.mkdir(parents=True, exist_ok=True)
    net = wd / f"{job.cell}.spice"
    net.write_text(job.netlist)
    cache = Path(job.cache_dir) if job.cache_dir else None
    why, decks, cached = "", 0, True
    w = job.window_s or job.windows_s()[0]
    # a level shifter's last window that switched every edge, its energies not all settled (written with
    # a mark and an UNMET.md row, liberty-settle): (window, what has not settled)
    switched = None
    trials = {}    # window -> (the trial's deck, its results): its points are the tables' own at that window
    # a tie cell: its leakage alone; a window given (the step check): the tables at it
    for w in job.windows_s() if job.inputs and not job.window_s else ():
        d, deck = job_deck(job, net, w, True)
        try:
            r = cached_run(net, wd / f"window{w:.6g}", deck, [], f"{job.cell} {job.corner} window {w:.6g} s", cache)
        except spice.SimError:
            if switched is None:
                raise
            break   # a longer window ngspice does not finish: the last one that switched
        decks, cached = decks + 1, cached and "_cached" in r
        trials[w] = (d, r)
        why = window_problem(job, r, d)
        if why is None:
            break
        if job.shifter and window_problem(job, r, d, settle=False) is None:
            switched = (w, why)
    if why:
        if switched is None:
            raise NotConverted(f"{job.cell} {job.corner}: no window up to {job.windows_s()[-1]:.6g} s settles "
                               f"every edge ({why}); no table written")
        w = switched[0]
    # the trial's points at the tables' window are not run again: the same transients in the same
    # circuit (each from its own operating point), their results taken from the trial
    tried = w in trials
    d, deck = job_deck(job, net, w, False, tried)
    r = cached_run(net, wd / "tables", deck, TD.result_names(d), f"{job.cell} {job.corner} tables", cache)
    tables_cached = "_cached" in r
    if tried:
        probe_d, probe_r = trials[w]
        r = {**{n: probe_r[n] for n in TD.result_names(probe_d)}, **r}
    again = refine_points(job, r)
    if again:
        d2, deck2 = job_deck(job, net, w, False, again=again)
        r2 = cached_run(net, wd / "again", deck2, TD.result_names(d2), f"{job.cell} {job.corner} near-zero energies",
                        cache)
        tables_cached = tables_cached and "_cached" in r2
        r = {**r, **{n: r2[n] for n in TD.result_names(d2)}}
        decks += 1
    ch = assemble(job, d, r)
    ch.cached = cached and tables_cached
    ch.seconds, ch.decks = round(time.time() - t0, 2), decks + 1
    return ch


def refine_points(job: Job, r: dict) -> frozenset:
    """The table points to run again at the tighter RELTOL and TRTOL: ("arc", k, i, j) where arc k's rising- or
    falling-output energy at slew i and load j is below REFINE_FRACTION of the largest magnitude of its
    table line (slew i, every load), or that line's largest is below REFINE_LINE_FRACTION of its
    table's; ("pin", k, i, 0) where input pin k's rising or falling energy at slew i is below
    REFINE_FRACTION of the largest over its slews (its table's one line)."""
    fn = job.function()
    n_s, n_l = len(SLEWS_NS), len(loads_pf(job.cell))
    out = set()

    def small(values: list, table_top: float | None = None) -> list:
        top = max(abs(v) for v in values)
        if table_top is not None and top < REFINE_LINE_FRACTION * table_top:
            return [True] * len(values)
        return [abs(v) < REFINE_FRACTION * top for v in values]
    for k in range(len(all_arcs(fn, list(job.inputs), list(job.outputs)))):
        for q in ("er", "ef"):
            table = [[r[f"{q}_a{k}_{i}_{j}"] for j in range(n_l)] for i in range(n_s)]
            table_top = max(abs(v) for line in table for v in line)
            for i, line in enumerate(table):
                out |= {("arc", k, i, j) for j, s in enumerate(small(line, table_top)) if s}
    for k in range(len(power_pins(fn, list(job.inputs), list(job.outputs)))):
        for q in ("eir", "eif"):
            out |= {("pin", k, i, 0) for i, s in enumerate(small([r[f"{q}_i{k}_{i}"] for i in range(n_s)])) if s}
    return frozenset(out)


def assemble(job: Job, d: TD.Deck, r: dict) -> "CellChar":
    """CellChar from the table session's results ``r`` (refused, NotConverted, where an output ends
    off its rail, an edge has not settled or a leakage rests on gmin)."""
    fn = job.function()
    inputs, outputs = list(job.inputs), list(job.outputs)
    loads = loads_pf(job.cell)
    n_s, n_l = len(SLEWS_NS), len(loads)
    out_arcs, marks = [], {}
    for k, a in enumerate(all_arcs(fn, inputs, outputs)):
        t = ArcTables(a.input, a.output, "negative_unate" if a.inverting else "positive_unate", a.side,
                      when=when(a.side))

        def grid(pre, scale=1.0):
            return [[r[f"{pre}_a{k}_{i}_{j}"] * scale for j in range(n_l)] for i in range(n_s)]
        for key, pre in (("cell_rise", "cr"), ("cell_fall", "cf"), ("rise_transition", "tr"),
                         ("fall_transition", "tf"), ("rise_power", "er"), ("fall_power", "ef")):
            t.tables[key] = grid(pre, 1e12 if key.endswith("power") else 1e9)
        _check_levels(job, d, r, k, a, loads)
        late = _check_settled(job, d, r, k, a, loads)
        if late:
            _mark(marks, a.output, late, r)
        out_arcs.append(t)
    highs = d.highs
    caps = {x: (-r[f"qr_p{k}"] / highs[x] * 1e12, r[f"qf_p{k}"] / highs[x] * 1e12) for k, x in enumerate(inputs)}
    states = d.leak_states
    _check_gmin(job, r, states)
    leak = [(when(st), r[f"p_s{k}"] * 1e9) for k, st in enumerate(states)]
    ipower, rest = {}, {}
    for k, (pin, side) in enumerate(power_pins(fn, inputs, outputs).items()):
        late = [n for n in [f"{q}_i{k}_{i}" for q in ("eir", "eif") for i in range(n_s)]
                if not edge_settled(r[n], r[n + "x"])]
        if late and not job.shifter:
            n = late[0]
            raise NotConverted(f"{job.cell} {job.corner} {pin} input power ({n}): the supplies still draw "
                               f"{r[n + 'x'] * 1e15:.3g} fJ beyond leakage in the last {SETTLE_TAIL_FRAC:.0%} of "
                               f"the span (edge energy {r[n] * 1e15:.3g} fJ); no table written")
        if late:
            _mark(marks, pin, late, r)
        ipower[pin] = (when(side), [r[f"eir_i{k}_{i}"] * 1e12 for i in range(n_s)],
                       [r[f"eif_i{k}_{i}"] * 1e12 for i in range(n_s)])
        rest[pin] = (r[f"dr_i{k}_{REST_SLEW}"] * 1e12, r[f"df_i{k}_{REST_SLEW}"] * 1e12)
    funcs = {o: liberty_function(fn, inputs, o) for o in outputs}
    return CellChar(job.cell, job.corner, inputs, outputs, list(d.ports), funcs, caps, out_arcs, leak,
                    SLEWS_NS, loads, job.vddl, input_power=ipower,
                    low_inputs=tuple(x for x in inputs if x in job.low_inputs),
                    window_ns=round(d.window_s * 1e9, 6), rest_power=rest, unsettled=marks)


def _mark(marks: dict, pin: str, late: list, r: dict) -> None:
    """A level shifter's edges on ``pin`` that had not settled at the end of their spans: the worst kept
    (tail J, energy J, result name) for the Liberty's mark (write.liberty UNSETTLED_MARK)."""
    n = max(late, key=lambda x: abs(r[x + "x"]) / max(abs(r.get(x + "a", r[x])), SETTLE_FLOOR_J))
    old = marks.get(pin)
    if old is None or abs(r[n + "x"]) > abs(old[0]):
        marks[pin] = (r[n + "x"], r.get(n + "a", r[n]), n)


@gate("liberty-energy-settled", "every edge's energy: what the supplies deliver over its span's fifth before the "
      "last beyond what they deliver over the last (SETTLE_TAIL_FRAC) is at most 0.2 % (SETTLE_FRAC) of the edge's "
      "energy, or 6e-17 J (SETTLE_FLOOR_J)")
def edge_settled(energy_j: float, tail_j: float, margin: float = 1.0) -> bool:
    """An edge whose energy was integrated for ``energy_j`` and whose span drew ``tail_j`` more over
    its fifth before the last than over its last had settled: the energy is all there (``margin``:
    the limit times it, SETTLE_PROBE_MARGIN at the window's trial points)."""
    return abs(tail_j) <= margin * max(SETTLE_FRAC * abs(energy_j), SETTLE_FLOOR_J)


def _check_settled(job: Job, d: TD.Deck, r: dict, k: int, a: Arc, loads) -> list:
    """Every table point of arc ``k`` had settled at the end of its spans (edge_settled): a logic
    cell's table is refused (NotConverted) where one has not; a level shifter's edges that have not
    are returned (marked in its Liberty and listed in UNMET.md, liberty-settle)."""
    late = []
    for i in range(len(SLEWS_NS)):
        for j, cl in enumerate(loads):
            for q in ("er", "ef"):
                n = f"{q}_a{k}_{i}_{j}"
                if edge_settled(r.get(n + "a", r[n]), r[n + "x"]):
                    continue
                if job.shifter:
                    late.append(n)
                    continue
                raise NotConverted(
                    f"{job.cell} {job.corner} {a.label}, slew {SLEWS_NS[i]} ns, load {cl} pF: the supplies "
                    f"still draw {r[n + 'x'] * 1e15:.3g} fJ beyond leakage in the last {SETTLE_TAIL_FRAC:.0%} of "
                    f"the {'rising' if q == 'er' else 'falling'} output's span ({d.window_s:.6g} s; "
                    f"internal energy {r[n] * 1e15:.3g} fJ): not settled, no table written")
    return late


@gate("liberty-leakage-gmin", "each input state's leakage at gmin 1e-21 S (corners.LEAKAGE_GMIN_CHECK_S) within "
      "1 % (GMIN_TOL) of that at 1e-19 S (LEAKAGE_GMIN_S), or 1e-15 W (GMIN_FLOOR_W)")
def gmin_check(p_w: float, p_low_gmin_w: float) -> bool:
    """A state's leakage ``p_w`` at corners.LEAKAGE_GMIN_S is the devices' when lowering gmin
    to LEAKAGE_GMIN_CHECK_S (``p_low_gmin_w``) moves it by no more than GMIN_TOL."""
    return abs(p_w - p_low_gmin_w) <= max(GMIN_TOL * abs(p_low_gmin_w), GMIN_FLOOR_W)


def _check_gmin(job: Job, r: dict, states: list) -> None:
    for k, st in enumerate(states):
        a, b_ = r[f"p_s{k}"], r[f"pg_s{k}"]
        if not gmin_check(a, b_):
            raise NotConverted(f"{job.cell} {job.corner} leakage in state {when(st) or '(none)'}: "
                               f"{a * 1e9:.4g} nW at gmin {LEAKAGE_GMIN_S:g} S, {b_ * 1e9:.4g} nW at "
                               f"{LEAKAGE_GMIN_CHECK_S:g} S: set by gmin, not by the devices; no table written")


def _check_levels(job: Job, d: TD.Deck, r: dict, k: int, a: Arc, loads) -> None:
    """Every table point of arc ``k`` ended each span within LEVEL_TOL of its rail."""
    vdd = d.vddh
    bad = [(i, j, r[f"lh_a{k}_{i}_{j}"], r[f"ll_a{k}_{i}_{j}"])
           for i in range(len(SLEWS_NS)) for j in range(len(loads))
           if not ends_on_rails(r[f"lh_a{k}_{i}_{j}"], r[f"ll_a{k}_{i}_{j}"], vdd)]
    if bad:
        i, j, hi, lo = bad[0]
        raise NotConverted(
            f"{job.cell} {job.corner} {a.label}" + (f" at VDDL {job.vddl} V" if job.vddl else "") + f": {len(bad)} of "
            f"{len(SLEWS_NS) * len(loads)} table points do not switch within {d.window_s:.6g} s "
            f"(first: slew {SLEWS_NS[i]} ns, load {loads[j]} pF: high {hi:.3f} V, low {lo:.3f} V); "
            f"no table written")


def characterise(netlist: Path, subckt: str, inputs: list[str], outputs: list[str], function: Callable,
                 corner: str, workdir: Path, *, cache_dir: Path | None = None, low_inputs: tuple = (),
                 shifter: bool = False, step_scale: float = 1.0) -> "CellChar":
    """Every table of one cell at one corner, in this process (characterise_job)."""
    job = Job(subckt, corner, Path(netlist).read_text(), tuple(inputs), tuple(outputs),
              truth_of(function, list(inputs), list(outputs)), tuple(low_inputs), shifter, step_scale,
              str(cache_dir) if cache_dir else None, str(Path(workdir) / subckt / corner))
    return characterise_job(job)



# --------------------------------------------------------------------------
# the library build (make lib)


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
    if spec.sequential:   # no sequential Liberty (setup, hold, clock-to-Q) yet: UNMET.md
        raise ValueError(f"{spec.name}: a sequential cell has no Liberty yet")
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
    chars: dict = field(default_factory=dict)        # (cell, corner) -> CellChar of what was characterised


def cell_fields(spec, info: dict) -> dict:
    """What the library says of a cell that goes into its key (libkeys 'cell')."""
    return {"name": spec.name, "kind": info["kind"], "area": info["area"], "inputs": list(spec.inputs),
            "outputs": list(spec.outputs), "low_inputs": list(low_inputs_of(spec)),
            "verilog": libkeys.sha(Path(spec.verilog).read_bytes()) if spec.inputs else None}


REST_FILE = "udvolt.rest.json"   # beside the Liberty: each held input pin's toggling and from-DC energies


def rest_record(ch: "CellChar") -> dict:
    """pin -> its ``when``, the table's (rise, fall) pJ at SLEWS_NS[REST_SLEW] (steady toggling) and the
    same edges from DC (a pin at rest: rest_power)."""
    def g(v):   # the digits the Liberty writes, and one more
        return float(f"{v:.6g}")
    return {pin: {"when": w, "slew_ns": SLEWS_NS[REST_SLEW], "toggling": [g(rise[REST_SLEW]), g(fall[REST_SLEW])],
                  "rest": [g(v) for v in ch.rest_power[pin]]} for pin, (w, rise, fall) in sorted(ch.input_power.items())}


def read_rest(lib_dir: Path) -> dict:
    """cell -> corner -> rest_record from lib/REST_FILE; {} when there is none."""
    f = Path(lib_dir) / REST_FILE
    return json.loads(f.read_text()) if f.is_file() else {}


def write_rest(lib_dir: Path, chars: dict, todo: set) -> None:
    """lib/REST_FILE: the characterised cells' records, the others' as they were (kept by their keys)."""
    rec = read_rest(lib_dir)
    for (cell, cn), ch in sorted(chars.items()):
        if (cell, cn) in todo and ch.input_power:
            rec.setdefault(cell, {})[cn] = rest_record(ch)
    write_text_atomic(Path(lib_dir) / REST_FILE, json.dumps(rec, indent=1, sort_keys=True) + "\n")


def extract_task(item: tuple) -> str:
    """(cell, GDS bytes) -> its Magic-extracted netlist with parasitic C, canonical text (run in the
    worker's own run folder, so a remote worker needs nothing of this build)."""
    from udvolt import engine
    from udvolt.verify.pex import extract_pex
    name, gds = item
    wd = engine.run_folder(f"pex/{name}")
    (wd / f"{name}.gds").write_bytes(gds)
    return spice.canonical(extract_pex(wd / f"{name}.gds", name, wd / "pex").read_text())


def build_libraries(specs, cell_dir: Path, work: Path, out_dir: Path, corners, *, say=print,
                    reuse: bool = True, committed: bool = True, always: tuple = ALWAYS_CHARACTERISED,
                    step_scale: float = 1.0, sparse: bool = False, windows: dict | None = None) -> LibraryBuild:
    """Characterise every cell at every corner (extraction, then one task per cell and corner,
    characterise_job, every task on the fan-out engine: udvolt.engine) and write
    ``out_dir/<lib>.lib`` per corner.  Shifters run at the corner's VDDL (corners.CORNERS) and must
    convert at every table point.

    ``committed``: ``out_dir`` holds the library as committed (lib/): every cell and
    corner's key (libkeys) is computed and written to out_dir/KEYS_FILE; with ``reuse``
    an entry whose key equals the committed one keeps its committed text unsimulated,
    except the cells in ``always``; every freshly characterised entry is compared with the
    committed one (libkeys.compare_groups) and, where all its values are within the
    simulator's repeatability, the committed text stays; the differences are returned.
    Simulation results are also cached outside the repo and the build (cache_root()),
    keyed by the netlist's content and the deck.  ``step_scale``: every time step times it
    (the step check, bench step: 0.5); ``sparse``: ngspice's sparse solver, not KLU (bench repeat);
    ``windows``: (cell, corner) -> the window (s) to characterise at instead of trying (the step check
    runs the halved steps at the full run's windows, so that only the steps differ)."""
    from udvolt import engine
    from udvolt.characterise.verilog_truth import model_function
    from udvolt.corners import model_section
    from udvolt.write import liberty as W

    cache = cache_root() / "lib"
    t0 = time.time()
    info = {s.name: {"kind": kind_of(s), "area": lef_area(cell_dir / f"{s.name}.lef", s.name)} for s in specs}

    def cache_of(name):   # the cells characterised in full on every run are simulated, never read back
        return None if committed and name in always else str(cache)

    texts = engine.map_tasks(extract_task, [(s.name, (cell_dir / f"{s.name}.gds").read_bytes()) for s in specs],
                             label="extract")
    nets = {}
    for s, text in zip(specs, texts):
        nets[s.name] = lib_netlist(work, s.name)
        nets[s.name].parent.mkdir(parents=True, exist_ok=True)
        write_text_atomic(nets[s.name], text)
    funcs = {s.name: model_function(s.verilog, s.name, list(s.inputs), list(s.outputs)) for s in specs
             if info[s.name]["kind"] not in ("tap", "fill")}
    say(f"[lib]   {len(specs)} cells extracted ({time.time() - t0:.0f} s)")

    def job_of(s, cn) -> Job:
        return Job(s.name, cn, nets[s.name].read_text(), tuple(s.inputs), tuple(s.outputs),
                   truth_of(funcs[s.name], list(s.inputs), list(s.outputs)), low_inputs_of(s),
                   info[s.name]["kind"] == "shifter", step_scale, cache_of(s.name), sparse=sparse,
                   window_s=(windows or {}).get((s.name, cn)))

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
                deck = first_deck(job_of(s, cn), nets[s.name]) if s.name in funcs else None
                keys[s.name][cn] = libkeys.compute(nets[s.name], deck, models[cn], cell_fields(s, info[s.name]),
                                                   get_corner(cn))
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

    chars: dict[tuple, CellChar] = {}
    jobs = []
    for s in specs:
        for cn in corners:
            if (s.name, cn) not in todo:
                continue
            if info[s.name]["kind"] in ("tap", "fill"):
                chars[(s.name, cn)] = physical(s.name, spice.subckt_ports(nets[s.name], s.name), cn)
            else:
                jobs.append(job_of(s, cn))
    # the shifters first: each is the longest task (the engine starts tasks in the order given)
    jobs.sort(key=lambda j: (not j.shifter, j.cell, j.corner))
    failed = []

    def done(i, ch):
        job = jobs[i]
        if isinstance(ch, Exception):
            failed.append(str(ch))
            say(f"[lib]   {job.cell:16s} {job.corner}: {ch}")
            return
        chars[(job.cell, job.corner)] = ch
        say(f"[lib]   {job.cell:16s} {job.corner:13s} {info[job.cell]['kind']:9s} {len(ch.arcs)} arcs, window "
            f"{ch.window_ns:g} ns, {ch.decks} ngspice sessions, {ch.seconds:.1f} s{' (cached)' if ch.cached else ''}"
            f" ({time.time() - t0:.0f} s)")
    # a cell that does not switch or settle comes back as its NotConverted: every such cell is named
    engine.map_tasks(characterise_job, jobs, label="lib", each=done, catch=(NotConverted,))
    if failed:
        raise NotConverted(f"{len(failed)} cell/corner points do not switch or settle (a shifter at the corner's "
                           f"VDDL, src/udvolt/corners.py): {failed[0]}")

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
        write_rest(out_dir, chars, todo)
        text = libkeys.keys_text(keys)
        kf = out_dir / libkeys.KEYS_FILE
        keys_changed = not kf.is_file() or kf.read_text() != text
        write_text_atomic(kf, text)
    from_cache = sorted(k for k, ch in chars.items() if ch.cached)
    return LibraryBuild(written, sorted(todo), reused, differences, keys_changed, round(time.time() - t0, 1),
                        from_cache, chars)
