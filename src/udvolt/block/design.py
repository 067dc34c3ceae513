"""The test block, generated from the library so every cell is instanced.

mvtop holds a low-voltage domain (instance u_low of module lowcore, on VDDL)
and the 1.8 V top domain.  Chain i:

    in_i -> [lowcore: single-input logic cells] -> lo_i
         -> shifter (VDDL cell, in the slot column) -> iso clamp (SLEEP = sleep)
         -> top logic cell (side inputs from the neighbouring chain) -> out_i

Tie cells sit in both domains: in lowcore they replace the ports of chains 0
and 1; in the top they drive the side inputs of the first top logic cells.
Every fill master is instanced once; taps come from tapcell.  Which cell goes
where is read from library.py (role, tags, pins), so a new cell is picked up.
The rival shifters (issue 9's comparison cells, tag ``rival``) are not in the
block: they do not convert at the block's VDDL and have no Liberty, so STA
could only black-box them; their DRC, LVS and abutment are checked as every
cell's are.  Nor are the sequential cells (latch, flip-flop; tag ``sequential``)
before issue 20, which gives them Liberty and a clocked place in the block.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..library import CELLS, CellSpec

TOP, LOW, LOW_INST = "mvtop", "lowcore", "u_low"


@dataclass
class Plan:
    chains: int
    low: list = field(default_factory=list)        # [CellSpec]: single-input logic, VDDL domain
    shifters: list = field(default_factory=list)   # level shifters (their LEF has VDDL)
    isolation: list = field(default_factory=list)
    top: list = field(default_factory=list)        # top-domain logic
    ties: list = field(default_factory=list)
    fills: list = field(default_factory=list)
    taps: list = field(default_factory=list)

    def every_cell(self) -> set[str]:
        return {c.name for c in self.low + self.shifters + self.isolation + self.top
                + self.ties + self.fills + self.taps}


def cdl_ports(cdl: Path, cell: str) -> list[str]:
    """The .subckt port order of ``cell`` in its CDL, written apart from the layout."""
    for line in cdl.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return tok[2:]
    raise ValueError(f"{cdl}: no .subckt {cell}")


def block_cells() -> list[CellSpec]:
    """The library cells the block instances: all but the rival shifters and the
    sequential cells (no Liberty for STA before issue 20, which puts them in the block)."""
    return [c for c in CELLS if not c.rival and not c.sequential]


def plan(chains: int) -> Plan:
    p = Plan(chains)
    for c in block_cells():
        if c.role == "tap":
            p.taps.append(c)
        elif c.role == "fill":
            p.fills.append(c)
        elif c.shifter or "VDDL" in cdl_ports(c.cdl, c.name):
            p.shifters.append(c)          # every VDDL cell goes to the slots under the VDDL strap
        elif c.isolation:
            p.isolation.append(c)
        elif not c.inputs:
            p.ties.append(c)
        elif len(c.inputs) == 1:
            p.low.append(c)
        else:
            p.top.append(c)
    if not p.top:
        p.top = list(p.low)
    # the top logic may run several cells deep per chain; the rest needs a chain each
    need = max(len(p.low), len(p.shifters), len(p.isolation))
    if chains < need:
        raise ValueError(f"{chains} chains cannot use every cell: at least {need} needed")
    return p


def _inst(cell: CellSpec, name: str, conns: dict) -> str:
    return f"  {cell.name} {name} ({', '.join(f'.{k}({v})' for k, v in conns.items())});"


def _out(cell: CellSpec) -> str:
    return cell.outputs[0]


# a net never takes an instance's name: OpenSTA reads a SPEF node "iso1:15" of net
# iso1 as pin 15 of instance iso1 and drops it (Warning 1652)
def _shifted(i: int) -> str:
    return f"ls{i}_x"


def _clamped(i: int) -> str:
    return f"iso{i}_x"


def _module(name: str, inputs: list[str], outputs: list[str], body: list[str]) -> list[str]:
    """A module with every net its instances use declared (no implicit wires)."""
    ports = inputs + outputs
    nets = sorted({n for line in body for n in re.findall(r"\.\w+\((\w+)\)", line)} - set(ports))
    return ([f"module {name} ({', '.join(ports)});"] + [f"  input {x};" for x in inputs]
            + [f"  output {x};" for x in outputs] + [f"  wire {x};" for x in nets] + body + ["endmodule"])


def verilog(p: Plan) -> str:
    n = p.chains
    ties = {c.outputs[0]: c for c in p.ties}
    if not {"HI", "LO"} <= set(ties):
        raise ValueError("the block needs a tie-high (HI) and a tie-low (LO) cell")
    hi, lo_tie = ties["HI"], ties["LO"]
    # lowcore: chains 0 and 1 start at a tie, the others at a port; 3 or 2 cells
    # per chain taken round-robin, so every low cell is used
    body, k = [_inst(lo_tie, "ltie0", {"LO": "lsrc0"}), _inst(hi, "ltie1", {"HI": "lsrc1"})], 0
    for i in range(n):
        src = f"lsrc{i}" if i < 2 else f"lin{i}"
        depth = 3 if i % 2 == 0 else 2
        for d in range(depth):
            c = p.low[k % len(p.low)]
            k += 1
            dst = f"lo{i}" if d == depth - 1 else f"l{i}_{d}"
            body.append(_inst(c, f"lc{i}_{d}", {c.inputs[0]: src, _out(c): dst}))
            src = dst
    low = _module(LOW, [f"lin{i}" for i in range(2, n)], [f"lo{i}" for i in range(n)], body)
    # top: the domain crossing, the clamps and the top logic
    conns = [f".lin{i}(in{i})" for i in range(2, n)] + [f".lo{i}(lo{i})" for i in range(n)]
    body = [f"  {LOW} {LOW_INST} ({', '.join(conns)});",
            _inst(lo_tie, "ttie0", {"LO": "tlo"}), _inst(hi, "ttie1", {"HI": "thi"})]
    for i in range(n):
        s = p.shifters[i % len(p.shifters)]
        c = {s.inputs[0]: f"lo{i}", _out(s): _shifted(i)}
        c.update({x: "en" for x in s.inputs[1:]})        # an enable: a top-domain port
        if not p.isolation:   # a library without clamps: the shifter drives the top logic
            c[_out(s)] = _clamped(i)
            body.append(_inst(s, f"ls{i}", c))
            continue
        body.append(_inst(s, f"ls{i}", c))
        iso = p.isolation[i % len(p.isolation)]
        data = [x for x in iso.inputs if x != "SLEEP"][0]
        # chain 0's clamp never sleeps: its SLEEP is the top tie-low
        body.append(_inst(iso, f"iso{i}", {data: _shifted(i), "SLEEP": "tlo" if i == 0 else "sleep",
                                           _out(iso): _clamped(i)}))
    # top logic: cell k on chain k % n (as many per chain as it takes to use every top
    # cell), each fed by the one before it on its chain, side inputs from other chains
    cells = [p.top[k % len(p.top)] for k in range(max(n, len(p.top)))]
    for i in range(n):
        mine = cells[i::n]
        src = _clamped(i)
        for d, c in enumerate(mine):
            dst = f"out{i}" if d == len(mine) - 1 else f"t{i}_{d}"
            conns = {c.inputs[0]: src, _out(c): dst}
            for m, x in enumerate(c.inputs[1:], 1):
                conns[x] = "sel" if x == "S" else _clamped((i + m) % n)
            if i == 1 and d == 0 and len(c.inputs) > 1:
                conns[c.inputs[-1]] = "thi"               # the top tie-high feeds a side input
            body.append(_inst(c, f"tc{i}" if d == 0 else f"tc{i}_{d}", conns))
            src = dst
    body += [f"  {f.name} fill{j} ();" for j, f in enumerate(p.fills)]
    enable = ["en"] if any(len(s.inputs) > 1 for s in p.shifters) else []
    top = _module(TOP, [f"in{i}" for i in range(2, n)] + ["sleep", "sel"] + enable,
                  [f"out{i}" for i in range(n)], body)
    head = [f"// {TOP}: generated by udvolt.block.design from library.py; every library cell is instanced.",
            "// Chains: in -> lowcore (VDDL) -> shifter -> isolation clamp -> top logic -> out."]
    return "\n".join(head + low + [""] + top) + "\n"


def upf() -> str:
    return "\n".join([
        f"# {TOP}: two power domains; generated by udvolt.block.design",
        "# level shifters and isolation clamps are instanced in the netlist (OpenROAD does not insert them)",
        "create_power_domain PD_TOP -elements {.}",
        f"create_power_domain PD_LOW -elements {{{LOW_INST}}}",
        ""])


def write(out_dir: Path, chains: int) -> tuple[Path, Path, Plan]:
    p = plan(chains)
    out_dir.mkdir(parents=True, exist_ok=True)
    v, u = out_dir / f"{TOP}.v", out_dir / f"{TOP}.upf"
    v.write_text(verilog(p))
    u.write_text(upf())
    return v, u, p
