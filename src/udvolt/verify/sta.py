"""OpenSTA reads a Liberty file, links a netlist that instances every cell in it,
and times it (report_checks).  Any warning, any error or a non-zero exit
fails; our own lint (liberty_lint) runs first, since OpenSTA crashes or stays
silent on some malformed Liberty."""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from udvolt.gates import gate

from .liberty_lint import lint, parse

TOP = "udvolt_sta_top"


@dataclass
class StaResult:
    ok: bool
    lint: list
    problems: list            # OpenSTA lines with Warning/Error
    returncode: int
    log: Path
    cells: int
    arrival_ns: float | None  # the worst path's data arrival time


def library_cells(lib: Path) -> list[tuple[str, list[str], list[str]]]:
    """(cell, input pins, output pins) in file order."""
    out = []
    for c in parse(Path(lib).read_text()).groups("cell"):
        ins, outs = [], []
        for p in c.groups("pin"):
            d = p.attr("direction")
            (ins if d is not None and d.value == "input" else outs).append(p.args[0])
        out.append((c.args[0], ins, outs))
    return out


def netlist(cells: list[tuple[str, list[str], list[str]]]) -> str:
    """Every cell once. The cells with an input and an output form one chain
    (each one's first input is the previous one's first output); every other
    input is a top-level input, every output a top-level output."""
    ports_in, ports_out, body, wires = [], [], [], []
    prev = "din"
    ports_in.append(prev)
    for k, (name, ins, outs) in enumerate(cells):
        conn = []
        for j, p in enumerate(ins):
            if j == 0:
                conn.append(f".{p}({prev})")
            else:
                n = f"i{k}_{p.lower()}"
                ports_in.append(n)
                conn.append(f".{p}({n})")
        for j, p in enumerate(outs):
            n = f"o{k}_{p.lower()}"
            conn.append(f".{p}({n})")
            if j == 0 and ins:
                wires.append(n)
                prev = n
            ports_out.append(n)
        body.append(f"  {name} u{k} ({', '.join(conn)});")
    lines = [f"module {TOP} ({', '.join(ports_in + ports_out)});"]
    lines += [f"  input {p};" for p in ports_in] + [f"  output {p};" for p in ports_out]
    lines += body + ["endmodule"]
    return "\n".join(lines) + "\n"


_ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time", re.M)
_PROBLEM = re.compile(r"(?i)\b(warning|error)\b")


def problems_of(log_text: str) -> list[str]:
    """The lines of an OpenSTA log that name a warning or an error."""
    return [ln for ln in log_text.splitlines() if _PROBLEM.search(ln)]


def arrivals_of(stdout: str) -> list[float]:
    """Every data arrival time (ns) report_checks printed."""
    return [float(x) for x in _ARRIVAL.findall(stdout)]


@gate("opensta-clean", "OpenSTA exits 0, prints no line naming a warning or an error (not one) and "
      "reports a timed path")
def sta_clean(returncode: int, stdout: str, stderr: str) -> bool:
    """OpenSTA's verdict on a Liberty from its exit status and output."""
    return returncode == 0 and not problems_of(stdout + stderr) and bool(arrivals_of(stdout))


def check(lib: Path, workdir: Path) -> StaResult:
    """Lint (liberty_lint.lint: a power pair below the floor that UNMET.md lists is no problem here),
    then OpenSTA: read_liberty, read_verilog, link_design, report_checks."""
    lib = Path(lib).resolve()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "sta.log"
    errs = lint(lib)
    if errs:
        log.write_text("\n".join(errs) + "\n")
        return StaResult(False, errs, [], -1, log, 0, None)
    cells = library_cells(lib)
    v = workdir / f"{TOP}.v"
    v.write_text(netlist(cells))
    tcl = workdir / "sta.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {lib}",
        f"read_verilog {v}",
        f"link_design {TOP}",
        "create_clock -name vclk -period 100",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        "set_input_transition 0.05 [all_inputs]",
        "set_load 0.005 [all_outputs]",
        "report_checks -path_delay max -digits 4",
        "report_checks -path_delay min -digits 4",
        "exit",
    ]) + "\n")
    sta = shutil.which("sta")
    if sta is None:
        raise FileNotFoundError("OpenSTA (sta) is not on PATH")
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=300)
    text = p.stdout + p.stderr
    log.write_text(text)
    problems = problems_of(text)
    arr = arrivals_of(p.stdout)
    ok = sta_clean(p.returncode, p.stdout, p.stderr)
    return StaResult(ok, [], problems, p.returncode, log, len(cells), max(arr) if arr else None)
