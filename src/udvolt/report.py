"""reports/cells.md from the JSON records that make leaves in build/results."""
from __future__ import annotations

from .corners import ROW_SIM, corner as _corner
from . import kit as kitlef
from .library import CELLS
from .template import ROW_H, SITE_W

TT, SS = ROW_SIM


def _d(r, corner):
    d = (r or {}).get("delay", {}).get(corner)
    return f"{d['rise_ps']:.0f} / {d['fall_ps']:.0f}" if d else "-"


def _kit_sites(c) -> str:
    """The kit peer's width in its own sites, read from the kit LEF and tech LEF."""
    return str(kitlef.macro(c.kit_peer).sites) if c.kit_peer else "-"


def cells_report(cells, drc, lvs, sim) -> str:
    load = sim["load_ff"]
    out = ["# Udvolt row cells", "",
           "Written by `make report` from `make cells drc lvs sim` (build/results/*.json). "
           "Each cell is checked between two tap cells; the abutment array puts every cell "
           "beside every other in both orientations, in rows alternately flipped. 'kit sites': the "
           "sky130_fd_sc_hd peer's SIZE width over the width of its SITE, read from the kit's LEF and "
           f"tech LEF (src/udvolt/kit.py); our site is {SITE_W:g} um, our row {ROW_H:g} um.", "",
           f"Delay: 50%-50%, A to output, 100 ps input ramp, {load:g} fF load, on the "
           "Magic-extracted netlist with parasitic capacitance for our cells and on the kit's "
           "SPICE netlist (no parasitics) for sky130_fd_sc_hd. Corners: "
           + ", ".join(f"{_corner(k).label} {_corner(k).vddh:g} V" for k in ROW_SIM) + ".", "",
           "| cell | sites | kit sites | area um2 | devices (fingers) | Magic DRC | KLayout DRC | LVS | logic tt/ss | "
           "delay tt rise/fall ps | delay ss rise/fall ps |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CELLS:
        if c.shifter:
            continue
        k = cells[c.name]
        d = drc.get(f"{c.name}_tapped", {})
        s = sim["cells"].get(c.name, {})
        lv = lvs.get(c.name, {})
        if "logic" in s:
            logic = "/".join("pass" if s["logic"][k2]["pass"] else "FAIL" for k2 in ROW_SIM)
            if not c.inputs:
                logic += " (" + ", ".join(f"{s['logic'][k2]['level']:.3f} V" for k2 in ROW_SIM) + ")"
        elif "dc" in s:
            logic = f"{s['dc']['devices']} devices, {s['dc']['supply_current_a']:.1e} A"
        else:
            logic = "-"
        out.append(f"| {c.name} | {k['sites']} | {_kit_sites(c)} | {k['area']:.2f} | {k['devices']} ({k['fingers']}) | "
                   f"{d.get('magic', '-')} | {d.get('klayout', '-')} | "
                   f"{'match' if lv.get('match') else 'MISMATCH'} | {logic} | {_d(s, TT)} | {_d(s, SS)} |")
    a = drc.get("udvolt_abut_array", {})
    out += ["", f"Abutment array ({len(CELLS)} rows): Magic DRC {a.get('magic', '-')} errors, "
            f"KLayout sky130A_mr.drc {a.get('klayout', '-')} items.", "",
            "## Beside the kit (sky130_fd_sc_hd, 2.72 um rows)", "",
            "The kit's hd inverters and buffers pull up with sky130_fd_pr__pfet_01v8_hvt, ours with "
            "sky130_fd_pr__pfet_01v8 (read from the kit's SPICE netlist): that, not the layout, is why our "
            "rising edges are the faster ones at the same W. Our rows are 4.08 um against hd's 2.72 um, so "
            "every cell is larger; the buffers also keep their two stages on separate diffusions.", "",
            "| cell | area um2 | kit cell (output pin) | kit area um2 | ours tt rise/fall ps | kit tt rise/fall ps | "
            "ours ss | kit ss |", "|---|---|---|---|---|---|---|---|"]
    for c in CELLS:
        if not c.kit_peer or c.shifter:
            continue
        kit = sim["kit"][c.kit_peer]
        s = sim["cells"][c.name]
        out.append(f"| {c.name} | {cells[c.name]['area']:.2f} | {c.kit_peer} ({kitlef.output_pin(c.kit_peer)}) | {kit['area']:.2f} | "
                   f"{_d(s, TT)} | {_d(kit, TT)} | {_d(s, SS)} | {_d(kit, SS)} |")
    out += ["", "Pin access: every signal pin is li1 centred on met1 tracks; access points "
            "(track crossings where an mcon fits inside the pin) per pin: " +
            ", ".join(f"{c.name} {cells[c.name]['access_points']}" for c in CELLS if cells[c.name]['access_points']),
            ""]
    return "\n".join(out)


def _f(v, fmt="{:.3g}", none="-"):
    return none if v is None else fmt.format(v)


def shifter_csv(shifter) -> str:
    cols = ["cell", "corner", "area_um2", "vddl", "converts", "rise_ps", "fall_ps", "v_high", "v_low",
            "energy_fj", "energy_vddh_fj", "energy_vddl_fj", "leak_high_w", "leak_low_w", "min_vddl"]
    out = [",".join(cols)]
    for r in shifter["rows"]:
        out.append(",".join("" if r.get(c) is None else str(r.get(c)) for c in cols))
    return "\n".join(out) + "\n"


def shifter_plot(shifter, png):
    """Delay and energy against VDDL, ours and the kit's, at both corners."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(11, 4.2))
    for r in shifter["rows"]:
        pts = sorted((float(v), c) for v, c in r["curve"].items() if c["converts"] and c["rise_ps"] and c["fall_ps"])
        if not pts:
            continue
        label = f"{r['cell'].replace('sky130_fd_sc_hd__', 'kit ')} {r['corner']}"
        ls = "--" if r["kit"] else "-"
        ax1.plot([v for v, _ in pts], [(c["rise_ps"] + c["fall_ps"]) / 2e3 for _, c in pts], ls, marker="o",
                 ms=3, label=label)
        ax2.plot([v for v, _ in pts], [c["energy_fj"] for _, c in pts], ls, marker="o", ms=3, label=label)
    ax1.set_yscale("log")
    ax1.set_xlabel("VDDL (V)")
    ax1.set_ylabel("delay, mean of rise and fall (ns)")
    ax2.set_yscale("log")
    ax2.set_xlabel("VDDL (V)")
    ax2.set_ylabel("energy per transition (fJ)")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", alpha=0.3)
    ax2.legend(fontsize=7)
    fig.suptitle("Level shifters on extracted netlists: VDDH 1.8 V, 100 kHz, 20 x C_in load "
                 "(points where the cell converts)")
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def shifter_report(cells, shifter, sweep=None) -> str:
    load = shifter["load_f"] * 1e15
    out = ["# Level shifters: udvolt_lsdcvs beside the kit's lpflow_lsbuf_lh_isowell_tap", "",
           "Written by `make shifter report` (src/udvolt/flow.py `run_shifter`, benches in "
           "src/udvolt/characterise/shifter.py); the same rows are in level_shifter.csv, the plot in "
           "level_shifter_vs_vddl.png.", "",
           "Topology: ref. 000_639164b2297a667c Sec. II.A (input inverter in VDDL, pull-downs MN1/MN2, "
           "diode limiters MP1/MP2, cross pull-ups MP3/MP4, boosts MP5..MP8, split-input buffer MP9/MN3); "
           "every device's connection and the sentence that fixes it are in cells/udvolt_lsdcvs_*.cdl.", "",
           f"Bench: Magic-extracted netlist with parasitic C (ours) or the kit's SPICE netlist where it lies "
           f"(kit), VDDH 1.8 V, 100 kHz square input 0..VDDL with 1 ns edges, load 20 x C_in of udvolt_inv_1 "
           f"= {load:.2f} fF (C_in = {shifter['cin_f'] * 1e15:.3f} fF, measured by charge on the extracted "
           "inverter at tt 27 C). Corners: tt at 27 C, sf at -25 C. Delay: 50% of VDDL at A to 50% of VDDH "
           "at X. Energy: per transition, both supplies, mean of the rising and falling half periods "
           "(static current included). Leakage: end of each 5 us held half period. 'converts': X within 5% "
           "of both rails within half a period. Min VDDL: 100 mV scan down from 0.8 V (ours) or 1.8 V (kit) "
           "while the cell converts, then 10 mV steps. Time step: at most "
           f"{shifter.get('step_ps', 20)} ps around the input edges.", "",
           "| cell | corner | area um2 | converts 0.4 V | rise ns | fall ns | energy fJ (VDDH/VDDL) | "
           "leak A high / low nW | V(X) high / low | min VDDL V |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in shifter["rows"]:
        e = f"{r['energy_fj']:.0f} ({r['energy_vddh_fj']:.0f}/{r['energy_vddl_fj']:.1f})"
        mv = _f(r["min_vddl"], "{:.2f}", "none")
        out.append(f"| {r['cell'].replace('sky130_fd_sc_hd__', '')} | {r['corner']} | {r['area_um2']:.2f} | "
                   f"{'yes' if r['converts'] else 'NO'} | {_f(r['rise_ps'] and r['rise_ps'] / 1e3)} | "
                   f"{_f(r['fall_ps'] and r['fall_ps'] / 1e3)} | {e} | "
                   f"{r['leak_high_w'] * 1e9:.3g} / {r['leak_low_w'] * 1e9:.3g} | "
                   f"{r['v_high']:.3f} / {r['v_low']:.3f} | {mv} |")
    out += ["", "At each cell's own minimum VDDL:", "",
            "| cell | corner | min VDDL V | rise ns | fall ns | energy fJ |", "|---|---|---|---|---|---|"]
    for r in shifter["rows"]:
        m = r["at_min"]
        if m:
            out.append(f"| {r['cell'].replace('sky130_fd_sc_hd__', '')} | {r['corner']} | {r['min_vddl']:.2f} | "
                       f"{_f(m['rise_ps'] and m['rise_ps'] / 1e3)} | {_f(m['fall_ps'] and m['fall_ps'] / 1e3)} | "
                       f"{m['energy_fj']:.0f} |")
    out += ["", "## Reading the table", ""] + _shifter_findings(shifter)
    if sweep:
        out += ["", "## Sizing (make sweep, on the schematic)", "", sweep.strip()]
    out.append("")
    return "\n".join(out)


def _shifter_findings(shifter) -> list[str]:
    """Plain statements drawn from the rows: where ours works, where the kit's
    cells fail and where they are better."""
    rows = shifter["rows"]
    ours = [r for r in rows if not r["kit"]]
    kit = [r for r in rows if r["kit"]]
    out = []
    ok = all(r["converts"] for r in ours)
    out.append(f"- Ours, extracted: {'every drive converts' if ok else 'NOT every drive converts'} 0.4 V to "
               "1.8 V at tt/27 C and sf/-25 C. Worst high level "
               f"{min(r['v_high'] for r in ours):.3f} V, worst low level {max(r['v_low'] for r in ours):.4f} V. "
               f"Min VDDL {min(r['min_vddl'] for r in ours if r['min_vddl']):.2f}..."
               f"{max(r['min_vddl'] for r in ours if r['min_vddl']):.2f} V.")
    kc = [r for r in kit if r["converts"]]
    out.append(f"- The kit's lpflow_lsbuf_lh_isowell_tap cells convert 0.4 V at {len(kc)} of {len(kit)} "
               "corner/drive points; their lowest converting VDDL is "
               + ", ".join(f"{r['cell'][-5:]} {r['corner']} {_f(r['min_vddl'], '{:.2f} V', 'above 1.8 V')}"
                           for r in kit) + ".")
    ka = min(r["area_um2"] for r in kit)
    oa = min(r["area_um2"] for r in ours)
    out.append(f"- Where the kit is better: area ({ka:.2f} um2 against our {oa:.2f} um2, though double height), "
               f"leakage with A held low ({min(r['leak_low_w'] for r in kit) * 1e9:.3g} nW against our "
               f"{min(r['leak_low_w'] for r in ours) * 1e9:.3g} nW at best), and speed where it does convert "
               "(see the min-VDDL table).")
    worst = max(ours, key=lambda r: r["leak_high_w"])
    out.append(f"- Where ours is weak: with A held high at 0.4 V a static current flows from VDDH "
               f"({worst['leak_high_w'] * 1e9:.0f} nW at worst, {worst['cell']} {worst['corner']}; the held-high "
               "output stays a few per cent below VDDH at tt), most likely the cross pull-up fighting the "
               "0.4 V-driven pull-down; it dominates the energy per transition at 100 kHz, and delays are "
               "hundreds of ns. The paper's 60 pW / 93 fJ / 32 ns (180 nm, measured) are not reached.")
    return out
