"""Level-shifter benches (VDDL -> VDDH up-conversion) for udvolt_lsdcvs_* and the
kit's sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_{1,2,4}.

Bench (after ref. 000_639164b2297a667c, Sec. II.B): VDDH = 1.8 V, A a 100 kHz
square wave 0..VDDL with 1 ns edges and 50 % duty, X loaded with a capacitor
(20 input capacitances of udvolt_inv_1, see ``inverter_input_cap``).  Corners
are kit model sections with a temperature: ``tt`` at 27 C, ``sf`` at -25 C
(``SHIFTER_CORNERS``; ``"sf@85"`` style names give another temperature).

One transient per bench, 15.5 us long::

    A: low | rise 0.5 us (warm-up) | fall 5.5 us | rise 10.5 us | stop 15.5 us

The fall (5.5 us) follows a full held-high half period, the rise (10.5 us) a
full held-low one.  Levels and leakage come from the end of the held half
periods (the note ngspice-sky130.md: ``.op`` can land in the wrong latch
state).  The time step is kept fine around the edges by a dummy PWL source
whose corners are ngspice breakpoints (``fine_ps`` near each edge, growing by
10x per decade of time after it) and coarse (``coarse_ns``) in between.

Everything is read in place: models from $PDK_ROOT, kit netlists from
libs.ref; ``.option scale=1e-6`` as in ``sim.py``.  ngspice treats a ``$``
preceded by white space as an end-of-line comment, so the ``$domain=...``
trailers of the hand-written CDL need no stripping (checked with ``listing
expand``: W/L parse, no unknown parameter).
"""
from __future__ import annotations

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from .sim import (
    DEFAULT_PORT_MAP,
    SimError,
    _prepare_netlist,
    _pwl,
    _run,
    kit_netlist,
    model_lib,
    subckt_ports,
)

VDDH = 1.8
FREQ_HZ = 100e3
EDGE_S = 1e-9
HALF_S = 0.5 / FREQ_HZ  # 5 us
T_WARM = 0.5e-6  # first (warm-up) rising edge
TNOM = 25

# name -> (model section, temperature C)
SHIFTER_CORNERS: dict[str, tuple[str, float]] = {
    "tt": ("tt", 27.0),
    "sf": ("sf", -25.0),
    "fs": ("fs", 125.0),
    "ff": ("ff", 125.0),
    "ss": ("ss", -25.0),
}

KIT_SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_{}"
KIT_PORT_MAP: dict[str, str] = {"LOWLVPWR": "vddl", "VPB": "vddh", "VPWR": "vddh", "VGND": "0"}

CELLS = Path(__file__).resolve().parents[3] / "cells"

# fraction of the rails the output has to reach
RAIL_FRAC = 0.05
# transition window for the energy starts PRE_S before the edge
PRE_S = 10e-9
# leakage: average of the supply current over the last LEAK_AVG_S of a held half period
LEAK_AVG_S = 200e-9


def _one_thread_per_ngspice() -> None:
    """ngspice here is built with OpenMP: eight parallel runs each spreading
    over all cores ran ~4x slower than with OMP_NUM_THREADS=1 (measured: 40 s
    against ~10 s per bench).  Set it for the children unless the caller did."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")


def corner_spec(corner: str) -> tuple[str, float]:
    """(model section, temperature) of ``corner``: a SHIFTER_CORNERS name or
    ``"section@temp"``."""
    if "@" in corner:
        sec, temp = corner.split("@", 1)
        return sec, float(temp)
    if corner not in SHIFTER_CORNERS:
        raise KeyError(f"unknown corner {corner!r}; known: {sorted(SHIFTER_CORNERS)} or 'sec@temp'")
    return SHIFTER_CORNERS[corner]


def _header(corner: str, include: Path, title: str) -> list[str]:
    sec, temp = corner_spec(corner)
    return [
        f"* {title}",
        f'.lib "{model_lib()}" {sec}',
        f'.include "{include}"',
        ".option scale=1e-6",
        f".temp {temp:g}",
        f".options tnom={TNOM}",
    ]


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
    rise_ps: float | None  # A rising 50 % VDDL -> X rising 50 % VDDH
    fall_ps: float | None
    v_high: float  # X at the end of the held-high half period (V)
    v_low: float  # X at the end of the held-low half period
    converts: bool
    # energy per transition, J, per supply: supply energy over the half period
    # after the edge ([edge-10ns, next edge-10ns]) less the static power of the
    # state it settles in times that window (the e_*_raw tuples: not corrected)
    e_rise_vddh: float
    e_rise_vddl: float
    e_fall_vddh: float
    e_fall_vddl: float
    e_rise_in: float  # delivered by the A source (drives gates in the VDDL domain)
    e_fall_in: float
    leak_high_w: float  # VDDH + VDDL static power, A held high
    leak_low_w: float  # A held low
    leak_high_vddh_w: float = 0.0
    leak_high_vddl_w: float = 0.0
    leak_low_vddh_w: float = 0.0
    leak_low_vddl_w: float = 0.0
    e_rise_raw: tuple[float, float] = (0.0, 0.0)  # (VDDH, VDDL), J
    e_fall_raw: tuple[float, float] = (0.0, 0.0)
    e_period_vddh: float = 0.0  # whole period (fall + held low + rise + held high)
    e_period_vddl: float = 0.0
    workdir: Path | None = None
    seconds: float = 0.0

    @property
    def delay_ps(self) -> float | None:
        if self.rise_ps is None or self.fall_ps is None:
            return None
        return 0.5 * (self.rise_ps + self.fall_ps)

    @property
    def energy_fj(self) -> float:
        """Energy per transition at 100 kHz, fJ: mean of the rise and fall
        half-period energies (edge-10 ns to the next edge-10 ns), both
        supplies, static current of the half period included (the
        per-period/2 figure; it cannot go negative)."""
        return 0.5e15 * (sum(self.e_rise_raw) + sum(self.e_fall_raw))

    @property
    def energy_vddh_fj(self) -> float:
        return 0.5e15 * (self.e_rise_raw[0] + self.e_fall_raw[0])

    @property
    def energy_vddl_fj(self) -> float:
        return 0.5e15 * (self.e_rise_raw[1] + self.e_fall_raw[1])

    @property
    def energy_dyn_fj(self) -> float:
        """As energy_fj less the end-of-half-period static power times the
        window: the switching part only.  Can come out near zero or negative
        where the "static" current is still decaying at the end of the half
        period (seen at sf/-25)."""
        return 0.5e15 * (self.e_rise_vddh + self.e_rise_vddl + self.e_fall_vddh + self.e_fall_vddl)

    @property
    def leak_nw(self) -> float:
        """Mean of held-high and held-low static power, nW."""
        return 0.5e9 * (self.leak_high_w + self.leak_low_w)

    def summary(self) -> dict:
        d = {k: v for k, v in asdict(self).items() if k not in ("workdir",)}
        d.update(delay_ps=self.delay_ps, energy_fj=self.energy_fj,
                 energy_vddh_fj=self.energy_vddh_fj, energy_vddl_fj=self.energy_vddl_fj,
                 energy_dyn_fj=self.energy_dyn_fj,
                 leak_nw=self.leak_nw)
        return d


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


def shifter_bench(
    netlist: Path | None,
    subckt: str,
    corner: str,
    vddl: float,
    load_f: float,
    workdir: Path,
    *,
    ports: Sequence[str] | None = None,
    port_map: Mapping[str, str] | None = None,
    kit: bool = False,
    input: str = "A",
    output: str = "X",
    fine_ps: float = 5.0,
    coarse_ns: float = 25.0,
    tag: str = "",
) -> ShifterResult:
    """Run the 100 kHz level-shifter bench; see the module docstring.

    ``kit=True``: ``subckt`` is a kit cell (``"lpflow_lsbuf_lh_isowell_tap_1"``
    or its full name, or just ``"1"``) and ``netlist`` may be None (the kit's
    sky130_fd_sc_hd.spice is read in place); LOWLVPWR -> VDDL, VPB/VPWR -> VDDH,
    VGND -> 0.  Our cells: ports ``A X VDDL VDDH VSS`` by name.
    """
    netlist, subckt, ports, pm = _resolve(netlist, subckt, ports, port_map, kit)
    wd = Path(workdir) / f"{subckt}-{corner.replace('@', '_')}-{vddl * 1000:.0f}mV-{load_f * 1e15:.2f}fF{tag}"
    wd.mkdir(parents=True, exist_ok=True)
    include = _prepare_netlist(netlist, wd)
    deck = _header(corner, include, f"shifter bench {subckt} {corner} VDDL={vddl}")
    e0, e1, e2 = T_WARM, T_WARM + HALF_S, T_WARM + 2 * HALF_S
    tstop = T_WARM + 3 * HALF_S
    a, x = _net(input, pm), _net(output, pm)
    deck += [f"Vvddh vddh 0 {VDDH}", f"Vvddl vddl 0 {vddl}"]
    pts = [(0, 0), (e0, 0), (e0 + EDGE_S, vddl), (e1, vddl), (e1 + EDGE_S, 0),
           (e2, 0), (e2 + EDGE_S, vddl)]
    deck.append(f"Vin {a} 0 {_pwl(pts)}")
    deck.append(_bp_source([e0, e1, e2], tstop, fine_ps * 1e-12, coarse_ns * 1e-9))
    deck.append("Rbp bp 0 1k")
    deck.append("Xdut " + " ".join(_net(p, pm) for p in ports) + f" {subckt}")
    deck.append(f"Cload {x} 0 {load_f:.6g}")

    h = vddl / 2
    meas = {
        "tpf": f"TRIG v({a}) VAL={h} FALL=1 TD={e1 - 5e-9:.9g} TARG v({x}) VAL={VDDH / 2} FALL=1 TD={e1 - 5e-9:.9g}",
        "tpr": f"TRIG v({a}) VAL={h} RISE=1 TD={e2 - 5e-9:.9g} TARG v({x}) VAL={VDDH / 2} RISE=1 TD={e2 - 5e-9:.9g}",
        "vhi": f"FIND v({x}) AT={e1 - 1e-9:.9g}",
        "vlo": f"FIND v({x}) AT={e2 - 1e-9:.9g}",
        "vhi2": f"FIND v({x}) AT={tstop - 1e-9:.9g}",
    }
    for tag_, (t0, t1) in {"f": (e1 - PRE_S, e2 - PRE_S), "r": (e2 - PRE_S, tstop - 1e-9),
                           "p": (e1 - PRE_S, e1 - PRE_S + 2 * HALF_S)}.items():
        meas[f"qh{tag_}"] = f"INTEG i(vvddh) FROM={t0:.9g} TO={t1:.9g}"
        meas[f"ql{tag_}"] = f"INTEG i(vvddl) FROM={t0:.9g} TO={t1:.9g}"
        if tag_ != "p":  # energy delivered by the input source
            meas[f"ein{tag_}"] = f"INTEG pin FROM={t0:.9g} TO={t1:.9g}"
    for tag_, te in {"hi": e1, "lo": e2}.items():
        meas[f"ih{tag_}"] = f"AVG i(vvddh) FROM={te - LEAK_AVG_S - 1e-9:.9g} TO={te - 1e-9:.9g}"
        meas[f"il{tag_}"] = f"AVG i(vvddl) FROM={te - LEAK_AVG_S - 1e-9:.9g} TO={te - 1e-9:.9g}"
    ctrl = [".control", f"tran {fine_ps:g}p {tstop:.9g} 0 {coarse_ns:g}n",
            f"let pin = -v({a})*i(vin)"]
    for k, v in meas.items():
        ctrl.append(f"meas tran {k} {v}")
    for k in meas:
        ctrl.append(f'echo "@@ {k} $&{k}"')
    deck += ctrl + [".endc", ".end"]
    must = [k for k in meas if k not in ("tpf", "tpr")]
    res = _run(wd, deck, must, f"{subckt} {corner} VDDL={vddl:g} shifter bench")

    tpr = res.get("tpr")
    tpf = res.get("tpf")
    vhi, vlo, vhi2 = res["vhi"], res["vlo"], res["vhi2"]
    # a delay above half a period cannot be (the TARG would be a later edge)
    tpr = tpr * 1e12 if tpr is not None and 0 < tpr < HALF_S else None
    tpf = tpf * 1e12 if tpf is not None and 0 < tpf < HALF_S else None
    conv = (
        min(vhi, vhi2) >= (1 - RAIL_FRAC) * VDDH and vlo <= RAIL_FRAC * VDDH
        and tpr is not None and tpf is not None
    )
    lhh, llh = -res["ihhi"] * VDDH, -res["ilhi"] * vddl
    lhl, lll = -res["ihlo"] * VDDH, -res["illo"] * vddl
    wf, wr = HALF_S, tstop - 1e-9 - (e2 - PRE_S)  # window lengths
    return ShifterResult(
        cell=subckt, corner=corner, vddl=vddl, load_f=load_f,
        rise_ps=tpr, fall_ps=tpf, v_high=min(vhi, vhi2), v_low=vlo, converts=conv,
        e_rise_vddh=-res["qhr"] * VDDH - lhh * wr, e_rise_vddl=-res["qlr"] * vddl - llh * wr,
        e_fall_vddh=-res["qhf"] * VDDH - lhl * wf, e_fall_vddl=-res["qlf"] * vddl - lll * wf,
        e_rise_raw=(-res["qhr"] * VDDH, -res["qlr"] * vddl),
        e_fall_raw=(-res["qhf"] * VDDH, -res["qlf"] * vddl),
        e_rise_in=res["einr"], e_fall_in=res["einf"],
        leak_high_w=lhh + llh, leak_low_w=lhl + lll,
        leak_high_vddh_w=lhh, leak_high_vddl_w=llh, leak_low_vddh_w=lhl, leak_low_vddl_w=lll,
        e_period_vddh=-res["qhp"] * VDDH, e_period_vddl=-res["qlp"] * vddl,
        workdir=wd, seconds=res["_seconds"],
    )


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
    deck = _header(corner, include, f"input cap {subckt} {corner}")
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
# sizing sweep


PULLUP_L = (0.15, 0.35, 0.5, 0.75, 1.0)


@dataclass
class Sizing:
    mn_w: float = 1.0  # MN1/MN2 (nfet_01v8_lvt)
    pu_l: float = 0.15  # MP3/MP4
    pu_model: str = "pfet_01v8_hvt"
    pu_w: float = 0.42
    boost_w: float = 0.42  # MP5..MP8
    mp9_w: float = 0.84  # output buffer pull-up
    mn3_w: float = 0.42  # output buffer pull-down
    diode_model: str = "pfet_01v8_hvt"  # MP1/MP2 (current limiters), MP5/MP7 (boost diodes)

    def label(self) -> str:
        f = "hvt" if self.pu_model.endswith("hvt") else "svt"
        d = "" if self.diode_model.endswith("hvt") else "_dsvt"
        return (f"mn{self.mn_w:g}_pu{f}{self.pu_l:g}_b{self.boost_w:g}"
                f"_o{self.mp9_w:g}-{self.mn3_w:g}{d}")

    def check(self) -> None:
        for w in (self.mn_w, self.pu_w, self.boost_w, self.mp9_w, self.mn3_w):
            if abs(w / 0.005 - round(w / 0.005)) > 1e-6:
                raise ValueError(f"W {w} not on the 0.005 um grid")
        if self.pu_l not in PULLUP_L:
            raise ValueError(f"pull-up L {self.pu_l} not in {PULLUP_L}")


# The choice of ``make sweep`` (reports/level_shifter_sizing.md), simulated with
# every device folded as drawn; cells/udvolt_lsdcvs_*.cdl carry these sizes.
CHOSEN_SIZING: dict[int, Sizing] = {
    n: Sizing(mn_w=5.1, pu_l=1.0, pu_model="pfet_01v8_hvt", pu_w=0.42, boost_w=0.42,
              mp9_w=pw, mn3_w=nw, diode_model="pfet_01v8")
    for n, (pw, nw) in {1: (1.26, 0.65), 2: (1.68, 0.84), 4: (2.52, 1.3)}.items()
}

_DEV = re.compile(r"^(X\S+)(\s+.*?)sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)(.*)$", re.I)


def sized_cdl(template: str, s: Sizing, name: str) -> str:
    """The CDL ``template`` (udvolt_lsdcvs_*.cdl text) with the devices resized
    per ``s`` and the subckt renamed ``name``."""
    s.check()
    new = {
        "XMN1": ("nfet_01v8_lvt", s.mn_w, 0.15),
        "XMN2": ("nfet_01v8_lvt", s.mn_w, 0.15),
        "XMP3": (s.pu_model, s.pu_w, s.pu_l),
        "XMP4": (s.pu_model, s.pu_w, s.pu_l),
        "XMP1": (s.diode_model, None, None),
        "XMP2": (s.diode_model, None, None),
        "XMP5": (s.diode_model, s.boost_w, None),
        "XMP6": (None, s.boost_w, None),
        "XMP7": (s.diode_model, s.boost_w, None),
        "XMP8": (None, s.boost_w, None),
        "XMP9": (None, s.mp9_w, None),
        "XMN3": (None, s.mn3_w, None),
    }
    out = []
    for line in template.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            tok[1] = name
            line = " ".join(tok)
        m = _DEV.match(line)
        if m and m.group(1).upper() in new:
            model, w, l = new[m.group(1).upper()]
            model = model or m.group(3)
            w = w if w is not None else float(m.group(4))
            l = l if l is not None else float(m.group(5))
            line = f"{m.group(1)}{m.group(2)}sky130_fd_pr__{model} W={w:g} L={l:g}{m.group(6)}"
        out.append(line)
    return "\n".join(out) + "\n"


def _point(args) -> dict:
    s, template, wd, load_f, vddl, corners, minv_corners, minv_kw, idx, n = args
    t0 = time.monotonic()
    name = f"lsdcvs_{s.label().replace('.', 'p').replace('-', '_')}"
    pd = Path(wd) / name
    pd.mkdir(parents=True, exist_ok=True)
    src = pd / f"{name}.cdl"
    src.write_text(sized_cdl(template, s, name))
    # simulate the devices folded as the layout draws them (binned models)
    from udvolt.netlist import read_cdl
    from udvolt.place import folded_spice
    cdl = pd / f"{name}.folded.spice"
    cdl.write_text(folded_spice(read_cdl(src)[name]))
    row: dict = {"label": s.label(), **asdict(s)}
    try:
        for c in corners:
            r = shifter_bench(cdl, name, c, vddl, load_f, pd)
            row.update({f"{c}_converts": r.converts, f"{c}_delay_ps": r.delay_ps,
                        f"{c}_rise_ps": r.rise_ps, f"{c}_fall_ps": r.fall_ps,
                        f"{c}_energy_fj": r.energy_fj, f"{c}_energy_dyn_fj": r.energy_dyn_fj,
                        f"{c}_leak_nw": r.leak_nw,
                        f"{c}_vhigh": r.v_high, f"{c}_vlow": r.v_low})
        for c in minv_corners:
            row[f"{c}_min_vddl"] = (min_vddl(cdl, name, c, load_f, pd, **{"hi": vddl, **minv_kw})
                                    if row.get(f"{c}_converts") else math.inf)
    except SimError as exc:
        row["error"] = str(exc)
    row["seconds"] = time.monotonic() - t0
    msg = " ".join(
        f"{c}: d={row.get(f'{c}_delay_ps') or float('nan'):.0f}ps "
        f"E={row.get(f'{c}_energy_fj', float('nan')):.1f}fJ L={row.get(f'{c}_leak_nw', float('nan')):.2f}nW"
        + (f" minV={row[f'{c}_min_vddl']:.2f}" if f"{c}_min_vddl" in row else "")
        for c in corners)
    print(f"[sweep {idx + 1}/{n}] {s.label()} {msg} ({row['seconds']:.0f} s)"
          + (" ERROR" if "error" in row else ""), file=sys.stderr, flush=True)
    return row


def run_points(sizings: Sequence[Sizing], workdir: Path, *, load_f: float, vddl: float = 0.4,
               corners: Sequence[str] = ("tt", "sf"), minv_corners: Sequence[str] = ("sf",),
               template: str | None = None, jobs: int = 8,
               minv_kw: Mapping | None = None) -> list[dict]:
    _one_thread_per_ngspice()
    template = template or (CELLS / "udvolt_lsdcvs_1.cdl").read_text()
    n = len(sizings)
    args = [(s, template, workdir, load_f, vddl, tuple(corners), tuple(minv_corners),
             dict(minv_kw or {}), i, n)
            for i, s in enumerate(sizings)]
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(_point, args))


def _edp(row: dict, c: str) -> float:
    d, e = row.get(f"{c}_delay_ps"), row.get(f"{c}_energy_fj")
    if not row.get(f"{c}_converts") or d is None or e is None:
        return math.inf
    return d * e


def sweep_sizes(workdir: Path, *, load_f: float | None = None, jobs: int = 8,
                vddl: float = 0.4, margin_v: float = 0.35, minv_res: float = 0.02) -> dict:
    """Sizing sweep of udvolt_lsdcvs_* on the schematic (variants of the
    udvolt_lsdcvs_1.cdl text written under ``workdir``).

    Stage 1 (core, X1 buffer MP9/MN3 0.84/0.42): MN1/MN2 W (nfet_01v8_lvt)
    x pull-up MP3/MP4 L and flavour x diode flavour (MP1/MP2/MP5/MP7) x boost
    W (MP5..MP8), at tt/27 and sf/-25, VDDL 0.4 V; min VDDL at sf/-25
    (bisection to ``minv_res`` between 0.1 V and 0.4 V).  Chosen core:
    lowest tt/27 energy*delay among points converting at both corners with
    min VDDL(sf/-25) <= ``margin_v``, falling back to all points converting
    at both corners; ties go to the lower min VDDL.
    Stage 2 (output buffer MP9/MN3 on the chosen core) for X1/X2/X4, benched
    with n x the load, tt and sf: lowest tt energy*delay converting at both.

    Returns {"table": [rows], "buffer_table": [rows], "chosen": {1: Sizing,
    2: ..., 4: ...}, "reason": str, "load_f": F, "best_core": row}.
    """
    workdir = Path(workdir)
    if load_f is None:
        load_f = 20 * default_inv_cap(workdir / "cin")
    t0 = time.monotonic()
    H, S = "pfet_01v8_hvt", "pfet_01v8"
    core: list[Sizing] = []
    # input pair W in whole fingers of the n row (0.85 um), pull-up L and flavour, diode flavour
    for mn in (1.7, 3.4, 5.1):
        for pl in (0.5, 0.75, 1.0):
            for dm in (H, S):
                core.append(Sizing(mn_w=mn, pu_l=pl, pu_model=H, diode_model=dm))
    core += [
        Sizing(mn_w=3.4, pu_l=0.15, pu_model=H, diode_model=S),
        Sizing(mn_w=3.4, pu_l=0.5, pu_model=S, diode_model=S),
        Sizing(mn_w=5.1, pu_l=0.75, pu_model=H, diode_model=S, boost_w=0.84),
    ]
    print(f"[sweep] stage 1: {len(core)} core points, load {load_f * 1e15:.2f} fF",
          file=sys.stderr, flush=True)
    table = run_points(core, workdir / "core", load_f=load_f, vddl=vddl, jobs=jobs,
                       minv_kw={"lo": 0.1, "hi": vddl, "resolution": minv_res})

    def conv(r):
        return bool(r.get("tt_converts") and r.get("sf_converts"))

    good = [r for r in table if conv(r) and r.get("sf_min_vddl", math.inf) <= margin_v + 1e-9]
    pool = good or [r for r in table if conv(r)]
    if not pool:
        raise RuntimeError("no sweep point converts at both corners")
    best = min(pool, key=lambda r: (_edp(r, "tt"), r.get("sf_min_vddl", math.inf)))
    base = Sizing(**{k: best[k] for k in Sizing.__dataclass_fields__})

    bufs: list[tuple[int, Sizing]] = []
    for n, opts in ((1, ((0.84, 0.42), (1.26, 0.65))),
                    (2, ((1.68, 0.84), (2.52, 1.3))),
                    (4, ((3.36, 1.68), (5.04, 2.6), (2.52, 1.3)))):
        for pw, nw in opts:
            s = Sizing(**asdict(base))
            s.mp9_w, s.mn3_w = pw, nw
            bufs.append((n, s))
    print(f"[sweep] stage 2: {len(bufs)} buffer points", file=sys.stderr, flush=True)
    rows: list[dict] = []
    with ThreadPoolExecutor(jobs) as ex:
        futs = [ex.submit(run_points, [s], workdir / f"buf_x{n}", load_f=n * load_f, vddl=vddl,
                          jobs=1, minv_corners=()) for n, s in bufs]
        for (n, s), f in zip(bufs, futs):
            row = f.result()[0]
            row["drive"] = n
            row["load_f"] = n * load_f
            rows.append(row)
    chosen: dict[int, Sizing] = {}
    for n in (1, 2, 4):
        cand = [r for r in rows if r["drive"] == n and conv(r)] or [r for r in rows if r["drive"] == n]
        b = min(cand, key=lambda r: _edp(r, "tt"))
        chosen[n] = Sizing(**{k: b[k] for k in Sizing.__dataclass_fields__})
    reason = (
        f"core {base.label()}: lowest tt/27 energy*delay ({_edp(best, 'tt'):.3g} ps*fJ) of the "
        f"{len(pool)} of {len(table)} points converting at tt/27 and sf/-25"
        + (f" with min VDDL(sf/-25) <= {margin_v} V" if good else " (none met the min-VDDL margin)")
        + f" (this one {best.get('sf_min_vddl', math.inf):.2f} V); buffers: lowest tt energy*delay"
        f" at n x {load_f * 1e15:.1f} fF converting at both corners"
    )
    print(f"[sweep] done in {time.monotonic() - t0:.0f} s: {reason}", file=sys.stderr, flush=True)
    return {"table": table, "buffer_table": rows, "chosen": chosen, "reason": reason,
            "load_f": load_f, "best_core": best}


def default_inv_cap(workdir: Path, corner: str = "tt") -> float:
    """Input capacitance of udvolt_inv_1 from its extracted netlist (Magic PEX
    of build/cells/udvolt_inv_1.gds, which ``python -m udvolt cells`` writes)."""
    from udvolt.verify.pex import extract_pex

    gds = CELLS.parent / "build/cells/udvolt_inv_1.gds"
    pex = extract_pex(gds, "udvolt_inv_1", Path(workdir) / "pex")
    return inverter_input_cap(pex, "udvolt_inv_1", corner, Path(workdir))


# --------------------------------------------------------------------------
# VDDL sweep and plot


def vddl_sweep(netlist, subckt, corner, vddls: Iterable[float], load_f, workdir, *, jobs=8,
               **kw) -> list[ShifterResult]:
    vddls = list(vddls)
    _one_thread_per_ngspice()
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda v: shifter_bench(netlist, subckt, corner, v, load_f, workdir, **kw),
                           vddls))


def plot_vs_vddl(results: Mapping[str, Sequence[ShifterResult]], png: Path) -> Path:
    """Delay and energy per transition against VDDL, one line per label
    (e.g. ``{"udvolt_lsdcvs_1 tt": [...], "kit tap_1 tt": [...]}``);
    points that do not convert are left out."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(11, 4.2))
    for label, rs in results.items():
        rs = sorted((r for r in rs if r.converts and r.delay_ps), key=lambda r: r.vddl)
        ls = "--" if "kit" in label.lower() or "sky130" in label.lower() else "-"
        ax1.plot([r.vddl for r in rs], [r.delay_ps / 1e3 for r in rs], ls, marker="o", ms=3, label=label)
        ax2.plot([r.vddl for r in rs], [r.energy_fj for r in rs], ls, marker="o", ms=3, label=label)
    ax1.set_yscale("log")
    ax1.set_xlabel("VDDL (V)")
    ax1.set_ylabel("delay, mean of rise/fall (ns)")
    ax2.set_xlabel("VDDL (V)")
    ax2.set_ylabel("energy per transition (fJ)")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", alpha=0.3)
    ax2.legend(fontsize=7)
    fig.suptitle("level shifters, VDDH 1.8 V, 100 kHz")
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=120)
    plt.close(fig)
    return png


# --------------------------------------------------------------------------
# command line: python -m udvolt.characterise.shifter {sweep,report} OUTDIR


def _fmt(v, f="{:.3g}"):
    if v is None:
        return "-"
    if isinstance(v, float) and math.isinf(v):
        return "inf"
    return f.format(v) if isinstance(v, (int, float)) and not isinstance(v, bool) else str(v)


def report(out: Path, *, load_f: float | None = None, jobs: int = 8,
           extra: Mapping[str, Path] | None = None) -> list[dict]:
    """Bench udvolt_lsdcvs_{1,2,4} (cells/), the kit's lsbuf_lh_isowell_tap_{1,2,4}
    and any ``extra`` {name: cdl} (subckt = name) at tt/27 and sf/-25, VDDL 0.4 V,
    with min VDDL (10 mV), a VDDL sweep 0.2..0.8 V of X1 and kit tap_1, and the
    plot ``out/shifter_vs_vddl.png``.  Prints a table; returns the rows."""
    out = Path(out)
    _one_thread_per_ngspice()
    t0 = time.monotonic()
    if load_f is None:
        cin = default_inv_cap(out / "cin")
        print(f"C_in(udvolt_inv_1, PEX, tt/27, 100 ps ramp, FO4) = {cin * 1e15:.3f} fF", flush=True)
        load_f = 20 * cin
    cells: list[tuple[str, Path | None, str, bool]] = []
    for n in (1, 2, 4):
        cells.append((f"udvolt_lsdcvs_{n}", CELLS / f"udvolt_lsdcvs_{n}.cdl", f"udvolt_lsdcvs_{n}", False))
    for name, p in (extra or {}).items():
        cells.append((name, Path(p), name, False))
    for n in (1, 2, 4):
        cells.append((f"kit_tap_{n}", None, KIT_SHIFTER.format(n), True))

    def one(args):
        label, nl, sub, kit, corner = args
        r = shifter_bench(nl, sub, corner, 0.4, load_f, out / "bench", kit=kit)
        mv = min_vddl(nl, sub, corner, load_f, out / "bench", kit=kit, lo=0.05,
                      hi=1.8 if kit else 0.8)
        row = {"cell": label, "corner": corner, **r.summary(), "min_vddl": mv}
        print(f"[report] {label} {corner} done", file=sys.stderr, flush=True)
        return row

    work = [(c[0], c[1], c[2], c[3], corner) for c in cells for corner in ("tt", "sf")]
    vd = [round(0.2 + 0.1 * k, 2) for k in range(7)]
    sweeps = [(lab, nl, sub, kit, corner, v)
              for lab, nl, sub, kit in (cells[0], cells[-3])
              for corner in ("tt", "sf") for v in vd]
    with ThreadPoolExecutor(jobs) as ex:
        fut_rows = [ex.submit(one, w) for w in work]
        fut_sw = [ex.submit(shifter_bench, nl, sub, corner, v, load_f, out / "vsweep", kit=kit)
                  for lab, nl, sub, kit, corner, v in sweeps]
        rows = [f.result() for f in fut_rows]
        sw = [f.result() for f in fut_sw]
    curves: dict[str, list[ShifterResult]] = {}
    for (lab, _, _, _, corner, _), r in zip(sweeps, sw):
        curves.setdefault(f"{lab} {corner}", []).append(r)
    plot_vs_vddl(curves, out / "shifter_vs_vddl.png")
    print(f"load {load_f * 1e15:.2f} fF, VDDH 1.8 V, 100 kHz, 1 ns edges; VDDL 0.4 V except min VDDL")
    hdr = ("cell", "corner", "converts", "rise_ps", "fall_ps", "energy_fj", "energy_vddh_fj",
           "energy_vddl_fj", "energy_dyn_fj", "leak_high_w", "leak_low_w", "v_high", "v_low", "min_vddl")
    print(" | ".join(hdr))
    for r in rows:
        print(" | ".join(_fmt(r.get(h)) for h in hdr))
    print("VDDL sweep (delay ps / energy fJ):")
    for lab, rs in curves.items():
        print(lab, "; ".join(f"{r.vddl:.1f}V: {_fmt(r.delay_ps)}/{r.energy_fj:.1f}"
                             + ("" if r.converts else " (no)") for r in rs))
    print(f"report took {time.monotonic() - t0:.0f} s")
    return rows


def _main(argv: Sequence[str]) -> int:
    import argparse
    import json

    ap = argparse.ArgumentParser(prog="python -m udvolt.characterise.shifter")
    ap.add_argument("what", choices=("sweep", "report"))
    ap.add_argument("out", type=Path)
    ap.add_argument("--load-ff", type=float, default=None)
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--extra", action="append", default=[], help="name=cdl (report only)")
    a = ap.parse_args(argv)
    load = a.load_ff * 1e-15 if a.load_ff else None
    a.out.mkdir(parents=True, exist_ok=True)
    if a.what == "sweep":
        t0 = time.monotonic()
        r = sweep_sizes(a.out, load_f=load, jobs=a.jobs)
        hdr = ("label", "tt_converts", "tt_delay_ps", "tt_energy_fj", "tt_leak_nw",
               "sf_converts", "sf_delay_ps", "sf_energy_fj", "sf_leak_nw", "sf_min_vddl")
        print(f"load {r['load_f'] * 1e15:.2f} fF; core sweep (X1 buffer):")
        print(" | ".join(hdr))
        for row in r["table"]:
            print(" | ".join(_fmt(row.get(h)) for h in hdr))
        print("buffer sweep (load n x):")
        for row in r["buffer_table"]:
            print(f"X{row['drive']} " + " | ".join(_fmt(row.get(h)) for h in hdr))
        print("reason:", r["reason"])
        for n, s in r["chosen"].items():
            print(f"chosen X{n}: {asdict(s)}")
            (a.out / f"chosen_lsdcvs_{n}.cdl").write_text(
                sized_cdl((CELLS / "udvolt_lsdcvs_1.cdl").read_text(), s, f"udvolt_lsdcvs_{n}"))
        print(f"sweep took {time.monotonic() - t0:.0f} s")
        (a.out / "sweep.json").write_text(json.dumps(
            {"table": r["table"], "buffer_table": r["buffer_table"], "reason": r["reason"],
             "chosen": {n: asdict(s) for n, s in r["chosen"].items()}}, indent=1, default=str))
    else:
        extra = dict(e.split("=", 1) for e in a.extra)
        report(a.out, load_f=load, jobs=a.jobs, extra={k: Path(v) for k, v in extra.items()})
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
