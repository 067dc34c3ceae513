"""Sign-off of the routed block with the cells' own checks.

- merge: Magic reads the cells' GDS (read-only), the tech LEF and the routed
  DEF and writes one GDS (merge.tcl);
- DRC: the same Magic drc(full) and KLayout sky130A_mr.drc (feol, beol,
  offgrid) runs as every cell gets (udvolt.verify.drc / klayout_drc);
- LVS: Magic extraction of the merged GDS against the routed netlist with
  power pins (a fresh OpenROAD session reads the DEF and writes it flat, taps
  and fillers included), the cells' CDL, written apart from the layout, below it, netgen with the
  kit's setup (udvolt.verify.lvs).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..library import CELLS
from ..verify._run import ToolFailedError, find_tool, run_magic, run_tool
from . import BlockError
from .design import cdl_ports

MERGE_TCL = Path(__file__).with_name("merge.tcl")


def merge_gds(wd: Path, cell_dir: Path, tech_lef: Path, def_file: Path, top: str) -> Path:
    out = wd / f"{top}.gds"
    out.unlink(missing_ok=True)
    gds = [str(cell_dir / f"{c.name}.gds") for c in CELLS]
    run_magic(str(MERGE_TCL), {"gds_list": " ".join(gds), "tech_lef": tech_lef, "def": def_file,
                               "top": top, "out": out}, wd, "magic_merge")
    if not out.is_file():
        raise BlockError(f"Magic wrote no merged GDS {out}")
    return out


def flat_verilog(wd: Path, tech_lef: Path, cells_lef: Path, def_file: Path, top: str,
                 power: bool = True) -> Path:
    """The routed netlist, flat, with VDDH/VDDL/VSS pins: a fresh session reads the
    DEF (the -hier session's own netlist gives lowcore undeclared local supplies).
    ``power=False``: the netlist OpenSTA times (its parasitics: udvolt.block.sta)."""
    tag = "" if power else ".nopwr"
    # for timing: no supplies, and no cells without logic (taps, fillers) to link
    spacers = " ".join(c.name for c in CELLS if c.role in ("tap", "fill"))
    opts = "-include_pwr_gnd " if power else f"-remove_cells {{{spacers}}} "
    out = wd / f"{top}.flat{tag}.v"
    tcl = wd / f"flat{tag}.tcl"
    tcl.write_text(f"read_lef {tech_lef}\nread_lef {cells_lef}\nread_def {def_file}\n"
                   f"write_verilog {opts}{out}\nputs UDVOLT_FLAT_DONE\n")
    run = run_tool([find_tool("openroad"), "-no_init", "-exit", str(tcl)], wd, f"flat{tag}.log")
    if "UDVOLT_FLAT_DONE" not in run.output or not out.is_file():
        raise ToolFailedError("openroad wrote no flat netlist", run.log)
    return out


_ID = r"(\\\S+ |[A-Za-z_][\w$]*)"


def _name(s: str) -> str:
    s = s.strip()
    return s[1:].strip() if s.startswith("\\") else s


def flat_module(flat_v: Path, top: str) -> re.Match:
    """The module ``top`` of a flat netlist: group 1 its port list, group 2 its body."""
    text = re.sub(r"//.*", "", flat_v.read_text())
    m = re.search(rf"module\s+{top}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise BlockError(f"{flat_v}: no module {top}")
    return m


def verilog_to_spice(flat_v: Path, top: str, out: Path) -> Path:
    """The flat netlist as a SPICE .subckt over the cells' CDL (instance pins by the
    CDL's port order); every cell's CDL is included, so netgen sees one file."""
    m = flat_module(flat_v, top)
    ports = [_name(p) for p in m.group(1).replace("\n", " ").split(",") if p.strip()]
    cdl = {c.name: c.cdl for c in CELLS}
    lines = [f"* {top}: the routed netlist of udvolt.block, flat, over the cells' CDL"]
    for c in CELLS:
        lines.append(c.cdl.read_text())
    lines.append(f".subckt {top} {' '.join(ports)}")
    inst_re = re.compile(rf"^\s*(udvolt_\w+)\s+{_ID}\s*\((.*?)\)\s*;", re.S | re.M)
    n = 0
    for im in inst_re.finditer(m.group(2)):
        cell, inst, body = im.group(1), _name(im.group(2)), im.group(3)
        if cell not in cdl:
            raise BlockError(f"{flat_v}: instance {inst} of {cell}, which is not a library cell")
        conns = {pin: _name(net) for pin, net in re.findall(rf"\.(\w+)\s*\(\s*{_ID}\s*\)", body)}
        order = cdl_ports(cdl[cell], cell)
        nets = []
        for k, pin in enumerate(order):
            # a pin left open in the netlist becomes a net of its own
            nets.append(conns.get(pin, f"{inst}__{pin}__open"))
        lines.append(f"X{inst} {' '.join(nets)} {cell}")
        n += 1
    if n == 0:
        raise BlockError(f"{flat_v}: no instances found in {top}")
    lines.append(".ends")
    out.write_text("\n".join(lines) + "\n")
    return out


@dataclass
class Signoff:
    gds: Path
    magic_drc: int
    magic_rules: dict
    klayout_drc: int
    klayout_rules: dict
    lvs_match: bool
    lvs_summary: str
    seconds: dict


def signoff(wd: Path, cell_dir: Path, tech_lef: Path, cells_lef: Path, def_file: Path, top: str,
            say=print) -> Signoff:
    import time
    from ..flow import extract_for_lvs
    from ..verify.drc import magic_drc
    from ..verify.klayout_drc import klayout_drc
    from ..verify.lvs import netgen_lvs
    secs = {}
    t = time.time()
    gds = merge_gds(wd, cell_dir, tech_lef, def_file, top)
    secs["merge"] = round(time.time() - t, 1)
    say(f"[block] merged GDS {gds} ({secs['merge']} s)")
    t = time.time()
    m = magic_drc(gds, top, wd / "drc_magic")
    secs["magic_drc"] = round(time.time() - t, 1)
    say(f"[block] Magic drc(full): {m.summary()} ({secs['magic_drc']} s)")
    t = time.time()
    k = klayout_drc(gds, top, wd / "drc_klayout")
    secs["klayout_drc"] = round(time.time() - t, 1)
    say(f"[block] KLayout sky130A_mr.drc: {k.summary()} ({secs['klayout_drc']} s)")
    t = time.time()
    flat = flat_verilog(wd, tech_lef, cells_lef, def_file, top)
    schem = verilog_to_spice(flat, top, wd / f"{top}.schematic.spice")
    lay = extract_for_lvs(gds, top, wd / "lvs")
    r = netgen_lvs(lay, top, schem, top, wd / "lvs")
    secs["lvs"] = round(time.time() - t, 1)
    say(f"[block] LVS: {'match' if r.match else 'MISMATCH'}: {r.summary.splitlines()[0]} ({secs['lvs']} s)")
    return Signoff(gds, m.count, m.by_rule, k.count, k.by_rule, r.match, r.summary, secs)
