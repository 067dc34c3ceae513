"""`make block`: generate the views, size the floorplan to the target
utilisation (taps counted), place and route with flow.tcl, sign off.

    python -m udvolt block          (through udvolt.flow)

Every length here comes from template.py, rules.py or the cells' LEF.
"""
from __future__ import annotations

import json
import math
import os
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..gates import gate
from ..library import CELLS, ROOT, jobs
from ..rules import rule_table
from ..template import GRID, RAIL_W, ROW_H, SITE_NAME, SITE_W
from ..verify._run import find_tool, run_tool
from ..verify.lef_layout import read_lef
from . import BLOCK_DIR, BUILD, CELL_DIR, TCL, BlockError, tracks_tcl, write_cells_lef, write_tech_lef
from . import design

CASES = ROOT / "tests" / "cases" / "block"
RESULTS = BUILD / "results"
TARGET_UTIL = 0.70
UTIL_TOL = 0.005
UTIL_DIGITS = 4              # flow.tcl prints UDVOLT_UTIL with 4 decimals (0.01 %)
# the flow is bounded by counts, never by a clock (run_tool's time-out only guards a hang)
FLOORPLAN_ROUNDS = 8         # size_floorplan's rounds; each probes at most 5 floorplans
MAX_FLOORPLAN_PROBES = 5 * FLOORPLAN_ROUNDS
DRT_END_ITER = 20            # detailed_route -droute_end_iter: its optimisation iterations
GPL_INITIAL_ITER = 20        # global_placement -initial_place_max_iter (conjugate-gradient iterations)
CHAINS = int(os.environ.get("UDVOLT_BLOCK_CHAINS", "12"))
TAP_DISTANCE = 14.0          # um between taps in a row, as the kit's hd flow uses


def tap_distance() -> float:
    """Taps this far apart in a row: the template's latch-up tap pitch where it
    states one (template.max_tap_pitch_sites), else the kit's hd flow's 14 um."""
    from .. import template
    pitch = getattr(template, "max_tap_pitch_sites", None)
    return min(TAP_DISTANCE, um(pitch())) if pitch else TAP_DISTANCE
MARGIN_SITES, MARGIN_ROWS = 10, 1
DENSITY = 0.80


def say(msg: str):
    print(msg, flush=True)


def sites(v: float) -> int:
    return math.ceil(v / SITE_W - 1e-6)


def um(n_sites: int) -> float:
    return round(n_sites * SITE_W, 4)


# Shifter slots: SLOTS abutted per row (their met2 VDDL bars join), in rows r
# with r % 4 in (0, 1) only.  Rows 1-2, 3-4, ... share a VSS rail, and two
# shifters facing each other across it put their lvt implants closer than the
# kit's lvtn.2 (KLayout); rows 0-1 share VDDH, where the shifters' n-wells are.
SLOTS = 2
SLOT_ROWS = (0, 1)


def slot_rows(n_rows_needed: int) -> list[int]:
    out, r = [], 0
    while len(out) < n_rows_needed:
        if r % 4 in SLOT_ROWS:
            out.append(r)
        r += 1
    return out


@dataclass
class Floorplan:
    rows: int
    low_sites: int
    gap_sites: int
    top_sites: int
    x0: float = um(MARGIN_SITES)
    y0: float = MARGIN_ROWS * ROW_H

    @property
    def width(self) -> float:
        return um(self.low_sites + self.gap_sites + self.top_sites)

    @property
    def height(self) -> float:
        return round(self.rows * ROW_H, 4)

    @property
    def core(self):
        return (self.x0, self.y0, round(self.x0 + self.width, 4), round(self.y0 + self.height, 4))

    @property
    def die(self):
        x1, y1 = self.core[2:]
        return (0, 0, round(x1 + self.x0, 4), round(y1 + self.y0, 4))

    @property
    def low_area(self):
        return (self.x0, self.y0, round(self.x0 + um(self.low_sites), 4), self.core[3])

    @property
    def ls_x(self) -> float:
        """The top domain's first site: the slot column starts here."""
        return round(self.x0 + um(self.low_sites + self.gap_sites), 4)


def gap_sites() -> int:
    """Domain gap: the low domain's n-well (VDDL) and the top's (VDDH) keep nwell.2a apart."""
    return sites(rule_table().value("nwell.2a"))


def areas(plan: design.Plan, lef: dict, cases: Path = CASES) -> dict:
    """Cell area (um2) of lowcore and of the top domain, from the LEF."""
    v = (cases / f"{design.TOP}.v").read_text()
    split = v.index("module " + design.TOP)
    out = {"low": 0.0, "top": 0.0}
    for m in re.finditer(r"^\s*(udvolt_\w+)\s+\w+\s*\(", v, re.M):
        w, h = lef[m.group(1)].size
        out["low" if m.start() < split else "top"] += w * h
    return out


def slot_pitch(plan: design.Plan, lef: dict) -> tuple[float, float]:
    """(tap width, slot pitch): a slot holds the widest shifter and a tap on either side."""
    tap_w = lef[plan.taps[0].name].size[0]
    return tap_w, round(max(lef[c.name].size[0] for c in plan.shifters) + 2 * tap_w, 4)


def shifter_places(plan: design.Plan, lef: dict, fp: Floorplan):
    """(instance, x, y) of every shifter, and (x, y) of the taps beside them: each
    slot row starts with an end cap tap (tapcell's, at the top domain's first
    site), and every shifter has a tap abutting it on both sides (Magic LU.2/LU.3
    found a shifter's diffusions out of a tap's reach across a filler), so none
    relies on a neighbour for its well or its latch-up taps.  Slots align across rows."""
    tap_w, pitch = slot_pitch(plan, lef)
    names = [(f"ls{i}", plan.shifters[i % len(plan.shifters)].name) for i in range(plan.chains)]
    rows = slot_rows(math.ceil(len(names) / SLOTS))
    out, taps = [], []
    for k, (inst, cell) in enumerate(names):
        y = round(fp.y0 + rows[k // SLOTS] * ROW_H, 4)
        x = round(fp.ls_x + tap_w + (k % SLOTS) * pitch, 4)
        out.append((inst, x, y))
        if k % SLOTS:
            taps.append((round(x - tap_w, 4), y))
        taps.append((round(x + lef[cell].size[0], 4), y))
    return out, taps


def strap_xs(plan: design.Plan, lef: dict, fp: Floorplan, offset: float, p4: float) -> list[float]:
    """One VDDL strap per slot column, each under a VDDL stripe of the top grid's
    met4 pattern (centres x0 + offset + k p4) that lies over every shifter of it."""
    tap_w, pitch = slot_pitch(plan, lef)
    narrow = min(lef[c.name].size[0] for c in plan.shifters)
    out = []
    for j in range(SLOTS):
        lo = fp.ls_x + tap_w + j * pitch + um(2)
        k = math.ceil((lo - fp.x0 - offset) / p4 - 1e-9)
        x = round(fp.x0 + offset + k * p4, 4)
        if x > fp.ls_x + tap_w + j * pitch + narrow - um(2):
            raise BlockError(f"no met4 VDDL stripe over slot {j} (pitch {p4} um, shifter {narrow} um)")
        out.append(x)
    return out


def slot_sites(plan: design.Plan, lef: dict) -> int:
    """The top domain's narrowest width: end cap, the slots, end cap."""
    tap_w, pitch = slot_pitch(plan, lef)
    return sites(SLOTS * pitch + 2 * tap_w)


def first_floorplan(plan: design.Plan, lef: dict, cases: Path = CASES, rows: int | None = None) -> Floorplan:
    ar = areas(plan, lef, cases)
    need = slot_rows(math.ceil(plan.chains / SLOTS))[-1] + 1
    total = (ar["low"] + ar["top"]) / TARGET_UTIL
    rows = rows or max(need, round(math.sqrt(total) / ROW_H))
    h = rows * ROW_H
    low = max(sites(ar["low"] / TARGET_UTIL / h), 1)
    top = max(sites(total / h) - low - gap_sites(), slot_sites(plan, lef))
    return Floorplan(rows, low, gap_sites(), top)


def pdn_params(fp: Floorplan, plan: design.Plan, lef: dict) -> dict:
    """Stripe geometry.  pdngen lays each pattern from the core origin (-offset
    is a stripe's centre), repeats it at the pitch and clips it to the grid's
    domain.  The VDDL strap (met2, drawn by flow.tcl) lies over the first
    shifter slot on a met2 track, under a VDDL stripe of the top grid's met4
    pattern (VDDL, VDDH, VSS a third of a pitch apart).  met5 keeps one
    pattern in both grids (VSS, VDDL, VDDH) so the straps line up across the
    domain gap and bridge_met5 can join them."""
    rules = rule_table()
    tap_w = slot_pitch(plan, lef)[0]
    w4 = 1.2
    p4 = um(15)
    # slot 0's strap two sites into its first shifter, on a met2 track; it fixes the met4 pattern
    strap_x = round(fp.ls_x + tap_w + um(2) + SITE_W / 2, 4)
    top_offset = round((strap_x - fp.x0) % p4, 4)
    w5 = rules.value("met5.1")
    p5 = 3 * ROW_H
    return {
        "m4": {"width": w4, "pitch": p4, "spacing": round(p4 / 3 - w4, 4),
               "top_offset": top_offset, "low_offset": um(2)},
        "m5": {"width": w5, "pitch": p5, "spacing": round(p5 / 3 - w5, 4), "offset": round(ROW_H / 2, 4)},
        # two via2 + via3 stacks side by side on a met3 pad: the strap's width,
        # tall enough for met3's minimum area
        "strap": {"width": w4, "xs": strap_xs(plan, lef, fp, top_offset, p4), "cut_pitch": um(1),
                  "pad": max(round(math.ceil(rules.value("met3.6") / w4 / GRID) * GRID, 4),
                             rules.value("met3.1"))},
    }


def _tcl_value(v) -> str:
    if isinstance(v, dict):
        return "[dict create " + " ".join(f"{k} {_tcl_value(x)}" for k, x in v.items()) + "]"
    if isinstance(v, (list, tuple)):
        return "{" + " ".join(str(x) for x in v) + "}"
    return "{" + str(v) + "}"


def write_params(wd: Path, fp: Floorplan, plan: design.Plan, lef: dict, stop_after: str = "",
                 cases: Path = CASES) -> Path:
    p = {
        "tech_lef": wd / "tech.lef", "cells_lef": wd / "cells.lef",
        "verilog": cases / f"{design.TOP}.v", "upf": cases / f"{design.TOP}.upf",
        "top": design.TOP, "tracks": wd / "tracks.tcl", "site": SITE_NAME, "row_h": ROW_H,
        "die": fp.die, "core": fp.core, "low_area": fp.low_area, "gap": um(fp.gap_sites),
        "ls_places": [x for t in shifter_places(plan, lef, fp)[0] for x in t], "ls_x": fp.ls_x,
        "slot_taps": [x for t in shifter_places(plan, lef, fp)[1] for x in t],
        "tap_master": plan.taps[0].name, "tap_distance": tap_distance(),
        "fill_masters": [c.name for c in plan.fills], "rail_w": RAIL_W, "density": DENSITY,
        "stop_after": stop_after or "none",
        "threads": jobs(), "drt_end_iter": DRT_END_ITER, "gpl_initial_iter": GPL_INITIAL_ITER,
    }
    lines = [f"set {k} {_tcl_value(v)}" for k, v in p.items()]
    lines += [f"set {k} {_tcl_value(v)}" for k, v in pdn_params(fp, plan, lef).items()]
    out = wd / "params.tcl"
    out.write_text("\n".join(lines) + "\n")
    return out


def openroad(wd: Path, log: str):
    return run_tool([find_tool("openroad"), "-no_init", "-exit", str(TCL)], wd, log, check_rc=False)


def size_floorplan(wd: Path, plan: design.Plan, lef: dict, cases: Path = CASES) -> tuple[Floorplan, float]:
    """Widen or narrow the top domain (then the low one) until the core is at the
    target utilisation with the taps counted; fewer rows when the shifter slots
    would not fit."""
    probes: dict[tuple, float] = {}
    for old in wd.glob("size*.log"):     # the probes of this run are counted from their logs
        old.unlink()

    def probe(f: Floorplan) -> float:
        key = (f.rows, f.low_sites, f.top_sites)
        if key not in probes:
            if len(probes) >= MAX_FLOORPLAN_PROBES:
                raise BlockError(f"size_floorplan: {MAX_FLOORPLAN_PROBES} floorplan probes (run.MAX_FLOORPLAN_PROBES) "
                                 f"and none at {100 * TARGET_UTIL:g} % +- {100 * UTIL_TOL:g} %: see {wd}/size*.log")
            write_params(wd, f, plan, lef, "tapcell", cases)
            run = openroad(wd, f"size{len(probes)}.log")
            m = re.search(r"UDVOLT_UTIL (\S+)", run.output)
            if not m:
                raise BlockError(f"floorplan probe failed: see {run.log}")
            probes[key] = float(m.group(1))
            say(f"[block] floorplan {f.width:.2f} x {f.height:.2f} um (low {f.low_sites}, top {f.top_sites} "
                f"sites): utilisation {probes[key]:.4f}")
        return probes[key]

    need = slot_sites(plan, lef)
    fp = first_floorplan(plan, lef, cases)
    for _ in range(FLOORPLAN_ROUNDS):
        util = probe(fp)
        if utilisation_met(util):
            return fp, util
        ideal = util * fp.width / TARGET_UTIL / SITE_W - fp.gap_sites - fp.low_sites
        if ideal < need and fp.rows > slot_rows(math.ceil(plan.chains / SLOTS))[-1] + 1:
            fp = first_floorplan(plan, lef, cases, fp.rows - 1)
            continue
        tried = []
        for top in sorted({max(math.floor(ideal), need), max(math.ceil(ideal), need)}):
            f = Floorplan(fp.rows, fp.low_sites, fp.gap_sites, top)
            tried.append((abs(probe(f) - TARGET_UTIL), f))
        err, best = min(tried, key=lambda t: t[0])
        if utilisation_met(probe(best)):
            return best, probe(best)
        # one site between the domains moves the total by less than a top site does
        for d in (-1, 1):
            f = Floorplan(best.rows, max(1, best.low_sites + d), best.gap_sites, best.top_sites)
            tried.append((abs(probe(f) - TARGET_UTIL), f))
        err, best = min(tried, key=lambda t: t[0])
        if utilisation_met(probe(best)) or (best.rows, best.low_sites, best.top_sites) == (fp.rows, fp.low_sites, fp.top_sites):
            return best, probe(best)
        fp = best
    return fp, probe(fp)


# ---------------------------------------------------------------- the whole step
def _last(pattern: str, text: str, cast=float):
    found = re.findall(pattern, text)
    return cast(found[-1]) if found else None


def parse_flow_log(text: str) -> dict:
    stamps = [(name, int(ms)) for name, ms in re.findall(r"UDVOLT_STEP (\w+) (\d+)", text)]
    steps = {b[0]: round((b[1] - a[1]) / 1000, 2) for a, b in zip(stamps, stamps[1:])}
    return {
        "done": "UDVOLT_FLOW_DONE" in text,
        "utilisation": _last(r"UDVOLT_UTIL (\S+)", text),
        "drt_violations": _last(r"Number of violations = (\d+)", text, int),
        # what ran, counted from the log: detailed_route's iterations, global placement's
        "drt_iterations": len(re.findall(r"DRT-0195\] Start \d+\w* .*iteration", text)),
        "gpl_iterations": _last(r"GPL-1001\] Global placement finished at iteration (\d+)", text, int),
        "wire_length_um": _last(r"Total wire length = ([\d.]+) um", text),
        "power_grid": dict(re.findall(r"UDVOLT_PG (\w+) (PASS|FAIL)", text)),
        "steps_s": steps,
    }


def cell_counts(def_file: Path) -> dict[str, int]:
    """Instances per master in the routed DEF (taps and fillers included)."""
    text = def_file.read_text()
    comp = text[text.index("\nCOMPONENTS"):text.index("END COMPONENTS")]
    counts: dict[str, int] = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", comp, re.M):
        counts[master] = counts.get(master, 0) + 1
    return dict(sorted(counts.items()))


def low_domain_inputs(verilog: Path, top: str) -> list[str]:
    """The top's input ports that feed the low-voltage domain instance, and those
    that enable a shifter."""
    from .design import LOW_INST
    text = verilog.read_text()
    body = text[text.index(f"module {top} "):]
    inst = re.search(rf"\b{LOW_INST}\s*\((.*?)\);", body, re.S).group(1)
    ins = set(re.findall(r"^\s*input\s+(\S+?);", body, re.M))
    # and the enabled shifters' EN: it releases a shifter core that then converts at VDDL
    enables = set(re.findall(r"\.EN\(\s*(\w+)\s*\)", body))
    return sorted({n for n in re.findall(r"\(\s*(\w+)\s*\)", inst) if n in ins} | (enables & ins))


def png(gds: Path, out: Path) -> Path:
    from ..write.png import write_png
    return write_png(gds, out)


def run_block(names=(), wd: Path = BLOCK_DIR, cases: Path = CASES,
              report: Path = ROOT / "reports" / "block.md", results: Path = RESULTS,
              spec_file: Path | None = None, strict: bool = True) -> dict:
    """make block: views, floorplan at the target utilisation, P&R, sign-off, STA, report.

    ``wd`` holds every generated view and tool run; ``cases`` receives the
    generated Verilog and UPF (the committed copies in tests/cases/block).
    ``strict``: a block that fails sign-off stops with SystemExit (the command);
    otherwise the record, with its verdicts, is returned (the tests)."""
    from .. import spec as specmod
    from .. import unmet
    from ..verify.pin_access import check_lef as pin_check
    from .signoff import flat_verilog, signoff
    from .sta import timing
    spec = specmod.load(spec_file)       # before any tool runs: a missing spec is one line
    t_all = time.time()
    secs: dict[str, float] = {}
    wd.mkdir(parents=True, exist_ok=True)
    t = time.time()
    tech = write_tech_lef(wd / "tech.lef")
    cells_lef = write_cells_lef(wd / "cells.lef")
    (wd / "tracks.tcl").write_text(tracks_tcl())
    _, _, plan = design.write(cases, CHAINS)
    lef = read_lef(cells_lef)
    access = pin_check(cells_lef)
    short = [f for r in access.values() for f in r["faults"]]
    secs["views"] = round(time.time() - t, 1)
    say(f"[block] views: tech LEF, {len(lef)} cells, {plan.chains} chains; pin access "
        f"{'ok' if not short else 'short on ' + str(len(short)) + ' pins'}")
    t = time.time()
    fp, util = size_floorplan(wd, plan, lef, cases)
    probes = len(list(wd.glob("size*.log")))
    secs["floorplan"] = round(time.time() - t, 1)
    write_params(wd, fp, plan, lef, cases=cases)
    t = time.time()
    run = openroad(wd, "flow.log")
    secs["place_route"] = round(time.time() - t, 1)
    res = parse_flow_log(run.output)
    if not res["done"]:
        tail = [l for l in run.output.splitlines() if "ERROR" in l or l.startswith("Error")][-8:]
        from .report import write_failure_report
        write_failure_report(report, f"place and route stopped; floorplan at {100 * util:.2f} % utilisation",
                             tail, short, secs)
        raise BlockError(f"place and route stopped: {'; '.join(tail)} (log {run.log}; {report})")
    say(f"[block] P&R: utilisation {res['utilisation']:.4f}, DRT violations {res['drt_violations']} after "
        f"{res['drt_iterations']} iterations, wire {res['wire_length_um']} um, power grid {res['power_grid']} "
        f"({secs['place_route']} s)")
    def_file = wd / f"{design.TOP}.def"
    counts = cell_counts(def_file)
    unused = unused_cells(counts)
    so = signoff(wd, CELL_DIR, tech, cells_lef, def_file, design.TOP, say=say)
    secs.update(so.seconds)
    t = time.time()
    flat = flat_verilog(wd, tech, cells_lef, def_file, design.TOP, power=False)
    st = timing(wd, tech, cells_lef, def_file, design.TOP, flat,
                low_domain_inputs(cases / f"{design.TOP}.v", design.TOP), spec, say=say)
    secs["sta"] = round(time.time() - t, 1)
    t = time.time()
    png_file = png(so.gds, (BUILD if wd == BLOCK_DIR else wd) / "png" / f"{design.TOP}.png")
    secs["png"] = round(time.time() - t, 1)
    secs["total"] = round(time.time() - t_all, 1)
    record = {
        "chains": plan.chains, "floorplan": asdict(fp), "core_um": fp.core, "die_um": fp.die,
        "utilisation": res["utilisation"], "drt_violations": res["drt_violations"],
        "drt_iterations": res["drt_iterations"], "gpl_iterations": res["gpl_iterations"],
        "floorplan_probes": probes,
        "limits": {"drt_end_iter": DRT_END_ITER, "gpl_initial_iter": GPL_INITIAL_ITER,
                   "max_floorplan_probes": MAX_FLOORPLAN_PROBES},
        "wire_length_um": res["wire_length_um"], "power_grid": res["power_grid"],
        "cells": counts, "unused_cells": unused, "pin_access_faults": short,
        "magic_drc": so.magic_drc, "magic_rules": so.magic_rules,
        "klayout_drc": so.klayout_drc, "klayout_rules": so.klayout_rules,
        "lvs_match": so.lvs_match, "lvs_summary": so.lvs_summary, "sta": st,
        "flow_log": str(run.log), "openroad_steps_s": res["steps_s"], "seconds": secs, "png": str(png_file),
    }
    record["expected_violations"] = sorted(unmet.ids("block-"))
    record["verdicts"] = block_verdicts(record, record["expected_violations"])
    record["pass"] = all(record["verdicts"].values())
    results.mkdir(parents=True, exist_ok=True)
    (results / "block.json").write_text(json.dumps(record, indent=1, sort_keys=True))
    from .report import unmet_rows, write_block_report
    write_block_report(record, report)
    # the rows UNMET.md needs for what this run found (compare with its block- rows)
    (wd / "unmet_rows.md").write_text("\n".join(unmet_rows(st["violations"], instance_cells(cases))) + "\n")
    failed = [g for g, ok in record["verdicts"].items() if not ok]
    say(f"[block] {'PASS' if record['pass'] else 'FAIL (' + ', '.join(failed) + ')'}: {report}, {png_file} "
        f"({secs['total']} s)")
    if strict and not record["pass"]:
        raise SystemExit(f"udvolt block: the block fails sign-off: {', '.join(failed)} (see {report})")
    return record


def unused_cells(counts: dict[str, int]) -> list[str]:
    """The cells the block should instance (design.block_cells) that the routed DEF lacks."""
    return sorted({c.name for c in design.block_cells()} - set(counts))


def instance_cells(cases: Path = CASES) -> dict[str, str]:
    """Instance name -> library cell in the block's Verilog."""
    v = (cases / f"{design.TOP}.v").read_text()
    return {inst: cell for cell, inst in re.findall(r"^\s*(udvolt_\w+)\s+(\w+)\s*\(", v, re.M)}


# ---------------------------------------------------------------- the gates
@gate("block-utilisation", "cells incl. taps / core area within 70 % +- 0.5 % inclusive (69.50 % .. 70.50 %), "
      "compared at the flow log's 0.01 %")
def utilisation_met(util: float | None) -> bool:
    if util is None:
        return False
    step = 10 ** UTIL_DIGITS      # in units of the log's last digit: 0.6950 is 6950, exactly
    return abs(round(util * step) - round(TARGET_UTIL * step)) <= round(UTIL_TOL * step)


@gate("block-drt", "detailed route: 0 violations after its last iteration")
def drt_clean(violations: int | None) -> bool:
    return violations == 0


@gate("block-drc", "Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid): 0 each on the merged GDS")
def drc_clean(magic: int | None, klayout: int | None) -> bool:
    return magic == 0 and klayout == 0


@gate("block-lvs", "netgen LVS of the merged GDS against the routed netlist: circuits match uniquely")
def lvs_clean(match: bool) -> bool:
    return bool(match)


@gate("block-power-grid", "check_power_grid PASS on each of VDDH, VDDL and VSS (all three checked)")
def power_grid_met(results: dict) -> bool:
    return set(results) == {"VDDH", "VDDL", "VSS"} and all(v == "PASS" for v in results.values())


@gate("block-every-cell", "every library cell but the rival shifters instanced in the routed block (none unused)")
def every_cell_used(unused: list) -> bool:
    return not unused


def block_verdicts(r: dict, expected_violations) -> dict[str, bool]:
    """Each gate's verdict on the block's record."""
    from .sta import timing_verdicts
    return {
        "block-utilisation": utilisation_met(r["utilisation"]),
        "block-drt": drt_clean(r["drt_violations"]),
        "block-drc": drc_clean(r["magic_drc"], r["klayout_drc"]),
        "block-lvs": lvs_clean(r["lvs_match"]),
        "block-power-grid": power_grid_met(r["power_grid"]),
        "block-every-cell": every_cell_used(r["unused_cells"]),
        **timing_verdicts(r["sta"], expected_violations),
    }


def block_pass(r: dict, expected_violations=None) -> bool:
    from .. import unmet
    exp = unmet.ids("block-") if expected_violations is None else expected_violations
    return all(block_verdicts(r, exp).values())
