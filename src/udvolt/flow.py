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

from .corners import ROW_SIM
from .library import CELLS, ROOT, CellSpec, jobs, spec
from .netlist import NetlistError
from .kit import KitError
from .maze import RouteError
from .place import PlaceError
from .rules import RuleFileError
from .staging import OutputError, staged, writable_dir, write_text_atomic
from .spec import SpecError
from .unmet import UnmetError
from .verify._run import VerifyError
from .engine import EngineError
from .characterise.acceptance import SHIFTER_FIGURES_CORNER, shifter_gate, shifter_unmet_row

BUILD = Path(os.environ.get("UDVOLT_BUILD", ROOT / "build"))
CELL_DIR = BUILD / "cells"
CHECK_DIR = BUILD / "checks"
RESULTS = BUILD / "results"
WORK = BUILD / "work"
LEF_OUT = ROOT / "lef" / "udvolt.lef"
ARRAY_TOP = "udvolt_abut_array"
TAP_PITCH_TOP = "udvolt_tap_pitch_array"
LOAD_FF = 10.0


def say(msg: str):
    print(msg, flush=True)


def save(name: str, data):
    write_text_atomic(RESULTS / f"{name}.json", json.dumps(data, indent=1, sort_keys=True))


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
def _synthesise(c: CellSpec):
    import pickle
    from .synth import synthesise_file
    t0 = time.perf_counter()
    try:
        lay = synthesise_file(c.cdl, c.name, c.role, c.sites)
    except Exception as exc:
        try:   # the parent gets the error itself (bad input: its one line), or its text
            pickle.loads(pickle.dumps(exc))
        except Exception:
            raise RuntimeError(f"{type(exc).__name__}: {exc}") from None
        raise
    return lay, round(time.perf_counter() - t0, 3)


def layouts(cells: list[CellSpec] | None = None, seconds: dict | None = None):
    """Every cell's layout, synthesised in jobs() worker processes (each cell alone, the same
    layout as in one process: synthesis reads nothing but its CDL and the rule tables), the
    cells with the most devices first; ``seconds`` receives each cell's synthesis time."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    cells = list(cells or CELLS)
    order = sorted(cells, key=lambda c: -len(c.cdl.read_text().splitlines()))
    if jobs() > 1 and len(cells) > 1:
        with ProcessPoolExecutor(max_workers=jobs(), mp_context=multiprocessing.get_context("fork")) as ex:
            done = dict(zip([c.name for c in order], ex.map(_synthesise, order)))
    else:
        done = {c.name: _synthesise(c) for c in order}
    out = {}
    for c in cells:
        out[c.name] = done[c.name][0]
        if seconds is not None:
            seconds[c.name] = done[c.name][1]
    return out


def array_rows(names: list[str], tap: str = "udvolt_tap", sites: dict[str, int] | None = None
               ) -> list[list[tuple[str, bool]]]:
    """Every cell beside every other in both orientations: row i holds cell i
    against each cell j as (i j iMY jMY), with a tap after each group, and one
    more wherever the cells since the last tap would pass the library's tap
    distance (README 'Taps'; a pair of cells too long for it gets a tap
    between them). Rows alternate in orientation."""
    from .template import max_tap_pitch_sites
    room = max_tap_pitch_sites() - spec(tap).sites     # sites between two taps
    rows = []
    for a in names:
        row, run = [(tap, False)], 0
        for b in names:
            for name, mirror in ((a, False), (b, False), (tap, False), (a, True), (b, True), (tap, False)):
                w = (sites or {}).get(name, 0)
                if name != tap and run + w > room:
                    row.append((tap, False))
                    run = 0
                row.append((name, mirror))
                run = 0 if name == tap else run + w
        rows.append(row)
    return rows


def tap_pitch_rows(sites: dict[str, int], tap: str = "udvolt_tap") -> list[list[tuple[str, bool]]]:
    """Each logic cell midway between two tap cells as far apart as the
    library allows: the latch-up check (Magic LU.2, LU.3) of the README's tap distance."""
    from .place import tap_pitch_rows as rows
    fills = {c.name: c.sites for c in CELLS if c.role == "fill"}
    logic = {n: w for n, w in sites.items() if spec(n).role == "logic"}
    return rows(logic, fills, tap, spec(tap).sites)


# Magic's run time grows faster than the array (one process for minutes on the whole
# of it): the array is checked in pieces of about this much row each (rows summed,
# before each piece's overlap of the reach and half the widest pair on either side),
# chosen from measurement (README 'DRC in pieces')
ARRAY_PIECE_UM = 6000.0


def array_context_um(layouts) -> float:
    """The context kept around every pair of an array's pieces: Magic's reach
    (array_pieces.context_um), plus how far any cell's shapes stand past its box
    (wells, rails) on either side of the gap."""
    from .array_pieces import context_um
    from .template import ROW_H
    halo = max(max(-s.x0, -s.y0, s.x1 - l.width, s.y1 - ROW_H) for l in layouts for s in l.canvas.shapes())
    return round(context_um() + 2 * max(halo, 0.0), 4)


def build_cells(names=()):
    from .array_pieces import array_pieces, manifest_path, manifest_text
    from .provenance import write_stamp
    from .route import access_points
    from .write.gds import write_array_gds
    from .write.lef import write_lef
    from .write.mag import write_mag
    from .write.png import write_pngs

    cells = _select(names)
    seconds: dict[str, float] = {}
    all_layouts = layouts(seconds=seconds)
    record = {}
    CELL_DIR.mkdir(parents=True, exist_ok=True)

    def one(c: CellSpec):
        t0 = time.time()
        lay = all_layouts[c.name]
        # every view of the cell is written aside and renamed into place together
        with staged() as st:
            gds = st.file(CELL_DIR / f"{c.name}.gds")
            write_cell_views(lay, st.dir(CELL_DIR))
            # what the views were built from: a reader takes them only while it is this source
            write_stamp(c.name, c.cdl, st.dir(CELL_DIR))
            write_mag(gds, c.name, st.dir(CELL_DIR))
            members = [all_layouts["udvolt_tap"]] + ([lay] if c.name != "udvolt_tap" else [])
            write_array_gds(st.file(CHECK_DIR / f"{c.name}_tapped.gds"), f"{c.name}_tapped", members,
                            [[("udvolt_tap", False), (c.name, False), ("udvolt_tap", False)]])
        pins = {n: len(access_points(p.rects, lay.width)) for n, p in lay.pins.items() if p.use == "SIGNAL"}
        devices = len(list(lay.placement.drawn_fingers())) if lay.placement else 0
        record[c.name] = {"sites": lay.sites, "width": lay.width, "height": lay.height,
                          "area": round(lay.width * lay.height, 4), "access_points": pins,
                          "devices": len(lay.netlist.devices), "fingers": devices,
                          "backend": lay.canvas.backend, "synth_s": seconds[c.name],
                          "widened": getattr(lay.placement, "widened", 0) or 0,
                          **lay.work.counts()}    # placements, route_attempts, maze_nodes (udvolt.limits)
        say(f"[cells] {c.name:16s} {lay.sites:2d} sites  {lay.width * lay.height:6.2f} um2  "
            f"pins {pins}  ({time.time() - t0:.1f} s)")

    _parallel(one, cells)
    rows = array_rows([c.name for c in CELLS], sites={n: l.sites for n, l in all_layouts.items()})
    reach = array_context_um(all_layouts.values())
    pieces = array_pieces(ARRAY_TOP, rows, {n: l.width for n, l in all_layouts.items()}, ARRAY_PIECE_UM, reach)
    with staged() as st:
        # the pictures: one KLayout run for every cell
        write_pngs([(CELL_DIR / f"{c.name}.gds", st.file(BUILD / "png" / f"{c.name}.png")) for c in cells])
        write_lef([all_layouts[c.name] for c in CELLS], st.file(LEF_OUT))
        write_array_gds(st.file(CHECK_DIR / f"{ARRAY_TOP}.gds"), ARRAY_TOP, list(all_layouts.values()), rows)
        # the same array in pieces for Magic (udvolt.array_pieces), each at the array's coordinates
        for p in pieces:
            write_array_gds(st.file(CHECK_DIR / f"{p.top}.gds"), p.top, list(all_layouts.values()), rows, p.spans)
        st.file(manifest_path(CHECK_DIR, ARRAY_TOP)).write_text(
            manifest_text(ARRAY_TOP, pieces, ARRAY_PIECE_UM, reach))
        write_array_gds(st.file(CHECK_DIR / f"{TAP_PITCH_TOP}.gds"), TAP_PITCH_TOP, list(all_layouts.values()),
                        tap_pitch_rows({n: l.sites for n, l in all_layouts.items()}))
    for old in set(CHECK_DIR.glob(f"{ARRAY_TOP}__p*.gds")) - {CHECK_DIR / f"{p.top}.gds" for p in pieces}:
        old.unlink()    # a piece of an earlier cut
    say(f"[cells] library LEF {LEF_OUT.relative_to(ROOT)}, abutment array {ARRAY_TOP} "
        f"({len(CELLS)} rows, {len(pieces)} pieces for Magic)")
    if not names:
        save("cells", record)


def write_cell_views(lay, out: Path):
    """GDS, LEF and the generator netlist of one cell into ``out``."""
    from .write.gds import write_cell_gds
    from .write.lef import write_lef
    write_cell_gds(lay, out / f"{lay.name}.gds")
    write_lef([lay], out / f"{lay.name}.lef")
    write_generated_netlist(lay, out / f"{lay.name}.gen.spice")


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
    """Magic drc(full) and the kit's KLayout deck on every tapped cell and, for the
    whole library, on the abutment array and the tap-pitch array. Magic checks the
    abutment array in its pieces (udvolt.array_pieces), all of them and the cells
    side by side on jobs() cores, and their errors are merged under the array's name."""
    from .array_pieces import merge_pieces, read_manifest
    from .verify.drc import magic_drc
    from .verify.klayout_drc import klayout_drc, klayout_drc_batch

    cells = _select(names)
    targets = [(f"{c.name}_tapped", CHECK_DIR / f"{c.name}_tapped.gds") for c in cells]
    arrays = []
    if not names:
        arrays = [(ARRAY_TOP, CHECK_DIR / f"{ARRAY_TOP}.gds"), (TAP_PITCH_TOP, CHECK_DIR / f"{TAP_PITCH_TOP}.gds")]
    # Magic runs: (record key, top, GDS); the array's pieces first, the longest runs
    pieces = read_manifest(CHECK_DIR, ARRAY_TOP) if not names else []
    runs = [(ARRAY_TOP, t, g) for t, g in pieces]
    runs += [(t, t, g) for t, g in arrays if t != ARRAY_TOP] + [(t, t, g) for t, g in targets]
    targets += arrays
    record = {}
    # KLayout: one run over every target side by side, on every core; only if it
    # finds a marker is each target run alone (attribution)
    t0 = time.time()
    batch = klayout_drc_batch([(t, g) for t, g in targets], WORK / "drc" / "klayout_batch", threads=jobs())
    say(f"[drc]   KLayout, every target in one run ({jobs()} threads): "
        f"{'clean' if batch else 'markers: each target alone'} ({time.time() - t0:.1f} s)")
    if batch:
        kl = batch
    else:   # the arrays one after the other on every core, then the cells a core each
        kl = {t: klayout_drc(g, t, WORK / "drc" / t / "klayout", threads=jobs()) for t, g in arrays}
        kl.update(zip([t for t, _ in targets if t not in kl], _parallel(
            lambda t: klayout_drc(t[1], t[0], WORK / "drc" / t[0] / "klayout", threads=1),
            [t for t in targets if t[0] not in kl])))

    t0 = time.time()
    magic = _parallel(lambda r: magic_drc(r[2], r[1], WORK / "drc" / r[0] / "magic" /
                                          (r[1] if r[0] != r[1] else "")), runs)
    by_top: dict[str, dict] = {}
    for (key, top, _), m in zip(runs, magic):
        by_top.setdefault(key, {})[top] = m
    if pieces:
        m = merge_pieces(ARRAY_TOP, by_top[ARRAY_TOP])
        say(f"[drc]   Magic on {ARRAY_TOP} in {len(pieces)} pieces: {m.summary()} "
            f"({m.seconds:.1f} s summed, {time.time() - t0:.1f} s wall for every Magic run)")
        by_top[ARRAY_TOP] = {ARRAY_TOP: m}
    for top, _ in targets:
        m, k = by_top[top][top], kl[top]
        record[top] = {"magic": m.count, "magic_rules": m.by_rule, "klayout": k.count,
                       "klayout_rules": k.by_rule, "seconds": round(m.seconds + k.seconds, 1)}
        if top == ARRAY_TOP:
            record[top]["magic_pieces"] = len(pieces)
        say(f"[drc]   {top:24s} magic {m.summary():12s} klayout {k.summary():12s} "
            f"({m.seconds + k.seconds:.1f} s)")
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
def _sim_cell(args) -> tuple:
    """One cell of run_sim (an engine task): its extraction and benches; its record, the
    lines of a sequential cell's clocked benches and the seconds."""
    from .characterise import sim
    from .characterise.verilog_truth import model_function
    from .verify.pex import extract_pex
    name, cell_dir, work = args
    c = spec(name)
    t0 = time.time()
    lines: list[str] = []
    wd = work / "sim" / c.name
    net = extract_pex(cell_dir / f"{c.name}.gds", c.name, wd / "pex")
    ports = sim.subckt_ports(net, c.name)
    r = {"ports": ports}
    if c.role in ("tap", "fill"):
        dc = sim.shorts_and_devices(net, c.name, ports, ROW_SIM[0], wd)
        r["dc"] = {"supply_current_a": dc.supply_current_a, "devices": dc.device_count}
        r["pass"] = sim.tap_fill_clean(dc.device_count, dc.supply_current_a)
    elif c.sequential:
        # a latch or flip-flop has no truth table: the clocked bench against its Verilog model
        from .characterise.sequential import check_cell
        r["sequential"] = check_cell(net, c, ports, ROW_SIM, wd, LOAD_FF, say=lines.append)
        r["pass"] = all(v["pass"] for v in r["sequential"].values())
    else:
        r["logic"] = {}
        ok = True
        # expected outputs from the cell's Verilog model, simulated in iverilog
        model = model_function(c.verilog, c.name, list(c.inputs), list(c.outputs))
        for corner in ROW_SIM:
            lr = sim.logic_check(net, c.name, ports, list(c.inputs), list(c.outputs), model,
                                 corner, wd, load_ff=LOAD_FF, **_vddl_bench(c))
            if not c.inputs:  # tie cells: within 5% of the rail
                out = c.outputs[0]
                level = lr.levels[out]
                good = sim.tie_on_rail(level, model({})[out], lr.vddh)
            else:
                good = lr.passed
                level = None
            r["logic"][corner] = {"pass": good, "failures": len(lr.failures) if lr.failures else 0,
                                  "level": level}
            ok &= good
        if c.inputs and c.vddl is None:
            # every arc, the other inputs at a value that lets it through
            r["delay"] = {}
            r["arcs"] = {}
            for arc in sim.arcs(model, list(c.inputs), list(c.outputs)):
                per = {}
                for corner in ROW_SIM:
                    d = sim.delay(net, c.name, ports, arc.input, arc.output, corner, wd, LOAD_FF,
                                  inverting=arc.inverting, side_inputs=arc.side)
                    per[corner] = {"rise_ps": d.rise_ps, "fall_ps": d.fall_ps}
                r["arcs"][arc.label] = per
                if not r["delay"]:  # the first arc is the cell's headline delay
                    r["delay"] = per
        r["pass"] = ok
    return r, lines, time.time() - t0


def run_sim(names=()):
    from . import engine
    record = {}
    cells = [c for c in _select(names) if not c.shifter]

    def one(i, out):   # as each cell finishes: its lines, its record
        c, (r, lines, seconds) = cells[i], out
        for line in lines:
            say(line)
        record[c.name] = r
        shown = {k: v for k, v in r.items() if k in ('logic', 'delay', 'dc')}
        if "sequential" in r:
            shown["sequential"] = {k: "pass" if v["pass"] else "FAIL" for k, v in r["sequential"].items()}
        say(f"[sim]   {c.name:16s} {'pass' if r['pass'] else 'FAIL'} {json.dumps(shown)} "
            f"({seconds:.1f} s)")

    _engine_first()
    engine.map_tasks(_sim_cell, [(c.name, CELL_DIR, WORK) for c in cells], label="sim", each=one)
    if not names:
        kit = run_kit()
        save("sim", {"cells": record, "kit": kit, "load_ff": LOAD_FF})
    return record


VDDL_VECTOR_NS = 3000.0   # a shifter at 0.4 V takes hundreds of ns to convert


def _vddl_bench(c: CellSpec) -> dict:
    """Logic-check settings for a cell specified at a low VDDL: its VDDL-domain
    inputs swing to that VDDL, vectors long enough for the shifter to convert."""
    if c.vddl is None:
        return {}
    return {"vddl": c.vddl, "input_high": {x: c.vddl for x in c.vddl_inputs},
            "vector_ns": VDDL_VECTOR_NS, "edge_ps": 1000.0, "tmax_ps": 1000.0}


def run_kit():
    """The same delay bench on the kit's hd cells of the same drive, read where they lie."""
    from .characterise import sim
    from .characterise.verilog_truth import model_function
    from .kit import KitError, macro
    # not the sequential cells: no combinational arc to time; their timing against the kit's is issue 20's
    peers = [c for c in CELLS if c.kit_peer and not c.shifter and not c.sequential]
    out = {}

    def one(c: CellSpec):
        kname = c.kit_peer.split("__")[1]
        path, sub, ports = sim.kit_netlist(kname)
        # our cell's headline arc; the kit's output pin as its own LEF names it
        model = model_function(c.verilog, c.name, list(c.inputs), list(c.outputs))
        arc = sim.arcs(model, list(c.inputs), list(c.outputs))[0]
        km = macro(kname)
        if len(km.outputs) != 1 or set(c.inputs) != set(km.inputs):
            raise KitError(f"{c.kit_peer}: kit pins in {km.inputs} out {km.outputs} do not pair with "
                           f"{c.name}'s in {list(c.inputs)} out {list(c.outputs)}")
        r = {"area": sim.kit_area(kname), "delay": {}, "arc": f"{arc.input}->{km.outputs[0]}"}
        for corner in ROW_SIM:
            d = sim.delay(path, sub, ports, arc.input, km.outputs[0], corner, WORK / "kit", LOAD_FF,
                          inverting=arc.inverting, side_inputs=arc.side)
            r["delay"][corner] = {"rise_ps": d.rise_ps, "fall_ps": d.fall_ps}
        out[c.kit_peer] = r
        say(f"[sim]   {c.kit_peer:26s} kit reference {json.dumps(r['delay'])}")

    _parallel(one, peers)
    return out


# ---------------------------------------------------------------- shifter
VDDL_NOMINAL = 0.4
SHIFTER_STEP_PS = 20   # max time step around the input edges (ps); stated in the report
VDDL_CURVE = [round(0.20 + 0.10 * k, 2) for k in range(7)]   # 0.2 .. 0.8 V: the plots
VDDL_SCAN_TOP = {False: 0.8, True: 1.8}   # min-VDDL bisection: ours up to 0.8 V, the kit's to VDDH
VDDL_SCAN_LO = 0.05
VDDL_SCAN_RES = 0.01
RIVAL_VDDL = 0.8   # rivals (issue 9) cannot convert 0.4 V (README, Level shifter status): gated here


SHIFTER_WORK = WORK / "shifter"   # the shifter bench's netlists and cache (make shifter, sweep, mc)


def shifter_netlist(name: str) -> Path:
    """A shifter's Magic-extracted netlist (parasitic C), ports A X VDDL VDDH VSS, in
    canonical element order (Magic orders its capacitors differently from run to run;
    the bench cache keys on the netlist's content, so sweep and mc resume)."""
    from .characterise.spice import canonical
    from .netlist import read_cell
    from .verify.pex import extract_pex
    net = extract_pex(CELL_DIR / f"{name}.gds", name, SHIFTER_WORK / "pex",
                      ports=read_cell(spec(name).cdl, name).pins)
    out = net.with_name(f"{name}.canonical.spice")
    text = canonical(net.read_text())
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


def shifter_load(step: str) -> tuple[float, float]:
    """(C_in of the extracted udvolt_inv_1 at tt, the shifter benches' load 20 x C_in), F."""
    from .characterise import shifter as sh
    from .verify.pex import extract_pex
    inv = extract_pex(CELL_DIR / "udvolt_inv_1.gds", "udvolt_inv_1", SHIFTER_WORK / "pex")
    cin = sh.inverter_input_cap(inv, "udvolt_inv_1", "tt", SHIFTER_WORK / "cin")
    say(f"[{step}] C_in(udvolt_inv_1, extracted, tt 27 C) = {cin * 1e15:.3f} fF; "
        f"load 20 x = {20 * cin * 1e15:.2f} fF")
    return cin, 20 * cin


def _shifter_ports(kit: bool):
    """The bench's port map: the enabled product drives' EN tied to VDDH."""
    return None if kit else {"EN": "vddh"}


def _shifter_fanout(label, net, sub, corner, wd: Path, load: float, fan: tuple) -> dict:
    """Issue 17's fan-out bench of one product drive at one corner, beside its
    udvolt_buf_<drive>'s edges into the same load (``fan``: receiver, C_in, buffer, its netlist)."""
    from .characterise import fanout as fo
    receiver, cin, buf, buf_net = fan
    r = fo.fanout_bench(net, sub, corner, receiver, wd / "fanout", load_f=load, cin_f=cin,
                        port_map=_shifter_ports(False), fine_ps=SHIFTER_STEP_PS)
    b_rise, b_fall = fo.buffer_transitions(buf_net, buf, corner, receiver, wd / "fanout",
                                           load_f=load, cin_f=cin)
    return {**r.summary(), "buffer": buf, "buf_rise_ps": b_rise, "buf_fall_ps": b_fall,
            "before_fj": fo.before_fj(label, corner)}


def _shifter_point(args) -> dict:
    """One target at one corner of run_shifter (an engine task): the benches its row reads,
    "nominal" (VDDL_NOMINAL into the load), "fanout" (product drives), "rival_check" (rivals at
    RIVAL_VDDL), "min_vddl_check" (product drives at SHIFTER_FIGURES_CORNER), with ``full``
    "load16", "min_vddl" and "curve"; and "seconds"."""
    from .characterise import shifter as sh
    label, net, sub, kit, rival, corner, full, wd, load, small, fan = args
    t0 = time.time()

    def bench(v, cl, hold=True):
        return sh.shifter_bench(net, sub, corner, v, cl, wd / "bench", kit=kit, hold=hold,
                                fine_ps=SHIFTER_STEP_PS, port_map=_shifter_ports(kit))

    out = {"nominal": bench(VDDL_NOMINAL, load)}
    if not kit and not rival:
        out["fanout"] = _shifter_fanout(label, net, sub, corner, wd, load, fan)
    if rival:
        out["rival_check"] = bench(RIVAL_VDDL, load, hold=False)
    if not kit and not rival and corner == SHIFTER_FIGURES_CORNER:
        # issue 6's min VDDL: converts at MIN_VDDL_ASKED (the bisection's folder: one cache)
        out["min_vddl_check"] = sh.shifter_bench(
            net, sub, corner, sh.MIN_VDDL_ASKED, load, wd / "bench" / "minvddl", hold=False,
            fine_ps=SHIFTER_STEP_PS, port_map=_shifter_ports(kit))
    if full:
        out["load16"] = bench(VDDL_NOMINAL, small)
        out["min_vddl"] = sh.min_vddl(net, sub, corner, load, wd / "bench", kit=kit,
                                      lo=VDDL_SCAN_LO, hi=VDDL_SCAN_TOP[kit],
                                      resolution=VDDL_SCAN_RES, fine_ps=SHIFTER_STEP_PS,
                                      port_map=_shifter_ports(kit))
        curve = label.endswith("_1") and (kit or spec(label).shifter)   # X1 and the kit's tap_1
        out["curve"] = {str(v): bench(v, load) for v in (VDDL_CURVE if curve else ())}
    out["seconds"] = time.time() - t0
    return out


def _shifter_fanout_point(args) -> dict:
    """One product drive at a corner where run_shifter runs the fan-out bench alone (an
    engine task): {"fanout": its figures, "seconds"}."""
    label, net, sub, corner, wd, load, fan = args
    t0 = time.time()
    f = _shifter_fanout(label, net, sub, corner, wd, load, fan)
    return {"fanout": f, "seconds": time.time() - t0}


def run_shifter_accept(names=()):
    """The acceptance alone (what make test needs): each shifter's extracted
    netlist at VDDL 0.4 V into 20 x C_in at the four required corners
    (udvolt.corners.SHIFTER_REQUIRED), with the held step, judged by
    shifter_gate: every product drive (udvolt_lsdcvs_*) must convert within every
    half period and settle within 5 us after each edge at every one, or hold an
    UNMET.md row for that point (and no row for a point that passes); it must
    settle within the 50 us held step everywhere; rivals at RIVAL_VDDL. At tt also issue 6's
    other figures, each met or an UNMET.md row the same way: every product drive converts at
    VDDL MIN_VDDL_ASKED (one 100 kHz bench, no hold), and X1's energy per transition and
    standby power (its 0.4 V row) are within ENERGY_MAX_FJ and STANDBY_MAX_W."""
    return run_shifter(names, full=False)


def run_shifter(names=(), full=True):
    """Acceptance and measurements of the level shifters on their Magic-extracted
    netlists (with parasitic C), beside the kit's lpflow_lsbuf_lh_isowell_tap cells.
    full=True: every corner of SHIFTER_ALL, the 16 fF load too, the min-VDDL
    bisection (10 mV) and, for X1 and the kit's tap_1, the VDDL curves.
    full=False: the required corners and our cells only."""
    from . import engine
    from .characterise import fanout as fo
    from .characterise import shifter as sh
    from .characterise.sim import kit_area
    from .corners import SHIFTER_ALL, SHIFTER_REQUIRED

    # the product drives with an enable are benched enabled (EN tied to VDDH): X = A
    cells = [c for c in _select(names) if c.shifter or "enabled_shifter" in c.tags]
    wd = SHIFTER_WORK
    sh._one_thread_per_ngspice()
    _engine_first()
    cin, load = shifter_load("shifter")
    targets = []
    for c in cells:
        targets.append((c.name, shifter_netlist(c.name), c.name, False, cells_area(c.name)))
    for d in ((1, 2, 4) if full else ()):
        kname = f"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_{d}"
        targets.append((kname, None, f"lpflow_lsbuf_lh_isowell_tap_{d}", True,
                        kit_area(f"lpflow_lsbuf_lh_isowell_tap_{d}")))
    corners = SHIFTER_ALL if full else SHIFTER_REQUIRED
    small = sh.LOADS_F[1]
    rows = []
    # issue 17: every product drive into a real fan-out at every corner (the acceptance runs
    # only the fan-out bench where it skips the rest)
    receiver = shifter_netlist(fo.RECEIVER)
    products = [t for t in targets if not t[3] and not spec(t[0]).rival]
    fanout_only = [t + (corner,) for t in products for corner in SHIFTER_ALL if corner not in corners]
    # the drives' buffers, X's reference edges (extracted here, not in the parallel benches)
    buffers = {t[0]: f"udvolt_buf_{t[0].rsplit('_', 1)[1]}" for t in products}
    buffer_net = {b: shifter_netlist(b) for b in sorted(set(buffers.values()))}

    def fan(label):   # the fan-out bench's arguments: receiver, C_in, the drive's buffer and its netlist
        return (receiver, cin, buffers[label], buffer_net[buffers[label]])

    def fanout_line(f):
        if not f["converts"]:
            return "; fan-out: no conversion"
        return (f"; fan-out: X rise {_ns(f['x_rise_ps'])} fall {_ns(f['x_fall_ps'])} ({f['buffer']}: "
                f"{_ns(f['buf_rise_ps'])} / {_ns(f['buf_fall_ps'])}), {f['e_shifter_fj']:.0f} + "
                f"{f['e_receivers_fj']:.1f} fJ (receivers)")

    fanout_args = [(label, net, sub, corner, wd, load, fan(label))
                   for label, net, sub, kit, area, corner in fanout_only]

    def one_fanout(i, res):   # as each fan-out-only point finishes: its row and line
        label, net, sub, kit, area, corner = fanout_only[i]
        row = {"cell": label, "corner": corner, "kit": False, "rival": False, "area_um2": round(area, 2),
               "required": False, "fanout_only": True, "vddl": VDDL_NOMINAL, "load_f": load,
               "fanout": res["fanout"]}
        rows.append(row)
        say(f"[shifter] {label:44s} {corner}{fanout_line(row['fanout'])} ({res['seconds']:.0f} s)")

    points = [t + (corner,) for t in targets for corner in corners]
    point_args = []
    for label, net, sub, kit, area, corner in points:
        rival = not kit and spec(label).rival
        point_args.append((label, net, sub, kit, rival, corner, full, wd, load, small,
                           fan(label) if not kit and not rival else None))

    def one(i, res):   # as each point finishes: its row from the benches, its line
        label, net, sub, kit, area, corner = points[i]
        nominal = res["nominal"]
        row = {"cell": label, "corner": corner, "kit": kit, "rival": not kit and spec(label).rival,
               "area_um2": round(area, 2),
               "required": corner in SHIFTER_REQUIRED, "vddl": VDDL_NOMINAL,
               "load_f": load, **_shifter_fields(nominal)}
        if "fanout" in res:
            row["fanout"] = res["fanout"]
        if row["rival"]:
            row["rival_check"] = _shifter_fields(res["rival_check"])
        if "min_vddl_check" in res:
            row["min_vddl_check"] = _shifter_fields(res["min_vddl_check"])
        if full:
            row["load16"] = _shifter_fields(res["load16"])
            row["min_vddl"] = _finite(res["min_vddl"])
            row["curve"] = {v: _shifter_fields(r) for v, r in res["curve"].items()}
        rows.append(row)
        say(f"[shifter] {label:44s} {corner}: converts {nominal.converts}, settles "
            f"{_us(nominal.settle_s)}, rise {_ns(nominal.rise_ps)} fall {_ns(nominal.fall_ps)}, "
            f"{nominal.energy_fj:.0f} fJ, standby {nominal.standby_nw:.3g} nW"
            + (f", min VDDL {row['min_vddl']}" if full else "")
            + (f"; at {sh.MIN_VDDL_ASKED:g} V converts {row['min_vddl_check']['converts']}"
               if "min_vddl_check" in row else "")
            + (f"; at {RIVAL_VDDL:g} V converts {row['rival_check']['converts']}, rise "
               f"{_ns(row['rival_check']['rise_ps'])} fall {_ns(row['rival_check']['fall_ps'])}, "
               f"{row['rival_check']['energy_fj']:.0f} fJ" if row["rival"] else "")
            + (fanout_line(row["fanout"]) if "fanout" in row else "")
            + f" ({res['seconds']:.0f} s)")

    engine.map_tasks(_shifter_point, point_args, label="shifter", each=one)
    engine.map_tasks(_shifter_fanout_point, fanout_args, label="shifter-fanout", each=one_fanout)
    rows.sort(key=lambda r: (r["kit"], r["cell"], SHIFTER_ALL.index(r["corner"])))
    if not names:
        save("shifter" if full else "shifter_accept",
             {"cin_f": cin, "load_f": load, "load16_f": small, "rows": rows,
              "step_ps": SHIFTER_STEP_PS, "required": list(SHIFTER_REQUIRED),
              "settle_max_s": sh.SETTLE_MAX_S})
    g = shifter_gate(rows, whole=not names)
    if g["rival_miss"]:
        say(f"[shifter] rivals (reported, not gated): {len(g['rival_miss'])} required corners where "
            f"{VDDL_NOMINAL:g} V does not convert: {', '.join(g['rival_miss'])}")
    held = sorted(set(g["unmet"]) - set(g["new"]))
    if held:
        say(f"[shifter] {len(held)} points of issues 6 and 17 not met, each a row of UNMET.md: {', '.join(held)}")
    new, stale, late, rival_bad = g["new"], g["stale"], g["late"], g["rival_bad"]
    if new or stale or late or rival_bad:
        raise SystemExit(
            "shifter acceptance: "
            + "; ".join(p for p in (
                new and (f"{len(new)} points fail issue 6 or 17 without an UNMET.md row (fix the cell, or add "
                         "the row):\n" + "\n".join(shifter_unmet_row(i, g["unmet"][i]) for i in new) + "\n"),
                stale and (f"{len(stale)} UNMET.md rows name a point that now passes or was not "
                           f"measured (remove the row): {', '.join(stale)}"),
                late and (f"{len(late)} drive/corner points do not settle within the "
                          f"{sh.HOLD_S * 1e6:g} us held step: {', '.join(late)}"),
                rival_bad and (f"{len(rival_bad)} rival/corner points do not convert {RIVAL_VDDL:g} V: "
                               f"{', '.join(rival_bad)}")) if p))
    return rows


def _finite(v):
    return None if v is None or v == float("inf") else v


EN_HISTORY_SECTION = "## The EN arc after each EN-low history (udvolt_lsdcvs_en_*)"


def _en_history_point(args) -> dict:
    """One (cell, corner, EN-low history) of run_en_history (an engine task): its row."""
    from .characterise import enable_history as eh
    name, cn, h, net, load, work = args
    wd = work / "en_history" / name / cn / f"{h.kind}_{h.t:g}"
    return {"cell": name, "corner": cn, **eh.en_rise(net, name, cn, h, load, wd)}


def run_en_history(names=()):
    """python -m udvolt en-history [CELL ...]: each enabled shifter's EN-to-X rise (A high) after
    every EN-low history of characterise/enable_history.py, on its extracted netlist at the
    Liberty corners (each corner's VDDH and VDDL), X into the acceptance's load:
    build/results/en_history.json and its section of reports/level_shifter.md."""
    from . import engine
    from .bench import _commit
    from .characterise import enable_history as eh
    from .corners import LIBERTY
    from .report import en_history_section
    cells = [c for c in _select(names) if "enabled_shifter" in c.tags]
    if not cells:
        raise UnmetError("en-history: no enabled shifter among " + ", ".join(names))
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    _engine_first()
    _, load = shifter_load("en-history")
    nets = {c.name: shifter_netlist(c.name) for c in cells}
    points = [(c.name, cn, h) for c in cells for cn in LIBERTY for h in eh.HISTORIES]
    rows = []

    def one(i, r):   # as each point finishes: its row and line
        name, cn, h = points[i]
        rows.append(r)
        d = "-" if r["delay_s"] is None else f"{r['delay_s'] * 1e9:.1f} ns"
        say(f"[en-history] {name} {cn} {h.label}: {r['status']}, EN to X {d}")

    engine.map_tasks(_en_history_point, [(name, cn, h, nets[name], load, SHIFTER_WORK)
                                         for name, cn, h in points], label="en-history", each=one)
    order = {h.label: k for k, h in enumerate(eh.HISTORIES)}
    rows.sort(key=lambda r: (r["cell"], LIBERTY.index(r["corner"]), order[r["history"]]))
    rec = {"rows": rows, "load_f": load, "commit": _commit(),
           "command": "python -m udvolt en-history" + "".join(f" {n}" for n in names)}
    if not names:
        save("en_history", rec)
    rep = ROOT / "reports" / "level_shifter.md"
    if not names and rep.exists():
        write_text_atomic(rep, replace_section(rep.read_text(), EN_HISTORY_SECTION, en_history_section(rec)))
        say("[en-history] reports/level_shifter.md: " + EN_HISTORY_SECTION[3:])
    return rec


def section_of(text: str, heading: str) -> list[str] | None:
    """The lines of the section under ``heading`` (to the next '## ' heading or the end), or None."""
    lines = text.rstrip("\n").split("\n")
    if heading not in lines:
        return None
    k = lines.index(heading)
    end = next((i for i in range(k + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    return lines[k:end]


def replace_section(text: str, heading: str, lines: list[str]) -> str:
    """``text`` with the section under ``heading`` (to the next '## ' heading or the end)
    replaced by ``lines`` (which start with the heading), or the section appended."""
    out, skip, done = [], False, False
    for ln in text.rstrip("\n").split("\n"):
        if ln == heading:
            out += lines
            skip, done = True, True
            continue
        if skip and ln.startswith("## "):
            skip = False
        if not skip:
            out.append(ln)
    if not done:
        out += [""] + lines
    return "\n".join(out).rstrip("\n") + "\n"


def run_sizing(names=()):
    """Corner-aware sizing and topology search on the schematic (devices folded
    as drawn), every candidate at every required corner; writes the table and
    the choice to reports/level_shifter_sizing.md (read by the shifter report)."""
    from .characterise import shifter as sh
    from .corners import SHIFTER_REQUIRED
    r = sh.sweep_sizes(WORK / "sweep", jobs=jobs())
    probes = sh.probe_input_stage(WORK / "sweep" / "probe", sh.Sizing(**r["best"]["sizing"]))
    # the area trade on extracted cells: the chosen X1 beside the best narrower cores
    # that meet the gate on the schematic, each with the chosen X1 output buffer
    _, load_f = shifter_load("sizing")
    x1 = r["chosen"][1]
    cores = sh.area_candidates(r["table"], r["best"]["label"])
    extracted = sh.extracted_candidates(
        [sh.Sizing(**{**row["sizing"], "mp9_w": x1.mp9_w, "mn3_w": x1.mn3_w}) for row in cores],
        WORK / "sweep" / "extracted", load_f=load_f, jobs=jobs())
    save("sizing", {**{k: v for k, v in r.items() if k != "chosen"},
                   "chosen": {n: sh.asdict(s) for n, s in r["chosen"].items()}, "probe": probes,
                   "extracted": extracted, "extracted_load_f": load_f})
    from .report import sweep_report
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "level_shifter_sizing.md").write_text(sweep_report(load("sizing"), SHIFTER_REQUIRED))
    say("[sizing] reports/level_shifter_sizing.md")


def _issue9(step, names):
    """make sweep (VDDL sweep of every shifter topology) and make mc (mismatch
    Monte Carlo): udvolt.characterise.sweep and .mc."""
    if step == "sweep":
        from .characterise.sweep import run
    else:
        from .characterise.mc import run
    return run(names)


def _us(s):
    return "-" if s is None else ("never" if s == float("inf") else f"{s * 1e6:.2f} us")


def _ns(ps):
    return "-" if ps is None else f"{ps / 1e3:.1f} ns"


def _shifter_fields(r):
    keep = ("converts", "ok", "settles", "rise_ps", "fall_ps", "delay_ps", "v_high", "v_low",
            "energy_fj", "energy_vddh_fj", "energy_vddl_fj", "settle_rise_s", "settle_fall_s",
            "settle_s", "standby_high_w", "standby_low_w", "standby_nw", "standby_high_vddh_w",
            "standby_high_vddl_w", "standby_low_vddh_w", "standby_low_vddl_w", "vddl", "load_f")
    d = r.summary()   # settling times may be inf (never settled): JSON Infinity
    return {k: d[k] for k in keep}


def cells_area(name):
    return load("cells")[name]["area"]


# ---------------------------------------------------------------- report
def write_report():
    from .report import cells_report, shifter_csv, shifter_plot, shifter_report
    rep = ROOT / "reports"
    rep.mkdir(exist_ok=True)
    (rep / "cells.md").write_text(cells_report(load("cells"), load("drc"), load("lvs"), load("sim")))
    say("[report] reports/cells.md")
    sh = load("shifter")
    sweep = rep / "level_shifter_sizing.md"
    text = shifter_report(load("cells"), sh, sweep.read_text() if sweep.exists() else None)
    if (RESULTS / "en_history.json").exists():   # python -m udvolt en-history's section, kept
        from .report import en_history_section
        text = replace_section(text, EN_HISTORY_SECTION, en_history_section(load("en_history")))
    elif (rep / "level_shifter.md").exists():      # no run here: the committed section stays
        old = section_of((rep / "level_shifter.md").read_text(), EN_HISTORY_SECTION)
        if old:
            text = replace_section(text, EN_HISTORY_SECTION, old)
    (rep / "level_shifter.md").write_text(text)
    (rep / "level_shifter.csv").write_text(shifter_csv(sh))
    shifter_plot(sh, rep / "level_shifter_vs_vddl.png")
    say("[report] reports/level_shifter.md, .csv, _vs_vddl.png")
    if (RESULTS / "lib.json").exists():
        write_liberty_report()


LIBERTY_REPORT_POINT = (3, 3)   # (slew, load) indices of reports/liberty.md's table: 0.1225 ns, 9.2 fF x drive


def write_liberty_report(command: str = "make report"):
    """reports/liberty.md from lib/, build/results/lib.json (libcheck) and, where it was run,
    build/bench/liberty_step.json (python -m udvolt libreport: this alone)."""
    from .characterise.liberty import lib_name
    from .corners import LIBERTY, corner
    from .report import liberty_report
    libs = {cn: LIB_DIR / f"{lib_name(corner(cn))}.lib" for cn in LIBERTY}
    step = BUILD / "bench" / "liberty_step.json"
    check = None
    if (RESULTS / f"{LIBRESIM_JSON}.json").exists():
        from .verify.libresim import report_section
        data = json.loads((RESULTS / f"{LIBRESIM_JSON}.json").read_text())
        check = report_section(data, "python -m udvolt libcheck", data.get("commit", "-")).splitlines()
    from .characterise.liberty import read_rest
    text = liberty_report(load("lib"), libs, LIBERTY_REPORT_POINT,
                          step=json.loads(step.read_text()) if step.exists() else None, check=check,
                          command=command, rest=read_rest(LIB_DIR))
    (ROOT / "reports" / "liberty.md").write_text(text)
    say("[report] reports/liberty.md")


# ---------------------------------------------------------------- lib
LIB_DIR = ROOT / "lib"


def lib_cells(names=()) -> list[CellSpec]:
    """The cells in the Liberty files: every cell, the level shifters at each
    corner's VDDL with a window from their own edges, but not the rival shifter
    topologies (issue 9), which do not convert at that VDDL (README), nor the
    sequential cells: their Liberty (setup, hold, clock-to-Q) is issue 20's."""
    return [c for c in _select(names) if not c.rival and not c.sequential]


LIB_KEYS_ENV = "UDVOLT_LIB_KEYS"   # "ignore": characterise every cell and corner, keys or not


def corner_option(step: str, args) -> tuple[list[str], tuple[str, ...] | None]:
    """A step's cell names and its ``--corners C1,C2`` (corners.LIBERTY names), None without one."""
    from .corners import LIBERTY
    names, chosen, args = [], None, list(args)
    while args:
        a = args.pop(0)
        if a == "--corners" or a.startswith("--corners="):
            value = a.split("=", 1)[1] if "=" in a else (args.pop(0) if args else "")
            chosen = tuple(c for c in value.split(",") if c)
            bad = [c for c in chosen if c not in LIBERTY]
            if not chosen or bad:
                raise SystemExit(f"udvolt {step}: --corners {value!r}: give a comma-separated list of "
                                 f"{', '.join(LIBERTY)}")
        else:
            names.append(a)
    return names, chosen


def _engine_first():
    """An existing cluster (UDVOLT_SCHEDULER) is connected to before any work, so one
    that is not there fails the step with nothing written."""
    from . import engine
    if os.environ.get(engine.SCHEDULER_ENV):
        engine.client()


def run_lib(names=()):
    """Liberty for every cell at every corners.LIBERTY corner from ngspice on the
    extracted netlists (udvolt.characterise.liberty): lib/*.lib for the whole
    library, build/lib/ for a selection.  For the whole library the keys in
    lib/udvolt.keys.json decide: a cell and corner whose inputs are unchanged keeps
    its committed entry, every other one and the ALWAYS_CHARACTERISED cells are
    characterised, and the step fails when lib/ then differs from what was there
    (the committed lib/ in CI): an entry beyond the simulator's repeatability, or
    the keys.  UDVOLT_LIB_KEYS=ignore characterises every cell.  ``--corners C1,C2``: those
    corners alone, into build/lib/ like a selection of cells."""
    from .characterise.liberty import build_libraries
    from .corners import LIBERTY
    names, chosen = corner_option("lib", names)
    whole = not names and chosen is None
    mode = os.environ.get(LIB_KEYS_ENV, "use")
    if mode not in ("use", "ignore"):
        raise SystemExit(f"udvolt lib: {LIB_KEYS_ENV}={mode!r}: 'use' (the default) or 'ignore'")
    out = LIB_DIR if whole else BUILD / "lib"
    _engine_first()
    b = build_libraries(lib_cells(names), CELL_DIR, WORK / "lib", out, chosen or LIBERTY, say=say,
                        reuse=mode == "use", committed=whole)
    if whole:
        save("lib_build", {"characterised": b.characterised, "reused": b.reused, "keys": mode,
                           "differences": [str(d) for d in b.differences], "keys_changed": b.keys_changed,
                           "seconds": b.seconds})
    say(f"[lib]   {len(b.characterised)} cell/corner entries characterised, {len(b.reused)} kept by their keys")
    if b.differences or b.keys_changed:
        shown = "\n".join(f"  {d}" for d in b.differences[:20])
        raise SystemExit(
            f"udvolt lib: lib/ now differs from what was there (in CI: the committed lib/): "
            f"{len(b.differences)} entries beyond the simulator's repeatability"
            + (f" in {len({d.cell for d in b.differences})} cell/corner groups" if b.differences else "")
            + ("; the keys (lib/udvolt.keys.json) changed" if b.keys_changed else "")
            + ". The new files are written: commit lib/ with the change that made them."
            + (f"\n{shown}" if shown else ""))


LIBRESIM_KIND = "libresim"    # UNMET.md rows: an entry the independent re-simulation disagrees with


def libresim_ids(cn: str, rows: list) -> set[str]:
    """The UNMET.md ids of the entries beyond tolerance: 'libresim <corner> <cell> <entry> <group>'."""
    return {f"{LIBRESIM_KIND} {cn} {r['cell']} {r['entry']} {r['group']}" for r in rows if not r["ok"]}


LIBRESIM_JSON = "libresim"   # build/results/libresim.json: every entry, its re-simulation, the deviation


def run_libcheck(names=()):
    """Each Liberty file: our lint, then OpenSTA (read, link a netlist with every cell,
    report_checks; any warning, error or non-zero exit fails), then the independent check
    (udvolt.verify.libresim): every cell re-simulated at every corner at two table points of
    every entry kind and held to its Verilog model; any disagreement, missing entry, deck that
    does not finish or figure it cannot decide fails.  Saves build/results/libresim.json.
    ``--corners C1,C2``: those corners of build/lib/ alone, like a selection of cells."""
    import subprocess
    from .characterise.liberty import lib_name, lib_netlist
    from .corners import LIBERTY, corner
    from .verify import libresim
    from .verify.sta import check
    names, chosen = corner_option("libcheck", names)
    whole = not names and chosen is None
    out = LIB_DIR if whole else BUILD / "lib"
    _engine_first()
    cells = lib_cells(names)
    paths = {cn: out / f"{lib_name(corner(cn))}.lib" for cn in chosen or LIBERTY}
    record, bad = {}, []
    from . import unmet
    from .verify.liberty_lint import PAIR_KIND, lint, pair_id
    pair_rows = unmet.ids(PAIR_KIND + " ") if whole else set()
    for cn in paths:
        lib = paths[cn]
        # a power pair below the specification's floor is a figure not met: an UNMET.md row (liberty-pair)
        # is reported, not failed (the lint leaves it out); one without a row fails, as does a row whose
        # pair now meets the floor
        r = check(lib, WORK / "sta" / cn)
        pairs = {pair_id(e, cn) for e in lint(lib, listed=False)} - {None}
        rows_here = {i for i in pair_rows if i.split(" ")[1] == cn}
        stale = sorted(rows_here - pairs)
        ok = r.ok and not stale
        say(f"[libcheck] {lib.name}: lint {'clean' if not r.lint else f'{len(r.lint)} problems'}"
            f"{f' ({len(pairs & rows_here)} power pairs below the floor, each an UNMET.md row)' if pairs & rows_here else ''}, "
            f"OpenSTA {'ok' if r.ok else 'FAILED'} ({r.cells} cells, worst arrival {r.arrival_ns} ns, log {r.log})")
        for ln in (r.lint + r.problems)[:10]:
            say(f"[libcheck]   {ln}")
        for i in stale[:10]:
            say(f"[libcheck]   an UNMET.md row whose power pair now meets the floor: {i}")
        record[cn] = {"lib": str(lib), "lint": r.lint, "pairs_unmet": sorted(pairs & rows_here), "sta_ok": r.ok,
                      "sta_problems": r.problems, "cells": r.cells, "arrival_ns": r.arrival_ns}
        if not ok:
            bad.append(f"{cn} (lint/OpenSTA)")
    nets = {c.name: lib_netlist(WORK / "lib", c.name) for c in cells}
    from . import ledger
    t0, since = time.time(), ledger.mark()
    results, sims = libresim.check(paths, cells, nets, WORK / "libresim", jobs=jobs(), say=say)
    # the ledger's lines (the workers' ngspice runs are no children of this process)
    cost = {"wall_s": round(time.time() - t0, 1), "ngspice_cpu_s": round(ledger.ngspice_cpu_since(since, "libresim"), 1),
            "jobs": jobs(), "cores": len(os.sched_getaffinity(0)),
            "decks": sum(s.decks for s in sims.values() if isinstance(s, libresim.CellSim))}
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    from . import unmet
    listed = unmet.ids(LIBRESIM_KIND + " ") if whole else set()
    for cn, res in results.items():
        fails = res.failures()
        # an entry beyond tolerance that UNMET.md lists (libresim rows) is reported, not failed; one it does
        # not list fails, as does a listed row whose entry now agrees; a finding (model, coverage) always fails
        beyond = libresim_ids(cn, res.rows)
        rows_here = {i for i in listed if i.split(" ")[1] == cn}
        unlisted, agreeing = sorted(beyond - rows_here), sorted(rows_here - beyond)
        ok = not res.findings and not unlisted and not agreeing
        say(f"[libcheck] {cn} re-simulation: {len(res.rows)} entries, {sum(not x['ok'] for x in res.rows)} beyond "
            f"tolerance ({len(beyond & rows_here)} of them UNMET.md rows), {len(res.findings)} findings: "
            f"{'ok' if ok else 'FAILED'}")
        for i in unlisted[:20]:
            say(f"[libcheck]   beyond tolerance and not an UNMET.md row: {i}")
        for i in agreeing[:20]:
            say(f"[libcheck]   an UNMET.md row whose entries now agree: {i}")
        for kind, x in sorted(res.largest().items()):
            say(f"[libcheck]   largest {kind:12s} {x['dev'] * 100:7.2f} % (tolerance {x['tol'] * 100:g} %) "
                f"{x['cell']} {x['entry']} {x['group']} ({x['point']})")
        for ln in fails[:40]:
            say(f"[libcheck]   {ln}")
        if len(fails) > 40:
            say(f"[libcheck]   ... {len(fails) - 40} more in build/results/{LIBRESIM_JSON}.json")
        record[cn]["libresim_ok"] = ok
        record[cn]["libresim_unmet"] = sorted(beyond & rows_here)
        if not ok:
            bad.append(f"{cn} (re-simulation: {len(res.findings)} findings, {len(unlisted)} disagreements not in "
                       f"UNMET.md, {len(agreeing)} UNMET.md rows that agree)")
    say(f"[libcheck] re-simulation: {cost['decks']} decks, {cost['wall_s']} s wall, {cost['ngspice_cpu_s']} s "
        f"ngspice CPU on {cost['jobs']} jobs")
    libresim.save(RESULTS / f"{LIBRESIM_JSON}.json", results, sims,
                  {"cost": cost, "commit": head.stdout.strip(), "cells": [c.name for c in cells],
                   "libs": {cn: str(p) for cn, p in paths.items()}})
    if whole:
        save("lib", record)
    if bad:
        raise SystemExit(f"udvolt libcheck: failed at {', '.join(bad)}")


def _lib_texts(where: str) -> dict[str, str]:
    """corner -> Liberty text from a folder, or from lib/ at a git revision."""
    from .characterise.liberty import lib_name
    from .corners import LIBERTY, corner
    names = {cn: f"{lib_name(corner(cn))}.lib" for cn in LIBERTY}
    if Path(where).is_dir():
        missing = [n for n in names.values() if not (Path(where) / n).is_file()]
        if missing:
            raise SystemExit(f"udvolt libdiff: {where} has no {', '.join(missing)}")
        return {cn: (Path(where) / n).read_text() for cn, n in names.items()}
    import subprocess
    out = {}
    for cn, n in names.items():
        r = subprocess.run(["git", "show", f"{where}:lib/{n}"], cwd=ROOT, capture_output=True, text=True)
        if r.returncode:
            raise SystemExit(f"udvolt libdiff: {where!r} is neither a folder nor a revision with lib/{n}: "
                             f"{r.stderr.strip()}")
        out[cn] = r.stdout
    return out


def run_libdiff(args):
    """python -m udvolt libdiff OLD NEW [TOL]: every Liberty entry of NEW against OLD (each a folder
    or a git revision's lib/), per entry kind the largest deviation; fails when an entry moves more
    than TOL (default 0.01) or the files do not pair."""
    from .characterise.libkeys import compare_libraries
    if len(args) not in (2, 3):
        raise SystemExit("usage: python -m udvolt libdiff OLD NEW [TOL]")
    try:
        tol = float(args[2]) if len(args) == 3 else 0.01
    except ValueError:
        raise SystemExit(f"udvolt libdiff: TOL {args[2]!r} is not a number") from None
    r = compare_libraries(_lib_texts(args[0]), _lib_texts(args[1]), tol)
    say(f"[libdiff] {args[1]} against {args[0]}, entry by entry (tolerance {tol:g})")
    say(f"[libdiff] {'kind':24s} {'entries':>8s} {'changed':>8s} {'largest':>10s}  where")
    for kind, k in sorted(r["kinds"].items()):
        say(f"[libdiff] {kind:24s} {k['entries']:8d} {k['changed']:8d} {k['max'] * 100:9.4f} %  {k['where']}")
    for ln in r["unpaired"]:
        say(f"[libdiff] does not pair: {ln}")
    for ln in r["past"][:50]:
        say(f"[libdiff] past {tol:g}: {ln}")
    total = sum(k["entries"] for k in r["kinds"].values())
    say(f"[libdiff] {total} entries, {len(r['past'])} past {tol:g}, {len(r['unpaired'])} not paired")
    if r["past"] or r["unpaired"] or not total:
        raise SystemExit(f"udvolt libdiff: {len(r['past'])} entries past {tol:g}, {len(r['unpaired'])} not paired"
                         + ("" if total else ", no entries compared"))


def synth_one(args):
    """python -m udvolt synth CDL CELL OUTDIR: one cell from any CDL file to GDS, LEF and
    generator netlist. The cell is built in memory, its views written to a temporary
    directory beside OUTDIR and renamed into OUTDIR only when all are written, so bad
    input leaves nothing."""
    from .synth import synthesise_file
    if len(args) != 3:
        raise SystemExit("usage: python -m udvolt synth CDL CELL OUTDIR")
    cdl, name, out = Path(args[0]), args[1], Path(args[2])
    writable_dir(out)   # fail on an unwritable OUTDIR before any work
    lay = synthesise_file(cdl, name)
    with staged() as st:
        write_cell_views(lay, st.dir(out))
    say(f"[synth] {name}: {lay.sites} sites -> {out}")


def run_block_step(names=()):
    """The two-domain block (udvolt.block.run): P&R, sign-off, STA, reports/block.md."""
    from .block.run import run_block
    return run_block(names)


def run_bench_step(names=()):
    """make bench (udvolt.bench): synthesis seconds per cell on both back ends beside
    the counted work, and the block's wall time: reports/bench.md; then the scaling
    bench (inverter chains, every logic cell): reports/synth_scaling.md."""
    from .bench import run_bench
    return run_bench(names)


STEPS = {"synth": synth_one, "cells": build_cells, "drc": run_drc, "lvs": run_lvs, "sim": run_sim,
         "shifter": run_shifter, "shifter-accept": run_shifter_accept, "sizing": run_sizing,
         "en-history": run_en_history,
         "sweep": lambda names=(): _issue9("sweep", names), "mc": lambda names=(): _issue9("mc", names), "lib": run_lib, "libcheck": run_libcheck, "block": run_block_step, "bench": run_bench_step, "report": lambda names=(): write_report(),
         "release": lambda names=(): run_release(names), "libdiff": run_libdiff,
         "libreport": lambda names=(): write_liberty_report("python -m udvolt libreport")}


def run_release(names=()):
    """make release VERSION=x.y.z: tag the version, refused while UNMET.md holds a row."""
    from .unmet import release
    if len(names) != 1:
        raise UnmetError("release: give one version, e.g. 'make release VERSION=0.2.0'")
    say(f"[release] tagged {release(names[0])}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in STEPS:
        raise SystemExit(f"usage: python -m udvolt {{{'|'.join(STEPS)}}} [args]")
    step, names = argv[0], argv[1:]
    # ngspice here is built with OpenMP; benches run side by side, one thread each
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    t0 = time.time()
    try:
        STEPS[step](names)
    except (NetlistError, RuleFileError, PlaceError, RouteError, OutputError, KitError, UnmetError,
            SpecError, VerifyError, EngineError) as exc:  # bad input, a missing build input or tool: one clear line
        raise SystemExit(f"udvolt {step}: {exc}")
    except Exception as exc:
        traceback.print_exc(file=sys.stderr)
        raise SystemExit(f"udvolt {step}: {exc}")
    say(f"[{step}] done in {time.time() - t0:.1f} s")
