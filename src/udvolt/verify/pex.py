"""Parasitic extraction with Magic (device + coupling/area capacitance, no R).

The netlist is for ngspice with the kit's models
(``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``): devices are
X instances of the kit's subcircuits with w/l/ad/as/pd/ps in micrometres, which
is what those subcircuits expect, and there is no ``.option scale``.  Should
Magic still write one, the geometry is rescaled here and the option dropped.
"""
from __future__ import annotations

import re
from pathlib import Path

from udvolt.characterise.spice import strip_floating, subckt_ports  # noqa: F401 (re-exported)
from udvolt.verify._run import ToolFailedError, check_input, prepare_workdir, run_magic

_SCALE = re.compile(r"(?i)^\s*\.options?\s+.*\bscale\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)")
_PARAM = re.compile(r"(?i)(?<=\s)(w|l|ad|as|pd|ps)=([0-9.eE+-]+)([a-zA-Z]*)")
_SUFFIX = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15, "k": 1e3}


def _number(text: str, suffix: str) -> float:
    s = suffix.lower()
    if s not in _SUFFIX:
        raise ValueError(f"unexpected unit suffix {suffix!r} on {text}")
    return float(text) * _SUFFIX[s]


def fix_netlist(text: str) -> str:
    """Make Magic's PEX netlist readable by ngspice with the kit's models.

    * ``**FLOATING`` remarks after capacitors / nodes are removed (ngspice
      parses them as extra tokens).
    * ``.option scale=S`` (Magic's ``ext2spice scale on``) is removed and the
      device geometry rewritten in plain micrometres, because the kit's model
      files set their own ``.option scale=1.0u`` and take w/l in um.  Magic 8.3
      writes S in um per unit, w/l in units, pd/ps as units*1e-6 and ad/as as
      units^2*1e-12 (checked against its unscaled output in the tests).
    """
    scale_um = None
    out = []
    for line in text.splitlines():
        m = _SCALE.match(line)
        if m:
            scale_um = _number(m.group(1), m.group(2))
            continue
        out.append(strip_floating(line))
    if scale_um is not None:
        factor = {"w": scale_um, "l": scale_um, "pd": 1e6 * scale_um, "ps": 1e6 * scale_um,
                  "ad": 1e12 * scale_um ** 2, "as": 1e12 * scale_um ** 2}

        def conv(m: re.Match) -> str:
            v = _number(m.group(2), m.group(3)) * factor[m.group(1).lower()]
            return f"{m.group(1)}={v:.6g}"

        out = [_PARAM.sub(conv, ln) if ln[:1].upper() == "X" else ln for ln in out]
    return "\n".join(out) + "\n"


def reorder_ports(text: str, top: str, ports: list[str]) -> str:
    """Rewrite the ``.subckt top`` line with ``ports`` (same set, new order)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == top:
            j = i + 1
            have = tok[2:]
            while j < len(lines) and lines[j].startswith("+"):
                have += lines[j][1:].split()
                j += 1
            if sorted(have) != sorted(ports):
                raise ValueError(f"ports {ports} are not the extracted ports {have}")
            lines[i:j] = [f".subckt {top} " + " ".join(ports)]
            return "\n".join(lines) + "\n"
    raise ValueError(f"no .subckt {top}")


def extract_pex(gds: Path, top: str, workdir: Path, *, ports: list[str] | None = None) -> Path:
    """Returns ``workdir/<top>.pex.spice`` with ``.subckt top <ports>``: by
    default in Magic's port order (the order the pins were read from the GDS),
    or in the order ``ports`` gives (e.g. the CDL's), which must name exactly
    the extracted ports."""
    gds = check_input(gds, "GDS")
    workdir = prepare_workdir(workdir)
    raw = workdir / f"{top}.pex.raw.spice"
    raw.unlink(missing_ok=True)
    run = run_magic("extract_pex.tcl", {"gds": gds, "top": top, "out": raw}, workdir, "magic_extract_pex")
    if not raw.is_file():
        raise ToolFailedError(f"Magic wrote no PEX netlist {raw}", run.log)
    out = workdir / f"{top}.pex.spice"
    try:
        text = fix_netlist(raw.read_text())
        if ports is not None:
            text = reorder_ports(text, top, list(ports))
        out.write_text(text)
    except ValueError as exc:
        raise ToolFailedError(f"cannot convert {raw}: {exc}", run.log) from None
    try:
        subckt_ports(out, top)
    except KeyError:
        raise ToolFailedError(f"Magic PEX netlist {raw} has no .subckt {top}", run.log) from None
    return out
