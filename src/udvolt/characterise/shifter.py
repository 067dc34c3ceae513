"""Level-shifter benches (VDDL -> VDDH up-conversion) for udvolt_lsdcvs_* and the
kit's sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_{1,2,4}.

One bench (``shifter_bench``), reused by the acceptance, the min-VDDL scan,
the VDDL curves and the sizing search.  VDDH = 1.8 V, A a square wave
0..VDDL with 1 ns edges, X loaded with a capacitor.  Corners come from
udvolt.corners (kit section and temperature; ``"fs@-25"`` style names give an
ad-hoc one).  One transient::

    A: low | rise e0 = 0.5 us (warm-up) | fall e1 = 5.5 us | rise e2 = 10.5 us
       | held high HOLD_S (50 us) | fall e3 | held low HOLD_S | stop

(a) the 100 kHz part: e0..e2+5 us is a 100 kHz wave.  Delays at e1 (fall)
    and e2 (rise); energy per transition from the half-period windows after
    e1 and e2 (both supplies, static current included); ``converts``: X within
    5 % of its rail at the end of every half period (e1, e2, e2+5 us and, with
    the hold, e3+5 us) and both delays found.
(b) the held step: the rise at e2 held 50 us, the fall at e3 held 50 us.
    Settling time: from the edge to the last instant at which X is more than
    5 % of VDDH from its rail or the VDDH current is above twice its final
    value (mean over the last STANDBY_AVG_S of the hold).  Standby power:
    the final currents of each held state times their supplies.

``hold=False`` stops at e2+5 us (the 100 kHz part only: the min-VDDL scan).
The time step is fine around the edges (a dummy PWL whose corners are ngspice
breakpoints) and coarse between them; Gear integration (trapezoidal ringing
otherwise shows as nA of spurious supply current during the holds).

Everything is read in place: models from the kit, kit netlists from libs.ref;
``.option scale=1e-6``.  ngspice treats a ``$`` preceded by white space as an
end-of-line comment, so the ``$domain=...`` trailers of the CDL need no
stripping.
"""
from __future__ import annotations

import math
import os
import re
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

from udvolt import engine
from udvolt.corners import GMIN_CHECK_S, GMIN_S, SHIFTER_REQUIRED, corner as get_corner, spice_header
from udvolt.gates import gate

from .sim import kit_netlist
from .spice import DEFAULT_PORT_MAP, SimError, subckt_ports
from .spice import prepare_netlist as _prepare_netlist
from .spice import pwl as _pwl
from .spice import run as _run

VDDH = 1.8
FREQ_HZ = 100e3
EDGE_S = 1e-9
HALF_S = 0.5 / FREQ_HZ  # 5 us
T_WARM = 0.5e-6  # first (warm-up) rising edge
HOLD_S = 50e-6  # the held step
SETTLE_MAX_S = HALF_S  # settling bound of the acceptance (issue 6): within the half period
STANDBY_AVG_S = 1e-6  # final current: mean over the last microsecond of a hold
LOADS_F = (54e-15, 16e-15)  # 20 x C_in(udvolt_inv_1); the paper's 16 fF

KIT_SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_{}"
KIT_PORT_MAP: dict[str, str] = {"LOWLVPWR": "vddl", "VPB": "vddh", "VPWR": "vddh", "VGND": "0"}

CELLS = Path(__file__).resolve().parents[3] / "cells"

# fraction of the rails the output has to reach
RAIL_FRAC = 0.05
# transition window for the energy starts PRE_S before the edge
PRE_S = 10e-9
# settling: the VDDH current may be at most this times its final value
SETTLE_I_FACTOR = 2.0
# issue 6's figures at tt/27 C beyond conversion and settling (VDDL 0.4 V into 20 x C_in)
ENERGY_MAX_FJ = 400.0  # energy per transition of X1 at 100 kHz
STANDBY_MAX_W = 1e-9  # standby power of X1 in each held input state, both supplies
MIN_VDDL_ASKED = 0.33  # every drive converts at this VDDL (min VDDL at most 0.33 V)


# ---- the gates: each verdict of the bench is one of these functions ------------


@gate("shifter-rail", "X within RAIL_FRAC = 5 % of VDDH of its rail: high at or above 1.71 V, "
      "low at or below 0.09 V (VDDH 1.8 V)")
def on_rail(v: float, rail: float) -> bool:
    """X at ``v`` counts as at ``rail`` (VDDH or 0): within RAIL_FRAC of VDDH of it."""
    return abs(v - rail) <= RAIL_FRAC * VDDH


# an enabled shifter with EN low and its VDDL domain off: leakage only from VDDH
CLAMP_LEAK_MAX_A = 5e-9


@gate("shifter-enable-clamp", "EN low, VDDL off, A anywhere: X on VSS (within RAIL_FRAC of VDDH) and "
      "I(VDDH) under CLAMP_LEAK_MAX_A = 5 nA")
def clamped_off(vx: float, i_vddh: float) -> bool:
    return on_rail(vx, 0.0) and abs(i_vddh) < CLAMP_LEAK_MAX_A


# an enabled shifter with EN low: every internal node held by a device, not by the simulator's
# gmin (ngspice puts gmin across every junction; a node no device drives sits where the gmins of
# its junctions put it). Its DC operating point at every bench's gmin (corners.GMIN_S) against
# the same point at each of these: 1e-12 S, ngspice's default, and corners.GMIN_CHECK_S
DRIVEN_MAX_V = 0.010
DRIVEN_GMINS = (1e-12, GMIN_CHECK_S)


@gate("shifter-enable-driven", "EN low, A low and A at VDDL: every internal node of the extracted enabled "
      "shifter within DRIVEN_MAX_V = 10 mV of its voltage at corners.GMIN_S (1e-15 S) when gmin is 1e-12 S "
      "or corners.GMIN_CHECK_S (1e-17 S): held by a device, not by gmin")
def nodes_driven(moves: Mapping[str, float]) -> bool:
    """``moves``: per internal node, the largest move (V) of its DC voltage from gmin GMIN_S to
    each of DRIVEN_GMINS. Every node within DRIVEN_MAX_V, and at least one node looked at."""
    return bool(moves) and all(abs(v) <= DRIVEN_MAX_V for v in moves.values())


def internal_nodes(netlist: Path, subckt: str) -> list[str]:
    """Every net of ``subckt`` that a device (X or M card) touches and that is not a port."""
    from .spice import subckt_body
    ports = {p.upper() for p in subckt_ports(netlist, subckt)}
    nodes = set()
    for line in subckt_body(netlist, subckt):
        tok = line.split()
        if tok and tok[0][0] in "xXmM":
            nodes.update(tok[1:5])
    return sorted(n for n in nodes if n.upper() not in ports)


def enable_low_point(netlist: Path, subckt: str, corner: str, a_high: bool, workdir: Path) -> dict:
    """DC operating points of an enabled shifter with EN low (VDDH and VDDL the corner's, A at 0
    or at VDDL), one ngspice run: at gmin GMIN_S, then at each of DRIVEN_GMINS.
    {"volts": {node: [V at GMIN_S, V at each of DRIVEN_GMINS]}, "moves": {node: largest |dV|},
    "vx": X at GMIN_S, "worst": the node that moved most}."""
    c = get_corner(corner)
    netlist = _prepare_netlist(Path(netlist), Path(workdir))
    ports = subckt_ports(netlist, subckt)
    nodes = internal_nodes(netlist, subckt)
    if not nodes:
        raise SimError(f"{netlist}: {subckt} has no internal node")
    nets = {"A": "a", "EN": "0", "X": "x", "VDDL": "vddl", "VDDH": "vddh", "VSS": "0"}
    missing = [p for p in ports if p.upper() not in nets]
    if missing:
        raise SimError(f"{netlist}: {subckt} has ports {missing} the enable bench does not know")
    deck = spice_header(c, netlist, f"EN low, A {'high' if a_high else 'low'}: {subckt}") + [
        f"Vvddh vddh 0 {c.vddh}", f"Vvddl vddl 0 {c.vddl}", f"Va a 0 {c.vddl if a_high else 0.0}",
        "Xdut " + " ".join(nets[p.upper()] for p in ports) + f" {subckt}", ".control"]
    expect = []
    for k, g in enumerate((GMIN_S,) + DRIVEN_GMINS):
        deck += [f"option gmin={g:g}", "op"]
        for i, n in enumerate(nodes):
            deck.append(f'echo "@@ g{k}_n{i} $&v(xdut.{n})"')
            expect.append(f"g{k}_n{i}")
        deck.append(f'echo "@@ g{k}_x $&v(x)"')
    deck += [".endc", ".end"]
    r = _run(Path(workdir), deck, expect, f"EN-low gmin check {subckt} {corner}", quiet=True)
    volts = {n: [r[f"g{k}_n{i}"] for k in range(1 + len(DRIVEN_GMINS))] for i, n in enumerate(nodes)}
    moves = {n: max(abs(v - vs[0]) for v in vs[1:]) for n, vs in volts.items()}
    return {"volts": volts, "moves": moves, "vx": r["g0_x"], "worst": max(moves, key=moves.get)}


@gate("shifter-settle-current", "VDDH supply current at most SETTLE_I_FACTOR = 2 x its final value "
      "(mean over the hold's last microsecond)")
def current_settled(i: float, i_final: float) -> bool:
    """The VDDH current ``i`` counts as settled against the hold's final ``i_final``."""
    return abs(i) <= SETTLE_I_FACTOR * abs(i_final)


@gate("shifter-settle-time", "settling after an edge (X on its rail and the VDDH current settled) "
      "shorter than SETTLE_MAX_S = 5 us, the 100 kHz half period (issue 6)")
def settles_in_time(settle_s: float | None) -> bool:
    """A settling time meets issue 6's bound."""
    return settle_s is not None and settle_s < SETTLE_MAX_S


@gate("shifter-settle-hold", "settled before the last microsecond of the 50 us held step "
      "(a finite settling time): the shifter converts at all")
def settles_in_hold(settle_s: float | None) -> bool:
    """A settling time is finite: X and the current settled within the held step."""
    return settle_s is not None and math.isfinite(settle_s)


@gate("shifter-energy", "energy per transition at 100 kHz (mean of the rise and fall half periods, both "
      "supplies) at most ENERGY_MAX_FJ = 400 fJ (issue 6, X1 at tt/27 C, 0.4 V)")
def energy_within(energy_fj: float) -> bool:
    """An energy per transition (fJ) meets issue 6's bound."""
    return energy_fj <= ENERGY_MAX_FJ


@gate("shifter-standby", "standby power of a held input state (final current of each supply times its "
      "voltage, summed) at most STANDBY_MAX_W = 1 nW (issue 6, X1 at tt/27 C)")
def standby_within(standby_w: float) -> bool:
    """The standby power (W) of one held input state meets issue 6's bound."""
    return standby_w <= STANDBY_MAX_W


def standby_powers(i_vddh: float, i_vddl: float, vddl: float) -> tuple[float, float]:
    """A held state's standby power per supply (VDDH, VDDL), W, from its final currents (A)."""
    return i_vddh * VDDH, i_vddl * vddl


def _one_thread_per_ngspice() -> None:
    """ngspice here is built with OpenMP: eight parallel runs each spreading
    over all cores ran ~4x slower than with OMP_NUM_THREADS=1 (measured: 40 s
    against ~10 s per bench).  Set it for the children unless the caller did."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")


def _bp_source(edges: Sequence[float], tstop: float, fine: float, coarse: float) -> str:
    """Dummy PWL whose corners force ngspice time points: ``fine`` from 20 ps
    before each edge to 3 ns after it, then 10x coarser per decade (to 30 ns,
    300 ns, 3 us), capped at ``coarse``."""
    ts: set[float] = set()
    for e in edges:
        t = e - 20e-12
        seg_end = e + 3e-9
        step = fine
        while t < min(e + 3e-6, tstop):
            ts.add(round(t, 15))
            t += step
            if t > seg_end:
                seg_end = e + (seg_end - e) * 10
                step = min(step * 10, coarse)
    pts = sorted(x for x in ts if 0 < x < tstop)
    # alternate a tiny level so every point is a genuine corner
    return "Vbp bp 0 " + _pwl([(0.0, 0.0)] + [(t, 1e-3 * (i % 2)) for i, t in enumerate(pts)])


@dataclass
class ShifterResult:
    cell: str
    corner: str
    vddl: float
    load_f: float
    rise_ps: float | None  # A rising 50 % VDDL -> X rising 50 % VDDH (100 kHz part)
    fall_ps: float | None
    v_high: float  # lowest X at the end of a held-high half period (V)
    v_low: float  # highest X at the end of a held-low half period
    converts: bool  # the 100 kHz part: every half period ends within 5 % of the rail
    e_rise_raw: tuple[float, float]  # (VDDH, VDDL) energy of the half period after the rise, J
    e_fall_raw: tuple[float, float]
    e_rise_in: float  # delivered by the A source
    e_fall_in: float
    hold: bool = True
    # the held step (hold=True): settling after the rise / fall, s (inf: never)
    settle_rise_s: float | None = None
    settle_fall_s: float | None = None
    settle_x_rise_s: float | None = None  # X alone within 5 % of its rail (current not asked)
    settle_x_fall_s: float | None = None
    # final (standby) power of each held state per supply, W
    standby_high_vddh_w: float | None = None
    standby_high_vddl_w: float | None = None
    standby_low_vddh_w: float | None = None
    standby_low_vddl_w: float | None = None
    # X at the end of each held state (V)
    x_end_high: float | None = None
    x_end_low: float | None = None
    workdir: Path | None = None
    seconds: float = 0.0
    probes: dict = field(default_factory=dict)  # node voltages asked for with probe=

    @property
    def delay_ps(self) -> float | None:
        if self.rise_ps is None or self.fall_ps is None:
            return None
        return 0.5 * (self.rise_ps + self.fall_ps)

    @property
    def energy_fj(self) -> float:
        """Energy per transition at 100 kHz, fJ: mean of the rise and fall
        half-period energies (edge-10 ns to the next edge-10 ns), both
        supplies, static current of the half period included."""
        return 0.5e15 * (sum(self.e_rise_raw) + sum(self.e_fall_raw))

    @property
    def energy_vddh_fj(self) -> float:
        return 0.5e15 * (self.e_rise_raw[0] + self.e_fall_raw[0])

    @property
    def energy_vddl_fj(self) -> float:
        return 0.5e15 * (self.e_rise_raw[1] + self.e_fall_raw[1])

    @property
    def standby_high_w(self) -> float | None:
        if self.standby_high_vddh_w is None:
            return None
        return self.standby_high_vddh_w + self.standby_high_vddl_w

    @property
    def standby_low_w(self) -> float | None:
        if self.standby_low_vddh_w is None:
            return None
        return self.standby_low_vddh_w + self.standby_low_vddl_w

    @property
    def standby_nw(self) -> float | None:
        """The worse of the two held states, nW (both supplies)."""
        if self.standby_high_w is None:
            return None
        return 1e9 * max(self.standby_high_w, self.standby_low_w)

    @property
    def settle_s(self) -> float | None:
        if self.settle_rise_s is None:
            return None
        return max(self.settle_rise_s, self.settle_fall_s)

    @property
    def converts_held(self) -> bool | None:
        """X on its correct rail (within RAIL_FRAC of VDDH) at the end of both
        held states (50 us high, 50 us low): the shifter converts at all,
        however slowly.  None without the hold."""
        if self.x_end_high is None:
            return None
        return on_rail(self.x_end_high, VDDH) and on_rail(self.x_end_low, 0.0)

    @property
    def settles(self) -> bool:
        """Settles within SETTLE_MAX_S after both edges of the hold (issue 6)."""
        return settles_in_time(self.settle_s)

    @property
    def ok(self) -> bool:
        """Converts at 100 kHz and (with the hold) settles within the half period."""
        return self.converts and (not self.hold or self.settles)

    def summary(self) -> dict:
        d = {k: v for k, v in asdict(self).items() if k not in ("workdir",)}
        d.update(delay_ps=self.delay_ps, energy_fj=self.energy_fj,
                 energy_vddh_fj=self.energy_vddh_fj, energy_vddl_fj=self.energy_vddl_fj,
                 standby_high_w=self.standby_high_w, standby_low_w=self.standby_low_w,
                 standby_nw=self.standby_nw, settle_s=self.settle_s, settles=self.settles,
                 ok=self.ok, converts_held=self.converts_held)
        return d


_RESULT = re.compile(r"^@@\s+(\S+)\s+(\S+)\s*$", re.M)


def _sha(path: Path) -> str:
    import hashlib
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()


def _cached_run(wd: Path, deck: list[str], must: Sequence[str], what: str, include: Path,
                outputs: Sequence[str]) -> dict:
    """udvolt's ngspice run, skipped when ``wd`` holds a finished run of the
    very same deck on a netlist of the same content (sha1 in netlist.sha1):
    make sweep, make sizing and make shifter re-use what they measured before."""
    text = "\n".join(deck) + "\n"
    sha = _sha(include)
    d, log, tag = wd / "deck.cir", wd / "run.log", wd / "netlist.sha1"
    if (d.exists() and log.exists() and tag.exists() and d.read_text() == text
            and tag.read_text().strip() == sha and all((wd / o).exists() for o in outputs)):
        res = {}
        for name, val in _RESULT.findall(log.read_text(errors="replace")):
            try:
                res[name] = float(val)
            except ValueError:
                pass
        if all(k in res for k in must):
            res["_seconds"] = 0.0
            return res
    tag.unlink(missing_ok=True)
    res = _run(wd, deck, must, what)
    tag.write_text(sha + "\n")
    return res


def _resolve(netlist, subckt, ports, port_map, kit):
    if kit:
        if not subckt.startswith("sky130_fd_sc_hd__"):
            subckt = KIT_SHIFTER.format(subckt) if subckt.isdigit() else "sky130_fd_sc_hd__" + subckt
        if netlist is None:
            netlist, subckt, kports = kit_netlist(subckt)
            ports = ports or kports
        pm = dict(DEFAULT_PORT_MAP)
        pm.update(KIT_PORT_MAP)
    else:
        pm = dict(DEFAULT_PORT_MAP)
    if port_map:
        pm.update(port_map)
    if ports is None:
        ports = subckt_ports(netlist, subckt)
    return Path(netlist), subckt, list(ports), pm


def _net(p: str, pm: Mapping[str, str]) -> str:
    return pm.get(p, pm.get(p.upper(), p.lower()))


def _settling(path: Path, t_edge: float, t_end: float, rail: float) -> tuple[float, float, float, float]:
    """(settling time s, final VDDH current A, final VDDL current A, time X
    alone takes to stay within 5 % of its rail s) of the hold [t_edge, t_end]
    from ``wrdata`` columns t, v(x), i(vvddh), i(vvddl)."""
    t, vx, ih, il = [], [], [], []
    for line in path.read_text().splitlines():
        tok = line.split()
        if len(tok) < 4:
            continue
        try:
            row = [float(v) for v in tok[:4]]
        except ValueError:
            continue
        if t_edge <= row[0] <= t_end:
            t.append(row[0])
            vx.append(row[1])
            ih.append(-row[2])
            il.append(-row[3])
    if len(t) < 3:
        raise SimError(f"too few points between {t_edge:g} and {t_end:g} s in {path}")
    t0 = t_end - STANDBY_AVG_S

    def mean_tail(y):
        num = den = 0.0
        for k in range(1, len(t)):
            if t[k] > t0:
                a = max(t[k - 1], t0)
                num += 0.5 * (y[k] + y[k - 1]) * (t[k] - a)
                den += t[k] - a
        return num / den

    fh, fl = mean_tail(ih), mean_tail(il)

    def settle(bad) -> float:
        last = None
        for k in range(len(t)):
            if bad(k):
                last = k
        if last is None:
            return 0.0
        if t[last] >= t0:  # still off at the end of the hold
            return math.inf
        return t[min(last + 1, len(t) - 1)] - t_edge

    def x_off(k):
        return not on_rail(vx[k], rail)

    st = settle(lambda k: x_off(k) or not current_settled(ih[k], fh))
    return st, fh, fl, settle(x_off)


def shifter_bench(
    netlist: Path | None,
    subckt: str,
    corner: str,
    vddl: float,
    load_f: float,
    workdir: Path,
    *,
    hold: bool = True,
    ports: Sequence[str] | None = None,
    port_map: Mapping[str, str] | None = None,
    kit: bool = False,
    input: str = "A",
    output: str = "X",
    fine_ps: float = 20.0,
    coarse_ns: float = 25.0,
    tag: str = "",
    probe: Sequence[str] = (),
) -> ShifterResult:
    """Run the level-shifter bench; see the module docstring.

    ``kit=True``: ``subckt`` is a kit cell (``"lpflow_lsbuf_lh_isowell_tap_1"``
    or its full name, or just ``"1"``) and ``netlist`` may be None (the kit's
    sky130_fd_sc_hd.spice is read in place); LOWLVPWR -> VDDL, VPB/VPWR -> VDDH,
    VGND -> 0.  Our cells: ports ``A X VDDL VDDH VSS`` by name.
    """
    return _bench(netlist, subckt, corner, vddl, load_f, workdir, hold=hold, ports=ports,
                  port_map=port_map, kit=kit, input=input, output=output, fine_ps=fine_ps,
                  coarse_ns=coarse_ns, tag=tag, probe=probe)[0]


def shifter_bench_mc(netlist: Path | None, subckt: str, corner: str, vddl: float, load_f: float,
                     workdir: Path, *, seeds: Sequence[int], **kw) -> list[ShifterResult]:
    """Mismatch Monte Carlo with the same bench (same deck builder, stimulus,
    load and measurements) on the kit's mismatch models (``<section>_mm``,
    MC_MM_SWITCH=1): one ngspice run loops in ``.control`` over ``seeds``;
    for each it calls ``setseed`` and ``mc_source`` (ngspice re-expands the
    stored netlist, so every device instance draws new AGAUSS offsets) and
    runs the transient.  One sample per seed, the same figures for the same
    seed.  Without the held step (``hold=False``): the 100 kHz part only
    (delay, energy, conversion at the end of every half period)."""
    if not seeds:
        raise ValueError("no seeds")
    return _bench(netlist, subckt, corner, vddl, load_f, workdir, hold=False, seeds=list(seeds), **kw)


def _bench(netlist, subckt, corner, vddl, load_f, workdir, *, hold=True, ports=None, port_map=None,
           kit=False, input="A", output="X", fine_ps=20.0, coarse_ns=25.0, tag="", probe=(),
           seeds: Sequence[int] | None = None) -> list[ShifterResult]:
    """The one deck builder and reader behind shifter_bench and shifter_bench_mc.
    ``seeds`` None: the plain bench, one run.  A list: the mismatch models, and
    the analysis and measurements repeated in a ``.control`` loop, once per
    seed, each result named with the suffix ``_<seed>``."""
    c = get_corner(corner)
    netlist, subckt, ports, pm = _resolve(netlist, subckt, ports, port_map, kit)
    mc = seeds is not None
    if mc and hold:
        raise ValueError("the Monte Carlo loop runs the 100 kHz part only (hold=False)")
    mc_tag = f"-mm{seeds[0]}+{len(seeds)}" if mc else ""
    wd = Path(workdir) / (f"{subckt}-{c.name.replace('@', '_')}-{vddl * 1000:.0f}mV-"
                          f"{load_f * 1e15:.2f}fF{'' if hold else '-nohold'}{mc_tag}{tag}")
    wd.mkdir(parents=True, exist_ok=True)
    include = _prepare_netlist(netlist, wd)
    deck = spice_header(c, include, f"shifter bench {subckt} VDDL={vddl}", mismatch=mc)
    deck.append(".options method=gear")
    e0, e1, e2 = T_WARM, T_WARM + HALF_S, T_WARM + 2 * HALF_S
    e3 = e2 + HOLD_S
    tstop = e3 + HOLD_S if hold else e2 + HALF_S
    a, x = _net(input, pm), _net(output, pm)
    deck += [f"Vvddh vddh 0 {VDDH}", f"Vvddl vddl 0 {vddl}"]
    pts = [(0, 0), (e0, 0), (e0 + EDGE_S, vddl), (e1, vddl), (e1 + EDGE_S, 0),
           (e2, 0), (e2 + EDGE_S, vddl)]
    edges = [e0, e1, e2]
    if hold:
        pts += [(e3, vddl), (e3 + EDGE_S, 0)]
        edges.append(e3)
    deck.append(f"Vin {a} 0 {_pwl(pts)}")
    deck.append(_bp_source(edges, tstop, fine_ps * 1e-12, coarse_ns * 1e-9))
    deck.append("Rbp bp 0 1k")
    deck.append("Xdut " + " ".join(_net(p, pm) for p in ports) + f" {subckt}")
    deck.append(f"Cload {x} 0 {load_f:.6g}")

    h = vddl / 2
    # the ends of the 100 kHz half periods: (time, expected high?)
    checks = [(e1, True), (e2, False), (e2 + HALF_S, True)]
    if hold:
        checks.append((e3 + HALF_S, False))
    meas = {
        "tpf": f"TRIG v({a}) VAL={h} FALL=1 TD={e1 - 5e-9:.9g} TARG v({x}) VAL={VDDH / 2} FALL=1 TD={e1 - 5e-9:.9g}",
        "tpr": f"TRIG v({a}) VAL={h} RISE=1 TD={e2 - 5e-9:.9g} TARG v({x}) VAL={VDDH / 2} RISE=1 TD={e2 - 5e-9:.9g}",
    }
    for k, (t, _) in enumerate(checks):
        meas[f"v{k}"] = f"FIND v({x}) AT={t - 1e-9:.9g}"
    # internal nodes (xdut.<node>) at the end of the first half period of each held state
    for nd in probe:
        meas[f"p_{nd}_hi"] = f"FIND v(xdut.{nd}) AT={e2 + HALF_S - 1e-9:.9g}"
        if hold:
            meas[f"p_{nd}_lo"] = f"FIND v(xdut.{nd}) AT={e3 + HALF_S - 1e-9:.9g}"
    if hold:  # X at the end of each held state
        meas["xeh"] = f"FIND v({x}) AT={e3 - 1e-9:.9g}"
        meas["xel"] = f"FIND v({x}) AT={tstop - 1e-9:.9g}"
    for tag_, (t0, t1) in {"f": (e1 - PRE_S, e2 - PRE_S), "r": (e2 - PRE_S, e2 + HALF_S - PRE_S)}.items():
        meas[f"qh{tag_}"] = f"INTEG i(vvddh) FROM={t0:.9g} TO={t1:.9g}"
        meas[f"ql{tag_}"] = f"INTEG i(vvddl) FROM={t0:.9g} TO={t1:.9g}"
        meas[f"ein{tag_}"] = f"INTEG pin FROM={t0:.9g} TO={t1:.9g}"
    body = [f"tran {fine_ps:g}p {tstop:.9g} 0 {coarse_ns:g}n", f"let pin = -v({a})*i(vin)"]
    for k, v in meas.items():
        body.append(f"meas tran {k} {v}")
    sfx = "_$seed" if mc else ""
    for k in meas:
        body.append(f'echo "@@ {k}{sfx} $&{k}"')
    if hold:
        body.append(f"wrdata hold.txt v({x}) i(vvddh) i(vvddl)")
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames"]
    if mc:  # each sample: new seed, netlist re-expanded (new mismatch), analysis; plots dropped
        ctrl += ["foreach seed " + " ".join(str(int(sd)) for sd in seeds), "setseed $seed", "mc_source"]
        ctrl += ["  " + ln for ln in body] + ["  destroy all", "end"]
    else:
        ctrl += body
    deck += ctrl + [".endc", ".end"]
    names = [""] if not mc else [f"_{int(sd)}" for sd in seeds]
    must = [k + s for s in names for k in meas if k not in ("tpf", "tpr")]
    res = _cached_run(wd, deck, must, f"{subckt} {c.name} VDDL={vddl:g} shifter bench"
                      + (f" {len(seeds)} mismatch samples" if mc else ""), include,
                      ["hold.txt"] if hold else [])

    out = []
    for s in names:
        tpr, tpf = res.get(f"tpr{s}"), res.get(f"tpf{s}")
        # a delay above half a period cannot be (the TARG would be a later edge)
        tpr = tpr * 1e12 if tpr is not None and 0 < tpr < HALF_S else None
        tpf = tpf * 1e12 if tpf is not None and 0 < tpf < HALF_S else None
        highs = [res[f"v{k}{s}"] for k, (_, hi) in enumerate(checks) if hi]
        lows = [res[f"v{k}{s}"] for k, (_, hi) in enumerate(checks) if not hi]
        conv = (all(on_rail(v, VDDH) for v in highs) and all(on_rail(v, 0.0) for v in lows)
                and tpr is not None and tpf is not None)
        r = ShifterResult(
            cell=subckt, corner=c.name, vddl=vddl, load_f=load_f,
            rise_ps=tpr, fall_ps=tpf, v_high=min(highs), v_low=max(lows), converts=conv,
            e_rise_raw=(-res[f"qhr{s}"] * VDDH, -res[f"qlr{s}"] * vddl),
            e_fall_raw=(-res[f"qhf{s}"] * VDDH, -res[f"qlf{s}"] * vddl),
            e_rise_in=res[f"einr{s}"], e_fall_in=res[f"einf{s}"], hold=hold,
            workdir=wd, seconds=res["_seconds"],
        )
        r.probes = {k[2:]: v for k, v in res.items() if k.startswith("p_")}
        if hold:
            data = wd / "hold.txt"
            r.x_end_high, r.x_end_low = res["xeh"], res["xel"]
            r.settle_rise_s, ihh, ilh, r.settle_x_rise_s = _settling(data, e2, e3, VDDH)
            r.settle_fall_s, ihl, ill, r.settle_x_fall_s = _settling(data, e3, tstop, 0.0)
            r.standby_high_vddh_w, r.standby_high_vddl_w = standby_powers(ihh, ilh, vddl)
            r.standby_low_vddh_w, r.standby_low_vddl_w = standby_powers(ihl, ill, vddl)
        out.append(r)
    return out


# --------------------------------------------------------------------------
# input capacitance


def inverter_input_cap(
    netlist: Path,
    subckt: str,
    corner: str,
    workdir: Path,
    *,
    fanout: int = 4,
    ramp_ps: float = 100.0,
    ports: Sequence[str] | None = None,
    input: str = "A",
    output: str = "Y",
    falling: bool = False,
) -> float:
    """Input capacitance (F) of an inverter: charge drawn from an ideal ramp
    source into ``input`` over a 0 -> VDDH ramp of ``ramp_ps`` (until 2 ns
    after it ends), divided by VDDH.  The output is loaded "normally" with
    ``fanout`` copies of the same inverter (inputs on Y, outputs free).
    ``falling=True`` measures the VDDH -> 0 ramp instead."""
    ports = list(ports) if ports is not None else subckt_ports(netlist, subckt)
    pm = dict(DEFAULT_PORT_MAP)
    wd = Path(workdir) / f"{subckt}-{corner.replace('@', '_')}-cin-fo{fanout}{'-f' if falling else ''}"
    wd.mkdir(parents=True, exist_ok=True)
    include = _prepare_netlist(netlist, wd)
    deck = spice_header(corner, include, f"input cap {subckt} {corner}")
    deck.append(f"Vvddh vddh 0 {VDDH}")
    t0, r = 1e-9, ramp_ps * 1e-12
    v0, v1 = (VDDH, 0.0) if falling else (0.0, VDDH)
    deck.append(f"Vin in 0 {_pwl([(0, v0), (t0, v0), (t0 + r, v1)])}")

    def inst(name: str, a: str, y: str) -> str:
        m = dict(pm)
        m[input] = a
        m[output] = y
        return f"X{name} " + " ".join(_net(p, m) for p in ports) + f" {subckt}"

    deck.append(inst("dut", "in", "y"))
    for k in range(fanout):
        deck.append(inst(f"ld{k}", "y", f"z{k}"))
    tstop = t0 + r + 2e-9
    deck += [
        ".control",
        f"tran 0.1p {tstop:.9g} 0 1p",
        f"meas tran q INTEG i(vin) FROM={t0 - 0.1e-9:.9g} TO={tstop:.9g}",
        'echo "@@ q $&q"',
        ".endc",
        ".end",
    ]
    res = _run(wd, deck, ["q"], f"{subckt} {corner} input cap")
    q = -res["q"]  # charge delivered by the source into the input
    return q / (v1 - v0)


# --------------------------------------------------------------------------
# minimum VDDL


def min_vddl(
    netlist: Path | None,
    subckt: str,
    corner: str,
    load_f: float,
    workdir: Path,
    *,
    lo: float = 0.05,
    hi: float = 0.8,
    resolution: float = 0.01,
    **kw,
) -> float:
    """Lowest VDDL (on a ``resolution`` grid between ``lo`` and ``hi``) at
    which the bench still converts, found by bisection (assumes conversion is
    monotonic in VDDL).  Returns ``math.inf`` if it does not convert at
    ``hi``, ``lo`` if it converts there.  Other keywords go to shifter_bench."""
    kw.setdefault("hold", False)
    wd = Path(workdir) / "minvddl"
    n_lo, n_hi = round(lo / resolution), round(hi / resolution)

    def ok(n: int) -> bool:
        return shifter_bench(netlist, subckt, corner, n * resolution, load_f, wd, **kw).converts

    if not ok(n_hi):
        return math.inf
    if ok(n_lo):
        return n_lo * resolution
    while n_hi - n_lo > 1:  # invariant: n_lo fails, n_hi converts
        mid = (n_lo + n_hi) // 2
        if ok(mid):
            n_hi = mid
        else:
            n_lo = mid
    return round(n_hi * resolution, 6)




# --------------------------------------------------------------------------
# corner-aware sizing and topology search (make sizing)

LVT_MIN_L = 0.35  # pfet_01v8_lvt minimum L in this kit
NFIN_W = 0.85  # finger width of the input pair: the n row's diffusion height (layout helper)
SVT, HVT = "pfet_01v8", "pfet_01v8_hvt"


@dataclass
class Sizing:
    """One candidate of the DCVS shifter (cells/udvolt_lsdcvs_1.cdl as template).

    mn_w: MN1/MN2 (nfet_01v8_lvt), whole NFIN_W fingers; mni/mpi: the VDDL
    input inverter; diode: the limiters MP1/MP2; pu: the cross pull-ups MP3/MP4;
    bdiode/sw: the boost diodes MP5/MP7 and switches MP6/MP8; sw_gate "n": the
    boost switches gated by NL/NH (the paper's "As NH discharges ... the
    pull-up boost of right branch turns ON"), "nn": by NLL/NHH (the other
    reading of Fig. 1 the text leaves open); mp9/mn3: the split input stage into Q
    (issue 17: the same for every drive; the buffer after Q is the drive's own)."""
    mn_w: float = 5.1
    mni_model: str = "nfet_01v8"
    mni_w: float = 0.42
    mpi_w: float = 0.42
    diode_model: str = SVT
    diode_l: float = 0.15
    pu_model: str = HVT
    pu_l: float = 1.0
    pu_w: float = 0.42
    bdiode_model: str = SVT
    sw_model: str = HVT
    boost_w: float = 0.42
    sw_l: float = 0.15
    sw_gate: str = "n"
    mp9_w: float = 0.84
    mn3_w: float = 0.42
    # evidence only, never a cell: the VDDL inverter replaced by an ideal one
    # (AN = VDDL - A), to tell the core's limits from the inverter's
    ideal_input: bool = False

    def label(self) -> str:
        def f(m):
            return {"pfet_01v8": "s", "pfet_01v8_hvt": "h", "pfet_01v8_lvt": "l",
                    "nfet_01v8": "s", "nfet_01v8_lvt": "l"}[m]
        return (f"mn{self.mn_w:g}_i{f(self.mni_model)}{self.mni_w:g}-{self.mpi_w:g}"
                f"_d{f(self.diode_model)}{self.diode_l:g}_pu{f(self.pu_model)}{self.pu_l:g}"
                f"_b{f(self.bdiode_model)}{f(self.sw_model)}{self.boost_w:g}"
                + (f"L{self.sw_l:g}" if self.sw_l != 0.15 else "") + f"{self.sw_gate}"
                + f"_o{self.mp9_w:g}-{self.mn3_w:g}" + ("_idealin" if self.ideal_input else ""))

    def check(self) -> None:
        for w in (self.mn_w, self.mni_w, self.mpi_w, self.pu_w, self.boost_w, self.mp9_w, self.mn3_w,
                  self.diode_l, self.pu_l, self.sw_l):
            if abs(w / 0.005 - round(w / 0.005)) > 1e-6:
                raise ValueError(f"size {w} not on the 0.005 um grid")
        if abs(self.mn_w / NFIN_W - round(self.mn_w / NFIN_W)) > 1e-6:
            raise ValueError(f"input pair W {self.mn_w} is not whole {NFIN_W} um fingers")
        if self.sw_gate not in ("n", "nn"):
            raise ValueError(f"sw_gate {self.sw_gate!r} not 'n' or 'nn'")
        allowed_p = {SVT, HVT}
        for m in (self.pu_model, self.sw_model):
            if m not in allowed_p:
                raise ValueError(f"{m} is not an allowed device for a switch or pull-up")
        for m in (self.diode_model, self.bdiode_model):
            if m not in allowed_p | {"pfet_01v8_lvt"}:
                raise ValueError(f"{m} is not an allowed diode")
        if self.mni_model not in ("nfet_01v8", "nfet_01v8_lvt"):
            raise ValueError(f"{self.mni_model} is not an allowed nfet")


# The choice of ``make sizing`` (reports/level_shifter_sizing.md);
# cells/udvolt_lsdcvs_*.cdl carry these sizes (tests/test_shifter_bench.py).
CHOSEN_SIZING: dict[int, Sizing] = {
    n: Sizing(mn_w=5.1, mni_model="nfet_01v8_lvt", mni_w=1.7, mpi_w=3.4, diode_model=SVT, sw_model=SVT,
              mp9_w=pw, mn3_w=nw)
    for n, (pw, nw) in {1: (0.84, 0.42), 2: (0.84, 0.42), 4: (0.84, 0.42)}.items()
}

_DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)(.*)$", re.I)


def sized_cdl(template: str, s: Sizing, name: str) -> str:
    """The CDL ``template`` (udvolt_lsdcvs_*.cdl text) with the devices resized
    per ``s`` and the subckt renamed ``name``."""
    s.check()
    bl = LVT_MIN_L if s.bdiode_model.endswith("lvt") else None  # the kit's pfet_01v8_lvt minimum L
    # device: (model, W, L, gate) -- None keeps the template's
    new = {
        "XMPI": (None, s.mpi_w, None, None),
        "XMNI": (s.mni_model, s.mni_w, None, None),
        "XMN1": ("nfet_01v8_lvt", s.mn_w, 0.15, None),
        "XMN2": ("nfet_01v8_lvt", s.mn_w, 0.15, None),
        "XMP1": (s.diode_model, None, s.diode_l, None),
        "XMP2": (s.diode_model, None, s.diode_l, None),
        "XMP3": (s.pu_model, s.pu_w, s.pu_l, None),
        "XMP4": (s.pu_model, s.pu_w, s.pu_l, None),
        "XMP5": (s.bdiode_model, s.boost_w, bl, None),
        "XMP6": (s.sw_model, s.boost_w, s.sw_l, "NL" if s.sw_gate == "n" else "NLL"),
        "XMP7": (s.bdiode_model, s.boost_w, bl, None),
        "XMP8": (s.sw_model, s.boost_w, s.sw_l, "NH" if s.sw_gate == "n" else "NHH"),
        "XMP9": (None, s.mp9_w, None, None),
        "XMN3": (None, s.mn3_w, None, None),
    }
    out = []
    for line in template.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            tok[1] = name
            line = " ".join(tok)
        m = _DEV.match(line)
        if m and m.group(1).upper() in new:
            model, w, l, g = new[m.group(1).upper()]
            d, g0, src, b = m.group(2, 3, 4, 5)
            model = model or m.group(6)
            w = w if w is not None else float(m.group(7))
            l = l if l is not None else float(m.group(8))
            line = f"{m.group(1)} {d} {g or g0} {src} {b} sky130_fd_pr__{model} W={w:g} L={l:g}{m.group(9)}"
        out.append(line)
    return "\n".join(out) + "\n"


def folded_netlist(cdl: Path, name: str, out: Path, *, ideal_input: bool = False) -> Path:
    """The cell with its devices folded as the layout draws them (binned
    models).  ``ideal_input``: the VDDL inverter MPI/MNI replaced by a
    controlled source AN = VDDL - A (an evidence bench, not a cell)."""
    from udvolt.netlist import read_cdl
    from udvolt.place import folded_spice
    text = folded_spice(read_cdl(cdl)[name])
    if ideal_input:
        keep = [ln for ln in text.splitlines() if not ln.upper().startswith(("XMPI_", "XMNI_"))]
        text = "\n".join(keep).replace(".ends", "EAN AN VSS VDDL A 1\n.ends") + "\n"
    out.write_text(text)
    return out


def judge(rows: Mapping[str, ShifterResult], required: Sequence[str] = SHIFTER_REQUIRED) -> tuple:
    """Sort key of a candidate judged at every required corner at once (lower
    is better): corners failing, worst settling time at a required corner,
    then the objective at tt: settling time and energy."""
    bad = sum(1 for c in required if not rows[c].ok)
    worst = max((rows[c].settle_s if rows[c].settle_s is not None else math.inf) for c in required)
    tt = rows.get("tt")
    tts = tt.settle_s if tt and tt.settle_s is not None else math.inf
    tte = tt.energy_fj if tt else math.inf
    return (bad, min(worst, 1.0), tts, tte)


def candidate_name(s: Sizing) -> str:
    """The subckt and folder name of a sizing candidate."""
    return "lsdcvs_" + re.sub(r"[^A-Za-z0-9_]", "_", s.label())


def _point(args) -> dict:
    s, template, wd, load_f, vddl, corners, idx, n = args
    t0 = time.monotonic()
    name = candidate_name(s)
    pd = Path(wd) / name
    pd.mkdir(parents=True, exist_ok=True)
    src = pd / f"{name}.cdl"
    src.write_text(sized_cdl(template, s, name))
    net = folded_netlist(src, name, pd / f"{name}.folded.spice", ideal_input=s.ideal_input)
    row: dict = {"label": s.label(), "sizing": asdict(s), "results": {}, "sites": candidate_sites(src, name)}
    try:
        res = {c: shifter_bench(net, name, c, vddl, load_f, pd) for c in corners}
        row["results"] = {c: r.summary() for c, r in res.items()}
        row["key"] = list(judge(res, [c for c in SHIFTER_REQUIRED if c in res]))
    except SimError as exc:
        row["error"] = str(exc)
        row["key"] = [99, 1.0, math.inf, math.inf]
    row["seconds"] = time.monotonic() - t0
    msg = " ".join(f"{c}:{'ok' if r['ok'] else 'NO'} {_us(r['settle_s'])}us {r['energy_fj']:.0f}fJ"
                   for c, r in row["results"].items())
    print(f"[sizing {idx + 1}/{n}] {s.label()} {row['sites']} sites {msg} ({row['seconds']:.0f} s)"
          + (" ERROR" if "error" in row else ""), file=sys.stderr, flush=True)
    return row


def _us(s):
    return "inf" if s is None or math.isinf(s) else f"{s * 1e6:.2f}"


def candidate_sites(cdl: Path, name: str) -> int | None:
    """The candidate's width in sites as the synthesiser places and routes it
    (the area side of the sizing); None where it does not place or route within
    the synthesiser's counted limits (udvolt.limits)."""
    from udvolt.limits import WorkLimitError
    from udvolt.maze import RouteError
    from udvolt.netlist import read_cell
    from udvolt.place import PlaceError
    from udvolt.synth import synthesise
    try:
        return synthesise(read_cell(cdl, name), "logic", None).sites
    except (PlaceError, RouteError, WorkLimitError):
        return None


def meets_gate(results: Mapping[str, dict]) -> bool:
    """Issue 6's gate (what make shifter-accept holds a product cell to), on one
    candidate's rows (ShifterResult.summary() per corner): at every required
    corner it converts within every half period and settles within SETTLE_MAX_S."""
    return corners_missed(results) == 0


def corners_missed(results: Mapping[str, dict]) -> int:
    """The required corners at which a candidate misses issue 6's gate."""
    return sum(1 for c in SHIFTER_REQUIRED if c in results
               and not (results[c]["converts"] and settles_in_time(results[c]["settle_s"])
                        and settles_in_hold(results[c]["settle_s"])))


def run_points(sizings: Sequence[Sizing], workdir: Path, *, load_f: float, vddl: float = 0.4,
               corners: Sequence[str] = SHIFTER_REQUIRED, template: str | None = None,
               jobs: int = 3) -> list[dict]:
    """Every sizing benched at every corner (_point), on udvolt.engine's workers (``jobs`` is
    kept for callers: the engine's cluster sets the parallelism)."""
    _one_thread_per_ngspice()
    template = template or (CELLS / "udvolt_lsdcvs_1.cdl").read_text()
    n = len(sizings)
    args = [(s, template, workdir, load_f, vddl, tuple(corners), i, n) for i, s in enumerate(sizings)]
    return engine.map_tasks(_point, args, label="sizing")


def _buffer_point(args) -> dict:
    """Stage 2's point: one output-buffer sizing at n x the load (an engine task)."""
    n, s, workdir, load_f, vddl = args
    row = run_points([s], Path(workdir) / f"buf_x{n}", load_f=n * load_f, vddl=vddl, jobs=1)[0]
    row["drive"] = n
    return row


def search_space() -> list[Sizing]:
    """The candidates of stage 1 (X1 buffer), on the levers the physics names
    (reports/level_shifter_sizing.md): the input pair W in whole fingers; the
    VDDL inverter (its nfet lvt, both devices wider); the limiter diodes'
    flavour; the boost switches' flavour (MP8 mirrors MP1's drop); and, on the
    first grid point, the cross pull-ups' L, the boost diodes' flavour and the
    other boost-switch gate connection. The input pair runs from 2 to 8 fingers:
    it is most of the cell's nfet width, so the narrow end is where issue 7's
    20 sites could be met (each candidate's synthesised width is in the table)."""
    lvt = "nfet_01v8_lvt"
    out: list[Sizing] = [Sizing()]  # the cells as they stood before this search
    for mn in (1.7, 2.55, 3.4, 5.1, 6.8):
        for mniw, mpiw in ((0.85, 1.7), (1.7, 3.4), (0.85, 6.8)):
            for dm in (SVT, HVT):
                for sw in (SVT, HVT):
                    out.append(Sizing(mn_w=mn, mni_model=lvt, mni_w=mniw, mpi_w=mpiw, diode_model=dm,
                                      sw_model=sw))
    ref = dict(mn_w=3.4, mni_model=lvt, mni_w=0.85, mpi_w=6.8, sw_model=SVT)
    out += [Sizing(**ref, pu_l=2.0), Sizing(**ref, pu_l=0.5), Sizing(**ref, bdiode_model=HVT),
            Sizing(**ref, sw_gate="nn"), Sizing(**ref, diode_l=0.5)]
    # refinement around the grid's best (hvt limiters pass sf/-25, plain ones tt): the limiter's
    # drop (flavour, L), the boost switches' strength and leakage (flavour, L), the keepers' L
    near = dict(mn_w=5.1, mni_model=lvt, mni_w=0.85, mpi_w=1.7)
    for dm, dl in ((HVT, 0.15), (SVT, 0.5), (SVT, 0.15)):
        for sw, swl in ((HVT, 0.5), (SVT, 0.5), (SVT, 1.0)):
            for pul in (1.0, 2.0):
                out.append(Sizing(**near, diode_model=dm, diode_l=dl, sw_model=sw, sw_l=swl, pu_l=pul))
    for dm in (HVT, SVT):
        out.append(Sizing(**near, diode_model=dm, sw_model=HVT, pu_l=2.0))
        out.append(Sizing(**near, diode_model=dm, sw_model=SVT, pu_l=2.0))
        out.append(Sizing(**near, diode_model=dm, sw_model=HVT, boost_w=0.84))
    return out


def variants(s: Sizing) -> list[Sizing]:
    """Evidence variants of a candidate, reported apart and never chosen:
    pfet_01v8_lvt limiter and boost diodes; the ideal VDDL inverter."""
    lv = "pfet_01v8_lvt"
    return [Sizing(**{**asdict(s), "diode_model": lv, "diode_l": LVT_MIN_L, "bdiode_model": lv}),
            Sizing(**{**asdict(s), "ideal_input": True})]


def sweep_sizes(workdir: Path, *, load_f: float = LOADS_F[0], jobs: int = 3, vddl: float = 0.4,
                space: Sequence[Sizing] | None = None, n_variants: int = 3) -> dict:
    """Corner-aware search on the schematic, devices folded as drawn: every
    candidate benched (with the held step) at every required corner at once.
    Stage 1 (core, X1 buffer): ``search_space()``, ranked by ``judge``; the
    ``variants`` of the best ``n_variants`` (reported apart, never chosen).
    Stage 2: output buffers of X1/X2/X4 on the best core, judged the same way
    with n x the load.  Returns {"table", "variant_table", "buffer_table",
    "chosen", "best", "reason", "load_f"}."""
    workdir = Path(workdir)
    t0 = time.monotonic()
    core = list(space or search_space())
    print(f"[sizing] stage 1: {len(core)} candidates x {len(SHIFTER_REQUIRED)} corners, "
          f"load {load_f * 1e15:.1f} fF", file=sys.stderr, flush=True)
    table = run_points(core, workdir / "core", load_f=load_f, vddl=vddl, jobs=jobs)
    table.sort(key=lambda r: r["key"])
    best = table[0]
    var = [v for r in table[:n_variants] for v in variants(Sizing(**r["sizing"]))]
    print(f"[sizing] variants: {len(var)}", file=sys.stderr, flush=True)
    vtable = run_points(var, workdir / "variants", load_f=load_f, vddl=vddl, jobs=jobs)
    base = Sizing(**best["sizing"])
    bufs: list[tuple[int, Sizing]] = []
    # the split stage into Q (issue 17: it drives one small gate whatever the drive)
    for n, opts in ((1, ((0.84, 0.42), (1.26, 0.65))), (2, ((0.84, 0.42), (1.26, 0.65))),
                    (4, ((0.84, 0.42), (1.26, 0.65)))):
        for pw, nw in opts:
            bufs.append((n, Sizing(**{**asdict(base), "mp9_w": pw, "mn3_w": nw})))
    print(f"[sizing] stage 2: {len(bufs)} buffer points", file=sys.stderr, flush=True)
    rows: list[dict] = engine.map_tasks(_buffer_point, [(n, s, workdir, load_f, vddl) for n, s in bufs],
                                        label="sizing-buffer")
    chosen = {n: Sizing(**min((r for r in rows if r["drive"] == n), key=lambda r: r["key"])["sizing"])
              for n in (1, 2, 4)}
    nok = sum(1 for r in table if r["key"][0] == 0)
    reason = (f"none of the {len(table)} candidates converted and settled at every required corner "
              f"({', '.join(SHIFTER_REQUIRED)}); the best ({best['label']}) fails at "
              f"{best['key'][0]} of them, worst settling {_us(best['key'][1])} us"
              if nok == 0 else
              f"lowest tt settling time, then tt energy, of the {nok} of {len(table)} candidates "
              f"that converted and settled at every required corner: {best['label']}")
    print(f"[sizing] done in {time.monotonic() - t0:.0f} s: {reason}", file=sys.stderr, flush=True)
    return {"table": table, "variant_table": vtable, "buffer_table": rows, "chosen": chosen,
            "best": best, "reason": reason, "load_f": load_f}


def area_candidates(table: Sequence[dict], chosen_label: str, n: int = 6) -> list[dict]:
    """The rows whose extracted cells show the area trade: the chosen one, and
    the ``n`` narrowest of those narrower than it that miss issue 6's gate on the
    schematic at no more required corners than it does (narrowest first, then by
    rank: the schematic's rank does not survive extraction, so several of one
    width are taken)."""
    rows = [r for r in table if r.get("results") and r.get("sites")]
    chosen = next(r for r in rows if r["label"] == chosen_label)
    narrower = [r for r in rows if r["sites"] < chosen["sites"] and r["key"][0] <= chosen["key"][0]]
    return [chosen] + sorted(narrower, key=lambda r: (r["sites"], r["key"]))[:n]


def extracted_candidates(sizings: Sequence[Sizing], workdir: Path, *, load_f: float, vddl: float = 0.4,
                         jobs: int = 3) -> list[dict]:
    """Each sizing's cell synthesised, Magic-extracted with parasitic C and
    benched at every required corner with the acceptance's load: the schematic
    is optimistic, and the narrower cells differ in their wiring too."""
    from udvolt.synth import synthesise_file
    from udvolt.verify.pex import extract_pex
    from udvolt.write.gds import write_cell_gds
    _one_thread_per_ngspice()
    template = (CELLS / "udvolt_lsdcvs_1.cdl").read_text()
    nets = {}
    for s in sizings:
        name = candidate_name(s)
        wd = Path(workdir) / name
        wd.mkdir(parents=True, exist_ok=True)
        cdl = wd / f"{name}.cdl"
        cdl.write_text(sized_cdl(template, s, name))
        lay = synthesise_file(cdl, name)
        write_cell_gds(lay, wd / f"{name}.gds")
        nets[s.label()] = (name, lay.sites, extract_pex(wd / f"{name}.gds", name, wd / "pex",
                                                          ports=["A", "X", "VDDL", "VDDH", "VSS"]))
    points = [(label, c) for label in nets for c in SHIFTER_REQUIRED]
    args = [(nets[label][2], nets[label][0], c, vddl, load_f, Path(workdir) / nets[label][0] / "bench")
            for label, c in points]
    res = dict(zip(points, engine.map_tasks(_extracted_point, args, label="sizing-extracted")))
    out = []
    for label, (name, sites, _) in nets.items():
        out.append({"label": label, "sites": sites, "results": {c: res[label, c] for c in SHIFTER_REQUIRED}})
        print(f"[sizing] extracted {label}: {sites} sites " + " ".join(
            f"{c}:{_us(res[label, c]['settle_s'])}us" for c in SHIFTER_REQUIRED), file=sys.stderr, flush=True)
    return out


def _extracted_point(args) -> dict:
    """One extracted candidate at one corner (an engine task)."""
    net, name, c, vddl, load_f, wd = args
    return shifter_bench(net, name, c, vddl, load_f, wd).summary()


# --------------------------------------------------------------------------
# evidence: what the VDDL input inverter can and must deliver


PROBE_NODES = ("an", "nh", "nhh", "nl", "nll")


def _flat(folded: str, keep) -> list[str]:
    """Device lines of a folded .subckt for which ``keep(name)`` holds."""
    return [ln for ln in folded.splitlines() if ln[:1] in "Xx" and keep(ln.split()[0].upper())]


def _probe_corner(args) -> dict:
    """probe_input_stage at one corner (an engine task)."""
    cn, net, name, s, folded, vddl, load_f, workdir = args
    r = shifter_bench(net, name, cn, vddl, load_f, workdir, probe=PROBE_NODES)
    wd = workdir / f"dev-{cn}"
    wd.mkdir(exist_ok=True)
    deck = spice_header(cn, net, f"input stage currents {s.label()}")
    deck += [f"Vvl vddl 0 {vddl}", f"Vdp dp 0 {vddl / 2}", f"Vdn dn 0 {vddl / 2}",
             f"Vgn gn 0 {vddl}", f"Vd1 d1 0 {VDDH / 2}"]
    for ln in _flat(folded, lambda n: n.startswith(("XMPI_", "XMNI_", "XMN1_"))):
        tok = ln.split()
        nodes = {"XMPI": "dp 0 vddl vddl", "XMNI": "dn gn 0 0", "XMN1": "d1 gn 0 0"}[tok[0][:4].upper()]
        deck.append(f"{tok[0]} {nodes} " + " ".join(tok[5:]))
    # AN's charge: the cell flattened, A held high, AN driven 0 -> VDDL in 1 ns
    nets = {"A": "a", "X": "x", "VDDL": "vddl", "VDDH": "vddh", "VSS": "0"}
    deck += [f"Vvh vddh 0 {VDDH}", f"Va a 0 {vddl}", "Van an 0 PWL(0 0 1n 0 2n " + f"{vddl})",
             f"Cl x 0 {load_f:.6g}"]
    for ln in _flat(folded, lambda n: not n.startswith(("XMPI_", "XMNI_"))):
        tok = ln.split()
        deck.append(f"{tok[0]}c " + " ".join(nets.get(t, t.lower()) for t in tok[1:5]) + " "
                    + " ".join(tok[5:]))
    deck += [".control", "op", 'echo "@@ ip $&i(vdp)"', 'echo "@@ in $&i(vdn)"',
             'echo "@@ i1 $&i(vd1)"', "tran 1p 3n", "meas tran q INTEG i(van) FROM=0.9n TO=3n",
             'echo "@@ q $&q"', ".endc", ".end"]
    d = _run(wd, deck, ["ip", "in", "i1", "q"], f"{cn} input stage currents")
    c_an = -d["q"] / vddl
    i_p, i_n = abs(d["ip"]), abs(d["in"])
    return {"probes": r.probes, "ok": r.ok, "settle_rise_s": r.settle_rise_s,
            "settle_fall_s": r.settle_fall_s, "i_mpi_a": i_p, "i_mni_a": i_n,
            "i_mn1_a": abs(d["i1"]), "c_an_f": c_an,
            "t_an_rise_s": c_an * vddl / 2 / i_p, "t_an_fall_s": c_an * vddl / 2 / i_n}


def probe_input_stage(workdir: Path, s: Sizing, *, corners: Sequence[str] = SHIFTER_REQUIRED,
                      vddl: float = 0.4, load_f: float = LOADS_F[0]) -> dict:
    """For candidate ``s`` at each corner: the internal nodes 5 us after the
    held rise and fall (the bench with probes), the input inverter's currents
    (MPI charging AN at |Vgs| = VDDL, |Vds| = VDDL/2; MNI discharging it),
    the charge AN takes (0 -> VDDL in 1 ns with A held high: MN2's gate with
    its Miller charge, the inverter's drains) and so the time the inverter
    needs to move AN by VDDL/2; and MN1's current at Vgs = VDDL, Vds = VDDH/2."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = "lsdcvs_probe"
    src = workdir / f"{name}.cdl"
    src.write_text(sized_cdl((CELLS / "udvolt_lsdcvs_1.cdl").read_text(), s, name))
    net = folded_netlist(src, name, workdir / f"{name}.folded.spice")
    folded = net.read_text()
    out: dict = {"label": s.label(), "corners": {}}
    args = [(cn, net, name, s, folded, vddl, load_f, workdir) for cn in corners]
    for cn, v in zip(corners, engine.map_tasks(_probe_corner, args, label="probe")):
        out["corners"][cn] = v
        print(f"[probe] {cn}: MPI {v['i_mpi_a']:.3g} A, MNI {v['i_mni_a']:.3g} A, C(AN) "
              f"{v['c_an_f'] * 1e15:.2f} fF, AN rise {v['t_an_rise_s'] * 1e6:.3g} us, fall "
              f"{v['t_an_fall_s'] * 1e6:.3g} us; nodes {v['probes']}", file=sys.stderr, flush=True)
    return out
