"""Pin access: every signal pin offers at least two on-grid met1 access points.

An access point is a met1 track crossing (x on the vertical tracks, y on the
horizontal tracks of the template) where an li1-to-met1 contact lies wholly
inside the pin's li1, or that lies on the pin's own met1, and where a met1
landing pad (the contact with the kit's met1.4 overlap, and met1.5 in one
direction, either way round) clears every other met1 shape of the cell, rails
included, by met1.2.  Counted from the LEF
alone; OpenROAD's own pin access is the cross-check (udvolt.block.pin_access_openroad).

    python -m udvolt.verify.pin_access LEF        # one line per cell, rc 1 below the minimum
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from ..gates import gate
from ..rules import rule_table
from ..template import ROW_H, SITE_W, TRACK_PITCH, TRACK_X0, TRACK_Y0
from .lef_layout import EPS, LefError, LefMacro, read_lef

MIN_ACCESS = 2
PIN_LAYER = "li1"


@gate("pin-access", "every signal pin at least MIN_ACCESS = 2 on-grid met1 access points")
def enough_access(points: int, minimum: int = MIN_ACCESS) -> bool:
    """The verdict on one pin's count of access points."""
    return points >= minimum


def _inside(inner, rects) -> bool:
    """``inner`` wholly covered by the union of ``rects``."""
    import gdstk
    if any(r[0] - EPS <= inner[0] and r[1] - EPS <= inner[1] and inner[2] <= r[2] + EPS
           and inner[3] <= r[3] + EPS for r in rects):
        return True
    box = gdstk.rectangle(inner[:2], inner[2:])
    rest = gdstk.boolean(box, [gdstk.rectangle(r[:2], r[2:]) for r in rects], "not", precision=1e-4)
    return sum(p.area() for p in rest) < 1e-6


def _gap(a, b) -> float:
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def crossings(width: float):
    kx = 0
    while (x := round(TRACK_X0 + kx * SITE_W, 4)) < width:
        ky = 0
        while (y := round(TRACK_Y0 + ky * TRACK_PITCH, 4)) < ROW_H:
            yield x, y
            ky += 1
        kx += 1


def _pin_crossings(mac: LefMacro):
    """Per signal pin: [(x, y, blocker)] for every track crossing whose contact fits
    in the pin's li1; blocker is None for an access point, else what stops it
    (the other met1 RECT closest to the pad, or "row edge")."""
    r = rule_table()
    c = r.value("mcon.1") / 2
    enc, enc_end = r.value("met1.4"), r.value("met1.5")
    space = r.value("met1.2")
    # landing pads: (half width, half height) with met1.5 along x or along y
    pads = ((c + enc_end, c + enc), (c + enc, c + enc_end))
    out = {}
    for pin in mac.signal_pins:
        li = [rc for lay, rc in pin.rects if lay == PIN_LAYER]
        own = [rc for lay, rc in pin.rects if lay == "met1"]
        # every met1 shape that is not this pin's: other pins (rails too) and OBS
        m1 = [rc for p in mac.pins.values() if p is not pin for lay, rc in p.rects if lay == "met1"]
        m1 = [o for o in m1 + [rc for lay, rc in mac.obs if lay == "met1"] if o not in own]
        found = []
        for x, y in crossings(mac.size[0]):
            # an li1-to-met1 contact inside the pin's li1, or the pin's own met1 under the crossing
            on_met1 = any(o[0] - EPS <= x <= o[2] + EPS and o[1] - EPS <= y <= o[3] + EPS for o in own)
            if not on_met1 and not _inside((x - c, y - c, x + c, y + c), li):
                continue
            blocker = "row edge"
            for hx, hy in pads:
                pad = (x - hx, y - hy, x + hx, y + hy)
                # the pad must not stick out of the cell's rows onto a neighbour's rail
                if pad[1] < -EPS or pad[3] > ROW_H + EPS:
                    continue
                near = [o for o in m1 if _gap(pad, o) < space - EPS]
                if not near:
                    blocker = None
                    break
                blocker = min(near, key=lambda o: _gap(pad, o))
            found.append((x, y, blocker))
        out[pin.name] = found
    return out


def access_points(mac: LefMacro) -> dict[str, list[tuple[float, float]]]:
    """{signal pin: [(x, y) on-grid met1 access points]} counted from the LEF."""
    return {p: [(x, y) for x, y, b in v if b is None] for p, v in _pin_crossings(mac).items()}


def check_lef(lef: Path, names=None, minimum: int = MIN_ACCESS) -> dict[str, dict]:
    """{cell: {"points": {pin: n}, "faults": [...]}} for every MACRO with signal pins."""
    macros = read_lef(lef)
    res = {}
    for name in names or sorted(macros):
        mac = macros.get(name)
        if mac is None:
            res[name] = {"points": {}, "faults": [f"{lef}: no MACRO {name}"]}
            continue
        cross = _pin_crossings(mac)
        pts = {p: [(x, y) for x, y, b in v if b is None] for p, v in cross.items()}
        faults = []
        for p, v in pts.items():
            if not enough_access(len(v), minimum):
                why = sorted({f"met1 {b}" if isinstance(b, tuple) else b for _, _, b in cross[p] if b})
                faults.append(f"{name}.{p}: {len(v)} on-grid met1 access point(s), need {minimum}"
                              + (f" (blocked by {'; '.join(why[:2])})" if why else " (no track crossing fits the pin)"))
        res[name] = {"points": {p: len(v) for p, v in pts.items()}, "faults": faults}
    return res


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        raise SystemExit("usage: python -m udvolt.verify.pin_access LEF [cell ...]")
    try:
        res = check_lef(Path(argv[0]), argv[1:] or None)
    except LefError as exc:
        raise SystemExit(f"pin_access: {exc}")
    for name, r in res.items():
        print(f"[pins]  {name:16s} {r['points']} {'ok' if not r['faults'] else 'FAIL: ' + '; '.join(r['faults'])}")
    raise SystemExit(1 if any(r["faults"] for r in res.values()) else 0)


if __name__ == "__main__":
    main()


# ------------------------------------------------------------ OpenROAD's view
_OR_TCL = """read_lef {tech}
read_lef {cells}
read_verilog {verilog}
link_design pa_top
initialize_floorplan -site {site} -die_area {{0 0 {dw} {dh}}} -core_area {{{x0} {y0} {cx} {cy}}}
source {tracks}
{places}
set_routing_layers -signal met1-met5
pin_access -min_access_points {minimum}
foreach inst [[ord::get_db_block] getInsts] {{
  foreach it [$inst getITerms] {{
    set mt [$it getMTerm]
    if {{[$mt getSigType] ne "SIGNAL"}} continue
    set aps [$it getPrefAccessPoints]
    if {{[llength $aps] == 0}} {{ puts "UDVOLT_PA [[$inst getMaster] getName] [$mt getName] none" }}
    foreach ap $aps {{ puts "UDVOLT_PA [[$inst getMaster] getName] [$mt getName] [$ap getPoint]" }}
  }}
}}
puts UDVOLT_PA_DONE
"""


def _openroad_run(tech_lef: Path, cells_lef: Path, cells: list, wd: Path, minimum: int):
    """One pin_access run: ({cell: {pin: (x, y)}}, [(cell, pin) OpenROAD cannot reach])."""
    from ..template import SITE_NAME
    from ._run import ToolFailedError, find_tool, run_tool
    lines, places = ["module pa_top ();"], []
    for k, m in enumerate(cells):
        conns = ", ".join(f".{p.name}(n{k}_{p.name})" for p in m.signal_pins)
        lines.append(f"  wire {', '.join(f'n{k}_{p.name}' for p in m.signal_pins)};")
        lines.append(f"  {m.name} u{k} ({conns});")
        # one cell per unflipped (even) row of the core
        places.append(f"place_inst -name u{k} -location {{{2 * SITE_W:.3f} {(2 * k + 1) * ROW_H:.3f}}} -status FIRM")
    lines.append("endmodule")
    (wd / "pa_top.v").write_text("\n".join(lines) + "\n")
    width = max(m.size[0] for m in cells) + 4 * SITE_W
    rows = 2 * len(cells) + 1
    (wd / "pa.tcl").write_text(_OR_TCL.format(
        tech=tech_lef, cells=cells_lef, verilog=wd / "pa_top.v", site=SITE_NAME, tracks=wd / "tracks.tcl",
        dw=round(width + 2 * SITE_W, 3), dh=round((rows + 2) * ROW_H, 3), x0=SITE_W, y0=ROW_H,
        cx=round(SITE_W + width, 3), cy=round((rows + 1) * ROW_H, 3), places="\n".join(places), minimum=minimum))
    run = run_tool([find_tool("openroad"), "-no_init", "-exit", "pa.tcl"], wd, "pa.log", check_rc=False)
    # DRT stops at the pins it cannot reach (DRT-0073)
    blocked = [(c, p) for p, c in re.findall(r"DRT-0073\] No access point for \S+/(\S+) \((\S+)\)", run.output)]
    if "UDVOLT_PA_DONE" not in run.output and not blocked:
        raise ToolFailedError("openroad pin_access did not run to its end", run.log)
    pref: dict[str, dict] = {m.name: {} for m in cells}
    for line in run.output.splitlines():
        tok = line.split()
        if tok[:1] == ["UDVOLT_PA"] and tok[3] != "none":
            pref[tok[1]][tok[2]] = (int(tok[3]) / 1000, int(tok[4]) / 1000)
    return pref, blocked


def openroad_check(tech_lef: Path, cells_lef: Path, tracks_tcl: str, workdir: Path,
                   minimum: int = MIN_ACCESS) -> dict[str, dict]:
    """OpenROAD's pin access on one unflipped instance of every cell with signal pins.

    {cell: {"preferred": {pin: (x, y)}, "beyond_pin": {...}, "faults": [...]}}:
    a fault is a pin OpenROAD finds no access for, or whose preferred access
    point is not on a met1 track crossing; "beyond_pin" lists preferred points
    on the grid that the LEF count leaves out because the contact would reach
    past the pin's li1.  When DRT stops at unreachable pins
    the run is repeated without those cells, so every cell gets an answer."""
    from ._run import prepare_workdir
    wd = prepare_workdir(workdir)
    (wd / "tracks.tcl").write_text(tracks_tcl)
    macros = read_lef(cells_lef)
    todo = [m for m in macros.values() if m.signal_pins]
    ours = {m.name: access_points(m) for m in todo}
    pref: dict[str, dict] = {}
    blocked: dict[str, list] = {}
    while todo:
        got, stop = _openroad_run(tech_lef, cells_lef, todo, wd, minimum)
        for c, p in stop:
            blocked.setdefault(c, []).append(p)
        if not stop:
            pref.update(got)
        todo = [m for m in todo if m.name not in blocked] if stop else []
    res = {}
    for name, pts in ours.items():
        faults = [f"{name}.{p}: OpenROAD finds no access point" for p in blocked.get(name, [])]
        grid = set(crossings(macros[name].size[0]))
        beyond = {}
        for p, ap in pref.get(name, {}).items():
            if not any(abs(ap[0] - x) < EPS and abs(ap[1] - y) < EPS for x, y in grid):
                faults.append(f"{name}.{p}: OpenROAD's access point {ap} is not on a met1 track crossing")
            elif not any(abs(ap[0] - x) < EPS and abs(ap[1] - y) < EPS for x, y in pts[p]):
                # on the grid, but its via's li1 reaches past the pin: OpenROAD
                # allows that, the LEF count does not (it is the stricter one)
                beyond[p] = ap
        res[name] = {"preferred": pref.get(name, {}), "blocked": blocked.get(name, []),
                     "beyond_pin": beyond, "faults": faults}
    return res
