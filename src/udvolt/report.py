"""reports/cells.md from the JSON records that make leaves in build/results."""
from __future__ import annotations

from .library import CELLS


def _d(r, corner):
    d = (r or {}).get("delay", {}).get(corner)
    return f"{d['rise_ps']:.0f} / {d['fall_ps']:.0f}" if d else "-"


def cells_report(cells, drc, lvs, sim) -> str:
    load = sim["load_ff"]
    out = ["# Udvolt row cells", "",
           "Written by `make report` from `make cells drc lvs sim` (build/results/*.json). "
           "Each cell is checked between two tap cells; the abutment array puts every cell "
           "beside every other in both orientations, in rows alternately flipped.", "",
           f"Delay: 50%-50%, A to output, 100 ps input ramp, {load:g} fF load, on the "
           "Magic-extracted netlist with parasitic capacitance for our cells and on the kit's "
           "SPICE netlist (no parasitics) for sky130_fd_sc_hd. Corners: tt 25 C 1.8 V, "
           "ss 100 C 1.6 V.", "",
           "| cell | sites | area um2 | devices (fingers) | Magic DRC | KLayout DRC | LVS | logic tt/ss | "
           "delay tt rise/fall ps | delay ss rise/fall ps |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CELLS:
        if c.shifter:
            continue
        k = cells[c.name]
        d = drc.get(f"{c.name}_tapped", {})
        s = sim["cells"].get(c.name, {})
        lv = lvs.get(c.name, {})
        if "logic" in s:
            logic = "/".join("pass" if s["logic"][k2]["pass"] else "FAIL" for k2 in ("tt", "ss"))
            if not c.inputs:
                logic += " (" + ", ".join(f"{s['logic'][k2]['level']:.3f} V" for k2 in ("tt", "ss")) + ")"
        elif "dc" in s:
            logic = f"{s['dc']['devices']} devices, {s['dc']['supply_current_a']:.1e} A"
        else:
            logic = "-"
        out.append(f"| {c.name} | {k['sites']} | {k['area']:.2f} | {k['devices']} ({k['fingers']}) | "
                   f"{d.get('magic', '-')} | {d.get('klayout', '-')} | "
                   f"{'match' if lv.get('match') else 'MISMATCH'} | {logic} | {_d(s, 'tt')} | {_d(s, 'ss')} |")
    a = drc.get("udvolt_abut_array", {})
    out += ["", f"Abutment array ({len(CELLS)} rows): Magic DRC {a.get('magic', '-')} errors, "
            f"KLayout sky130A_mr.drc {a.get('klayout', '-')} items.", "",
            "## Beside the kit (sky130_fd_sc_hd, 2.72 um rows)", "",
            "| cell | area um2 | kit cell | kit area um2 | ours tt rise/fall ps | kit tt rise/fall ps | "
            "ours ss | kit ss |", "|---|---|---|---|---|---|---|---|"]
    for c in CELLS:
        if not c.kit_peer or c.shifter:
            continue
        kit = sim["kit"][c.kit_peer]
        s = sim["cells"][c.name]
        out.append(f"| {c.name} | {cells[c.name]['area']:.2f} | {c.kit_peer} | {kit['area']:.2f} | "
                   f"{_d(s, 'tt')} | {_d(kit, 'tt')} | {_d(s, 'ss')} | {_d(kit, 'ss')} |")
    out += ["", "Pin access: every signal pin is li1 centred on met1 tracks; access points "
            "(track crossings where an mcon fits inside the pin) per pin: " +
            ", ".join(f"{c.name} {cells[c.name]['access_points']}" for c in CELLS if cells[c.name]['access_points']),
            ""]
    return "\n".join(out)
