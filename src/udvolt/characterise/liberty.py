"""NLDM characterisation of a cell on its Magic-extracted netlist (ngspice).

Per cell and corner (udvolt.corners.LIBERTY) three kinds of run, each one
ngspice deck:

* timing: for every arc (sim.arcs: each input to each output, the other
  inputs at a value that lets it through) one transient holding 7 x 7
  instances of the cell, one per (input slew, output load), each with its own
  input ramp and its own supply sense source.  The input rises at T0 and
  falls at T0 + WINDOW.  Delay 50 % of the input swing to 50 % of VDDH;
  transition 20 %-80 % of VDDH; the input slew of the table is its 20-80 %
  time (the ramp is 0-100 % over slew / 0.6).  Internal energy per edge:
  VDDH x the charge the cell draws from its supply over that edge's half of
  the run, less C_load x VDDH^2 on the output's rising edge (the load's
  share, which the timer counts itself).
* pin capacitance: one instance per input pin, the pin ramped with
  PIN_CAP_SLEW_NS, the charge into the pin over each edge / the swing.
* leakage: one instance per input state, DC operating point, sum over the
  supplies of V x I.

Runs are cached by the SHA-256 of the extracted netlist and the deck in
``cache_dir``: an unchanged cell is not re-simulated.
"""
from __future__ import annotations

import hashlib
import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from udvolt.corners import Corner, corner as get_corner

from . import spice
from .sim import Arc, arcs

# 20-80 % input slews (ns) and output loads (pF, times the drive)
SLEWS_NS = (0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5)
LOADS_PF = (0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694)
SLEW_LO, SLEW_HI = 0.2, 0.8
WINDOW_NS = 10.0        # each edge's half of the timing run
T0_NS = 1.0
TMAX_PS = 25.0          # ngspice max step in the timing runs
PIN_CAP_SLEW_NS = 0.1
SUPPLIES = ("VDDH", "VDDL")
GROUND = "VSS"


def drive(name: str) -> int:
    tail = name.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def loads_pf(name: str) -> tuple[float, ...]:
    return tuple(round(c * drive(name), 6) for c in LOADS_PF)


@dataclass
class ArcTables:
    input: str
    output: str
    sense: str                       # positive_unate, negative_unate, non_unate
    side: dict
    tables: dict = field(default_factory=dict)   # cell_rise, ... , rise_power, fall_power: 7x7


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
        h.update("\n".join(ln for ln in deck if not ln.startswith(".include")).encode())
        key = Path(cache_dir) / f"{h.hexdigest()}.json"
        if key.exists():
            return {**json.loads(key.read_text()), "_cached": 1.0}
    res = spice.run(workdir, deck, expect, what, quiet=True)
    if key is not None:
        key.parent.mkdir(parents=True, exist_ok=True)
        tmp = key.with_suffix(".tmp")
        tmp.write_text(json.dumps(res, sort_keys=True))
        tmp.replace(key)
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
        """Measure lines giving ``name``: the energy (J) the supplies deliver to instance tag."""
        lines = []
        parts = []
        for s in SUPPLIES:
            if s in self.ports:
                q = f"{name}_{s.lower()}"
                lines += [f"meas tran {q} INTEG i(Vs_{s.lower()}_{tag}) FROM={t_from:.6g} TO={t_to:.6g}"]
                parts.append(f"{self.vsup[s]}*{q}")
        lines += [f"let {name} = " + " + ".join(parts)]
        return lines


def _ramp(t0: float, t1: float, full: float, hi: float) -> str:
    return spice.pwl([(0, 0), (t0, 0), (t0 + full, hi), (t1, hi), (t1 + full, 0)])


T0 = T0_NS * 1e-9
T1 = (T0_NS + WINDOW_NS) * 1e-9
TEND = T1 + WINDOW_NS * 1e-9


def add_arc(b: _Bench, k: int, arc: Arc, slews, loads, input_high: float) -> list[str]:
    """7 x 7 instances for one arc; returns the measure lines (names ``<q>_a<k>_<i>_<j>``)."""
    vdd = b.c.vddh
    for name, v in arc.side.items():
        b.deck.append(f"Vside_a{k}_{name} side_a{k}_{name.lower()} 0 {v * vdd}")
    meas = []
    e_r, e_f = ("FALL", "RISE") if arc.inverting else ("RISE", "FALL")
    (tr_from, tr_to), (tf_from, tf_to) = ((T1, TEND), (T0, T1)) if arc.inverting else ((T0, T1), (T1, TEND))
    for i, s in enumerate(slews):
        full = s * 1e-9 / (SLEW_HI - SLEW_LO)
        inp = f"in_a{k}_{i}"
        b.deck.append(f"Vin_a{k}_{i} {inp} 0 {_ramp(T0, T1, full, input_high)}")
        for j, cl in enumerate(loads):
            tag = f"a{k}_{i}_{j}"
            nets = {arc.input: inp, arc.output: f"out_{tag}"}
            nets.update({x: f"side_a{k}_{x.lower()}" for x in arc.side})
            b.inst(tag, nets)
            b.deck.append(f"Cl_{tag} out_{tag} 0 {cl}p")
            out = f"v(out_{tag})"
            m = {
                "cr": f"TRIG v({inp}) VAL={input_high / 2} {e_r}=1 TARG {out} VAL={vdd / 2} RISE=1",
                "cf": f"TRIG v({inp}) VAL={input_high / 2} {e_f}=1 TARG {out} VAL={vdd / 2} FALL=1",
                "tr": f"TRIG {out} VAL={SLEW_LO * vdd} RISE=1 TARG {out} VAL={SLEW_HI * vdd} RISE=1",
                "tf": f"TRIG {out} VAL={SLEW_HI * vdd} FALL=1 TARG {out} VAL={SLEW_LO * vdd} FALL=1",
            }
            meas += [f"meas tran {q}_{tag} {spec}" for q, spec in m.items()]
            meas += b.energy(tag, f"er_{tag}", tr_from, tr_to)
            meas += b.energy(tag, f"ef_{tag}", tf_from, tf_to)
    return meas


def add_pin_caps(b: _Bench, pins: dict[str, dict], highs: dict[str, float]) -> list[str]:
    """One instance per input pin (``pins``: input -> the others' values while
    it is ramped); measures ``qr_p<k>``/``qf_p<k>``, the charge through its source."""
    full = PIN_CAP_SLEW_NS * 1e-9
    meas = []
    for k, (pin, side) in enumerate(pins.items()):
        tag = f"p{k}"
        nets = {pin: f"in_{tag}"}
        b.deck.append(f"Vin_{tag} in_{tag} 0 {_ramp(T0, T1, full, highs[pin])}")
        for s, v in side.items():
            nets[s] = f"side_{s.lower()}_{tag}"
            b.deck.append(f"Vside_{s}_{tag} side_{s.lower()}_{tag} 0 {v * highs[s]}")
        b.inst(tag, nets)
        # ngspice: i(V) flows + to - through the source, so the charge into the pin is -integ
        meas += [f"meas tran qr_{tag} INTEG i(Vin_{tag}) FROM={T0:.6g} TO={T1:.6g}",
                 f"meas tran qf_{tag} INTEG i(Vin_{tag}) FROM={T1:.6g} TO={TEND:.6g}"]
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
    parts: list          # Part: [static (leakage, pin caps), one per arc]


def plan(netlist: Path, subckt: str, inputs: list[str], outputs: list[str], function: Callable,
         corner: str, workdir: Path, *, vddl: float | None = None, low_inputs: tuple = ()) -> Plan:
    """The decks that give every table of a cell at a corner: one for leakage
    and pin capacitance (DC then a short transient), one per arc."""
    c = get_corner(corner)
    wd = Path(workdir) / c.name
    ports = spice.subckt_ports(netlist, subckt)
    arc_list = arcs(function, inputs, outputs)

    def bench(tag, title):
        (wd / tag).mkdir(parents=True, exist_ok=True)
        return _Bench(netlist, subckt, ports, c, wd / tag, f"liberty {title} {subckt} {c.name}", vddl)

    b = bench("static", "leakage and pin capacitance")
    highs = {x: (b.vsup["VDDL"] if x in low_inputs else c.vddh) for x in inputs}
    loads = loads_pf(subckt)
    lets, states = add_leakage(b, inputs, highs)
    meas = add_pin_caps(b, side_for_pins(inputs, arc_list), highs) if inputs else []
    ctrl = [".control", "op"] + lets + [f'echo "@@ {n} $&{n}"' for n in _names(lets)]
    if meas:
        ctrl += [f"tran 1p {TEND:.6g} 0 {TMAX_PS}p"] + meas + [f'echo "@@ {n} $&{n}"' for n in _names(meas)]
    b.deck += ctrl + [".endc", ".end"]
    parts = [Part(b.deck, _names(lets) + _names(meas), wd / "static", f"{subckt} {c.name} static")]
    for k, a in enumerate(arc_list):
        b = bench(f"arc{k}", a.label)
        meas = add_arc(b, k, a, SLEWS_NS, loads, highs[a.input])
        b.deck += [".control", f"tran 1p {TEND:.6g} 0 {TMAX_PS}p"] + meas
        b.deck += [f'echo "@@ {n} $&{n}"' for n in _names(meas)] + [".endc", ".end"]
        parts.append(Part(b.deck, _names(meas), wd / f"arc{k}", f"{subckt} {c.name} {a.label}"))
    return Plan(Path(netlist), subckt, list(inputs), list(outputs), function, c, ports, arc_list, states,
                highs, loads, vddl, parts)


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
        t = ArcTables(a.input, a.output, timing_sense(p.function, p.inputs, a.input, a.output), a.side)

        def grid(pre, scale=1.0, minus=None):
            return [[(r[f"{pre}_a{k}_{i}_{j}"] - (minus[j] if minus else 0)) * scale for j in range(n_l)]
                    for i in range(n_s)]
        for key, pre in (("cell_rise", "cr"), ("cell_fall", "cf"), ("rise_transition", "tr"),
                         ("fall_transition", "tf")):
            t.tables[key] = grid(pre, 1e9)
        t.tables["rise_power"] = grid("er", 1e12, [cl * 1e-12 * vdd ** 2 for cl in p.loads])
        t.tables["fall_power"] = grid("ef", 1e12)
        out_arcs.append(t)
    caps = {x: (-r[f"qr_p{k}"] / p.highs[x] * 1e12, r[f"qf_p{k}"] / p.highs[x] * 1e12)
            for k, x in enumerate(p.inputs)}
    leak = [(when(st), r[f"p_s{k}"] * 1e9) for k, st in enumerate(p.states)]
    funcs = {o: liberty_function(p.function, p.inputs, o) for o in p.outputs}
    return CellChar(p.subckt, p.corner.name, p.inputs, p.outputs, p.ports, funcs, caps, out_arcs, leak,
                    SLEWS_NS, p.loads, p.vddl, cached=all("_cached" in x for x in results))


def characterise(netlist: Path, subckt: str, inputs: list[str], outputs: list[str],
                 function: Callable, corner: str, workdir: Path, *, cache_dir: Path | None = None,
                 vddl: float | None = None, low_inputs: tuple = ()) -> CellChar:
    """Every table of one cell at one corner, its decks run one after another.
    ``low_inputs`` swing 0..VDDL (a shifter's A); the others 0..VDDH."""
    p = plan(netlist, subckt, inputs, outputs, function, corner, workdir, vddl=vddl, low_inputs=low_inputs)
    return assemble(p, [run_part(p, part, cache_dir) for part in p.parts])


def physical(subckt: str, ports: list[str], corner: str) -> CellChar:
    """Tap and fill cells: power pins only, nothing to simulate."""
    return CellChar(subckt, corner, [], [], ports, {}, {}, [], [])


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
    if spec.role in ("tap", "fill"):
        return spec.role
    if spec.shifter:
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


def build_libraries(specs, cell_dir: Path, work: Path, out_dir: Path, corners, *, jobs: int = 2,
                    say=print, shifter_vddl: float | None = None) -> dict[str, Path]:
    """Characterise every cell at every corner (extraction, then every deck of
    every cell and corner in one pool of ``jobs`` ngspice runs; one progress
    line per cell when its last deck is done) and write ``out_dir/<lib>.lib``
    per corner.  Simulation results are cached under ``work/cache``."""
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    from udvolt.characterise.verilog_truth import model_function
    from udvolt.verify.pex import extract_pex
    from udvolt.write import liberty as W

    cache = Path(work) / "cache"
    t0 = time.time()
    info = {s.name: {"kind": kind_of(s), "area": lef_area(cell_dir / f"{s.name}.lef", s.name)} for s in specs}

    def extract(s):
        net = extract_pex(cell_dir / f"{s.name}.gds", s.name, Path(work) / s.name / "pex")
        out = lib_netlist(work, s.name)
        out.write_text(spice.canonical(net.read_text()))
        return out

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        nets = dict(zip([s.name for s in specs], ex.map(extract, specs)))
    plans: dict[str, dict[str, Plan | CellChar]] = {}
    for s in specs:
        kind, net = info[s.name]["kind"], nets[s.name]
        plans[s.name] = {}
        for cn in corners:
            if kind in ("tap", "fill"):
                plans[s.name][cn] = physical(s.name, spice.subckt_ports(net, s.name), cn)
                continue
            f = model_function(s.verilog, s.name, list(s.inputs), list(s.outputs))
            plans[s.name][cn] = plan(net, s.name, list(s.inputs), list(s.outputs), f, cn, Path(work) / s.name,
                                     vddl=shifter_vddl if kind == "shifter" else None,
                                     low_inputs=("A",) if kind == "shifter" else ())
    jobs_list = [(n, cn, k) for n, per in plans.items() for cn, p in per.items() if isinstance(p, Plan)
                 for k in range(len(p.parts))]
    left = {n: sum(1 for j in jobs_list if j[0] == n) for n in plans}
    results: dict[tuple, dict] = {}
    lock = threading.Lock()

    def done(n):
        per = plans[n]
        chars = {}
        for cn, p in per.items():
            chars[cn] = assemble(p, [results[(n, cn, k)] for k in range(len(p.parts))]) \
                if isinstance(p, Plan) else p
        info[n]["per"] = chars
        cached = any(isinstance(p, Plan) for p in per.values()) and all(c.cached for c in chars.values())
        arcs_n = len(next(iter(chars.values())).arcs)
        say(f"[lib]   {n:16s} {info[n]['kind']:9s} {arcs_n} arcs x {len(corners)} corners, "
            f"{sum(len(p.parts) for p in per.values() if isinstance(p, Plan))} ngspice decks"
            f"{' (all cached)' if cached else ''} ({time.time() - t0:.0f} s)")

    def one(job):
        n, cn, k = job
        p = plans[n][cn]
        res = run_part(p, p.parts[k], cache)
        with lock:
            results[job] = res
            left[n] -= 1
            last = left[n] == 0
        if last:
            done(n)

    for n in plans:
        if left[n] == 0:
            done(n)
    # the longest decks (most instances) first keeps the pool busy to the end
    jobs_list.sort(key=lambda j: -len(plans[j[0]][j[1]].parts[j[2]].deck))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        list(ex.map(one, jobs_list))
    out_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for cn in corners:
        c = get_corner(cn)
        lib = lib_name(c)
        vddl = shifter_vddl if shifter_vddl is not None else c.vddl
        cells = [(info[s.name]["per"][cn], info[s.name]["area"], info[s.name]["kind"]) for s in specs]
        path = out_dir / f"{lib}.lib"
        tmp = path.with_suffix(".lib.tmp")
        tmp.write_text(W.library(lib, c, vddl, cells, SLEWS_NS, LOADS_PF))
        tmp.replace(path)
        written[cn] = path
        say(f"[lib]   {path}")
    return written


# --------------------------------------------------------------------------
# re-simulation check


RESIM_POINT = (3, 3)      # (slew index, load index) of the re-simulated table point
RESIM_TOL = 0.10


def liberty_delays(lib: Path) -> dict[tuple[str, str, str], dict]:
    """(cell, related input, output) -> {"slews", "loads", "cell_rise", "cell_fall"} from a Liberty file."""
    from udvolt.verify.liberty_lint import parse

    def nums(s):
        return [float(x) for x in s.split(",")]
    out = {}
    for c in parse(Path(lib).read_text()).groups("cell"):
        for p in c.groups("pin"):
            for t in p.groups("timing"):
                d = {}
                for tab in t.children:
                    if tab.kind == "group" and tab.name in ("cell_rise", "cell_fall"):
                        d["slews"] = nums(tab.attr("index_1").args[0])
                        d["loads"] = nums(tab.attr("index_2").args[0])
                        d[tab.name] = [nums(r) for r in tab.attr("values").args]
                out[(c.args[0], t.attr("related_pin").value, p.args[0])] = d
    return out


def resim_check(lib: Path, netlists: dict[str, Path], functions: dict[str, tuple], corner: str,
                workdir: Path, *, jobs: int = 2, point=RESIM_POINT, tol: float = RESIM_TOL) -> list[dict]:
    """For the first arc of every cell with one: rerun the plain delay bench
    (sim.delay, one instance, 5 ps steps) at one table point and compare with
    the Liberty cell_rise and cell_fall there.  ``functions``: cell ->
    (function, inputs, outputs)."""
    from concurrent.futures import ThreadPoolExecutor

    from . import sim
    table = liberty_delays(lib)
    i, j = point

    def one(name):
        f, ins, outs = functions[name]
        a = arcs(f, ins, outs)[0]
        d = table[(name, a.input, a.output)]
        slew, load = d["slews"][i], d["loads"][j]
        net = netlists[name]
        r = sim.delay(net, name, spice.subckt_ports(net, name), a.input, a.output, corner, workdir,
                      load * 1e3, a.inverting, slew_ps=slew * 1e3 / (SLEW_HI - SLEW_LO),
                      side_inputs=a.side)
        lib_r, lib_f = d["cell_rise"][i][j] * 1e3, d["cell_fall"][i][j] * 1e3
        err = max(abs(lib_r - r.rise_ps) / r.rise_ps, abs(lib_f - r.fall_ps) / r.fall_ps)
        return {"cell": name, "arc": a.label, "slew_ns": slew, "load_pf": load,
                "lib_rise_ps": lib_r, "sim_rise_ps": r.rise_ps, "lib_fall_ps": lib_f,
                "sim_fall_ps": r.fall_ps, "error": err, "ok": err <= tol}

    names = [n for n in netlists if n in functions and arcs(*functions[n])]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(one, names))
