"""A level shifter into a real fan-out (issue 17): X drives FANOUT extracted
udvolt_inv_1 inputs plus a capacitor that brings the load up to the acceptance's
(20 x C_in of udvolt_inv_1), instead of a bare capacitor.

The 100 kHz part of the shifter bench (characterise/shifter.py)::

    A: low | rise e0 = 0.5 us (warm-up) | fall e1 = 5.5 us | rise e2 = 10.5 us | stop e2 + 5 us

measured twice: a first run finds where X crosses VDDH/2 after e1 and e2; the
second puts time points FINE_PS apart in a window of WINDOW_S either side of
each crossing (the edge of a regenerated X lasts ~1 ns and comes ~100 ns after
A's) and measures

- X's 10-90 % transitions after e1 (fall) and e2 (rise);
- the shifter's own energy per conversion (its VDDH and VDDL over the half
  periods after e1 and e2, mean of the two, static current included, as the
  shifter bench counts it);
- the receivers' energy per conversion: their supply (a source of its own)
  from RCV_BEFORE_S before X first leaves its rail until RCV_AFTER_S after it
  last crosses into the other (found by the first run), less their final
  current (mean of the last FINAL_AVG_S of the half period) over that time:
  what the conversion makes them draw, their crowbar current above all, not
  their leakage;
- ``converts``: X within 5 % of its rail at the end of every half period; a
  transition is only measured where X crosses 10 % and 90 % once each (an X
  that switches twice, or goes back, has none: the edge gate fails it).

The reference buffer (udvolt_buf_<drive>, extracted) gets the same load and a
0..VDDH input with the bench's edges: its X transitions are what the shifter's
are judged against (TRANSITION_RATIO_MAX).
"""
from __future__ import annotations

import csv
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Mapping

from udvolt.corners import corner as get_corner, spice_header
from udvolt.gates import gate

from . import shifter as sh
from .spice import fine_points, prepare_netlist, pwl, subckt_ports

FANOUT = 4                     # receivers on X
RECEIVER = "udvolt_inv_1"
FINE_PS = 10.0                 # time step around X's edges
WINDOW_S = 30e-9               # fine window either side of X's VDDH/2 crossing
FINAL_AVG_S = 200e-9           # receivers' final current: mean over the end of a half period
RCV_BEFORE_S = 20e-9           # receivers' energy: counted from this long before X's first crossing
RCV_AFTER_S = 200e-9           # ... until this long after its last
TRANSITION_RATIO_MAX = 1.3     # X's 10-90 % at most 1.3 x udvolt_buf_<drive>'s at the same load
RECEIVER_SHARE_MAX = 0.10      # receivers' energy per conversion at most 10 % of the shifter's own
TOTAL_RATIO_MAX = 1.2          # shifter + receivers at most 1.2 x the shifter alone before issue 17
PAPER_FJ = 93.0                # An Ultra-Low Voltage Energy Efficient Level Shifter: energy per transition at 0.4 V, measured
# the shifters' own figures before issue 17 (make shifter at a4c9f86: 54 fF bare capacitor, 0.4 V)
BEFORE_CSV = Path(__file__).resolve().parents[3] / "reports" / "level_shifter_before_issue17.csv"


@dataclass
class FanoutResult:
    cell: str
    corner: str
    vddl: float
    load_f: float                 # FANOUT x C_in + the capacitor
    cap_f: float                  # the capacitor alone
    converts: bool
    x_rise_ps: float | None       # X 10-90 % after A rises (None: not one clean edge)
    x_fall_ps: float | None       # X 90-10 % after A falls
    e_shifter_fj: float           # per conversion, the shifter's supplies
    e_receivers_fj: float         # per conversion, the receivers' supply above its final current
    v_high: float
    v_low: float

    @property
    def e_total_fj(self) -> float:
        return self.e_shifter_fj + self.e_receivers_fj

    def summary(self) -> dict:
        return {**asdict(self), "e_total_fj": self.e_total_fj}


# ------------------------------------------------------------------ gates

@gate("shifter-edge", "X's 10-90 % transition at most TRANSITION_RATIO_MAX (1.3) x that of "
      "udvolt_buf_<drive> at the same load")
def edge_within(t_cell_ps: float | None, t_buf_ps: float) -> bool:
    return t_cell_ps is not None and t_cell_ps <= TRANSITION_RATIO_MAX * t_buf_ps


@gate("shifter-receivers", "the receivers' energy per conversion at most RECEIVER_SHARE_MAX "
      "(10 %) of the shifter's own")
def receivers_within(e_receivers_fj: float, e_shifter_fj: float) -> bool:
    return e_receivers_fj <= RECEIVER_SHARE_MAX * e_shifter_fj


@gate("shifter-total", "shifter plus receivers per conversion at most TOTAL_RATIO_MAX (1.2) x "
      "the shifter's own figure before issue 17 at the same corner")
def total_within(e_total_fj: float, e_before_fj: float) -> bool:
    return e_total_fj <= TOTAL_RATIO_MAX * e_before_fj


def before_fj(cell: str, corner: str) -> float | None:
    """The shifter's own energy per transition before issue 17 (BEFORE_CSV), fJ."""
    with open(BEFORE_CSV) as fh:
        for row in csv.DictReader(fh):
            if row["cell"] == cell and row["corner"] == corner:
                return float(row["energy_fj"])
    return None


# ------------------------------------------------------------------ benches

def _receivers(receiver: Path, x: str, cin_f: float, load_f: float) -> tuple[list[str], float]:
    ports = subckt_ports(receiver, RECEIVER)
    lines = []
    for k in range(FANOUT):
        m = {"A": x, "Y": f"y{k}", "VDDH": "vrcv", "VSS": "0"}
        lines.append(f"Xrcv{k} " + " ".join(m.get(p, m.get(p.upper(), p.lower())) for p in ports)
                     + f" {RECEIVER}")
    cap = load_f - FANOUT * cin_f
    if cap < 0:
        raise ValueError(f"load {load_f * 1e15:.2f} fF is below {FANOUT} receivers' "
                         f"{FANOUT * cin_f * 1e15:.2f} fF")
    return lines + [f"Cfan {x} 0 {cap:.6g}"], cap


def _include_both(netlist: Path, receiver: Path, wd: Path) -> Path:
    a = prepare_netlist(netlist, wd)
    b = prepare_netlist(receiver, wd / "rcv")
    out = wd / "both.spice"
    text = a.read_text() + "\n" + b.read_text()
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


def fanout_bench(netlist: Path, subckt: str, corner: str, receiver: Path, workdir: Path, *,
                 load_f: float, cin_f: float, vddl: float = 0.4,
                 port_map: Mapping[str, str] | None = None, fine_ps: float = 20.0,
                 coarse_ns: float = 25.0) -> FanoutResult:
    """The shifter ``subckt`` (its extracted ``netlist``) into FANOUT receivers
    (``receiver``: the extracted udvolt_inv_1) plus a capacitor up to ``load_f``."""
    c = get_corner(corner)
    netlist, subckt, ports, pm = sh._resolve(netlist, subckt, None, port_map, False)
    wd = Path(workdir) / f"{subckt}-{c.name}-{vddl * 1000:.0f}mV-fo{FANOUT}-{load_f * 1e15:.2f}fF"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "rcv").mkdir(exist_ok=True)
    include = _include_both(netlist, receiver, wd)
    e0, e1, e2 = sh.T_WARM, sh.T_WARM + sh.HALF_S, sh.T_WARM + 2 * sh.HALF_S
    tstop = e2 + sh.HALF_S
    a, x = sh._net("A", pm), sh._net("X", pm)
    rcv, cap = _receivers(receiver, x, cin_f, load_f)

    def deck(windows, rcv_win=None):
        d = spice_header(c, include, f"fan-out bench {subckt} VDDL={vddl}")
        d.append(".options method=gear")
        d += [f"Vvddh vddh 0 {sh.VDDH}", f"Vvddl vddl 0 {vddl}", f"Vrcv vrcv 0 {sh.VDDH}"]
        d.append(f"Vin {a} 0 " + pwl([(0, 0), (e0, 0), (e0 + sh.EDGE_S, vddl), (e1, vddl),
                                      (e1 + sh.EDGE_S, 0), (e2, 0), (e2 + sh.EDGE_S, vddl)]))
        d.append(sh._bp_source([e0, e1, e2], tstop, fine_ps * 1e-12, coarse_ns * 1e-9))
        d.append("Rbp bp 0 1k")
        if windows:
            d += [fine_points("bpx", [(a_, min(b_, tstop)) for a_, b_ in windows], FINE_PS * 1e-12),
                  "Rbpx bpx 0 1k"]
        d.append("Xdut " + " ".join(sh._net(p, pm) for p in ports) + f" {subckt}")
        d += rcv
        lo, hi = 0.1 * sh.VDDH, 0.9 * sh.VDDH
        meas = {
            "t50f": f"WHEN v({x})={sh.VDDH / 2} FALL=1 TD={e1:.9g}",
            "t50r": f"WHEN v({x})={sh.VDDH / 2} RISE=1 TD={e2:.9g}",
            "tf90": f"WHEN v({x})={hi} FALL=LAST TD={e1:.9g}",
            "tf10": f"WHEN v({x})={lo} FALL=1 TD={e1:.9g}",
            "tr10": f"WHEN v({x})={lo} RISE=LAST TD={e2:.9g}",
            "tr90": f"WHEN v({x})={hi} RISE=1 TD={e2:.9g}",
            "tfl": f"WHEN v({x})={lo} FALL=LAST TD={e1:.9g}",
            "trl": f"WHEN v({x})={hi} RISE=LAST TD={e2:.9g}",
            "tff": f"WHEN v({x})={hi} FALL=1 TD={e1:.9g}",
            "trf": f"WHEN v({x})={lo} RISE=1 TD={e2:.9g}",
        }
        for k, t in enumerate((e1, e2, tstop)):
            meas[f"v{k}"] = f"FIND v({x}) AT={t - 1e-9:.9g}"
        for tag, (t0, t1) in {"f": (e1 - sh.PRE_S, e2 - sh.PRE_S), "r": (e2 - sh.PRE_S, tstop - sh.PRE_S)}.items():
            meas[f"qh{tag}"] = f"INTEG i(vvddh) FROM={t0:.9g} TO={t1:.9g}"
            meas[f"ql{tag}"] = f"INTEG i(vvddl) FROM={t0:.9g} TO={t1:.9g}"
            # the receivers: from RCV_BEFORE_S before X's first crossing until RCV_AFTER_S after
            # its last (the whole half period until those are known), less their final current
            r0, r1 = (rcv_win or {}).get(tag, (t0, t1))
            meas[f"qr{tag}"] = f"INTEG i(vrcv) FROM={r0:.9g} TO={r1:.9g}"
            meas[f"ir{tag}"] = f"AVG i(vrcv) FROM={t1 - FINAL_AVG_S:.9g} TO={t1:.9g}"
        body = [f"tran {fine_ps:g}p {tstop:.9g} 0 {coarse_ns:g}n"]
        body += [f"meas tran {k} {v}" for k, v in meas.items()]
        # the transitions as differences here: echo prints 6 digits, 10 ps at 10 us
        body += ["let xrise = tr90 - tr10", "let xfall = tf10 - tf90"]
        body += [f'echo "@@ {k} $&{k}"' for k in list(meas) + ["xrise", "xfall"]]
        return d + [".control"] + body + [".endc", ".end"], meas

    must = ("v0", "v1", "v2", "qhf", "qhr", "qlf", "qlr", "qrf", "qrr", "irf", "irr")
    first_deck, _ = deck(())
    first = sh._cached_run(wd / "find", first_deck, must, f"{subckt} {c.name} fan-out (edges)", include, [])
    windows = [(t - WINDOW_S, t + WINDOW_S) for t in (first.get("t50f"), first.get("t50r"))
               if t is not None and 0 < t < tstop]
    # the receivers' window: in each state they leak their own current (at fs/125 the two
    # differ by ~80 nA), so it runs from just before X leaves its rail to just after it arrives
    half = {"f": (e1 - sh.PRE_S, e2 - sh.PRE_S), "r": (e2 - sh.PRE_S, tstop - sh.PRE_S)}
    rcv_win = {}
    for tag, k0, k1 in (("f", "tff", "tfl"), ("r", "trf", "trl")):
        t0, t1 = half[tag]
        a_, b_ = first.get(k0), first.get(k1)
        rcv_win[tag] = ((max(t0, a_ - RCV_BEFORE_S), min(t1, b_ + RCV_AFTER_S))
                    if a_ is not None and b_ is not None and t0 < a_ <= b_ < t1 else (t0, t1))
    second_deck, _ = deck(windows, rcv_win)
    res = sh._cached_run(wd / "fine", second_deck, must, f"{subckt} {c.name} fan-out", include, [])

    def span(a_, b_, lo_, hi_, diff):
        ta, tb = res.get(a_), res.get(b_)
        if ta is None or tb is None or diff not in res or not (lo_ < ta <= tb < hi_):
            return None
        return res[diff] * 1e12

    e_sh = [-(res[f"qh{t}"] * sh.VDDH + res[f"ql{t}"] * vddl) for t in "fr"]
    e_rc = [-(res[f"qr{t}"] - res[f"ir{t}"] * (rcv_win[t][1] - rcv_win[t][0])) * sh.VDDH for t in "fr"]
    highs, lows = [res["v0"], res["v2"]], [res["v1"]]
    rise, fall = span("tr10", "tr90", e2, tstop, "xrise"), span("tf90", "tf10", e1, e2, "xfall")
    # converts: X on its rail at the end of every half period; a transition is None unless
    # X crosses 10 % and 90 % once each (the last crossing of one before the first of the other)
    conv = all(sh.on_rail(v, sh.VDDH) for v in highs) and all(sh.on_rail(v, 0.0) for v in lows)
    return FanoutResult(cell=subckt, corner=c.name, vddl=vddl, load_f=load_f, cap_f=cap,
                        converts=conv, x_rise_ps=rise, x_fall_ps=fall,
                        e_shifter_fj=0.5e15 * sum(e_sh), e_receivers_fj=0.5e15 * sum(e_rc),
                        v_high=min(highs), v_low=max(lows))


def buffer_transitions(netlist: Path, subckt: str, corner: str, receiver: Path, workdir: Path, *,
                       load_f: float, cin_f: float) -> tuple[float, float]:
    """(rise, fall) 10-90 % of udvolt_buf_<d>'s X, ps, into the fan-out bench's load, its
    input 0..VDDH with the bench's edges."""
    c = get_corner(corner)
    wd = Path(workdir) / f"{subckt}-{c.name}-fo{FANOUT}-{load_f * 1e15:.2f}fF"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "rcv").mkdir(exist_ok=True)
    include = _include_both(Path(netlist), receiver, wd)
    ports = subckt_ports(Path(netlist), subckt)
    rcv, _ = _receivers(receiver, "x", cin_f, load_f)
    t0, t1, tstop = 1e-9, 21e-9, 40e-9
    lo, hi = 0.1 * sh.VDDH, 0.9 * sh.VDDH
    d = spice_header(c, include, f"buffer into the fan-out {subckt}")
    d += [f"Vvddh vddh 0 {sh.VDDH}", f"Vrcv vrcv 0 {sh.VDDH}",
          "Vin a 0 " + pwl([(0, 0), (t0, 0), (t0 + sh.EDGE_S, sh.VDDH), (t1, sh.VDDH),
                            (t1 + sh.EDGE_S, 0)]),
          "Xdut " + " ".join({"A": "a", "X": "x", "VDDH": "vddh", "VSS": "0"}.get(p.upper(), p.lower())
                             for p in ports) + f" {subckt}"] + rcv
    meas = {"tr10": f"WHEN v(x)={lo} RISE=1", "tr90": f"WHEN v(x)={hi} RISE=1",
            "tf90": f"WHEN v(x)={hi} FALL=1", "tf10": f"WHEN v(x)={lo} FALL=1"}
    body = [f"tran {FINE_PS:g}p {tstop:.9g} 0 {FINE_PS:g}p"]
    body += [f"meas tran {k} {v}" for k, v in meas.items()] + [f'echo "@@ {k} $&{k}"' for k in meas]
    res = sh._cached_run(wd, d + [".control"] + body + [".endc", ".end"], list(meas),
                         f"{subckt} {c.name} into the fan-out", include, [])
    return (res["tr90"] - res["tr10"]) * 1e12, (res["tf10"] - res["tf90"]) * 1e12
