"""The make targets: build every cell and view, run every check, write the report.

    python -m udvolt cells|drc|lvs|sim|report [cell ...]

Each step prints one line per cell and check and leaves a JSON record in
build/results/ that the report and the tests read.
"""
from __future__ import annotations

import json
import os
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .library import CELLS, ROOT, CellSpec, spec
from .netlist import NetlistError
from .place import PlaceError
from .rules import RuleFileError

BUILD = Path(os.environ.get("UDVOLT_BUILD", ROOT / "build"))
CELL_DIR = BUILD / "cells"
CHECK_DIR = BUILD / "checks"
RESULTS = BUILD / "results"
WORK = BUILD / "work"
LEF_OUT = ROOT / "lef" / "udvolt.lef"
ARRAY_TOP = "udvolt_abut_array"
LOAD_FF = 10.0


def jobs() -> int:
    return int(os.environ.get("UDVOLT_JOBS", os.cpu_count() or 2))


def say(msg: str):
    print(msg, flush=True)


def save(name: str, data):
    RESULTS.mkdir(parents=True, exist_ok=True)
    tmp = RESULTS / f".{name}.json.tmp"
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(RESULTS / f"{name}.json")


def load(name: str):
    p = RESULTS / f"{name}.json"
    if not p.exists():
        raise SystemExit(f"{p} is missing: run 'make {name}' first")
    return json.loads(p.read_text())


def _select(names) -> list[CellSpec]:
    return [spec(n) for n in names] if names else list(CELLS)


def _parallel(fn, items):
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        return list(ex.map(fn, items))


# ---------------------------------------------------------------- cells
def layouts(cells: list[CellSpec] | None = None):
    from .synth import synthesise_file
    return {c.name: synthesise_file(c.cdl, c.name, c.role, c.sites) for c in (cells or CELLS)}


def array_rows(names: list[str], tap: str = "udvolt_tap") -> list[list[tuple[str, bool]]]:
    """Every cell beside every other in both orientations: row i holds cell i
    against each cell j as (i j iMY jMY), with a tap between groups so no
    diffusion is far from a tap. Rows alternate in orientation."""
    rows = []
    for a in names:
        row = [(tap, False)]
        for b in names:
            # a tap after each pair keeps every diffusion within reach of a tap
            row += [(a, False), (b, False), (tap, False), (a, True), (b, True), (tap, False)]
        rows.append(row)
    return rows


def build_cells(names=()):
    from .route import access_points
    from .write.gds import write_array_gds, write_cell_gds
    from .write.lef import write_lef
    from .write.mag import write_mag
    from .write.png import write_png

    cells = _select(names)
    all_layouts = layouts()
    record = {}
    CELL_DIR.mkdir(parents=True, exist_ok=True)

    def one(c: CellSpec):
        t0 = time.time()
        lay = all_layouts[c.name]
        gds = CELL_DIR / f"{c.name}.gds"
        write_cell_gds(lay, gds)
        write_lef([lay], CELL_DIR / f"{c.name}.lef")
        write_generated_netlist(lay, CELL_DIR / f"{c.name}.gen.spice")
        write_mag(gds, c.name, CELL_DIR)
        write_png(gds, BUILD / "png" / f"{c.name}.png")
        members = [all_layouts["udvolt_tap"]] + ([lay] if c.name != "udvolt_tap" else [])
        write_array_gds(CHECK_DIR / f"{c.name}_tapped.gds", f"{c.name}_tapped", members,
                        [[("udvolt_tap", False), (c.name, False), ("udvolt_tap", False)]])
        pins = {n: len(access_points(p.rects, lay.width)) for n, p in lay.pins.items() if p.use == "SIGNAL"}
        devices = len(list(lay.placement.drawn_fingers())) if lay.placement else 0
        record[c.name] = {"sites": lay.sites, "width": lay.width, "height": lay.height,
                          "area": round(lay.width * lay.height, 4), "access_points": pins,
                          "devices": len(lay.netlist.devices), "fingers": devices,
                          "backend": lay.canvas.backend}
        say(f"[cells] {c.name:16s} {lay.sites:2d} sites  {lay.width * lay.height:6.2f} um2  "
            f"pins {pins}  ({time.time() - t0:.1f} s)")

    _parallel(one, cells)
    write_lef([all_layouts[c.name] for c in CELLS], LEF_OUT)
    write_array_gds(CHECK_DIR / f"{ARRAY_TOP}.gds", ARRAY_TOP, list(all_layouts.values()),
                    array_rows([c.name for c in CELLS]))
    say(f"[cells] library LEF {LEF_OUT.relative_to(ROOT)}, abutment array {ARRAY_TOP} "
        f"({len(CELLS)} rows)")
    if not names:
        save("cells", record)


def write_generated_netlist(lay, path: Path):
    """The netlist the generator drew: every finger as a device, for LVS and review."""
    lines = [f"* {lay.name}: devices as drawn (folded), written by udvolt",
             f".subckt {lay.name} {' '.join(lay.netlist.pins)}"]
    fingers = list(lay.placement.drawn_fingers()) if lay.placement else []
    for k, (dev, a, b, w) in enumerate(fingers):
        lines.append(f"X{dev.name}_f{k} {a} {dev.gate} {b} {dev.body} {dev.model} "
                     f"W={w} L={dev.l} $domain={dev.domain}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- drc
def run_drc(names=()):
    from .verify.drc import magic_drc
    from .verify.klayout_drc import klayout_drc

    cells = _select(names)
    targets = [(f"{c.name}_tapped", CHECK_DIR / f"{c.name}_tapped.gds") for c in cells]
    if not names:
        targets.append((ARRAY_TOP, CHECK_DIR / f"{ARRAY_TOP}.gds"))
    record = {}

    def one(t):
        top, gds = t
        m = magic_drc(gds, top, WORK / "drc" / top / "magic")
        k = klayout_drc(gds, top, WORK / "drc" / top / "klayout")
        record[top] = {"magic": m.count, "magic_rules": m.by_rule, "klayout": k.count,
                       "klayout_rules": k.by_rule, "seconds": round(m.seconds + k.seconds, 1)}
        say(f"[drc]   {top:24s} magic {m.summary():12s} klayout {k.summary():12s} "
            f"({m.seconds + k.seconds:.1f} s)")

    _parallel(one, targets)
    if not names:
        save("drc", record)
    return record


# ---------------------------------------------------------------- lvs
BODY_LABELS = {"VDDH", "VSS"}


def extract_for_lvs(gds: Path, top: str, wd: Path) -> Path:
    """Extract for LVS. The VDDH n-well and the substrate carry body labels and
    are tied by the tap cells beside the cell (the tapped DRC checks every well
    is tapped), so only those two labels may name unconnected pieces; any other
    label on two nets (VDDL, a signal) fails."""
    from .verify.lvs import LabelJoinError, extract_lvs
    try:
        return extract_lvs(gds, top, wd)
    except LabelJoinError as exc:
        if set(exc.labels) - BODY_LABELS:
            raise
        return extract_lvs(gds, top, wd, join_same_labels=True)


def run_lvs(names=()):
    from .verify.lvs import netgen_lvs

    record = {}

    def one(c: CellSpec):
        t0 = time.time()
        wd = WORK / "lvs" / c.name
        sp = extract_for_lvs(CELL_DIR / f"{c.name}.gds", c.name, wd)
        if c.role in ("tap", "fill"):
            # netgen does not compare cells without devices: check the
            # extraction instead (no device, VDDH and VSS stay two nets)
            from .characterise.sim import count_devices, subckt_ports
            ports, n = subckt_ports(sp, c.name), count_devices(sp, c.name)
            ok = n == 0 and {"VDDH", "VSS"} <= set(ports)
            summary = f"{n} devices, ports {' '.join(ports)}"
            record[c.name] = {"match": ok, "unique": ok, "summary": summary}
        else:
            r = netgen_lvs(sp, c.name, c.cdl, c.name, wd)
            ok, summary = r.match, r.summary
            record[c.name] = {"match": r.match, "unique": r.unique, "summary": r.summary}
        say(f"[lvs]   {c.name:16s} {'match' if ok else 'MISMATCH'}: {summary} ({time.time() - t0:.1f} s)")

    _parallel(one, _select(names))
    if not names:
        save("lvs", record)
    return record


# ---------------------------------------------------------------- sim
def run_sim(names=()):
    from .characterise import sim
    from .verify.pex import extract_pex

    record = {}

    def one(c: CellSpec):
        t0 = time.time()
        wd = WORK / "sim" / c.name
        net = extract_pex(CELL_DIR / f"{c.name}.gds", c.name, wd / "pex")
        ports = sim.subckt_ports(net, c.name)
        r = {"ports": ports}
        if c.role in ("tap", "fill"):
            dc = sim.shorts_and_devices(net, c.name, ports, "tt", wd)
            r["dc"] = {"supply_current_a": dc.supply_current_a, "devices": dc.device_count}
            r["pass"] = dc.device_count == 0 and abs(dc.supply_current_a) < 1e-12
        else:
            r["logic"] = {}
            ok = True
            for corner in sim.CORNERS:
                lr = sim.logic_check(net, c.name, ports, list(c.inputs), list(c.outputs), c.function,
                                     corner, wd, load_ff=LOAD_FF)
                if not c.inputs:  # tie cells: within 5% of the rail
                    vddh = lr.vddh
                    out = c.outputs[0]
                    level = lr.levels[out]
                    want = c.function({})[out] * vddh
                    good = abs(level - want) <= 0.05 * vddh
                else:
                    good = lr.passed
                    level = None
                r["logic"][corner] = {"pass": good, "failures": len(lr.failures) if lr.failures else 0,
                                      "level": level}
                ok &= good
            if c.inputs:
                r["delay"] = {}
                for corner in sim.CORNERS:
                    d = sim.delay(net, c.name, ports, c.inputs[0], c.outputs[0], corner, wd, LOAD_FF,
                                  inverting=c.function({c.inputs[0]: 0})[c.outputs[0]] == 1)
                    r["delay"][corner] = {"rise_ps": d.rise_ps, "fall_ps": d.fall_ps}
            r["pass"] = ok
        record[c.name] = r
        say(f"[sim]   {c.name:16s} {'pass' if r['pass'] else 'FAIL'} "
            f"{json.dumps({k: v for k, v in r.items() if k in ('logic', 'delay', 'dc')})} "
            f"({time.time() - t0:.1f} s)")

    _parallel(one, [c for c in _select(names) if not c.shifter])
    if not names:
        kit = run_kit()
        save("sim", {"cells": record, "kit": kit, "load_ff": LOAD_FF})
    return record


def run_kit():
    """The same delay bench on the kit's hd cells of the same drive, read where they lie."""
    from .characterise import sim
    peers = [c for c in CELLS if c.kit_peer and not c.shifter]
    out = {}

    def one(c: CellSpec):
        kname = c.kit_peer.split("__")[1]
        path, sub, ports = sim.kit_netlist(kname)
        out_pin = "Y" if kname.startswith("inv") else "X"
        r = {"area": sim.kit_area(kname), "delay": {}}
        for corner in sim.CORNERS:
            d = sim.delay(path, sub, ports, "A", out_pin, corner, WORK / "kit", LOAD_FF,
                          inverting=out_pin == "Y")
            r["delay"][corner] = {"rise_ps": d.rise_ps, "fall_ps": d.fall_ps}
        out[c.kit_peer] = r
        say(f"[sim]   {c.kit_peer:26s} kit reference {json.dumps(r['delay'])}")

    _parallel(one, peers)
    return out


# ---------------------------------------------------------------- report
def write_report():
    from .report import cells_report
    path = ROOT / "reports" / "cells.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text(cells_report(load("cells"), load("drc"), load("lvs"), load("sim")))
    say(f"[report] {path.relative_to(ROOT)}")


def synth_one(args):
    """python -m udvolt synth CDL CELL OUTDIR: one cell from any CDL file to GDS, LEF and
    generator netlist. Everything is built in memory first, so bad input leaves nothing."""
    from .synth import synthesise_file
    from .write.gds import write_cell_gds
    from .write.lef import write_lef
    if len(args) != 3:
        raise SystemExit("usage: python -m udvolt synth CDL CELL OUTDIR")
    cdl, name, out = Path(args[0]), args[1], Path(args[2])
    lay = synthesise_file(cdl, name)
    out.mkdir(parents=True, exist_ok=True)
    write_cell_gds(lay, out / f"{name}.gds")
    write_lef([lay], out / f"{name}.lef")
    write_generated_netlist(lay, out / f"{name}.gen.spice")
    say(f"[synth] {name}: {lay.sites} sites -> {out}")


STEPS = {"synth": synth_one, "cells": build_cells, "drc": run_drc, "lvs": run_lvs, "sim": run_sim,
         "report": lambda names=(): write_report()}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in STEPS:
        raise SystemExit(f"usage: python -m udvolt {{{'|'.join(STEPS)}}} [args]")
    step, names = argv[0], argv[1:]
    t0 = time.time()
    try:
        STEPS[step](names)
    except (NetlistError, RuleFileError, PlaceError) as exc:  # bad input: one clear line
        raise SystemExit(f"udvolt {step}: {exc}")
    except Exception as exc:
        traceback.print_exc(file=sys.stderr)
        raise SystemExit(f"udvolt {step}: {exc}")
    say(f"[{step}] done in {time.time() - t0:.1f} s")
