"""The Liberty's ngspice decks: one process per cell and corner, one instance, a control loop.

A cell at a corner is one ngspice session (the kit's models read once): a single instance of the
cell on its extracted netlist, every input on a PWL source of its own, every output on a load
capacitor, each supply through a sense source.  Between transients the
control loop changes the sources and the load (``alter``), so every table point runs alone and
ngspice's truncation-error control sets the time points on that point's own edges (instances
batched in one transient all stepped at the fastest edge among them).

The history rule (README, Liberty): every edge that a table holds follows the opposite edge of the
same input ``T_H`` earlier: a table point's transient starts from DC with the input low (the other
inputs held throughout) and toggles it every T_H, high at t0, low at t0 + T_H, high at t0 + 2 T_H; the
second and third edges are the table's, the first only sets the history.  T_H is the cell's window at
the corner (the time its slowest edge takes to settle: liberty.characterise_job) and is written into
the Liberty (``udvolt_history_ns``), so a timer and the independent check know the condition.

Time steps: ngspice's truncation-error control (TRTOL, RELTOL, CHGTOL, ABSTOL below; the method, TRTOL,
and a logic cell's RELTOL and transients' ABSTOL per kind of cell: liberty.LOGIC_METHOD, SHIFTER_METHOD,
LOGIC_TRTOL, SHIFTER_TRTOL, LOGIC_RELTOL, LOGIC_TRAN_ABSTOL; the leakage's operating points always at RELTOL
and ABSTOL) and a maximum step of the window / TMAX_DIVISOR.  ``step_scale`` (the step check,
every step halved): the maximum step times it and TRTOL times its cube (the second-order
truncation error grows as the step cubed, so TRTOL / 8 halves every step the control takes).

Charges (Deck.charge): every energy and pin charge is a charge through a source over a span.  Under the
trapezoidal rule a measure's INTEG, whose trapezoidal sum is the simulator's own; under Gear (level
shifters) the source's current charges a 1 F integrator per edge, integrated by Gear as the cell's own
charges are, read in two measures per end (a measure keeps 7 digits).  Each input state's DC power is
kept as a vector of the const plot (a string keeps 6 digits).

Results are echoed as ``@@ name value`` lines with the names the tables are read by
(liberty.assemble): ``cr/cf/tr/tf/lh/ll/er/ef_a<k>_<i>_<j>`` (arc k, slew i, load j),
``eir/eif_i<k>_<i>`` (input pin k's energy, outputs held), ``qr/qf_p<k>`` (pin k's charge),
``p_s<k>``/``pg_s<k>`` (leakage per input state at the two gmins), and ``dr/df_...`` the
from-DC input-pin energies (a pin at rest: reported, not tabled).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from udvolt.corners import LEAKAGE_GMIN_CHECK_S, LEAKAGE_GMIN_S, corner as get_corner

# truncation-error control (ngspice .options): RELTOL 1e-4 and TRTOL 1 held udvolt_lsdcvs_1's 0.4 ns
# output edge after a 200 ns delay to 0.1 % of RELTOL 1e-5; the default TRTOL 7 and RELTOL 1e-3 made
# its 0.53 ns rise 3.8 ns; a logic cell's near-zero energies ask TRTOL 0.125 (liberty.LOGIC_TRTOL).
# CHGTOL and ABSTOL below the charges and currents an edge carries (0.5 fC, nA tails): the defaults
# (1e-14 C, 1 pA) are larger than a small cell's whole edge
RELTOL = 1e-4
TRTOL = 0.125
CHGTOL = 1e-19
ABSTOL = 1e-15
VNTOL = 1e-7
# the maximum step: the window over this (a settled tail needs no finer steps)
TMAX_DIVISOR = 100
METHOD = "trap"
SLEW_LO, SLEW_HI = 0.2, 0.8
SUPPLIES = ("VDDH", "VDDL")
GROUND = "VSS"
T0_S = 1e-9
SETTLE_TAIL_FRAC = 0.2      # the last fifth of an edge's span: its leakage and its tail
PIN_CAP_SLEW_NS = 0.1
NO_LOAD_PF = 0.0            # an input-pin power instance's outputs: unloaded (their extracted caps only)
NO_LOAD_F = 1e-21           # ... a load capacitor of 1 zF
END_MARGIN = 1e-3           # the transient runs this fraction of a window past its last span
# each input's source drives its pin through this: the source's current is then the resistor's, not the
# sum of the gate's capacitor currents, whose round-off the companion model of a 1e-22 s step (a ramp's
# corner) makes larger than Newton's test on that current allows ("timestep too small": udvolt_a21oi_2 at
# ss and ff and udvolt_o21ai_2 at ff at RELTOL 1e-5 and 2e-5, and at ABSTOL 1e-15 to 1e-12 A; none with it).
# With the gate's fF, 1e-15 s; its drop, uV
R_IN_OHM = 1.0


@dataclass
class Point:
    """One transient: ``pin`` driven L0 -> L1 -> L0 -> L1 at t0, t0+T, t0+2T from DC at L0 (the two
    later edges measured) unless ``rest`` (one edge, L0 -> L1 at t0, from DC: a pin at rest), the
    other inputs held at ``side`` (0/1), the outputs loaded with ``load_pf``."""
    pin: str
    side: dict
    slew_ns: float
    load_pf: float
    meas: list = field(default_factory=list)   # measure lines, after the transient
    rest: bool = False
    rise_first: bool = True                    # L0 = 0 (the first edge rises)


@dataclass
class Deck:
    """The session of one cell at one corner: the circuit lines, then every point's transient."""
    subckt: str
    ports: list
    inputs: list
    outputs: list
    highs: dict                # input -> its high level (VDDH or the shifter's VDDL)
    vsup: dict                 # supply -> V
    vddh: float
    window_s: float            # T_H: each edge's span and the time between edges
    step_scale: float = 1.0
    trtol: float = 0.0         # the truncation-error tolerance before step_scale (0: TRTOL)
    method: str = ""           # the integration method ("": METHOD)
    tmax_cap_s: float = 0.0    # the maximum step at most this (0: none)
    ramp_pieces: int = 1       # each input ramp in this many straight pieces (a time point at each corner)
    reltol: float = 0.0        # RELTOL of the session (0: RELTOL)
    tran_abstol: float = 0.0   # ABSTOL of the transients (0: ABSTOL, as the operating points always have)
    tail_baseline: bool = False  # an edge's energy beyond the transient's own leakage (Deck.energy)
    points: list = field(default_factory=list)
    leak_states: list = field(default_factory=list)

    @property
    def tmax(self) -> float:
        t = self.window_s / TMAX_DIVISOR
        return (min(t, self.tmax_cap_s) if self.tmax_cap_s else t) * self.step_scale

    def circuit(self, header: list) -> list:
        lines = list(header)
        lines.append(f".options method={self.method or METHOD} reltol={self.reltol or RELTOL:g} trtol={(self.trtol or TRTOL) * self.step_scale ** 3:.9g} "
                     f"chgtol={CHGTOL:g} abstol={ABSTOL:g} vntol={VNTOL:g}")
        conn = []
        for p in self.ports:
            if p in SUPPLIES:
                lines += [f"Vsup_{p.lower()} sup_{p.lower()} 0 {self.vsup[p]}",
                          f"Vs_{p.lower()} sup_{p.lower()} {p.lower()}_i 0"]
                conn.append(f"{p.lower()}_i")
            elif p == GROUND:
                conn.append("0")
            elif p in self.inputs:
                lines += [f"Vin_{p.lower()} src_{p.lower()} 0 PWL(0 0 1 0)",
                          f"Rin_{p.lower()} src_{p.lower()} in_{p.lower()} {R_IN_OHM:g}"]
                conn.append(f"in_{p.lower()}")
            else:
                conn.append(f"out_{p.lower()}")
                if p in self.outputs:
                    lines.append(f"Cl_{p.lower()} out_{p.lower()} 0 1f")
        lines.append("X1 " + " ".join(conn) + f" {self.subckt}")
        for p in self.ports if self.integrated else ():
            if p in SUPPLIES:
                lines += self.integrators(f"Vs_{p.lower()}")
            elif p in self.inputs:
                lines += self.integrators(f"Vin_{p.lower()}")
        return lines

    # ---- charge: a source's current integrated by the simulator's own rule

    @property
    def integrated(self) -> bool:
        """Charges read from integrators (Deck.integrators): under any method but the trapezoidal rule,
        whose own sum over its time points a measure's INTEG repeats."""
        return (self.method or METHOD) != "trap"

    def gate_times(self) -> list:
        """The times the integrators start: every edge of a table point (Deck.edge_times)."""
        return [T0_S + k * self.window_s for k in range(3)]

    def integrators(self, source: str) -> list:
        """Per edge k, a 1 F capacitor charged by ``source``'s current from the edge on (0 before it, and
        at the DC operating point; 1 TOhm holds it at 0 V there): its voltage is the charge through the
        source since the edge, in coulombs.  The capacitor is integrated by the method the cell's own
        charges are, so a charge stored and returned through the source cancels on the simulator's own
        time points whatever the method (a current summed by the trapezoidal rule cancels so only under
        the trapezoidal method: under Gear it moved a level shifter's pin charge 10 % from step to step
        halved).  One per edge, not one for the transient: a measure keeps 7 digits, and the charge
        of the edges before (a load charged once: 1e-13 C) would leave 1e-19 C of an edge's."""
        n = source.lower()
        out = []
        for k, t in enumerate(self.gate_times()):
            out += [f"Bq_{n}_{k} 0 q_{n}_{k} I = i({source}) * (time > {t:.12g} ? 1 : 0)",
                    f"Cq_{n}_{k} q_{n}_{k} 0 1", f"Rq_{n}_{k} q_{n}_{k} 0 1e12"]
        return out

    def charge(self, name: str, source: str, t_from: float, t_to: float) -> list:
        """``name``: the charge through ``source`` (into its + node) over [t_from, t_to].  Under the trapezoidal rule a measure's INTEG; else read
        from the integrator of the edge whose span holds them, each end in two measures (a measure keeps
        7 digits: the first reading, then the node less that reading), so that a level shifter's edge of
        tens of aJ is not lost in the 1e-13 C of leakage its span of 256 us carries."""
        if not self.integrated:
            return [f"meas tran {name} INTEG i({source}) FROM={t_from:.12g} TO={t_to:.12g}"]
        k = max(i for i, t in enumerate(self.gate_times()) if t <= t_from * (1 + 1e-12))
        q = f"v(q_{source.lower()}_{k})"
        out = []
        for end, t in ((0, t_from), (1, t_to)):
            out += [f"meas tran {name}_q{end} FIND {q} AT={t:.12g}",
                    f"let {name}_r{end} = {q} - {name}_q{end}",
                    f"meas tran {name}_s{end} FIND {name}_r{end} AT={t:.12g}"]
        return out + [f"let {name} = ({name}_q1 - {name}_q0) + ({name}_s1 - {name}_s0)"]

    # ---- stimulus

    def edge_times(self, pt: Point) -> list:
        """The times the driven pin starts each of its edges."""
        return [T0_S] if pt.rest else [T0_S + k * self.window_s for k in range(3)]

    def t_end(self, pt: Point) -> float:
        # past the last span's end, so that its measures end inside the transient
        return self.edge_times(pt)[-1] + self.window_s * (1 + END_MARGIN)

    def _pwl(self, pin: str, pt: Point) -> str:
        hi = self.highs[pin]
        if pin != pt.pin:
            v = pt.side.get(pin, 0) * hi
            return f"[ 0 {v:.6g} 1 {v:.6g} ]"
        full = pt.slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
        lv = (0.0, hi) if pt.rise_first else (hi, 0.0)
        pts = [(0.0, lv[0])]
        for k, t in enumerate(self.edge_times(pt)):
            # the ramp in ramp_pieces: a time point at each corner, so that the first steps after a long
            # settled span cannot stride across the edge.  No corner on a level: a corner is a
            # breakpoint, where ngspice restarts its integration at first order, and the trapezoidal
            # rule's step-to-step ripple that the restart cuts off stays in a charge summed across it
            # (udvolt_xnor2_1's A fall at tt moved 5 % with every step halved, 0.1 % without them)
            n = self.ramp_pieces
            pts += [(t + full * m / n, lv[k % 2] + (lv[(k + 1) % 2] - lv[k % 2]) * m / n) for m in range(n)]
            pts += [(t + full, lv[(k + 1) % 2])]
        return "[ " + " ".join(f"{t:.12g} {v:.6g}" for t, v in pts) + " ]"

    def stimulus(self, pt: Point) -> list:
        lines = [f"alter @Vin_{x.lower()}[pwl] = {self._pwl(x, pt)}" for x in self.inputs]
        lines += [f"alter Cl_{o.lower()} = {self.load_f(pt):.6g}" for o in self.outputs]
        return lines

    @staticmethod
    def load_f(pt: Point) -> float:
        return pt.load_pf * 1e-12 if pt.load_pf > 0 else NO_LOAD_F

    # ---- measures of one measured edge

    def state_index(self, state: dict) -> int:
        """The index of an input state (binary count over the inputs, the first the most significant)."""
        k = 0
        for x in self.inputs:
            k = 2 * k + int(state[x])
        return k

    def energy(self, name: str, t_from: float, t_to: float, state: dict, load_out: str | None = None,
               load_f: float = 0.0) -> list:
        """``name``: the energy the supplies deliver over [t_from, t_to] beyond the instance's DC
        leakage in ``state`` (the inputs after the edge: its operating point at the transient's
        gmin, ``pdc_s<k>``, so that a pin's rise and fall add up to what a cycle draws beyond the
        leakage the Liberty's own leakage tables give; under ``tail_baseline`` the transient's own
        current over the span's last fifth instead: a level shifter's span of 64-1024 us carries
        1e4-1e5 times an edge's energy in leakage, and the transient's settled current sits 1e-6 of it
        off the operating point's, differently at every step size), less VDDH x the charge into the load
        ``load_out`` (``load_f`` x its voltage step over the span: the load's share on a rising output,
        which the supply's charge (Deck.charge) carries exactly; ``<name>a``: the energy with it);
        ``<name>x``: what the supplies delivered over the fifth before the last beyond what they delivered
        over the last (edge_settled: a current still changing at the span's end, which the energy would
        miss; a creep that goes on as 1/t, a subthreshold node's, leaves the same in any span's last
        fifths and is counted to the span's end)."""
        span = t_to - t_from
        tail = SETTLE_TAIL_FRAC * span
        pdc = f"pdc_s{self.state_index(state)}"
        lines, parts, tails = [], [], []
        for s in SUPPLIES:
            if s not in self.ports:
                continue
            q, qt, qp = f"{name}_{s.lower()}", f"{name}t_{s.lower()}", f"{name}p_{s.lower()}"
            lines += self.charge(q, f"Vs_{s.lower()}", t_from, t_to)
            lines += self.charge(qt, f"Vs_{s.lower()}", t_to - tail, t_to)
            lines += self.charge(qp, f"Vs_{s.lower()}", t_to - 2 * tail, t_to - tail)
            parts.append(f"{self.vsup[s]}*{q}")
            tails.append(f"{self.vsup[s]}*({qp} - {qt})")
        lines.append(f"let {name}x = " + " + ".join(tails))
        leak = (f"{span / tail:.9g}*(" + " + ".join(f"{self.vsup[s]}*{name}t_{s.lower()}" for s in SUPPLIES
                                                  if s in self.ports) + ")") if self.tail_baseline \
            else f"{pdc}*{span:.9g}"
        if load_out is None:
            return lines + [f"let {name} = " + " + ".join(parts) + f" - {leak}"]
        o = f"v(out_{load_out.lower()})"
        return lines + [f"meas tran {name}_lv0 FIND {o} AT={t_from:.12g}",
                        f"meas tran {name}_lv1 FIND {o} AT={t_to:.12g}",
                        f"let {name}a = " + " + ".join(parts) + f" - {leak}",
                        f"let {name} = {name}a - {self.vddh}*{load_f:.9g}*({name}_lv1 - {name}_lv0)"]

    def arc_point(self, k: int, i: int, j: int, pin: str, output: str, side: dict, inverting: bool,
                  slew_ns: float, load_pf: float) -> Point:
        """Table point (slew i, load j) of arc k: the input's rising edge (``..u``) gives the output's
        edge one way and its falling edge the other; delay 50 % of the input swing to 50 % of VDDH,
        transition 20-80 % of VDDH, the output's level at the end of each span, the energy."""
        pt = Point(pin, side, slew_ns, load_pf)
        t = self.edge_times(pt)
        vdd, hi = self.vddh, self.highs[pin]
        o = f"v(out_{output.lower()})"
        for te, in_rises in ((t[1], False), (t[2], True)):
            out_rises = in_rises != inverting
            ie, oe = ("RISE" if in_rises else "FALL"), ("RISE" if out_rises else "FALL")
            d, tr, lv, e = ("cr", "tr", "lh", "er") if out_rises else ("cf", "tf", "ll", "ef")
            n = f"a{k}_{i}_{j}"
            lo_, hi_ = (SLEW_LO * vdd, SLEW_HI * vdd) if out_rises else (SLEW_HI * vdd, SLEW_LO * vdd)
            td = f"TD={te:.12g}"
            pt.meas += [f"meas tran {d}_{n} TRIG v(in_{pin.lower()}) VAL={hi / 2:.6g} {td} {ie}=1 "
                        f"TARG {o} VAL={vdd / 2:.6g} {td} {oe}=1",
                        f"meas tran {tr}_{n} TRIG {o} VAL={lo_:.6g} {td} {oe}=1 TARG {o} VAL={hi_:.6g} {td} {oe}=1",
                        f"meas tran {lv}_{n} FIND {o} AT={te + self.window_s * (1 - 1e-6):.12g}"]
            final = {**side, pin: 1 if in_rises else 0}
            pt.meas += self.energy(f"{e}_{n}", te, te + self.window_s, final, output if out_rises else None,
                                   self.load_f(pt))
        return pt

    def inpower_point(self, k: int, i: int, pin: str, side: dict, slew_ns: float) -> Point:
        """Pin k's energy at slew i with the outputs held (``side`` blocks them), unloaded:
        ``eif_i<k>_<i>`` (the pin falling after a rise) and ``eir_i<k>_<i>`` (rising after a fall);
        and ``dr_i<k>_<i>``, the first, from-DC rise (a pin at rest)."""
        pt = Point(pin, side, slew_ns, NO_LOAD_PF)
        t = self.edge_times(pt)
        hi, lo = {**side, pin: 1}, {**side, pin: 0}
        pt.meas += self.energy(f"dr_i{k}_{i}", t[0], t[1], hi)
        pt.meas += self.energy(f"eif_i{k}_{i}", t[1], t[2], lo)
        pt.meas += self.energy(f"eir_i{k}_{i}", t[2], t[2] + self.window_s, hi)
        return pt

    def inpower_rest_fall(self, k: int, i: int, pin: str, side: dict, slew_ns: float) -> Point:
        """The pin's from-DC fall: ``df_i<k>_<i>`` (reported beside the table as the bound for a pin
        at rest)."""
        pt = Point(pin, side, slew_ns, NO_LOAD_PF, rest=True, rise_first=False)
        t0 = self.edge_times(pt)[0]
        pt.meas += self.energy(f"df_i{k}_{i}", t0, t0 + self.window_s, {**side, pin: 0})
        return pt

    def pin_cap_point(self, k: int, pin: str, side: dict) -> Point:
        """Pin k's charge on its falling (``qf_p<k>``) and rising (``qr_p<k>``) edge after the history,
        PIN_CAP_SLEW_NS each, over the edge's span (the charge through its source, ngspice's sign:
        into the source's + node)."""
        pt = Point(pin, side, PIN_CAP_SLEW_NS * (SLEW_HI - SLEW_LO), NO_LOAD_PF)
        t = self.edge_times(pt)
        for q, te in (("qf", t[1]), ("qr", t[2])):
            pt.meas += self.charge(f"{q}_p{k}", f"Vin_{pin.lower()}", te, te + self.window_s)
        return pt

    # ---- the whole session

    def _set_state(self, st: dict) -> list:
        return [f"alter @Vin_{x.lower()}[pwl] = [ 0 {st[x] * self.highs[x]:.6g} 1 {st[x] * self.highs[x]:.6g} ]"
                for x in self.inputs]

    def _power(self) -> str:
        return " + ".join(f"{self.vsup[s]}*i(Vs_{s.lower()})" for s in SUPPLIES if s in self.ports)

    def control(self) -> list:
        out = [".control"]
        if self.points and not self.tail_baseline:   # every input state's DC power at the transients' gmin: pdc_s<k> (energy)
            for k, st in enumerate(all_states(self.inputs)):
                # kept as a vector of the const plot, which outlives `destroy all` (a string keeps 6
                # digits: 4e-19 J of a shifter's 7e-13 J of leakage over its span)
                out += self._set_state(st) + ["op", f"let pdc = {self._power()}", "set udvolt_op = $curplot",
                                              "setplot const", f"let pdc_s{k} = {{$udvolt_op}}.pdc",
                                              "destroy all"]
        if self.points and self.tran_abstol:
            out.append(f"option abstol={self.tran_abstol:g}")
        for pt in self.points:
            out += self.stimulus(pt)
            out.append(f"tran {self.tmax / 10:.6g} {self.t_end(pt):.12g} 0 {self.tmax:.6g}")
            out += pt.meas + [f'echo "@@ {n} $&{n}"' for n in names(pt.meas)]
            out.append("destroy all")
        if self.leak_states:
            # the leakage's operating points at RELTOL and ABSTOL whatever the transients had: at gmin 1e-21 S
            # and RELTOL 2e-5 udvolt_nand3_2's at ff (a node between series devices held by fA) went to nW
            if self.reltol or self.tran_abstol:
                out += [f"option reltol={RELTOL:g}", f"option abstol={ABSTOL:g}"]
            for tag, gmin in (("p", LEAKAGE_GMIN_S), ("pg", LEAKAGE_GMIN_CHECK_S)):
                out.append(f"option gmin={gmin:g}")
                for k, st in enumerate(self.leak_states):
                    out += self._set_state(st) + ["op", f"let {tag}_s{k} = {self._power()}",
                                                  f'echo "@@ {tag}_s{k} $&{tag}_s{k}"', "destroy all"]
        return out + [".endc", ".end"]


def all_states(inputs) -> list:
    """Every input state, binary count over ``inputs`` (Deck.state_index's order)."""
    return [dict(zip(inputs, v)) for v in itertools.product((0, 1), repeat=len(inputs))]


# the partial results of a measure line: an output's level at a span's ends, a charge's readings, a
# supply's share of an energy
INTERNAL_SUFFIXES = ("_lv0", "_lv1", "_q0", "_q1", "_r0", "_r1", "_s0", "_s1", "_vddh", "_vddl")


def names(lines: list) -> list:
    """The result names of measure and let lines (a supply's partial charges are not results)."""
    out = []
    for ln in lines:
        tok = ln.split()
        if tok[:2] == ["meas", "tran"] and not tok[2].endswith(INTERNAL_SUFFIXES):
            out.append(tok[2])
        elif tok[0] == "let" and not tok[1].endswith(INTERNAL_SUFFIXES):
            out.append(tok[1])
    return out


def result_names(deck: Deck) -> list:
    out = [n for pt in deck.points for n in names(pt.meas)]
    out += [f"{tag}_s{k}" for tag in ("p", "pg") for k in range(len(deck.leak_states))]
    return out


def corner_supplies(corner_name: str, vddl: float | None) -> tuple[float, dict]:
    c = get_corner(corner_name)
    return c.vddh, {"VDDH": c.vddh, "VDDL": c.vddl if vddl is None else vddl}
