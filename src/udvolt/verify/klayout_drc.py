"""KLayout DRC with the kit's deck sky130A_mr.drc, all rule groups switched on.

The deck leaves every rule group off unless it is asked for: FEOL, BEOL and
OFFGRID are passed explicitly.  (SEAL is for seal rings and FLOATING_MET flags
any metal without a via, which a lone standard cell always has; both stay off
as in the kit's default sign-off.)
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from udvolt.gates import gate
from udvolt.rules import klayout_deck_path
from udvolt.verify._run import (ToolFailedError, ToolMissingError, check_input, find_tool,
                                prepare_workdir, run_tool)
from udvolt.verify.drc import DrcError, DrcResult


def _strip_quotes(s: str) -> str:
    s = s.strip()
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] and s[0] in "'\"" else s


def parse_lyrdb(path: Path, log: Path | None = None) -> list[DrcError]:
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise ToolFailedError(f"cannot read KLayout report {path}: {exc}", log) from None
    if root.tag != "report-database":
        raise ToolFailedError(f"{path} is not a KLayout report database", log)
    descr: dict[str, str] = {}
    for cat in root.iter("category"):
        name = cat.findtext("name")
        if name is not None:
            descr[_strip_quotes(name)] = cat.findtext("description") or ""
    items = root.find("items")
    if items is None:
        raise ToolFailedError(f"{path} has no <items> section (report incomplete?)", log)
    errors = []
    for item in items.findall("item"):
        rule = _strip_quotes(item.findtext("category") or "?")
        cell = _strip_quotes(item.findtext("cell") or "")
        values = "; ".join((v.text or "").strip() for v in item.iter("value"))
        errors.append(DrcError(rule, descr.get(rule, rule), cell, values))
    return errors


@gate("klayout-drc", "the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid): 0 markers")
def klayout_drc_clean(count: int) -> bool:
    """The verdict on a KLayout DRC marker count."""
    return count == 0


def klayout_drc(gds: Path, top: str, workdir: Path, threads: int | None = None) -> DrcResult:
    """The deck on ``top`` with ``threads`` threads (the deck's thr; its own default
    is 4 whatever the machine): by default jobs(), the cores this run may use."""
    from udvolt.library import jobs
    threads = jobs() if threads is None else threads
    if threads < 1:
        raise ValueError(f"KLayout DRC threads {threads}: need at least 1")
    gds = check_input(gds, "GDS")
    workdir = prepare_workdir(workdir)
    klayout = find_tool("klayout")
    deck = klayout_deck_path()
    if not deck.is_file():
        raise ToolMissingError(f"KLayout DRC deck {deck} is missing")
    report = workdir / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    cmd = [klayout, "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true", "-rd", f"thr={threads}"]
    run = run_tool(cmd, workdir, "klayout_drc.log")
    if not report.is_file():
        raise ToolFailedError("KLayout DRC wrote no report", run.log)
    missing = [s for s in ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")
               if s not in run.output]
    if missing:
        raise ToolFailedError(f"KLayout DRC log lacks {', '.join(missing)}: rule groups did not run",
                              run.log)
    errors = parse_lyrdb(report, run.log)
    return DrcResult(len(errors), dict(Counter(e.rule for e in errors)), run.log, errors, run.seconds)


BATCH_TOP = "udvolt_drc_batch"
BATCH_GAP_UM = 20.0   # far beyond every FEOL/BEOL interaction distance of the deck


def klayout_drc_batch(targets: list[tuple[str, Path]], workdir: Path,
                      threads: int | None = None) -> dict[str, DrcResult] | None:
    """One deck run over every (top, gds) placed side by side BATCH_GAP_UM apart
    (the deck's start-up and rule compilation paid once).  Clean: every top's
    result, count 0.  Any marker: None, and the caller checks each top alone,
    so errors are always attributed by a run of that top."""
    import gdstk
    workdir = prepare_workdir(workdir)
    lib = gdstk.Library("udvolt_drc_batch", unit=1e-6, precision=1e-9)
    have: dict[str, gdstk.Cell] = {}
    top_cell = gdstk.Cell(BATCH_TOP)
    x = 0.0
    for top, gds in targets:
        src = gdstk.read_gds(str(check_input(gds, "GDS")))
        for cell in src.cells:
            if cell.name not in have:    # the same cell from the same build in several files
                have[cell.name] = cell
                lib.add(cell)
        t = have[top]
        (x0, _), (x1, _) = t.bounding_box()
        top_cell.add(gdstk.Reference(t, (x - x0, 0.0)))
        x += (x1 - x0) + BATCH_GAP_UM
    lib.add(top_cell)
    gds = workdir / f"{BATCH_TOP}.gds"
    lib.write_gds(str(gds))
    r = klayout_drc(gds, BATCH_TOP, workdir / "run", threads)
    if not klayout_drc_clean(r.count):
        return None
    return {top: DrcResult(0, {}, r.log, [], r.seconds / len(targets)) for top, _ in targets}
