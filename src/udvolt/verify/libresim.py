"""An independent check of the Liberty files: every cell at every corner re-simulated on
its extracted netlist, and every timing group held to the cell's Verilog model.

Written apart from the characteriser (udvolt.characterise.liberty, which this module does
not import): its own decks, stimulus, sampling, threshold crossings and trapezoidal
integration, all in Python on the waveforms ngspice writes with ``wrdata`` (no ngspice
``meas``).  Shared with the characteriser: the extracted netlist
(build/work/lib/<cell>/pex/<cell>.canon.spice), the kit's models and the corner table
(udvolt.corners), the ngspice runner (characterise/spice.run), the Verilog model's truth table
(characterise/verilog_truth, Icarus Verilog) and the Liberty parser (verify/liberty_lint.parse).

Two steps, apart, so that a damaged copy of a Liberty file is compared with one simulation:

* ``simulate(cell, corner, points, ..., history_ns=T_H)``: what the cell does, whatever a
  Liberty file says of it: for every (input, output, state of the other inputs) under which the
  output follows the input (from the model), at each table point (the smallest slew with the
  smallest load, the largest with the largest), one instance per input edge, each following
  the opposite edge of its input T_H earlier: the input rests at DC at its low level (the other
  inputs held throughout) and toggles every T_H from T_START, the measured fall its second edge
  and the measured rise its third (the characteriser's table point), all ramps of the point's slew.  T_H is the
  Liberty cell's ``udvolt_history_ns`` (the characteriser's rule, stated in the file; a cell
  with inputs but without it is not simulated).  On the measured edge alone, from its own
  start: delay (50 % of the input swing to 50 % of VDDH), transition (20-80 % of VDDH), the
  supplies' energy above the final state's DC leakage until the output and the supply
  currents have settled; for every input and every state of the other inputs that holds the
  outputs, the same energy at both slews; the charge into the pin on every edge until it
  settles; every input state's DC leakage.  ``from_dc=True`` (tests only) runs the swapped
  rule, every edge from the DC state of the level before it, to show that a Liberty made
  under one rule fails against the other.
* ``compare(library, sims)``: every entry of the file against it, and the file against the
  model (timing_sense, when, the set of when states, function); a cell whose
  ``udvolt_history_ns`` is missing, or differs from the history it was simulated with, is a
  finding.

``python -m udvolt libcheck`` runs it on every cell of every Liberty corner (flow.run_libcheck)
and saves build/results/libresim.json.  README 'Independent Liberty check' states the
methods and the tolerances.
"""
from __future__ import annotations

import itertools
import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from udvolt.gates import gate

# ----------------------------------------------------------------------------------------
# tolerances (README 'Independent Liberty check'); each the largest |Liberty - simulation|
# accepted, relative to the simulated value (or the scale named)

# delay: 50 %-50 % on the same netlist and models; against fixed 0.5 ps steps this bench is
# within 0.15 %, against the characteriser within 0.4 % (README); a 2x or swapped table is far out
TOL_DELAY = 0.03
# transition: a 20-80 % time of 8-30 ps at the smallest load moves most with the time points
# (this bench within 0.8 % of 0.5 ps steps, the characteriser within 1.3 %; the old 25 ps max
# step inflated it by 10-48 %)
TOL_TRANSITION = 0.05
# internal energy: relative to the larger of the two edges' energies of the group at that point
# (a falling output's energy is often near zero or negative); the leakage taken off and where the
# integral stops (a slow subthreshold tail) differ between two benches (measured: 2.5 %)
TOL_POWER = 0.10
# input-pin energy: relative to the larger of the pin's rising and falling energies at that
# slew; the outputs held, these are small and the tails weigh more than in TOL_POWER
TOL_INPUT_POWER = 0.15
# leakage: a DC operating point of the same netlist (measured: equal to 5 digits); a state under
# LEAK_FLOOR_NW is held to that floor (ngspice's 1 pA abstol x 1.8 V)
TOL_LEAKAGE = 0.10
LEAK_FLOOR_NW = 2e-3
# capacitance: charge over swing; where the charge stops counting differs between benches (a level
# shifter's internal nodes pull Miller charge through A for ~200 ns after its ramp: measured 6.9 %);
# the Liberty's value must lie within this of the range over states and slews found here
TOL_CAPACITANCE = 0.15

KINDS = {"delay": TOL_DELAY, "transition": TOL_TRANSITION, "power": TOL_POWER,
         "input_power": TOL_INPUT_POWER, "leakage": TOL_LEAKAGE, "capacitance": TOL_CAPACITANCE}
ENTRY_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
              "leakage_power": "leakage", "cell_leakage_power": "leakage",
              "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
              "capacitance": "capacitance"}

REQUIRED_TABLES = {"timing": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                   "power": ("rise_power", "fall_power"), "input_power": ("rise_power", "fall_power")}

# ----------------------------------------------------------------------------------------
# how the benches run (counts, not seconds)

LO, MID, HI = 0.2, 0.5, 0.8          # slew and delay thresholds, fractions of the swing
T_START = 0.1e-9                      # s: the opposite edge of the switching input starts here; the
                                      # measured edge T_H (the cell's udvolt_history_ns) later
HISTORY_ATTR = "udvolt_history_ns"    # the Liberty cell's T_H, ns (liberty_lint.HISTORY_ATTR)
LOGIC_WINDOW = {"min": 3e-9, "max": 20e-9}       # s after the measured edge starts, first try
LOGIC_TMAX = 100e-12                  # s: max step; the truncation error sets the steps on edges
EDGE_POINTS = 4                       # time points an output's 20-80 % edge must hold at least
WINDOW_TRIES = 3                      # a bench that has not settled runs again, its window doubled
SHIFTER_WINDOW = 20e-6                # s: a level shifter's window, first try: its delay is
                                      # 0.1-1 us, its supplies settle over microseconds
SHIFTER_POINTS = 1000                 # its max step: the window / this (udvolt_lsdcvs_en_1 at tt:
                                      # delays and transitions as with 4000, energies within 0.1 %)
SETTLE_TAIL = 0.2                     # the last fifth of a window ...
SETTLE_FRAC = 2e-2                    # ... may hold at most this of the pair's larger internal
                                      # energy (or of the floor): a slow subthreshold tail (an
                                      # internal node of a stack) goes on past it (README)
ENERGY_FLOOR_J = 1e-17                # 0.01 fJ
SETTLE_LEAK_FRAC = 0.02               # ... or its mean excess power is within this of the final
SETTLE_POWER_FLOOR_W = 1e-10          # state's leakage, or under 100 pW: the supply current has
                                      # settled (a node left floating, udvolt_lsdcvs_en_1 with A
                                      # low, drifts towards its DC level for milliseconds)
RAIL_FRAC = 0.05                      # an output starts and ends within this of its rails
SUPPLY_PINS = ("VDDH", "VDDL")
GROUND_PIN = "VSS"


class CheckError(Exception):
    """Bad input (a Liberty file, netlist or model that cannot be read): one line."""


# ----------------------------------------------------------------------------------------
# gates


def deviation(lib: float, sim: float, scale: float | None = None) -> float:
    """|lib - sim| relative to |sim|, or to ``scale`` where that is larger."""
    ref = max(abs(sim), abs(scale or 0.0))
    if ref == 0.0:
        return 0.0 if lib == sim else math.inf
    return abs(lib - sim) / ref


@gate("libresim-entry", "a Liberty entry within its kind's tolerance of the independent re-simulation: "
      "delay 3 %, transition 5 %, internal power 10 % and input-pin power 15 % (of the group's larger "
      "edge), leakage 10 % (floor 2 pW), capacitance 15 % of the range over the other inputs' states")
def entry_agrees(kind: str, dev: float) -> bool:
    """The deviation ``dev`` (deviation()) of an entry of ``kind`` is within its tolerance."""
    return math.isfinite(dev) and dev <= KINDS[kind]


def range_deviation(lib: float, lo: float, hi: float) -> float:
    """How far ``lib`` lies outside [lo, hi], relative to the nearer end (0 inside)."""
    if lo <= lib <= hi:
        return 0.0
    end = lo if lib < lo else hi
    return deviation(lib, end)


# ----------------------------------------------------------------------------------------
# Liberty reading


@dataclass
class Table:
    index_1: list
    index_2: list | None
    values: list
    line: int

    def at(self, x1: float, x2: float | None = None) -> float | None:
        """The value at the index point (exact, not interpolated); None where it is no index
        point or the values do not reach it."""
        try:
            i = _index_of(self.index_1, x1)
            if self.index_2 is None:
                return self.values[0][i] if len(self.values) == 1 else self.values[i][0]
            return self.values[i][_index_of(self.index_2, x2)]
        except (ValueError, IndexError, TypeError):
            return None


def _index_of(index: list, x: float) -> int:
    for k, v in enumerate(index):
        if math.isclose(v, x, rel_tol=1e-9, abs_tol=0.0):
            return k
    raise ValueError(x)


@dataclass
class Group:
    """A timing () or internal_power () group."""
    kind: str                      # "timing", "power", "input_power"
    pin: str                       # the pin it sits on
    related_pin: str | None
    when: str | None
    sense: str | None
    tables: dict
    line: int


@dataclass
class PinLib:
    name: str
    direction: str
    related_power: str | None
    function: str | None
    caps: dict                     # attribute -> (value, line)
    line: int


@dataclass
class CellLib:
    name: str
    line: int
    pins: dict
    groups: list
    leakage: list                  # (when, value nW, line)
    cell_leakage: tuple | None     # (value nW, line)
    physical_only: bool
    history_ns: float | None = None    # udvolt_history_ns (None: the cell states none)
    history_line: int = 0


@dataclass
class Library:
    path: Path
    vddh: float
    vddl: float | None
    cells: dict
    defines: list = field(default_factory=list)     # the define (...) statements' arguments


def _nums(s: str, where: str) -> list:
    try:
        return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]
    except ValueError:
        raise CheckError(f"{where}: not a list of numbers: {s[:40]!r}") from None


def read_library(path: Path) -> Library:
    """The file's cells, groups and tables; CheckError naming the file and line when it
    cannot be read."""
    from udvolt.verify.liberty_lint import LibertySyntaxError, parse
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such Liberty file")
    try:
        root = parse(path.read_text())
    except LibertySyntaxError as exc:
        raise CheckError(f"{path}:{str(exc).removeprefix('line ')}") from None
    except (UnicodeDecodeError, IndexError, ValueError) as exc:
        raise CheckError(f"{path}: cannot be read as Liberty ({exc})") from None
    if root is None or getattr(root, "name", None) != "library":
        raise CheckError(f"{path}:1: no library group")
    at = lambda n: f"{path}:{n.line}"  # noqa: E731
    vm = {}
    for v in root.children:
        if v.name == "voltage_map":
            try:
                vm[v.args[0]] = float(v.args[1])
            except (IndexError, ValueError):
                raise CheckError(f"{at(v)}: voltage_map {v.args} is not (name, volts)") from None
    if "VDDH" not in vm:
        raise CheckError(f"{path}: no voltage_map (VDDH, ...)")
    templates = {}
    for t in root.children:
        if t.kind == "group" and t.name in ("lu_table_template", "power_lut_template") and t.args:
            i1, i2 = t.attr("index_1"), t.attr("index_2")
            templates[t.args[0]] = (_nums(i1.args[0], at(i1)) if i1 else None,
                                    _nums(i2.args[0], at(i2)) if i2 else None)

    def table(g) -> Table:
        tmpl = templates.get(g.args[0] if g.args else "", (None, None))
        i1, i2, vals = g.attr("index_1"), g.attr("index_2"), g.attr("values")
        if vals is None:
            raise CheckError(f"{at(g)}: table {g.name} has no values")
        idx1 = _nums(i1.args[0], at(i1)) if i1 else tmpl[0]
        idx2 = _nums(i2.args[0], at(i2)) if i2 else tmpl[1]
        if idx1 is None:
            raise CheckError(f"{at(g)}: table {g.name} has no index_1")
        rows = [_nums(r, at(vals)) for r in vals.args]
        return Table(idx1, idx2, rows, g.line)

    def attr(node, name):
        a = node.attr(name)
        return None if a is None else a.value

    def tables(g) -> dict:
        return {t.name: table(t) for t in g.children if t.kind == "group"}

    cells = {}
    for c in root.groups("cell"):
        name = c.args[0]
        pins, groups = {}, []
        for p in c.groups("pin"):
            pn = p.args[0]
            caps = {}
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                x = p.attr(a)
                if x is not None:
                    try:
                        caps[a] = (float(x.value), x.line)
                    except ValueError:
                        raise CheckError(f"{at(x)}: {a} {x.value!r} is not a number") from None
            pins[pn] = PinLib(pn, attr(p, "direction") or "", attr(p, "related_power_pin"),
                              attr(p, "function"), caps, p.line)
            for t in p.groups("timing"):
                groups.append(Group("timing", pn, attr(t, "related_pin"), attr(t, "when"),
                                    attr(t, "timing_sense"), tables(t), t.line))
            for g in p.groups("internal_power"):
                kind = "power" if attr(g, "related_pin") is not None else "input_power"
                groups.append(Group(kind, pn, attr(g, "related_pin"), attr(g, "when"), None, tables(g), g.line))
        leak = []
        for g in c.groups("leakage_power"):
            v = g.attr("value")
            if v is None:
                raise CheckError(f"{at(g)}: leakage_power has no value")
            try:
                leak.append((attr(g, "when"), float(v.value), v.line))
            except ValueError:
                raise CheckError(f"{at(v)}: leakage value {v.value!r} is not a number") from None
        cl = c.attr("cell_leakage_power")
        try:
            cell_leak = (float(cl.value), cl.line) if cl is not None else None
        except ValueError:
            raise CheckError(f"{at(cl)}: cell_leakage_power {cl.value!r} is not a number") from None
        h = c.attr(HISTORY_ATTR)
        hist = None
        if h is not None:
            try:
                hist = float(h.value)
            except ValueError:
                hist = math.nan
            if not (math.isfinite(hist) and hist > 0):
                raise CheckError(f"{at(h)}: cell {name}: {HISTORY_ATTR} {h.value!r} is not a positive number "
                                 f"of ns") from None
        cells[name] = CellLib(name, c.line, pins, groups, leak, cell_leak, attr(c, "is_physical_only") == "true",
                              hist, h.line if h is not None else c.line)
    defines = [[a.strip() for a in d.args] for d in root.children if d.name == "define"]
    return Library(path, vm["VDDH"], vm.get("VDDL"), cells, defines)


# ----------------------------------------------------------------------------------------
# Boolean expressions (function, when)

def bool_expr(text: str) -> Callable[[dict], int]:
    """A Liberty Boolean expression (! ' & * | + ^, parentheses, 0, 1, a space as AND) as a
    function of a {pin: 0/1} dict; ValueError on what it cannot read."""
    toks = []
    s = text.strip()
    pos = 0
    while pos < len(s):
        m = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|*+^()'])").match(s, pos)
        if not m:
            raise ValueError(f"cannot read {s[pos:pos + 10]!r} in {text!r}")
        toks.append(m.group(1))
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def primary():
        t = peek()
        if t is None:
            raise ValueError(f"{text!r} ends early")
        if t == "!":
            take()
            f = primary()
            return lambda v, f=f: 1 - f(v)
        if t == "(":
            take()
            f = orx()
            if peek() != ")":
                raise ValueError(f"{text!r}: no ')'")
            take()
            f0 = f
        elif t in ("0", "1"):
            take()
            f0 = (lambda v, k=int(t): k)
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t):
            take()
            f0 = (lambda v, n=t: int(v[n]))
        else:
            raise ValueError(f"{text!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            f0 = (lambda v, f=f0: 1 - f(v))
        return f0

    def andx():
        f = primary()
        while peek() is not None and (peek() in ("&", "*", "!", "(") or re.fullmatch(r"[A-Za-z_0-9]\w*", peek())):
            if peek() in ("&", "*"):
                take()
            g = primary()
            f = (lambda v, a=f, b=g: a(v) & b(v))
        return f

    def xorx():
        f = andx()
        while peek() == "^":
            take()
            g = andx()
            f = (lambda v, a=f, b=g: a(v) ^ b(v))
        return f

    def orx():
        f = xorx()
        while peek() in ("|", "+"):
            take()
            g = xorx()
            f = (lambda v, a=f, b=g: a(v) | b(v))
        return f

    f = orx()
    if i != len(toks):
        raise ValueError(f"{text!r}: unexpected {toks[i]!r}")
    return f


def expr_names(text: str) -> set:
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text))


def state_key(state: dict, order: list) -> str:
    """A state as text in pin order, e.g. 'A1&!A2' ('' for no pins)."""
    return "&".join(("" if state[p] else "!") + p for p in order if p in state)


def states_of(pins: list) -> list:
    return [dict(zip(pins, v)) for v in itertools.product((0, 1), repeat=len(pins))]


def when_states(when: str | None, others: list) -> list:
    """The states of ``others`` (every other input) that ``when`` holds in; ValueError when it
    names a pin outside them or cannot be read."""
    if not others:
        if when not in (None, ""):
            raise ValueError(f"when {when!r} on a group whose cell has no other input")
        return [{}]
    if when is None:
        return states_of(others)
    bad = expr_names(when) - set(others)
    if bad:
        raise ValueError(f"when {when!r} names {sorted(bad)}, not another input")
    f = bool_expr(when)
    return [s for s in states_of(others) if f(s)]


# ----------------------------------------------------------------------------------------
# the model: which states let a pin through, and how


@dataclass
class Model:
    inputs: list
    outputs: list
    table: dict                     # input tuple -> {output: 0/1}

    def out(self, state: dict) -> dict:
        return self.table[tuple(state[i] for i in self.inputs)]

    def others(self, pin: str) -> list:
        return [x for x in self.inputs if x != pin]

    def sensitising(self, pin: str, output: str) -> list:
        """[(state of the other inputs, 'positive_unate' | 'negative_unate')] under which
        ``output`` follows ``pin``."""
        out = []
        for s in states_of(self.others(pin)):
            lo, hi = self.out({**s, pin: 0})[output], self.out({**s, pin: 1})[output]
            if lo != hi:
                out.append((s, "positive_unate" if hi else "negative_unate"))
        return out

    def blocking(self, pin: str) -> list:
        """The states of the other inputs under which no output moves when ``pin`` does."""
        return [s for s in states_of(self.others(pin))
                if self.out({**s, pin: 0}) == self.out({**s, pin: 1})]


def model_of(spec) -> Model:
    from udvolt.characterise.verilog_truth import VerilogModelError, truth_table
    try:
        t = truth_table(spec.verilog, spec.name, list(spec.inputs), list(spec.outputs))
    except (VerilogModelError, OSError) as exc:
        raise CheckError(f"{spec.verilog}: {exc}") from None
    return Model(list(spec.inputs), list(spec.outputs), t)


def low_inputs(spec) -> tuple:
    """The inputs that swing 0..VDDL: the library's vddl_inputs, a plain shifter's A."""
    return tuple(spec.vddl_inputs) or (("A",) if spec.shifter else ())


# ----------------------------------------------------------------------------------------
# simulation


@dataclass
class Points:
    """The table points re-simulated: 'min' (smallest slew, smallest load) and 'max'."""
    slew: dict          # point -> 20-80 % input slew, ns
    load: dict          # point -> pF


def table_points(cell: CellLib) -> Points | None:
    """The first and last index of the cell's timing tables (None: the cell has none)."""
    for g in cell.groups:
        for t in g.tables.values():
            if g.kind == "timing" and t.index_2:
                return Points({"min": t.index_1[0], "max": t.index_1[-1]},
                              {"min": t.index_2[0], "max": t.index_2[-1]})
    return None


def input_slews(cell: CellLib) -> dict | None:
    for g in cell.groups:
        if g.kind == "input_power":
            for t in g.tables.values():
                return {"min": t.index_1[0], "max": t.index_1[-1]}
    return None


class _Deck:
    """One ngspice deck: instances of one cell, each with its own supply sources, and the
    vectors wrdata writes."""

    def __init__(self, netlist: Path, subckt: str, ports: list, corner_name: str, vddh: float,
                 vddl: float | None, title: str, workdir: Path):
        from udvolt.characterise import spice
        from udvolt.corners import corner, spice_header
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        include = spice.prepare_netlist(netlist, self.workdir)
        self.lines = spice_header(corner(corner_name), include, title)
        # chgtol and trtol: the step follows the local truncation error of the cells' femtocoulomb
        # charges (the default chgtol of 10 fC let every step grow to the max step: a 10-30 ps edge
        # got 1-2 points at 20 ps); gear: no trapezoidal ringing in the settling currents; abstol:
        # ngspice's default 1 pA in the transients (at 1e-15 A gear's step fell under ngspice's
        # smallest at udvolt_mux2_1's 17 ps ramp after 40 ns of history; 1 pA over a 40 ns span is
        # 0.04 aJ), 1e-15 A in the leakage operating points (_run_leakage: states of a few pA).
        # README states the agreement against 0.5-1 ps fixed steps
        self.lines.append(".option abstol=1e-12 chgtol=1e-18 trtol=1 method=gear")
        self.subckt, self.ports = subckt, ports
        self.v = {"VDDH": vddh, "VDDL": vddl}
        self.vectors: list[str] = []
        self.n = 0

    def instance(self, nets: dict, supplies: bool = True) -> str:
        """Instance k: its signal pins on ``nets``, its supplies through their own sources
        (``Vh<k>``, ``Vl<k>``, whose current we read); returns its tag."""
        k = f"i{self.n}"
        self.n += 1
        conn = []
        for p in self.ports:
            if p in SUPPLY_PINS:
                if self.v[p] is None:
                    raise CheckError(f"{self.subckt}: pin {p} but the library states no {p} voltage")
                node = f"{p.lower()}_{k}"
                self.lines.append(f"V{p.lower()}_{k} {node} 0 {self.v[p]:.6g}")
                conn.append(node)
                if supplies:
                    self.vectors.append(f"i(V{p.lower()}_{k})")
            elif p == GROUND_PIN:
                conn.append("0")
            elif p in nets:
                conn.append(nets[p])
            else:
                raise CheckError(f"{self.subckt}: port {p} is neither a supply nor a pin of the cell")
        self.lines.append(f"X{k} " + " ".join(conn) + f" {self.subckt}")
        return k

    def source(self, name: str, node: str, value: str) -> None:
        self.lines.append(f"V{name} {node} 0 {value}")


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def _stimulus(v0: float, v1: float, slew: float, history_s: float | None) -> str:
    """The switching input of a measured edge from v0 to v1, linear ramps whose 20-80 % time is
    ``slew``, toggled every ``history_s`` from DC at its low level (the characteriser's table point:
    low, high from T_START, low from T_START + T_H, high from T_START + 2 T_H): the measured fall is
    the second edge, the measured rise the third, each T_H after its opposite edge; ``history_s``
    None (the swapped rule, tests only): at DC at v0, to v1 from T_START."""
    full = slew / (HI - LO)
    if history_s is None:
        return _pwl([(0, v0), (T_START, v0), (T_START + full, v1)])
    lo, hi = min(v0, v1), max(v0, v1)
    pts = [(0, lo)]
    for k in range(3 if v1 > v0 else 2):
        t = T_START + k * history_s
        pts += [(t, (lo, hi)[k % 2]), (t + full, (hi, lo)[k % 2])]
    return _pwl(pts)


def edge_start(history_s: float | None, rising: bool = True) -> float:
    """When the measured edge starts (s): 2 T_H after T_START for a rise, T_H for a fall (_stimulus),
    or T_START from DC."""
    return T_START + (0.0 if history_s is None else (2 if rising else 1) * history_s)


def _read_wrdata(path: Path) -> tuple[list, dict]:
    """(times, {vector: values}) from ngspice's wrdata with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise CheckError(f"{path}: ngspice wrote no waveform")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    cols = [[] for _ in head]
    for ln in lines[1:]:
        tok = ln.split()
        if not tok:
            continue
        if len(tok) != len(head):
            raise CheckError(f"{path}: a line of {len(tok)} columns under {len(head)} names")
        for c, t in zip(cols, tok):
            c.append(float(t))
    if not cols or not cols[0]:
        raise CheckError(f"{path}: no time points")
    return cols[0], {h.lower(): c for h, c in zip(head[1:], cols[1:])}


def _run(deck: _Deck, analysis: list, what: str) -> None:
    from udvolt.characterise import spice
    deck.lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"] + analysis \
        + [".endc", ".end"]
    try:
        spice.run(deck.workdir, deck.lines, [], what, quiet=True)
    except spice.SimError as exc:
        raise SimFailed(str(exc)) from None


class SimFailed(RuntimeError):
    """A deck that did not finish or gave what cannot be decided."""


class NotSwitched(SimFailed):
    """An output not on its new rail at the end of the window."""


# ---- measurement on sampled waveforms


def crossings(t: list, y: list, level: float, rising: bool, t_from: float = -math.inf) -> list:
    """Times (linear interpolation between samples) at which y crosses ``level`` upward
    (``rising``) or downward, at or after ``t_from``."""
    out = []
    for k in range(1, len(t)):
        if t[k] < t_from:
            continue
        a, b = y[k - 1] - level, y[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b)) if a != b else t[k])
    return out


def trapezoid(t: list, y: list, t0: float = -math.inf, t1: float = math.inf) -> float:
    """The integral of y over [t0, t1] by the trapezoid rule on the samples (the ends
    interpolated)."""
    total = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        dt = t[k] - t[k - 1]
        ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / dt
        yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / dt
        total += 0.5 * (ya + yb) * (b - a)
    return total


def value_at(t: list, y: list, x: float) -> float:
    for k in range(1, len(t)):
        if t[k] >= x:
            dt = t[k] - t[k - 1]
            return y[k] if dt == 0 else y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / dt
    return y[-1]


@dataclass
class Edge:
    """One instance: ``pin``'s measured edge (rising or falling) after its history (_stimulus),
    the others held at ``state``."""
    pin: str
    rising: bool
    state: dict
    tag: str = ""
    output: str | None = None       # a timing instance: the output that follows
    out_rises: bool | None = None
    load_pf: float = 0.0
    full: float = 0.0               # s: the ramp's 0-100 % time
    start: float = T_START          # s: the measured edge's ramp starts here
    history_s: float | None = None  # s: T_H, the opposite edge's start before ``start`` (None: from DC)


def _power(deck_v: dict, tag: str, wf: dict, ports: list) -> list:
    """The instance's supply power at every sample: sum over its supplies of V x I (the
    current its own source delivers: ngspice gives it flowing into the + node, so -i)."""
    p = None
    for s in SUPPLY_PINS:
        if s in ports:
            i = wf[f"i(v{s.lower()}_{tag})"]
            term = [-deck_v[s] * x for x in i]
            p = term if p is None else [a + b for a, b in zip(p, term)]
    return p


def _excess(t: list, p: list, p_final: float, t0: float, t_end: float) -> tuple[float, float]:
    """The energy above ``p_final`` over [t0, t_end], and that of its last SETTLE_TAIL (in
    magnitude): what a window too short would leave out is of the order of the latter."""
    excess = [x - p_final for x in p]
    return (trapezoid(t, excess, t0, t_end),
            trapezoid(t, [abs(x) for x in excess], t_end - SETTLE_TAIL * (t_end - t0), t_end))


def internal_j(r: dict, vddh: float) -> float:
    """An edge's energy less the load's share, C_load x VDDH^2, where the output rises."""
    return r["energy_j"] - (r["load_pf"] * 1e-12 * vddh ** 2 if r.get("out_rises") else 0.0)


def settled(rows: list, vddh: float) -> list:
    """The rows not settled: whose tail energy is more than SETTLE_FRAC of the larger internal
    energy of their pair (the same pin, state and output, its two input edges; ENERGY_FLOOR_J
    at least) and whose mean excess power over the tail is more than SETTLE_LEAK_FRAC of the
    final state's leakage (SETTLE_POWER_FLOOR_W at least)."""
    def key(r):
        return (r["pin"], json.dumps(r["state"], sort_keys=True), r.get("output"))
    scale: dict = {}
    for r in rows:
        scale[key(r)] = max(scale.get(key(r), ENERGY_FLOOR_J), abs(internal_j(r, vddh)))
    return [r for r in rows if r["tail_j"] > SETTLE_FRAC * scale[key(r)]
            and r["tail_j"] / (SETTLE_TAIL * r["span_s"]) > max(SETTLE_LEAK_FRAC * abs(r["p_leak_w"]),
                                                               SETTLE_POWER_FLOOR_W)]


# ---- the benches


@dataclass
class CellSim:
    """What simulate() measured of one cell at one corner (SI units)."""
    cell: str
    corner: str
    vddh: float
    vddl: float | None
    points: dict = field(default_factory=dict)      # point -> (slew ns, load pF)
    arcs: list = field(default_factory=list)
    inpower: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    leak: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    retries: list = field(default_factory=list)
    decks: int = 0
    seconds: float = 0.0
    history_ns: float | None = None     # T_H every edge followed its opposite edge by (None: not stated)
    from_dc: bool = False               # the swapped rule (tests only): every edge from DC

    def to_json(self) -> dict:
        return dict(self.__dict__)

    @classmethod
    def from_json(cls, d: dict) -> "CellSim":
        return cls(**d)


def _highs(spec, vddh: float, vddl: float | None) -> dict:
    low = set(low_inputs(spec))
    return {x: (vddl if x in low else vddh) for x in spec.inputs}


def _edge_deck(net, spec, corner_name, vddh, vddl, wd, edges: list, slew_s: float, what: str,
               history_s: float | None) -> _Deck:
    from udvolt.characterise import spice
    d = _Deck(net, spec.name, spice.subckt_ports(net, spec.name), corner_name, vddh, vddl,
              f"libresim {spec.name} {corner_name} {what}", wd)
    hi = _highs(spec, vddh, vddl)
    for e in edges:
        nets = {}
        for x in spec.inputs:
            nets[x] = f"in_{x.lower()}_{d.n}"
        for o in spec.outputs:
            nets[o] = f"out_{o.lower()}_{d.n}"
        k = d.n
        for x in spec.inputs:
            if x == e.pin:
                v0, v1 = (0.0, hi[x]) if e.rising else (hi[x], 0.0)
                d.source(f"in_{x.lower()}_{k}", nets[x], _stimulus(v0, v1, slew_s, history_s))
            else:
                d.source(f"in_{x.lower()}_{k}", nets[x], f"{e.state[x] * hi[x]:.6g}")
        e.tag = d.instance(nets)
        e.full = slew_s / (HI - LO)
        e.start, e.history_s = edge_start(history_s, e.rising), history_s
        for o in spec.outputs:
            if e.load_pf > 0:
                d.lines.append(f"Cl_{o.lower()}_{e.tag} {nets[o]} 0 {e.load_pf * 1e-12:.6g}")
        d.vectors += [f"v({nets[e.pin]})"] + [f"v({nets[o]})" for o in spec.outputs]
    return d


def _measure_edges(spec, d: _Deck, wf: dict, t: list, t_end: float, hi: dict, vddh: float,
                   edges: list, leak_of: Callable) -> list:
    """Per edge its record, on the measured edge alone from its own start (``e.start``): the
    input's 50 % time, the supplies' energy above the final state's leakage and its tail, the
    charge into the pin; for a timing edge the output's delay and transition, for a held one the
    check that no output moved."""
    rows = []
    for e in edges:
        k = e.tag[1:]
        t0 = e.start
        where = f"{spec.name} {e.pin}{'^' if e.rising else 'v'} at {state_key(e.state, spec.inputs) or '-'}"
        vin = wf[f"v(in_{e.pin.lower()}_{k})"]
        # the measured edge once from its start, and its opposite edge once in the T_H before it
        t_in = crossings(t, vin, MID * hi[e.pin], e.rising, t0)
        before = t0 - (e.history_s or 0.0)
        t_back = [x for x in crossings(t, vin, MID * hi[e.pin], not e.rising, before) if x < t0]
        want_back = 0 if t0 == T_START else 1
        if len(t_in) != 1 or len(t_back) != want_back or (t_back and not t_back[0] < t0 <= t_in[0]):
            raise SimFailed(f"{where}: the input crosses 50 % {len(t_in)} times on its measured edge and "
                            f"{len(t_back)} on its opposite edge ({want_back} before {t0 * 1e9:.4g} ns wanted)")
        final = {**e.state, e.pin: 1 if e.rising else 0}
        p_leak = leak_of(final)
        energy, tail = _excess(t, _power(d.v, e.tag, wf, d.ports), p_leak, t0, t_end)
        i_pin = [-x for x in wf[f"i(vin_{e.pin.lower()}_{k})"]]       # into the pin
        q = trapezoid(t, i_pin, t0, t_end)
        q_ramp = trapezoid(t, i_pin, t0, t0 + e.full)
        sign = 1 if e.rising else -1
        rec = {"pin": e.pin, "in_rises": e.rising, "state": e.state, "energy_j": energy, "tail_j": tail,
               "p_leak_w": p_leak, "span_s": t_end - t0, "c_f": sign * q / hi[e.pin],
               "c_ramp_f": sign * q_ramp / hi[e.pin]}
        outs = {o: wf[f"v(out_{o.lower()}_{k})"] for o in spec.outputs}
        start = {o: value_at(t, v, t0) for o, v in outs.items()}
        if e.output is not None:
            vo, r = outs[e.output], e.out_rises
            if not abs(start[e.output] - (0 if r else vddh)) <= RAIL_FRAC * vddh:
                raise SimFailed(f"{where} -> {e.output}: the output starts at {start[e.output]:.3f} V, "
                                f"not at its rail")
            if not abs(vo[-1] - (vddh if r else 0)) <= RAIL_FRAC * vddh:
                raise NotSwitched(f"{where} -> {e.output}: the output goes from {start[e.output]:.3f} to "
                                f"{vo[-1]:.3f} V, not from rail to rail")
            c50 = crossings(t, vo, MID * vddh, r, t0)
            c20 = crossings(t, vo, LO * vddh, r, t0)
            c80 = crossings(t, vo, HI * vddh, r, t0)
            if not (c50 and c20 and c80):
                raise SimFailed(f"{where} -> {e.output}: an output crossing (20/50/80 %) not found")
            a, b = sorted((c20[-1], c80[-1]))
            n = sum(1 for x in t if a <= x <= b)
            if n < EDGE_POINTS:
                raise SimFailed(f"{where} -> {e.output}: {n} time points on the 20-80 % edge, "
                                f"fewer than {EDGE_POINTS}")
            rec.update({"output": e.output, "out_rises": r, "load_pf": e.load_pf,
                        "delay_s": c50[-1] - t_in[0], "transition_s": b - a, "t_edge": (a, b)})
        else:
            moved = [o for o, v in outs.items()
                     if abs(start[o] - v[-1]) > RAIL_FRAC * vddh
                     or crossings(t, v, MID * vddh, start[o] < MID * vddh, t0)]
            if moved:
                raise SimFailed(f"{where}: output {', '.join(moved)} crosses 50 % of VDDH or ends off its rail, "
                                f"where the model holds it")
        rows.append(rec)
    return rows


def _timing_edges(spec, model: Model, load_pf: float) -> list:
    edges = []
    for o in spec.outputs:
        for p in spec.inputs:
            for s, sense in model.sensitising(p, o):
                for rising in (True, False):
                    edges.append(Edge(p, rising, s, output=o,
                                      out_rises=rising == (sense == "positive_unate"), load_pf=load_pf))
    return edges


def _inpower_edges(spec, model: Model, load_pf: float) -> list:
    """Each input at each state of the others that holds the outputs, the outputs loaded as the
    timing edges' are."""
    return [Edge(p, rising, s, load_pf=load_pf) for p in spec.inputs for s in model.blocking(p)
            for rising in (True, False)]


def _edges(spec, model: Model, load_pf: float) -> list:
    return _timing_edges(spec, model, load_pf) + _inpower_edges(spec, model, load_pf)


def _transient(net, spec, model, corner_name, vddh, vddl, wd: Path, point: str, slew_ns: float,
               load_pf: float, t_end: float, tmax: float, what: str, sim: CellSim, history_s: float | None):
    """One deck of every edge at one table point, each after its history (_stimulus); (deck, edges,
    times, waveforms)."""
    edges = _edges(spec, model, load_pf)
    d = _edge_deck(net, spec, corner_name, vddh, vddl, wd, edges, slew_ns * 1e-9, what, history_s)
    d.vectors += [f"i(vin_{e.pin.lower()}_{e.tag[1:]})" for e in edges]
    _run(d, [f"tran {tmax:.3g} {t_end:.6g} 0 {tmax:.3g}", "wrdata waves.txt " + " ".join(d.vectors)],
         f"libresim {spec.name} {corner_name} {what}")
    sim.decks += 1
    t, wf = _read_wrdata(d.workdir / "waves.txt")
    return d, edges, t, wf


def _late(point: str, late: list) -> str:
    r = late[0]
    return (f"{point}: {len(late)} edges not settled at {r['span_s'] * 1e9:.4g} ns, e.g. {r['pin']}"
            f"{'^' if r['in_rises'] else 'v'} at {json.dumps(r['state'])}: tail {r['tail_j'] * 1e15:.3g} fJ "
            f"of {r['energy_j'] * 1e15:.3g} fJ")


def _keep(sim: CellSim, rows: list, point: str, slew_ns: float) -> None:
    for r in rows:
        r.pop("t_edge", None)
        r["point"], r["slew_ns"] = point, slew_ns
        (sim.arcs if "output" in r else sim.inpower).append(r)


def _run_point(net, spec, model, corner_name, vddh, vddl, wd: Path, point: str, slew_ns: float,
               load_pf: float, leak_of, sim: CellSim, history_s: float | None) -> None:
    """Every timing and held edge at one table point in one deck, each after its history
    (``history_s``, s; None: from DC), the window counted from the measured edge's start: a
    logic cell in LOGIC_WINDOW[point] with max step LOGIC_TMAX, a level shifter in
    SHIFTER_WINDOW with SHIFTER_POINTS steps (the truncation error puts fine steps on its ~1 ns
    output edge); the window doubles (at most WINDOW_TRIES runs) until every output has
    switched and every edge's supply energy has settled."""
    hi = _highs(spec, vddh, vddl)
    shifter = bool(low_inputs(spec))
    window = SHIFTER_WINDOW if shifter else LOGIC_WINDOW[point]
    for attempt in range(WINDOW_TRIES):
        t_end = edge_start(history_s, True) + window   # the rises' windows; the falls' are T_H longer
        tmax = window / SHIFTER_POINTS if shifter else LOGIC_TMAX
        d, edges, t, wf = _transient(net, spec, model, corner_name, vddh, vddl, wd / f"{point}{attempt}", point,
                                     slew_ns, load_pf, t_end, tmax, point, sim, history_s)
        try:
            rows = _measure_edges(spec, d, wf, t, t_end, hi, vddh, edges, leak_of)
        except NotSwitched as exc:
            sim.retries.append(f"{point}: {exc} at {window * 1e9:.4g} ns")
            window *= 2
            continue
        late = settled(rows, vddh)
        if not late:
            _keep(sim, rows, point, slew_ns)
            return
        sim.retries.append(_late(point, late))
        window *= 2
    raise SimFailed(f"{spec.name} {corner_name} {point}: "
                    + (sim.retries[-1] if sim.retries else "no result")
                    + f" ({WINDOW_TRIES} runs, the window doubled each time)")


def _run_leakage(net, spec, corner_name, vddh, vddl, wd: Path, sim: CellSim) -> None:
    """Every input state at DC: sum over the supplies of V x I (W)."""
    from udvolt.characterise import spice
    from udvolt.corners import LEAKAGE_GMIN_S
    d = _Deck(net, spec.name, spice.subckt_ports(net, spec.name), corner_name, vddh, vddl,
              f"libresim {spec.name} {corner_name} leakage", wd / "leak")
    # the header's gmin (from every node to ground) would be as large as the smallest states'
    # leakage; the corner table's leakage gmin is not (a later .option overrides the earlier)
    d.lines.append(f".option gmin={LEAKAGE_GMIN_S:g} abstol=1e-15")
    hi = _highs(spec, vddh, vddl)
    states = states_of(list(spec.inputs))
    tags = []
    for s in states:
        k = d.n
        nets = {x: f"in_{x.lower()}_{k}" for x in spec.inputs}
        nets.update({o: f"out_{o.lower()}_{k}" for o in spec.outputs})
        for x in spec.inputs:
            d.source(f"in_{x.lower()}_{k}", nets[x], f"{s[x] * hi[x]:.6g}")
        tags.append(d.instance(nets))
    _run(d, ["op", "wrdata op.txt " + " ".join(d.vectors)], f"libresim {spec.name} {corner_name} leakage")
    sim.decks += 1
    _, wf = _read_wrdata(d.workdir / "op.txt")
    for s, tag in zip(states, tags):
        p = _power(d.v, tag, wf, d.ports)[0]
        sim.leak.append({"state": s, "p_w": p})


def history_s_of(name: str, history_ns, points: Points | None, slews: dict | None) -> float:
    """The history T_H (s) of a cell with inputs, from its Liberty's ``udvolt_history_ns``
    (``history_ns``); CheckError naming the cell where it is missing, not a positive number, or
    too short for the opposite edge's ramp (at the largest slew) to end before the measured one."""
    if history_ns is None:
        raise CheckError(f"{name}: the Liberty cell states no {HISTORY_ATTR} (the time from an input's "
                         f"opposite edge to its measured edge): not simulated")
    if isinstance(history_ns, bool) or not isinstance(history_ns, (int, float)) \
            or not (math.isfinite(history_ns) and history_ns > 0):
        raise CheckError(f"{name}: {HISTORY_ATTR} {history_ns!r} is not a positive number of ns")
    slew = max([*(points.slew.values() if points else ()), *((slews or {}).values())], default=0.0)
    if history_ns <= slew / (HI - LO):
        raise CheckError(f"{name}: {HISTORY_ATTR} {history_ns:g} ns is not longer than the ramp of the "
                         f"largest slew ({slew:g} ns 20-80 %, {slew / (HI - LO):g} ns in all)")
    return history_ns * 1e-9


def simulate(spec, net: Path, corner_name: str, vddh: float, vddl: float | None, points: Points | None,
             slews: dict | None, workdir: Path, *, history_ns: float | None, from_dc: bool = False) -> CellSim:
    """Everything the cell does at the corner (see the module's text); SimFailed / CheckError
    on a deck that does not finish or a result that cannot be decided.  ``history_ns``: the
    Liberty cell's udvolt_history_ns, required (CheckError where a cell with inputs has none);
    ``from_dc``: the swapped rule, every edge from DC (tests only; ``history_ns`` not used)."""
    t0 = time.time()
    net = Path(net)
    if not net.is_file():
        raise CheckError(f"{net}: no extracted netlist of {spec.name}")
    history_s = None
    if spec.inputs and not from_dc:
        history_s = history_s_of(spec.name, history_ns, points, slews)
    sim = CellSim(spec.name, corner_name, vddh, vddl, history_ns=None if from_dc else history_ns, from_dc=from_dc)
    wd = Path(workdir) / spec.name / corner_name
    _run_leakage(net, spec, corner_name, vddh, vddl, wd, sim)
    leak = {state_key(r["state"], list(spec.inputs)): r["p_w"] for r in sim.leak}

    def leak_of(state):
        return leak[state_key(state, list(spec.inputs))]

    if spec.inputs:
        model = model_of(spec)
        if points is None:
            raise SimFailed(f"{spec.name}: no timing table gives the points to simulate")
        for pt in ("min", "max"):
            sim.points[pt] = (points.slew[pt], points.load[pt])
            _run_point(net, spec, model, corner_name, vddh, vddl, wd, pt, points.slew[pt], points.load[pt],
                       leak_of, sim, history_s)
        # input-pin energies at the slews of the pin's table (normally the same as the timing's)
        if slews and any(slews[pt] != points.slew[pt] for pt in slews):
            raise SimFailed(f"{spec.name}: input-pin power slews {slews} differ from the timing's")
    sim.seconds = round(time.time() - t0, 2)
    return sim


# ----------------------------------------------------------------------------------------
# compare: a Liberty file against the model and the simulations


@dataclass
class Finding:
    """One disagreement: where (file:line), the cell and what."""
    where: str
    cell: str
    what: str

    def __str__(self) -> str:
        return f"{self.where}: {self.cell}: {self.what}"


def _row(lib_path, corner_name, cell, entry, group, point, lib_v, sim_v, dev, line, extra=None) -> dict:
    kind = ENTRY_KIND[entry] if entry in ENTRY_KIND else entry
    if entry in ("rise_power", "fall_power") and group.startswith("pin "):
        kind = "input_power"
    ok = entry_agrees(kind, dev)
    r = {"corner": corner_name, "cell": cell, "entry": entry, "kind": kind, "group": group, "point": point,
         "lib": lib_v, "sim": sim_v, "dev": dev, "tol": KINDS[kind], "ok": ok, "where": f"{lib_path}:{line}"}
    if extra:
        r.update(extra)
    return r


def model_findings(lib: Library, cell: CellLib, spec, model: Model | None) -> list:
    """The cell's Liberty against its Verilog model alone: each output's function; each timing
    group's related_pin, when (one state of every other input, under which the output follows
    the pin) and timing_sense (the model's sense there; non_unate is an error, the states split
    it); per (pin, output) the when states cover every state that lets the pin through, each
    once; one internal_power group per timing group (same related_pin and when); each input's
    internal_power when a state that holds every output; one leakage_power per input state."""
    out = []
    at = lambda line: f"{lib.path}:{line}"  # noqa: E731

    def bad(line, what):
        out.append(Finding(at(line), cell.name, what))

    if model is None:
        return out
    ins = model.inputs
    for o in model.outputs:
        p = cell.pins.get(o)
        if p is None:
            bad(cell.line, f"no pin {o}")
            continue
        if p.function is None:
            bad(p.line, f"pin {o} has no function")
        else:
            try:
                f = bool_expr(p.function)
                wrong = [s for s in states_of(ins) if f(s) != model.out(s)[o]]
            except (ValueError, KeyError) as exc:
                bad(p.line, f"pin {o} function {p.function!r} cannot be read ({exc})")
            else:
                if wrong:
                    bad(p.line, f"pin {o} function {p.function!r} differs from the model at "
                                f"{state_key(wrong[0], ins) or 'the constant'}")
    for x in ins:
        pl = cell.pins.get(x)
        if pl is None or pl.direction != "input":
            bad(cell.line, f"no input pin {x}")
            continue
        want = "VDDL" if x in low_inputs(spec) else "VDDH"
        if pl.related_power != want:
            bad(pl.line, f"pin {x} related_power_pin {pl.related_power}, the library's cell says {want}")
    # timing groups and the output internal_power groups beside them
    for kind in ("timing", "power"):
        seen: dict = {}
        for g in cell.groups:
            if g.kind != kind:
                continue
            what = "timing" if kind == "timing" else "internal_power"
            if g.related_pin not in ins:
                bad(g.line, f"{what} on {g.pin}: related_pin {g.related_pin!r} is no input")
                continue
            others = model.others(g.related_pin)
            try:
                sts = when_states(g.when, others)
            except ValueError as exc:
                bad(g.line, f"{what} {g.related_pin}->{g.pin}: {exc}")
                continue
            if kind == "timing" and g.sense == "non_unate":
                bad(g.line, f"timing {g.related_pin}->{g.pin} when {g.when!r}: non_unate (every timing group "
                            f"is one state of the other inputs, positive_unate or negative_unate)")
            if len(sts) != 1:
                bad(g.line, f"{what} {g.related_pin}->{g.pin}: "
                            + (f"no when, where the other inputs ({', '.join(others)}) have {len(sts)} states"
                               if g.when is None else
                               f"when {g.when!r} holds in {len(sts)} states of {', '.join(others)}, not one"))
                continue
            st = sts[0]
            sens = dict((state_key(s, others), sense) for s, sense in model.sensitising(g.related_pin, g.pin))
            k = state_key(st, others)
            if k not in sens:
                bad(g.line, f"{what} {g.related_pin}->{g.pin} when {g.when!r}: the output does not follow "
                            f"{g.related_pin} in that state")
                continue
            seen.setdefault((g.related_pin, g.pin), []).append((k, g.line))
            if kind == "timing" and g.sense != "non_unate":
                if g.sense != sens[k]:
                    bad(g.line, f"timing {g.related_pin}->{g.pin} when {g.when!r}: timing_sense {g.sense}, the "
                                f"model gives {sens[k]}")
        for o in model.outputs:
            for x in ins:
                want = {state_key(s, model.others(x)) for s, _ in model.sensitising(x, o)}
                got = seen.get((x, o), [])
                keys = [k for k, _ in got]
                what = "timing" if kind == "timing" else "internal_power"
                line = got[0][1] if got else cell.pins[o].line if o in cell.pins else cell.line
                for k in sorted(want - set(keys)):
                    bad(line, f"{what} {x}->{o}: no group for the state {k or '(none)'}, under which the "
                              f"output follows {x}")
                for k in sorted({k for k in keys if keys.count(k) > 1}):
                    bad(line, f"{what} {x}->{o}: the state {k or '(none)'} has {keys.count(k)} groups")
    # every table each group must hold
    for g in cell.groups:
        missing = sorted(set(REQUIRED_TABLES[g.kind]) - set(g.tables))
        if missing:
            bad(g.line, f"{g.kind} group on {g.pin} (related_pin {g.related_pin}, when {g.when}): no "
                        f"{', '.join(missing)}")
    # input-pin internal power: held outputs
    for g in cell.groups:
        if g.kind != "input_power":
            continue
        others = model.others(g.pin)
        try:
            sts = when_states(g.when, others)
        except ValueError as exc:
            bad(g.line, f"pin {g.pin} internal_power: {exc}")
            continue
        held = {state_key(s, others) for s in model.blocking(g.pin)}
        if len(sts) != 1 or state_key(sts[0], others) not in held:
            bad(g.line, f"pin {g.pin} internal_power when {g.when!r}: not one state that holds every output")
    for x in ins:
        if model.blocking(x) and not any(g.kind == "input_power" and g.pin == x for g in cell.groups):
            bad(cell.pins[x].line if x in cell.pins else cell.line,
                f"pin {x}: no internal_power, though a state holds every output")
    # leakage states
    states = [state_key(s, ins) for s in states_of(ins)]
    got = []
    for w, _, line in cell.leakage:
        try:
            sts = when_states(w, ins) if ins else [{}]
        except ValueError as exc:
            bad(line, f"leakage_power: {exc}")
            continue
        if len(sts) != 1:
            bad(line, f"leakage_power when {w!r}: holds in {len(sts)} input states, not one")
            continue
        got.append(state_key(sts[0], ins))
    if ins:
        for k in states:
            if got.count(k) != 1:
                bad(cell.line, f"leakage_power: the state {k} has {got.count(k)} groups")
    if cell.cell_leakage is None:
        bad(cell.line, "no cell_leakage_power")
    return out


def history_findings(lib: Library, cell: CellLib, spec, sim) -> list:
    """A cell with inputs: its ``udvolt_history_ns`` stated, and the simulation (a CellSim, or
    the message of what failed) made with that history: a simulation from DC (the swapped
    rule) or with another T_H is no check of the file's entries."""
    out = []
    if not spec.inputs:
        return out
    at = f"{lib.path}:{cell.history_line or cell.line}"
    if cell.history_ns is None:
        out.append(Finding(at, cell.name, f"no {HISTORY_ATTR}: the history its edges follow (the opposite edge "
                                          f"of the input, that long before) is not stated"))
    elif isinstance(sim, CellSim):
        if sim.from_dc:
            out.append(Finding(at, cell.name, f"re-simulated with every edge from DC (the swapped rule), where the "
                                              f"Liberty states {HISTORY_ATTR} {cell.history_ns:g} ns"))
        elif sim.history_ns is None or not math.isclose(sim.history_ns, cell.history_ns, rel_tol=1e-9):
            out.append(Finding(at, cell.name, f"re-simulated with {HISTORY_ATTR} {sim.history_ns}, where the "
                                              f"Liberty states {cell.history_ns:g} ns"))
    return out


def compare_cell(lib: Library, cell: CellLib, spec, sim: CellSim | None, corner_name: str
                 ) -> tuple[list, list]:
    """(rows, findings): every entry the simulation decides, against it; a Liberty entry the
    simulation has no figure for, or a figure with no Liberty entry, is a finding."""
    rows, out = [], []
    at = lambda line: f"{lib.path}:{line}"  # noqa: E731
    if sim is None:
        return rows, out
    ins = list(spec.inputs)
    vddh = sim.vddh

    def arc(pin, state, output, point, in_rises):
        for r in sim.arcs:
            if (r["pin"], r["output"], r["point"], r["in_rises"]) == (pin, output, point, in_rises) \
                    and r["state"] == state:
                return r
        return None

    # timing and output internal power
    for g in cell.groups:
        if g.kind not in ("timing", "power") or g.related_pin not in ins:
            continue
        others = [x for x in ins if x != g.related_pin]
        try:
            sts = when_states(g.when, others)
        except ValueError:
            continue                          # a model finding already
        if len(sts) != 1:
            continue
        st = sts[0]
        label = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
        for point in ("min", "max"):
            slew, load = sim.points[point]
            pair = [arc(g.related_pin, st, g.pin, point, up) for up in (True, False)]
            if None in pair:
                out.append(Finding(at(g.line), cell.name, f"{label}: not simulated (the output does not "
                                                          f"follow the pin there)"))
                break
            by_out = {r["out_rises"]: r for r in pair}
            if kind_tables := [n for n in g.tables if n not in ENTRY_KIND]:
                out.append(Finding(at(g.line), cell.name, f"{label}: table(s) {kind_tables} not checked"))
            scale_e = max(abs(internal_j(r, vddh)) for r in pair)
            for name, t in g.tables.items():
                if name not in ENTRY_KIND:
                    continue
                lib_v = t.at(slew, load)
                if lib_v is None:
                    out.append(Finding(at(t.line), cell.name, f"{label} {name}: no value at slew {slew} ns, "
                                                              f"load {load} pF"))
                    continue
                r = by_out[name.startswith("rise") or name == "cell_rise"]
                if name in ("cell_rise", "cell_fall"):
                    sim_v, scale = r["delay_s"] * 1e9, None
                elif name in ("rise_transition", "fall_transition"):
                    sim_v, scale = r["transition_s"] * 1e9, None
                else:
                    sim_v, scale = internal_j(r, vddh) * 1e12, scale_e * 1e12
                rows.append(_row(lib.path, corner_name, cell.name, name, label, point, lib_v, sim_v,
                                 deviation(lib_v, sim_v, scale), t.line, {"slew_ns": slew, "load_pf": load}))
    # input pins: internal power and capacitance
    for g in cell.groups:
        if g.kind != "input_power":
            continue
        others = [x for x in ins if x != g.pin]
        try:
            sts = when_states(g.when, others)
        except ValueError:
            continue
        if len(sts) != 1:
            continue
        label = f"pin {g.pin}" + (f" when {g.when}" if g.when else "")
        for point in ("min", "max"):
            slew = sim.points[point][0]
            pair = {r["in_rises"]: r for r in sim.inpower
                    if r["pin"] == g.pin and r["point"] == point and r["state"] == sts[0]}
            if len(pair) != 2:
                out.append(Finding(at(g.line), cell.name, f"{label} internal_power: not simulated (an output "
                                                          f"moves there)"))
                break
            scale = max(abs(r["energy_j"]) for r in pair.values())
            for name, t in g.tables.items():
                lib_v = t.at(slew)
                if lib_v is None or name not in ("rise_power", "fall_power"):
                    out.append(Finding(at(t.line), cell.name, f"{label} {name}: no value at slew {slew} ns"))
                    continue
                sim_v = pair[name == "rise_power"]["energy_j"] * 1e12
                rows.append(_row(lib.path, corner_name, cell.name, name, label, point, lib_v, sim_v,
                                 deviation(lib_v, sim_v, scale * 1e12), t.line, {"slew_ns": slew}))
    for x in ins:
        p = cell.pins.get(x)
        if p is None:
            continue
        cs = {up: [r["c_f"] * 1e12 for r in sim.arcs + sim.inpower if r["pin"] == x and r["in_rises"] == up]
              for up in (True, False)}
        both = cs[True] + cs[False]
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if attr not in p.caps:
                out.append(Finding(at(p.line), cell.name, f"pin {x}: no {attr}"))
                continue
            v, line = p.caps[attr]
            vals = both if attr == "capacitance" else cs[attr == "rise_capacitance"]
            if not vals:
                out.append(Finding(at(line), cell.name, f"pin {x} {attr}: not simulated"))
                continue
            lo, hi = min(vals), max(vals)
            rows.append(_row(lib.path, corner_name, cell.name, attr, f"pin {x}", "range", v, [lo, hi],
                             range_deviation(v, lo, hi), line))
    # leakage
    leak = {state_key(r["state"], ins): r["p_w"] * 1e9 for r in sim.leak}
    for w, v, line in cell.leakage:
        try:
            sts = when_states(w, ins) if ins else [{}]
        except ValueError:
            continue
        if len(sts) != 1:
            continue
        sim_v = leak[state_key(sts[0], ins)]
        rows.append(_row(lib.path, corner_name, cell.name, "leakage_power", f"when {w}", "dc", v, sim_v,
                         deviation(v, sim_v, LEAK_FLOOR_NW), line))
    if cell.cell_leakage is not None and leak:
        v, line = cell.cell_leakage
        sim_v = sum(leak.values()) / len(leak)
        rows.append(_row(lib.path, corner_name, cell.name, "cell_leakage_power", "mean of the states", "dc", v,
                         sim_v, deviation(v, sim_v, LEAK_FLOOR_NW), line))
    return rows, out


@dataclass
class Result:
    rows: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    sims: dict = field(default_factory=dict)        # (cell, corner) -> CellSim

    @property
    def ok(self) -> bool:
        return not self.findings and all(r["ok"] for r in self.rows)

    def failures(self) -> list:
        return [str(f) for f in self.findings] + [
            f"{r['where']}: {r['cell']} {r['entry']} {r['group']} ({r['point']}): Liberty {_fmt(r['lib'])}, "
            f"re-simulated {_fmt(r['sim'])}, {r['dev'] * 100:.1f} % (tolerance {r['tol'] * 100:g} %)"
            for r in self.rows if not r["ok"]]

    def largest(self) -> dict:
        """Per entry kind: the largest deviation and where."""
        out = {}
        for r in self.rows:
            k = r["kind"]
            if k not in out or r["dev"] > out[k]["dev"]:
                out[k] = r
        return out


def _fmt(v) -> str:
    return f"[{v[0]:.5g}, {v[1]:.5g}]" if isinstance(v, list) else f"{v:.5g}"


def compare(lib: Library, corner_name: str, specs: list, sims: dict, models: dict, whole: bool = True) -> Result:
    """Every cell of ``specs`` in ``lib`` against its model and its simulation
    (``sims``: cell -> CellSim, or the SimFailed/CheckError message); ``whole``: ``specs`` is
    the whole library, so a cell of the file outside it is a finding."""
    from udvolt.corners import corner
    res = Result()
    c = corner(corner_name)
    if not math.isclose(lib.vddh, c.vddh) or (lib.vddl is not None and not math.isclose(lib.vddl, c.vddl)):
        res.findings.append(Finding(str(lib.path), "-", f"voltage_map VDDH {lib.vddh}, VDDL {lib.vddl}: the "
                                                       f"corner {corner_name} has {c.vddh}, {c.vddl}"))
    want = [HISTORY_ATTR, "cell", "float"]
    stated = [c for c in lib.cells.values() if c.history_ns is not None]
    if stated and want not in lib.defines:
        res.findings.append(Finding(str(lib.path), stated[0].name, f"{HISTORY_ATTR} stated without "
                                                                   f"define ({', '.join(want)}) in the library"))
    names = {s.name for s in specs}
    for extra in sorted(set(lib.cells) - names if whole else ()):
        res.findings.append(Finding(f"{lib.path}:{lib.cells[extra].line}", extra, "a cell the library does not "
                                                                                  "have"))
    for s in specs:
        cell = lib.cells.get(s.name)
        if cell is None:
            res.findings.append(Finding(str(lib.path), s.name, "missing from the Liberty file"))
            continue
        if s.role in ("tap", "fill"):
            if not cell.physical_only or cell.pins or cell.groups:
                res.findings.append(Finding(f"{lib.path}:{cell.line}", s.name, "a tap or fill cell with pins or "
                                                                               "groups, or not physical only"))
            continue
        res.findings += model_findings(lib, cell, s, models.get(s.name))
        sim = sims.get(s.name)
        res.findings += history_findings(lib, cell, s, sim)
        if not isinstance(sim, CellSim):
            res.findings.append(Finding(f"{lib.path}:{cell.line}", s.name, f"not re-simulated: {sim}"))
            continue
        rows, f = compare_cell(lib, cell, s, sim, corner_name)
        res.rows += rows
        res.findings += f
    return res


# ----------------------------------------------------------------------------------------
# the whole check


def _cost(spec) -> int:
    """A deck's expected cost, for the order of the pool: instances x device count."""
    n = len(spec.inputs)
    return (n * 2 ** n + 1) * (8 if low_inputs(spec) else 1)


def simulate_all(libs: dict, specs: list, netlists: dict, workdir: Path, *, jobs: int = 2,
                 say=print) -> dict:
    """Every cell with a netlist at every corner of ``libs`` (corner -> Library, or the
    CheckError text where the file cannot be read): {(cell, corner): CellSim or the message
    of what failed}.  The table points come from each file's own indices.  The decks run on
    udvolt.engine's workers (``jobs`` is kept for callers: the engine's cluster sets the
    parallelism), one progress line per cell and corner as it finishes."""
    from udvolt import engine
    work = []
    for cn, lib in libs.items():
        if not isinstance(lib, Library):
            continue
        for s in specs:
            if s.role in ("tap", "fill") or s.name not in lib.cells:
                continue
            work.append((s, cn, lib))
    work.sort(key=lambda w: -_cost(w[0]))
    calls = []
    for s, cn, lib in work:
        cell = lib.cells[s.name]
        calls.append(engine.Call(s, netlists[s.name], cn, lib.vddh, lib.vddl,
                                 table_points(cell) if s.inputs else None, input_slews(cell), workdir,
                                 history_ns=cell.history_ns))

    def each(i, sim):
        s, cn, _ = work[i]
        if isinstance(sim, Exception):
            say(f"[libresim] {s.name:18s} {cn}: FAILED {sim}")
        else:
            say(f"[libresim] {s.name:18s} {cn}: {sim.decks} decks, {sim.seconds:.1f} s"
                + (f" ({len(sim.retries)} window(s) doubled)" if sim.retries else ""))

    sims = engine.starmap_tasks(simulate, calls, label="libresim", each=each, catch=(SimFailed, CheckError))
    return {(s.name, cn): str(sim) if isinstance(sim, Exception) else sim for (s, cn, _), sim in zip(work, sims)}


def read_all(paths: dict) -> dict:
    out = {}
    for cn, p in paths.items():
        try:
            out[cn] = read_library(p)
        except CheckError as exc:
            out[cn] = str(exc)
    return out


def check(paths: dict, specs: list, netlists: dict, workdir: Path, *, jobs: int = 2, say=print,
          sims: dict | None = None, whole: bool = True) -> tuple[dict, dict]:
    """Every Liberty file (corner -> path) against the model and the re-simulation of every
    cell: ({corner: Result}, {(cell, corner): CellSim or message}).  ``sims``: a simulation
    made before (simulate_all), reused; ``whole``: see compare."""
    libs = read_all(paths)
    models = {}
    for s in specs:
        if s.inputs or s.outputs:
            if s.role in ("tap", "fill"):
                continue
            try:
                models[s.name] = model_of(s)
            except CheckError as exc:
                models[s.name] = None
                say(f"[libresim] {s.name}: {exc}")
    if sims is None:
        sims = simulate_all(libs, specs, netlists, workdir, jobs=jobs, say=say)
    results = {}
    for cn, lib in libs.items():
        if not isinstance(lib, Library):
            r = Result()
            r.findings.append(Finding(lib.split(":")[0] if ":" in lib else str(paths[cn]), "-", lib))
            results[cn] = r
            continue
        per = {n: v for (n, c), v in sims.items() if c == cn}
        for s in specs:
            if s.name not in per and s.role not in ("tap", "fill"):
                per[s.name] = "no simulation"
        r = compare(lib, cn, specs, per, models, whole)
        for s in specs:
            if models.get(s.name, 0) is None:
                r.findings.append(Finding(str(s.verilog), s.name, "the Verilog model cannot be read"))
        results[cn] = r
    return results, sims


def sims_to_json(sims: dict) -> dict:
    return {f"{n}|{c}": (v.to_json() if isinstance(v, CellSim) else v) for (n, c), v in sims.items()}


def sims_from_json(d: dict) -> dict:
    return {tuple(k.split("|")): (CellSim.from_json(v) if isinstance(v, dict) else v) for k, v in d.items()}


def save(path: Path, results: dict, sims: dict, extra: dict | None = None) -> None:
    from udvolt.staging import write_text_atomic
    data = {"corners": {cn: {"ok": r.ok, "rows": r.rows, "findings": [str(f) for f in r.findings],
                             "largest": r.largest()} for cn, r in results.items()},
            "tolerances": KINDS, "sims": sims_to_json(sims)}
    data.update(extra or {})
    write_text_atomic(Path(path), json.dumps(data, indent=1, sort_keys=True, default=str))


def report_section(data: dict, command: str, commit: str) -> str:
    """reports/liberty.md's section: per entry kind the largest deviation and where, per corner."""
    out = ["## Independent re-simulation (libcheck, src/udvolt/verify/libresim.py)", "",
           f"`{command}` at {commit}: every cell at every corner, the smallest slew with the smallest load "
           "and the largest with the largest, on a bench written apart from the characteriser "
           "(README 'Independent Liberty check'). Per entry kind the largest deviation found:", "",
           "| corner | kind | tolerance | entries | failing | largest | where |", "|---|---|---|---|---|---|---|"]
    for cn, r in data["corners"].items():
        rows = r["rows"]
        for kind, tol in KINDS.items():
            ks = [x for x in rows if x["kind"] == kind]
            if not ks:
                continue
            big = max(ks, key=lambda x: x["dev"])
            out.append(f"| {cn} | {kind} | {tol * 100:g} % | {len(ks)} | {sum(not x['ok'] for x in ks)} | "
                       f"{big['dev'] * 100:.2f} % | {big['cell']} {big['entry']} {big['group']} ({big['point']}): "
                       f"Liberty {_fmt(big['lib'])}, simulated {_fmt(big['sim'])} |")
        out.append(f"| {cn} | findings (model, coverage, missing) | - | {len(r['findings'])} | "
                   f"{len(r['findings'])} | - | {r['findings'][0] if r['findings'] else '-'} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    """python -m udvolt.verify.libresim section [JSON]: the markdown section of reports/liberty.md
    from the results libcheck saved (build/results/libresim.json)."""
    import sys
    from udvolt.flow import RESULTS
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] != "section" or len(argv) > 2:
        print("usage: python -m udvolt.verify.libresim section [JSON]", file=sys.stderr)
        return 2
    p = Path(argv[1]) if len(argv) == 2 else RESULTS / "libresim.json"
    if not p.is_file():
        print(f"{p}: missing: run python -m udvolt libcheck", file=sys.stderr)
        return 1
    data = json.loads(p.read_text())
    cost = data.get("cost", {})
    from udvolt.library import ROOT
    cmd = f"UDVOLT_JOBS={cost.get('jobs', '?')} python -m udvolt libcheck"
    print(report_section(data, cmd, data.get("commit", "?")).replace(f"{ROOT}/", ""), end="")
    c = data.get("cost")
    if c:
        print(f"\nCost: {c['decks']} ngspice decks, {c['wall_s']} s wall, {c['ngspice_cpu_s']} s of ngspice CPU, "
              f"{c['jobs']} jobs on {c['cores']} cores.")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
