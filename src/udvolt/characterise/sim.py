"""ngspice benches for udvolt cells and the sky130_fd_sc_hd reference cells.

Every bench writes its own working directory holding ``deck.cir``, a
``.spiceinit`` (``ngbehavior=hsa``, ``ng_nomodcheck``: needed for the kit
netlists) and ``run.log``.  Models come from the kit where it lies
(``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``); nothing of the
kit is copied.  Netlists are read with ``.option scale=1e-6``: the kit writes
``w=650000u`` and Magic writes ``w=0.65`` (um), both mean 0.65 um under that
scale.  Magic's ``**FLOATING`` comments are stripped into a copy in the
working directory before ngspice reads the netlist.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping

# corners and the kit's location live in udvolt.corners, the ngspice plumbing
# in .spice (one source of truth each); re-exported for the benches that import them here
from udvolt.corners import ROW_SIM, kit_lef, kit_spice, model_lib, pdk_root  # noqa: F401
from udvolt.gates import gate

from .spice import (  # noqa: F401
    DEFAULT_PORT_MAP,
    SimError,
    count_devices,
    header as _header,
    instance as _instance,
    merged_map as _merged_map,
    net as _net,
    prepare_netlist as _prepare_netlist,
    pwl as _pwl,
    run as _run,
    subckt_body,
    subckt_ports,
    supplies as _supplies,
)

# Logic thresholds as fractions of VDDH.
HIGH_FRAC = 0.9
LOW_FRAC = 0.1
# A tie cell's output (DC, nothing to switch) must sit within this fraction of VDDH of its rail.
TIE_RAIL_FRAC = 0.05
# A tap or fill cell holds no device; what it draws from VDDH at DC is leakage of nothing: under this.
TAP_FILL_MAX_CURRENT_A = 1e-12

# Logic bench timing.
VECTOR_NS = 20.0
EDGE_PS = 100.0
# Delay bench: maximum time step (see report/tests: 5 ps vs 2.5 ps agree to
# well under 1 %).
DELAY_TMAX_PS = 5.0
LOGIC_TMAX_PS = 50.0


# --------------------------------------------------------------------------
# kit reference


def kit_netlist(cell: str) -> tuple[Path, str, list[str]]:
    """(netlist path, subckt name, ports) of a sky130_fd_sc_hd cell, e.g.
    ``kit_netlist("inv_1")``.  The netlist is read where it lies."""
    name = cell if cell.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{cell}"
    path = kit_spice()
    return path, name, subckt_ports(path, name)


def kit_area(cell: str) -> float:
    """Area in um^2 of a sky130_fd_sc_hd cell from the kit LEF (SIZE)."""
    name = cell if cell.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{cell}"
    inside = False
    with open(kit_lef()) as fh:
        for line in fh:
            tok = line.split()
            if not tok:
                continue
            if tok[0] == "MACRO":
                inside = len(tok) > 1 and tok[1] == name
            elif inside and tok[0] == "SIZE":
                return float(tok[1]) * float(tok[3])
    raise KeyError(f"no MACRO {name} with SIZE in {kit_lef()}")


# --------------------------------------------------------------------------
# logic check


@dataclass
class VectorResult:
    inputs: dict[str, int]
    expected: dict[str, int]
    levels: dict[str, float]  # volts at the end of the vector
    digital: dict[str, int | str]  # 1, 0 or "X"
    ok: bool


@dataclass
class LogicResult:
    cell: str
    corner: str
    vddh: float
    vectors: list[VectorResult]
    passed: bool
    workdir: Path
    seconds: float = 0.0

    @property
    def levels(self) -> dict[str, float]:
        """Output levels (V) of the last vector; for tie cells the DC output."""
        return self.vectors[-1].levels if self.vectors else {}

    @property
    def failures(self) -> list[VectorResult]:
        return [v for v in self.vectors if not v.ok]


def digitise(v: float, vddh: float) -> int | str:
    if v > HIGH_FRAC * vddh:
        return 1
    if v < LOW_FRAC * vddh:
        return 0
    return "X"


@gate("logic-level", "an output expected 1 ends its vector above 90 % of VDDH, one expected 0 below 10 % "
      "(HIGH_FRAC, LOW_FRAC; between them it reads X and fails)")
def reads_as(v: float, vddh: float, want: int | None) -> bool:
    """The output level ``v`` (V) reads as the expected bit ``want``."""
    return digitise(v, vddh) == want


@gate("tie-output-level", "a tie cell's DC output within 5 % of VDDH (TIE_RAIL_FRAC) of the rail its "
      "model gives")
def tie_on_rail(level: float, want: int, vddh: float) -> bool:
    """A tie cell's output ``level`` (V) sits on the rail of bit ``want``."""
    return abs(level - want * vddh) <= TIE_RAIL_FRAC * vddh


def logic_check(
    netlist: Path,
    subckt: str,
    ports: list[str],
    inputs: list[str],
    outputs: list[str],
    function: Callable[[dict[str, int]], dict[str, int]],
    corner: str,
    workdir: Path,
    load_ff: float = 5.0,
    *,
    port_map: Mapping[str, str] | None = None,
    vddl: float | None = None,
    input_high: Mapping[str, float] | None = None,
    vector_ns: float = VECTOR_NS,
    edge_ps: float = EDGE_PS,
    tmax_ps: float = LOGIC_TMAX_PS,
) -> LogicResult:
    """Apply every input vector (binary count over ``inputs``) in one
    transient, each held ``vector_ns``, and compare the outputs sampled at
    the end of each vector (1 ns before the next edge) with ``function``.

    Inputs swing 0..VDDH unless ``input_high`` gives another level per input
    (e.g. ``{"A": vddl}`` for a level shifter).  ``inputs=[]`` (tie cells)
    runs one DC vector; ``function({})`` gives the expected outputs.
    """
    pmap = _merged_map(port_map)
    workdir = Path(workdir) / f"{subckt}-{corner}-logic"
    workdir.mkdir(parents=True, exist_ok=True)
    include = _prepare_netlist(netlist, workdir)
    deck, cn = _header(corner, include, f"logic check {subckt} {corner}")
    vddh, vddl = cn.vddh, (cn.vddl if vddl is None else vddl)
    deck += _supplies(ports, pmap, vddh, vddl)

    n = len(inputs)
    vectors = [
        {name: (k >> (n - 1 - i)) & 1 for i, name in enumerate(inputs)} for k in range(2**n)
    ]
    T = vector_ns * 1e-9
    tr = edge_ps * 1e-12
    for name in inputs:
        hi = (input_high or {}).get(name, vddh)
        pts: list[tuple[float, float]] = [(0.0, vectors[0][name] * hi)]
        for k in range(1, len(vectors)):
            prev, cur = vectors[k - 1][name] * hi, vectors[k][name] * hi
            pts += [(k * T, prev), (k * T + tr, cur)]
        deck.append(f"Vin_{name} {_net(name, pmap)} 0 {_pwl(pts)}")
    deck.append(_instance(subckt, ports, pmap))
    for o in outputs:
        deck.append(f"Cload_{o} {_net(o, pmap)} 0 {load_ff}f")

    tstop = len(vectors) * T
    names: list[str] = []
    ctrl = [".control", f"tran {edge_ps / 10:.3g}p {tstop:.6g} 0 {tmax_ps}p"]
    for k in range(len(vectors)):
        t = (k + 1) * T - 1e-9
        for o in outputs:
            nm = f"v{k}_{o.lower()}"
            names.append(nm)
            ctrl.append(f"meas tran {nm} FIND v({_net(o, pmap)}) AT={t:.6g}")
            ctrl.append(f'echo "@@ {nm} $&{nm}"')
    ctrl += [".endc", ".end"]
    deck += ctrl

    res = _run(workdir, deck, names, f"{subckt} {corner} logic ({len(vectors)} vectors)")
    vres: list[VectorResult] = []
    for k, vec in enumerate(vectors):
        exp = function(dict(vec))
        lv = {o: res[f"v{k}_{o.lower()}"] for o in outputs}
        dg = {o: digitise(v, vddh) for o, v in lv.items()}
        ok = all(reads_as(lv[o], vddh, exp.get(o)) for o in outputs)
        vres.append(VectorResult(dict(vec), dict(exp), lv, dg, ok))
    return LogicResult(
        subckt, corner, vddh, vres, all(v.ok for v in vres), workdir, res["_seconds"]
    )


# --------------------------------------------------------------------------
# delay


@dataclass
class DelayResult:
    rise_ps: float  # input edge (50 %) to output rising through 50 %
    fall_ps: float  # input edge (50 %) to output falling through 50 %
    cell: str = ""
    corner: str = ""
    load_ff: float = 0.0
    workdir: Path | None = None
    seconds: float = 0.0


def delay(
    netlist: Path,
    subckt: str,
    ports: list[str],
    input: str,
    output: str,
    corner: str,
    workdir: Path,
    load_ff: float,
    inverting: bool,
    slew_ps: float = 100,
    *,
    port_map: Mapping[str, str] | None = None,
    side_inputs: Mapping[str, int] | None = None,
    vddl: float | None = None,
    input_high: float | None = None,
    tmax_ps: float = DELAY_TMAX_PS,
) -> DelayResult:
    """50 %-50 % propagation delays from ``input`` to ``output`` with
    ``load_ff`` on the output.

    The input is a linear ramp of ``slew_ps`` (0-100 %): low, rising at 1 ns,
    falling at 3 ns, run to 5 ns.  Input 50 % is of its own swing (VDDH, or
    ``input_high``); output 50 % is VDDH/2.  ``side_inputs`` holds other
    inputs at 0/1 (VDDH).  ``port_map`` maps port names to bench nets
    (``vddh``, ``vddl``, ``0``) on top of DEFAULT_PORT_MAP, which already
    handles VDDH/VSS/VDDL and the kit's VPWR/VPB/VGND/VNB.
    """
    pmap = _merged_map(port_map)
    workdir = Path(workdir) / f"{subckt}-{corner}-delay-{input}-{output}-{load_ff:g}fF"
    workdir.mkdir(parents=True, exist_ok=True)
    include = _prepare_netlist(netlist, workdir)
    deck, cn = _header(corner, include, f"delay {subckt} {input}->{output} {corner}")
    vddh, vddl = cn.vddh, (cn.vddl if vddl is None else vddl)
    deck += _supplies(ports, pmap, vddh, vddl)
    hi = vddh if input_high is None else input_high
    s = slew_ps * 1e-12
    pts = [(0, 0), (1e-9, 0), (1e-9 + s, hi), (3e-9, hi), (3e-9 + s, 0)]
    deck.append(f"Vin {_net(input, pmap)} 0 {_pwl(pts)}")
    for name, val in (side_inputs or {}).items():
        deck.append(f"Vside_{name} {_net(name, pmap)} 0 {val * vddh}")
    deck.append(_instance(subckt, ports, pmap))
    out = _net(output, pmap)
    inn = _net(input, pmap)
    deck.append(f"Cload {out} 0 {load_ff}f")
    # Output rises on the falling input edge if inverting, else on the rising one.
    in_for_rise, in_for_fall = ("FALL", "RISE") if inverting else ("RISE", "FALL")
    deck += [
        ".control",
        f"tran 1p 5n 0 {tmax_ps}p",
        f"meas tran tpr TRIG v({inn}) VAL={hi / 2} {in_for_rise}=1 TD=0.5n "
        f"TARG v({out}) VAL={vddh / 2} RISE=1 TD=0.5n",
        f"meas tran tpf TRIG v({inn}) VAL={hi / 2} {in_for_fall}=1 TD=0.5n "
        f"TARG v({out}) VAL={vddh / 2} FALL=1 TD=0.5n",
        'echo "@@ tpr $&tpr"',
        'echo "@@ tpf $&tpf"',
        ".endc",
        ".end",
    ]
    res = _run(workdir, deck, ["tpr", "tpf"], f"{subckt} {corner} delay {input}->{output} {load_ff:g} fF")
    return DelayResult(
        res["tpr"] * 1e12, res["tpf"] * 1e12, subckt, corner, load_ff, workdir, res["_seconds"]
    )


# --------------------------------------------------------------------------
# DC: shorts and device count (tap / fill cells)


@dataclass
class DcResult:
    supply_current_a: float  # current drawn from VDDH (positive = into the cell)
    currents_a: dict[str, float] = field(default_factory=dict)  # per supply
    device_count: int = 0
    cell: str = ""
    corner: str = ""
    workdir: Path | None = None
    seconds: float = 0.0


@gate("tap-fill-no-short", "a tap or fill cell holds no device and draws under 1 pA from VDDH at DC "
      "(TAP_FILL_MAX_CURRENT_A), either direction")
def tap_fill_clean(device_count: int, supply_current_a: float) -> bool:
    """A device-less cell's DC result: no device, no current between its supplies."""
    return device_count == 0 and abs(supply_current_a) < TAP_FILL_MAX_CURRENT_A


def shorts_and_devices(
    netlist: Path,
    subckt: str,
    ports: list[str],
    corner: str,
    workdir: Path,
    *,
    port_map: Mapping[str, str] | None = None,
    vddl: float | None = None,
) -> DcResult:
    """DC operating point with the supplies at their rails: current drawn
    from each supply (a tap or fill cell should draw pA at most) and the
    number of sky130_fd_pr device instances in the subckt.  Ports that map
    to no supply are left on a 1 Gohm to ground so the DC point exists."""
    pmap = _merged_map(port_map)
    workdir = Path(workdir) / f"{subckt}-{corner}-dc"
    workdir.mkdir(parents=True, exist_ok=True)
    include = _prepare_netlist(netlist, workdir)
    deck, cn = _header(corner, include, f"dc {subckt} {corner}")
    vddh, vddl = cn.vddh, (cn.vddl if vddl is None else vddl)
    deck += _supplies(ports, pmap, vddh, vddl)
    nets = {_net(p, pmap) for p in ports}
    for net in sorted(nets - {"vddh", "vddl", "0"}):
        deck.append(f"Rfloat_{net} {net} 0 1G")
    deck.append(_instance(subckt, ports, pmap))
    sources = ["vvddh"] + (["vvddl"] if "vddl" in nets else [])
    ctrl = [".control", "op"]
    for src in sources:
        # ngspice source current flows + to - through the source: a supply
        # delivering current reads negative.
        ctrl += [f"let i_{src} = -i({src})", f'echo "@@ i_{src} $&i_{src}"']
    deck += ctrl + [".endc", ".end"]
    res = _run(workdir, deck, [f"i_{s}" for s in sources], f"{subckt} {corner} dc op")
    currents = {s[1:].upper(): res[f"i_{s}"] + 0.0 for s in sources}  # no -0.0
    return DcResult(
        currents["VDDH"], currents, count_devices(netlist, subckt), subckt, corner, workdir,
        res["_seconds"],
    )


# --------------------------------------------------------------------------
# timing arcs


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    side: dict            # the other inputs, held at these values (0/1)
    inverting: bool       # output falls when the input rises

    @property
    def label(self) -> str:
        side = ",".join(f"{k}={v}" for k, v in sorted(self.side.items()))
        return f"{self.input}->{self.output}" + (f" ({side})" if side else "")


def arcs(function: Callable[[dict[str, int]], dict[str, int]], inputs: list[str],
         outputs: list[str]) -> list[Arc]:
    """One arc per (input, output) pair the function lets through: the other
    inputs at the first assignment (binary count, all zeros first) under which
    the output follows the input, i.e. at their non-controlling values.  A
    pair that no assignment sensitises (the output does not depend on the
    input) has no arc."""
    out: list[Arc] = []
    for o in outputs:
        for i in inputs:
            others = [x for x in inputs if x != i]
            for k in range(2 ** len(others)):
                side = {x: (k >> (len(others) - 1 - n)) & 1 for n, x in enumerate(others)}
                lo = function({**side, i: 0})[o]
                hi = function({**side, i: 1})[o]
                if lo != hi:
                    out.append(Arc(i, o, side, inverting=hi == 0))
                    break
    return out
