"""Expected outputs from a cell's Verilog model, by simulating it in Icarus
Verilog at every input vector: the extracted netlist is checked against the
model a designer will use, not against a second description."""
from __future__ import annotations

import itertools
import shutil
import subprocess
import tempfile
from pathlib import Path


class VerilogModelError(Exception):
    pass


def testbench_head(module: str, inputs: list[str], outputs: list[str]) -> list[str]:
    """The opening lines of a testbench: a reg per input, a wire per output, the model
    instanced by pin name, and ``initial begin`` (the caller adds the stimulus and closes it
    with ``testbench_tail``)."""
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    lines += [f"  reg {i};" for i in inputs] + [f"  wire {o};" for o in outputs]
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    lines.append(f"  {module} dut ({conns});")
    lines.append("  initial begin")
    return lines


def testbench_tail() -> list[str]:
    return ["    $finish;", "  end", "endmodule"]


def run_testbench(verilog: Path, lines: list[str]) -> str:
    """What Icarus Verilog prints running the testbench ``lines`` against the model
    (power pins off, as a gate-level netlist sees the model)."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise VerilogModelError("iverilog/vvp not found on PATH")
    with tempfile.TemporaryDirectory() as td:
        tb = Path(td) / "tb.v"
        tb.write_text("\n".join(lines) + "\n")
        exe = Path(td) / "tb.vvp"
        r = subprocess.run([iverilog, "-o", str(exe), str(verilog), str(tb)], capture_output=True, text=True)
        if r.returncode:
            raise VerilogModelError(f"{verilog}: iverilog failed: {r.stderr.strip()}")
        r = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True)
        if r.returncode:
            raise VerilogModelError(f"{verilog}: vvp failed: {r.stderr.strip()}")
    return r.stdout


def truth_table(verilog: Path, module: str, inputs: list[str], outputs: list[str]) -> dict[tuple, dict]:
    """{input values tuple: {output: 0/1}} for every input vector, from iverilog
    (power pins off, as a gate-level netlist sees the model)."""
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    lines = testbench_head(module, inputs, outputs)
    for vec in vectors:
        lines += [f"    {i} = {v};" for i, v in zip(inputs, vec)]
        lines.append("    #1;")
        fmt = " ".join(["%b"] * len(outputs))
        lines.append(f'    $display("V {" ".join(map(str, vec))} | {fmt}", {", ".join(outputs)});')
    lines += testbench_tail()
    table = {}
    for line in run_testbench(verilog, lines).splitlines():
        if line.startswith("V "):
            ins, outs = line[2:].split("|")
            vals = outs.split()
            if any(v not in ("0", "1") for v in vals):
                raise VerilogModelError(f"{verilog}: model gives {outs.strip()} for inputs {ins.strip()}")
            table[tuple(int(v) for v in ins.split())] = dict(zip(outputs, map(int, vals)))
    if len(table) != len(vectors):
        raise VerilogModelError(f"{verilog}: model simulation gave {len(table)} of {len(vectors)} vectors")
    return table


def model_function(verilog: Path, module: str, inputs: list[str], outputs: list[str]):
    """The Verilog model as a function of an input dict, for sim.logic_check."""
    table = truth_table(verilog, module, inputs, outputs)
    return lambda v: dict(table[tuple(v[i] for i in inputs)])
