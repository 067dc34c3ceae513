"""LVS: Magic extraction of the layout, Netgen comparison with the kit's setup.

The kit setup (sky130A_setup.tcl) merges parallel devices (a transistor drawn as
several fingers compares equal to one device of the summed W) and compares W/L
with the kit's tolerances; none of that is altered here.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from udvolt.gates import gate
from udvolt.verify._run import (ToolFailedError, VerifyError, check_input, find_tool, kit_file,
                                prepare_workdir, run_magic, run_tool)


@dataclass
class LvsResult:
    match: bool      # netgen: "Circuits match uniquely", no property, pin or subcell errors
    unique: bool     # netgen matched the topology uniquely (property errors aside)
    report: Path     # netgen's comparison report
    summary: str     # the final result and the lines that explain a failure
    log: Path | None = None
    seconds: float = 0.0


def _subckt_names(text: str) -> list[str]:
    return [m.group(1) for m in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", text)]


class LabelJoinError(VerifyError):
    """One label name sits on nets that are not connected in the layout."""

    def __init__(self, message: str, labels: dict[str, list[str]], log: Path):
        super().__init__(f"{message} (log: {log})")
        self.labels, self.log = labels, log


_JOIN = re.compile(r'Label "([^"]+)" attached to more than one unconnected node: (\S+)')


def extract_lvs(gds: Path, top: str, workdir: Path, *, join_same_labels: bool = False) -> Path:
    """Extract ``top`` from ``gds`` for LVS; returns ``workdir/<top>.lvs.spice``.

    Magic writes every net that carries a label under that label's name, so two
    unconnected nets labelled alike (an n-well labelled VDDH and the VDDH rail
    with no tap between them) come out as one net and LVS cannot see the gap.
    Such labels raise :class:`LabelJoinError` unless ``join_same_labels`` is
    set, for cells whose wells are tied only by tap cells placed beside them.
    Magic's extraction warnings are in ``workdir/magic_extract_lvs.log`` (lines
    ``udvolt feedback:``).
    """
    gds = check_input(gds, "GDS")
    workdir = prepare_workdir(workdir)
    out = workdir / f"{top}.lvs.spice"
    out.unlink(missing_ok=True)
    run = run_magic("extract_lvs.tcl", {"gds": gds, "top": top, "out": out}, workdir, "magic_extract_lvs")
    if not out.is_file() or top not in _subckt_names(out.read_text()):
        raise ToolFailedError(f"Magic extraction gave no .subckt {top} in {out}", run.log)
    joins: dict[str, list[str]] = {}
    for label, node in _JOIN.findall(run.output):
        joins.setdefault(label, []).append(node)
    if joins and not join_same_labels:
        what = "; ".join(f"{k} on {len(v)} separate nets ({', '.join(v)})" for k, v in joins.items())
        raise LabelJoinError(f"{top}: same label on unconnected nets, which LVS would take as one: {what}",
                             joins, run.log)
    return out


_CDL_COMMENT = re.compile(r"(?<=\s)\$.*$")
_WL_SUFFIX = re.compile(r"(?i)(?<!\S)([wl])=([0-9]*\.?[0-9]+(?:e[-+]?\d+)?[unmp])(?!\S)")


def clean_cdl(text: str) -> str:
    """Drop CDL in-line comments: everything from a ``$`` that starts a word.

    Netgen would otherwise read ``$domain=VDDH`` as a device property and report
    a property mismatch.  A ``$`` inside a name (``net$1``) is kept.

    What the synthesiser's reader (udvolt.netlist) accepts is written as the
    extraction writes it, so a cell is compared with the netlist it was built
    from: an ``M`` device line becomes the subcircuit call the kit's models are
    (``X``; netgen would compare a MOSFET primitive with pins drain/gate/...
    against the extraction's ``X`` devices and fail pin matching), and a W or L
    with a unit suffix (``W=0.65u``) becomes plain micrometres as the reader
    takes it (netgen reads 0.65u as 6.5e-7 against the extraction's 0.65)."""
    from udvolt.netlist import _number
    out, device = [], False
    for line in text.splitlines():
        if not line.lstrip().startswith("*"):
            line = _CDL_COMMENT.sub("", line).rstrip()
            if line[:1] != "+":      # a device line and its continuations
                device = line[:1] in ("x", "X", "m", "M")
            if line[:1] in ("m", "M"):
                line = "X_" + line
            if device:
                line = _WL_SUFFIX.sub(lambda m: f"{m.group(1)}={_number(m.group(2), '', 0):.6g}", line)
        out.append(line)
    return "\n".join(out) + "\n"


# Anything of these anywhere in the report fails the comparison.
_FAIL_MARKS = ("Netlists do not match", "Property errors were found", "failed pin matching",
               "**Mismatch**", "(no matching pin)", "(no matching net)", "has no matching property",
               "do not match", "Top level cell failed")


@gate("lvs-match", "netgen: 'Circuits match uniquely' in the final result and no failure mark "
      "(property, pin, net or subcell mismatch) anywhere in the report")
def lvs_match(unique: bool, failures: list[str]) -> bool:
    """The LVS verdict from netgen's report: a unique match with no failure mark."""
    return unique and not failures


def parse_netgen_report(report: Path, log: Path | None = None) -> tuple[bool, bool, str]:
    try:
        text = report.read_text(errors="replace")
    except OSError:
        raise ToolFailedError(f"netgen wrote no report {report}", log) from None
    at = text.rfind("Final result:")
    if at < 0:
        raise ToolFailedError(f"netgen report {report} has no final result", log)
    final = " ".join(text[at:].split())
    unique = "Circuits match uniquely" in final
    failures = [m for m in _FAIL_MARKS if m in text]
    match = lvs_match(unique, failures)
    lines = [final]
    if failures:
        lines.append("failure marks in report: " + ", ".join(failures))
        # the explaining lines: property deltas and unmatched pins / nets
        for ln in text.splitlines():
            if re.search(r"circuit1:.*circuit2:|no matching|Mismatch|do not match|property", ln):
                lines.append(ln.strip())
    return match, unique, "\n".join(dict.fromkeys(lines))


def netgen_lvs(layout_spice: Path, layout_top: str, schematic: Path, schem_top: str,
               workdir: Path) -> LvsResult:
    layout_spice = check_input(layout_spice, "layout netlist")
    schematic = check_input(schematic, "schematic")
    workdir = prepare_workdir(workdir)
    netgen = find_tool("netgen")
    setup = kit_file("libs.tech/netgen/sky130A_setup.tcl")
    schem_text = schematic.read_text(errors="replace")
    if schem_top not in _subckt_names(schem_text):
        raise VerifyError(f"schematic {schematic} has no .subckt {schem_top}")
    if layout_top not in _subckt_names(layout_spice.read_text(errors="replace")):
        raise VerifyError(f"layout netlist {layout_spice} has no .subckt {layout_top}")
    # netgen takes a file's format from its extension and knows no ".cdl": it
    # then reads a netlist only if the first line is a comment (a CDL that
    # starts with its .subckt line failed with "don't know type of file")
    clean = workdir / f"{schematic.stem}.netgen.spice"
    clean.write_text(clean_cdl(schem_text))
    for p in (layout_spice, clean, setup):
        if any(c in str(p) for c in " {}\"\\"):
            raise VerifyError(f"netgen cannot take the path {p} (space, brace, quote or backslash)")
    report = workdir / "netgen_lvs.out"
    report.unlink(missing_ok=True)
    cmd = [netgen, "-batch", "lvs", f"{layout_spice} {layout_top}", f"{clean} {schem_top}",
           str(setup), str(report)]
    run = run_tool(cmd, workdir, "netgen_lvs.log")
    if "LVS Done" not in run.output:
        raise ToolFailedError("netgen did not finish the comparison", run.log)
    match, unique, summary = parse_netgen_report(report, run.log)
    return LvsResult(match, unique, report, summary, run.log, run.seconds)
