"""Magic DRC (the kit's ``drc(full)`` style) of one GDS cell and its subcells."""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from udvolt.gates import gate
from udvolt.verify._run import ToolFailedError, check_input, prepare_workdir, run_magic


@dataclass(frozen=True)
class DrcError:
    rule: str                 # kit rule name, e.g. "met1.2" (Magic) or "m1.2" (KLayout)
    message: str              # the tool's text for the rule
    cell: str                 # cell the error is reported in
    where: str                # Magic: "x1 y1 x2 y2" box in um; KLayout: the marker text in um


@dataclass
class DrcResult:
    count: int                      # Magic: error boxes; KLayout: marker items
    by_rule: dict[str, int]
    log: Path
    errors: list[DrcError] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        if not self.count:
            return "0 errors"
        return f"{self.count} errors: " + ", ".join(f"{k} x{v}" for k, v in sorted(self.by_rule.items()))


@gate("magic-drc", "Magic drc(full) (the kit's tech file, latch-up LU.2/LU.3 included): 0 errors")
def magic_drc_clean(count: int) -> bool:
    """The verdict on a Magic DRC count."""
    return count == 0


_RULE = re.compile(r"\(([^()]+)\)\s*$")


def magic_rule_name(message: str) -> str:
    """Magic messages end in the kit rule name, ``Metal1 spacing < 0.14um (met1.2)``."""
    m = _RULE.search(message)
    return m.group(1).strip() if m else message.strip()


def magic_drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    gds = check_input(gds, "GDS")
    workdir = prepare_workdir(workdir)
    out = workdir / "magic_drc.txt"
    out.unlink(missing_ok=True)
    run = run_magic("drc.tcl", {"gds": gds, "top": top, "out": out}, workdir, "magic_drc")
    if not out.is_file():
        raise ToolFailedError("Magic DRC wrote no result file", run.log)
    errors = read_magic_result(out, top, run.log)
    m = re.search(r"drc count total = (\d+)", run.output)
    if m and int(m.group(1)) and not errors:
        raise ToolFailedError(f"Magic counted {m.group(1)} DRC errors but listed none", run.log)
    return DrcResult(len(errors), dict(Counter(e.rule for e in errors)), run.log, errors, run.seconds)


def read_magic_result(out: Path, top: str, log: Path | None = None) -> list[DrcError]:
    """The errors drc.tcl listed: one line per box, then "total N"; a file that does
    not end in a total matching its lines, or holds a line of neither kind, fails."""
    errors: list[DrcError] = []
    total = None
    for n, line in enumerate(out.read_text(errors="replace").splitlines(), 1):
        if total is not None:
            raise ToolFailedError(f"Magic DRC result file {out} line {n}: text after the total", log)
        if line.startswith("total "):
            try:
                total = int(line.split()[1])
            except (IndexError, ValueError):
                raise ToolFailedError(f"Magic DRC result file {out} line {n}: unreadable total", log) from None
        elif "\t" in line:
            msg, box = line.rsplit("\t", 1)
            if len(box.split()) != 4:
                raise ToolFailedError(f"Magic DRC result file {out} line {n}: no error box", log)
            errors.append(DrcError(magic_rule_name(msg), msg, top, box))
        elif not (line.startswith("#") or line.startswith("style ")):
            raise ToolFailedError(f"Magic DRC result file {out} line {n}: not an error line", log)
    if total is None or total != len(errors):
        raise ToolFailedError(f"Magic DRC result file {out} is incomplete", log)
    return errors
