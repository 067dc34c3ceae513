"""CDL reader for domain-tagged cell netlists.

A device names its supply domain in a CDL comment after ``$`` so that other
CDL readers still see a plain netlist::

    .subckt udvolt_inv_1 A Y VDDH VSS
    XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
    .ends

Every error names the file and line.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import rules
from .template import GRID

DOMAINS = ("VDDH", "VDDL")

# model -> (polarity, minimum-length rule, minimum-length rule message filter)
MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}


class NetlistError(Exception):
    def __init__(self, path: Path | str, line: int, msg: str):
        super().__init__(f"{path}:{line}: {msg}")
        self.path, self.line, self.msg = str(path), line, msg

    def __reduce__(self):   # raised in a worker process of make cells, read in its parent
        return (type(self), (self.path, self.line, self.msg))


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    domain: str
    line: int = 0

    @property
    def polarity(self) -> str:
        return MODELS[self.model]

    @property
    def diode(self) -> bool:
        """Gate tied to drain or source: a diode-connected device."""
        return self.gate in (self.drain, self.source)


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)
    path: str = ""
    line: int = 0

    def nets(self) -> set[str]:
        out = set(self.pins)
        for d in self.devices:
            out |= {d.drain, d.gate, d.source, d.body}
        return out


def min_width() -> float:
    return rules.rule_table().value("difftap.2", "Transistor width")


def min_length(model: str) -> float:
    if model == "sky130_fd_pr__pfet_01v8_lvt":
        return rules.rule_table().value("poly.1b")
    return rules.rule_table().value("poly.1a", "poly width")


_PARAM = re.compile(r"^(\w+)=([^\s]+)$")
_SI = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def _number(text: str, path, no) -> float:
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)([unmp]?)", text.strip().lower())
    if not m:
        raise NetlistError(path, no, f"'{text}' is not a number")
    return float(m.group(1)) * _SI.get(m.group(2), 1.0) if m.group(2) else float(m.group(1))


def _logical_lines(text: str):
    """Join '+' continuation lines; yield (first line number, text)."""
    buf, start = None, 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if buf is None:
                raise NetlistError("", no, "continuation line '+' with nothing to continue")
            buf += " " + line[1:]
            continue
        if buf is not None:
            yield start, buf
        buf, start = line, no
    if buf is not None:
        yield start, buf


def read_cdl(path: Path | str) -> dict[str, Subckt]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise NetlistError(path, 0, f"cannot read ({exc.strerror})") from None
    except UnicodeDecodeError as exc:
        line = path.read_bytes()[:exc.start].count(b"\n") + 1
        raise NetlistError(path, line, f"byte 0x{exc.object[exc.start]:02x} is not UTF-8 text; "
                           "a CDL netlist is plain text") from None
    cells: dict[str, Subckt] = {}
    cur: Subckt | None = None
    try:
        lines = list(_logical_lines(text))
    except NetlistError as exc:
        raise NetlistError(path, exc.line, str(exc).split(": ", 2)[-1]) from None
    for no, line in lines:
        body, _, comment = line.partition("$")
        body = body.strip()
        if not body or body.startswith("*"):
            continue
        words = body.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise NetlistError(path, no, f".subckt inside .subckt {cur.name} (missing .ends)")
            if len(words) < 2:
                raise NetlistError(path, no, ".subckt without a name")
            pins = words[2:]
            if len(set(pins)) != len(pins):
                raise NetlistError(path, no, f"repeated pin in .subckt {words[1]}")
            if words[1] in cells:
                raise NetlistError(path, no, f".subckt {words[1]} again (first at line {cells[words[1]].line})")
            cur = Subckt(words[1], pins, path=str(path), line=no)
        elif key == ".ends":
            if cur is None:
                raise NetlistError(path, no, ".ends without .subckt")
            _check_nets(cur, path)
            cells[cur.name] = cur
            cur = None
        elif key.startswith("."):
            if key not in (".global", ".param", ".option", ".options", ".end"):
                raise NetlistError(path, no, f"unknown directive {words[0]}")
        elif key[0] in "xm":
            if cur is None:
                raise NetlistError(path, no, f"device {words[0]} outside .subckt")
            dev = _device(words, comment, path, no)
            same = [d for d in cur.devices if d.name.lower() == dev.name.lower()]
            if same:
                raise NetlistError(path, no, f"device {dev.name} again in {cur.name} (first at line {same[0].line})")
            cur.devices.append(dev)
        else:
            raise NetlistError(path, no, f"unknown element '{words[0]}' (only MOS devices X/M are allowed)")
    if cur is not None:
        raise NetlistError(path, cur.line, f".subckt {cur.name} has no .ends")
    if not cells:
        raise NetlistError(path, 0, "no .subckt found")
    return cells


def read_cell(path: Path | str, name: str) -> Subckt:
    """The .subckt ``name`` from ``path``; a missing name fails with the file's cells."""
    cells = read_cdl(path)
    if name not in cells:
        first = min(c.line for c in cells.values())
        raise NetlistError(path, first, f"no .subckt {name}; the file defines "
                           + ", ".join(f"{c.name} (line {c.line})" for c in cells.values()))
    return cells[name]


def _device(words, comment, path, no) -> Device:
    name = words[0]
    pos = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            m = _PARAM.match(w)
            if not m:
                raise NetlistError(path, no, f"malformed parameter '{w}'")
            params[m.group(1).lower()] = m.group(2)
    if len(pos) != 5:
        raise NetlistError(path, no, f"device {name}: expected 'D G S B model', got {len(pos)} fields")
    d, g, s, b, model = pos
    if model not in MODELS:
        raise NetlistError(path, no, f"device {name}: unknown device model '{model}' "
                           f"(known: {', '.join(sorted(MODELS))})")
    for p in ("w", "l"):
        if p not in params:
            raise NetlistError(path, no, f"device {name}: missing {p.upper()}=")
    w, l = _number(params["w"], path, no), _number(params["l"], path, no)
    for p, v in (("W", w), ("L", l)):
        if abs(v / GRID - round(v / GRID)) > 1e-6:
            lo = math.floor(v / GRID + 1e-9) * GRID
            raise NetlistError(path, no, f"device {name}: {p}={v} is off the {GRID} um manufacturing grid; "
                               f"the nearest that fit: {lo:.4g} or {lo + GRID:.4g}")
    if w + 1e-9 < min_width():
        raise NetlistError(path, no, f"device {name}: W={w} below the kit minimum {min_width()} (difftap.2)")
    if l + 1e-9 < min_length(model):
        raise NetlistError(path, no, f"device {name}: L={l} below the kit minimum {min_length(model)}")
    if "nf" in params or "m" in params:
        raise NetlistError(path, no, f"device {name}: give one device of full W; folding is the synthesiser's job")
    m = re.search(r"\bdomain\s*=\s*(\S+)", comment)
    if not m:
        raise NetlistError(path, no, f"device {name}: no domain tag (add '$domain=VDDH' or '$domain=VDDL')")
    domain = m.group(1)
    if domain not in DOMAINS:
        raise NetlistError(path, no, f"device {name}: unknown domain '{domain}' (expected VDDH or VDDL)")
    return Device(name, model, d, g, s, b, round(w, 4), round(l, 4), domain, no)


def _check_nets(cell: Subckt, path):
    """Each net must reach a pin or at least two device terminals: a net used
    once is a typo in a pin list. In a cell with devices each pin must reach a
    device: the layout has nothing to draw an unused pin on (cells without
    devices, taps and fills, carry their supply pins on the rails)."""
    count: dict[str, int] = {}
    for dv in cell.devices:
        for n in {dv.drain, dv.gate, dv.source, dv.body}:
            count[n] = count.get(n, 0) + 1
    unused = [p for p in cell.pins if p not in count]
    if cell.devices and unused:
        used = [p for p in cell.pins if p in count]
        raise NetlistError(path, cell.line, f".subckt {cell.name}: pin{'s' if len(unused) > 1 else ''} "
                           f"{', '.join(repr(p) for p in unused)} reach{'' if len(unused) > 1 else 'es'} no device "
                           f"terminal (the layout would have no shape for it); the pins that fit: "
                           f"{' '.join(used)}")
    for dv in cell.devices:
        for n in (dv.drain, dv.gate, dv.source, dv.body):
            if n not in cell.pins and count[n] < 2:
                raise NetlistError(path, dv.line, f"device {dv.name}: net '{n}' is neither a pin of "
                                   f"{cell.name} nor used by another device")
    for dv in cell.devices:
        well = dv.body
        supply = "VSS" if dv.polarity == "n" else dv.domain
        if well != supply:
            raise NetlistError(path, dv.line, f"device {dv.name}: body '{well}' is not its domain's "
                               f"{'ground' if dv.polarity == 'n' else 'supply'} '{supply}'")
