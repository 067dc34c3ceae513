"""The ngspice plumbing every bench shares: netlist reading (subckt ports and
body, device count), Magic's ``**FLOATING`` strip, the bench header (from
udvolt.corners), supplies and the run itself.

Every run writes its own working directory holding ``deck.cir``, a
``.spiceinit`` (``ngbehavior=hsa``, ``ng_nomodcheck``: needed for the kit
netlists; ``num_threads`` = OMP_NUM_THREADS, default 1) and ``run.log``; results are echoed as ``@@ name value`` lines.
Models come from the kit where it lies; nothing of the kit is copied.
"""
from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path
from typing import Mapping, Sequence

from udvolt import ledger
from udvolt.corners import Corner, corner as _corner, spice_header


class SimError(RuntimeError):
    """ngspice failed or produced no result; the message names the log."""


# Port name -> bench net.  "vddh" is the VDDH supply, "vddl" the VDDL
# supply, "0" ground.  Names not listed connect to a net of their own name
# (lower-cased), which is where the stimulus and loads attach.
DEFAULT_PORT_MAP: dict[str, str] = {
    "VDDH": "vddh",
    "VSS": "0",
    "VDDL": "vddl",
    # kit names
    "VPWR": "vddh",
    "VPB": "vddh",
    "VGND": "0",
    "VNB": "0",
}


# --------------------------------------------------------------------------
# netlists


def logical_lines(text: str) -> list[str]:
    """Join SPICE '+' continuation lines."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _is_head(tok: list[str], name: str) -> bool:
    return len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower()


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port order of ``.subckt name`` in ``netlist`` (case-insensitive name,
    continuation lines followed, ``key=value`` parameters dropped)."""
    for line in logical_lines(Path(netlist).read_text()):
        tok = line.split()
        if _is_head(tok, name):
            return [t for t in tok[2:] if "=" not in t]
    raise KeyError(f"no .subckt {name} in {netlist}")


def subckt_body(netlist: Path, name: str) -> list[str]:
    """Logical lines between ``.subckt name`` and its ``.ends``."""
    inside = False
    body: list[str] = []
    for line in logical_lines(Path(netlist).read_text()):
        tok = line.split()
        if not inside:
            inside = _is_head(tok, name)
            continue
        if tok and tok[0].lower() == ".ends":
            return body
        body.append(line)
    if not inside:
        raise KeyError(f"no .subckt {name} in {netlist}")
    raise ValueError(f".subckt {name} in {netlist} has no .ends")


def count_devices(netlist: Path, name: str) -> int:
    """Number of X instances of sky130_fd_pr__* devices in the subckt."""
    n = 0
    for line in subckt_body(netlist, name):
        tok = line.split()
        if tok and tok[0][0] in "xX" and any(t.startswith("sky130_fd_pr__") for t in tok[1:]):
            n += 1
    return n


def strip_floating(text: str) -> str:
    """Magic's ``**FLOATING`` remarks (ngspice parses them as tokens) removed."""
    return re.sub(r"[ \t]*(\$[ \t]*)?\*\*FLOATING[^\n]*", "", text)


def prepare_netlist(netlist: Path, workdir: Path) -> Path:
    """Path for ngspice to include: the netlist in place, or a copy in the
    working directory with Magic's ``**FLOATING`` markers stripped."""
    netlist = Path(netlist).resolve()
    text = netlist.read_text()
    if "**FLOATING" not in text:
        return netlist
    out = Path(workdir) / ("clean_" + netlist.name)
    out.write_text(strip_floating(text))
    return out


def canonical(text: str) -> str:
    """The netlist with the elements of every subckt in a fixed order (sorted by
    kind, nodes and values) and renamed in that order.  Magic writes the same
    extraction with its capacitors in a different order from run to run; the
    simulator's result then differs in the last digits, and a cache keyed by
    the text would miss."""
    out: list[str] = []
    body: list[list[str]] | None = None
    for line in logical_lines(strip_floating(text)):
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt":
            out.append(line)
            body = []
        elif head == ".ends" and body is not None:
            count: dict[str, int] = {}
            for t in sorted(body, key=lambda t: (t[0][0].upper(), t[1:])):
                k = t[0][0].upper()
                out.append(" ".join([f"{k}{count.get(k, 0)}"] + t[1:]))
                count[k] = count.get(k, 0) + 1
            out.append(line)
            body = None
        elif body is not None and not line.startswith("*"):
            if tok[0][0] in "cCrR" and len(tok) >= 4:   # two-terminal: node order is arbitrary
                tok = [tok[0]] + sorted(tok[1:3]) + tok[3:]
            body.append(tok)
        elif not line.startswith("*"):
            out.append(line)
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------
# decks


def net(port: str, port_map: Mapping[str, str]) -> str:
    return port_map.get(port, port_map.get(port.upper(), port.lower()))


def merged_map(port_map: Mapping[str, str] | None) -> dict[str, str]:
    m = dict(DEFAULT_PORT_MAP)
    if port_map:
        m.update(port_map)
    return m


def header(corner: Corner | str, include: Path, title: str) -> tuple[list[str], Corner]:
    """Bench header lines (udvolt.corners.spice_header) and the corner."""
    c = _corner(corner) if isinstance(corner, str) else corner
    return spice_header(c, include, title), c


def supplies(ports: Sequence[str], pmap: Mapping[str, str], vddh: float, vddl: float) -> list[str]:
    nets = {net(p, pmap) for p in ports}
    lines = [f"Vvddh vddh 0 {vddh}"]
    if "vddl" in nets:
        lines.append(f"Vvddl vddl 0 {vddl}")
    return lines


def instance(subckt: str, ports: Sequence[str], pmap: Mapping[str, str], name: str = "Xdut") -> str:
    return f"{name} " + " ".join(net(p, pmap) for p in ports) + f" {subckt}"


def pwl(points: Sequence[tuple[float, float]]) -> str:
    """A PWL source's points, each time with 6 significant digits, or with as many more as keep it
    after the one before (a ramp of 16 ps at 36 us: 3.60010e-05 twice, which ngspice refuses as
    non-increasing)."""
    out, prev = [], None
    times = [t for t, _ in points]
    for k, (t, v) in enumerate(points):
        nxt = times[k + 1] if k + 1 < len(times) else None
        d = 6
        s = f"{t:.{d}g}"
        # more digits while the written time is not after the one before or not before the next
        while d < 17 and ((prev is not None and float(s) <= prev) or (nxt is not None and nxt > t and float(s) >= nxt)):
            d += 1
            s = f"{t:.{d}g}"
        out.append(f"{s} {v:.6g}")
        prev = float(s)
    return "PWL(" + " ".join(out) + ")"


def fine_points(node: str, stretches, step: float) -> str:
    """A dummy PWL source ``V<node>`` whose corners are ngspice time points ``step`` apart
    inside each stretch (t_start, t_end), s: fine steps where an edge is, coarse elsewhere."""
    ts: set[float] = set()
    for a, b in stretches:
        t = max(a, step)
        while t < b:
            ts.add(round(t, 14))
            t += step
    pts = [(0.0, 0.0)] + [(t, 1e-3 * (i % 2)) for i, t in enumerate(sorted(ts))]
    return f"V{node} {node} 0 {pwl(pts)}"


# --------------------------------------------------------------------------
# running

_RESULT = re.compile(r"^@@\s+(\S+)\s+(\S+)\s*$", re.M)


def run(workdir: Path, deck: list[str], expect: Sequence[str], what: str, *,
        quiet: bool = False) -> dict[str, float]:
    """Write deck.cir/.spiceinit in workdir, run ngspice (one OpenMP thread
    unless the caller set OMP_NUM_THREADS), return the ``@@ name value``
    results plus ``_seconds``.  Raises SimError naming the log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # ngspice takes its OpenMP thread count from its own variable num_threads, not from
    # OMP_NUM_THREADS: left alone, a run allowed two or more cores spins two threads in
    # libgomp (measured: the 0.4 V shifter bench 147 s against 6 s with one thread, on 2 cores)
    threads = os.environ.get("OMP_NUM_THREADS", "1")
    (workdir / ".spiceinit").write_text(f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads={threads}\n")
    deck_path = workdir / "deck.cir"
    deck_path.write_text("\n".join(deck) + "\n")
    log = workdir / "run.log"
    env = dict(os.environ)
    env.setdefault("OMP_NUM_THREADS", "1")
    t0 = time.monotonic()
    # stderr to a file of its own: a note ngspice writes there unbuffered ("Starting dynamic gmin
    # stepping") landed inside a buffered "@@ name value" line and cut its number
    with open(log, "w") as fh, open(workdir / "run.err", "w") as eh:   # ledger.run: the child's own CPU seconds
        proc = ledger.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=fh, stderr=eh, env=env)
    dt = time.monotonic() - t0
    if not quiet:
        print(f"[udvolt.sim] {what}: {dt:.1f} s ({workdir})", file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    ledger.ngspice(what, workdir, proc, text)   # the work ledger CI's cost report reads (udvolt.ledger)
    res: dict[str, float] = {}
    for name, val in _RESULT.findall(text):
        try:
            res[name] = float(val)
        except ValueError:
            pass  # e.g. a failed .meas echoes "$&name"
    missing = [e for e in expect if e not in res]
    # an analysis ngspice gave up on (a step under its smallest) leaves its measures at 0 over an
    # interval it never reached ("from= nan"): never a result
    err = (workdir / "run.err").read_text(errors="replace")
    aborted = "simulation(s) aborted" in err or re.search(r"(from|to)=\s+nan", text) is not None
    if proc.returncode != 0 or missing or aborted:
        raise SimError(
            f"ngspice {what} failed (rc={proc.returncode}, missing {missing[:5]}"
            f"{'...' if len(missing) > 5 else ''}{', an analysis aborted' if aborted else ''}); "
            f"log: {log} (and run.err beside it)")
    res["_seconds"] = dt
    return res
