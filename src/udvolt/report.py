"""reports/cells.md from the JSON records that make leaves in build/results."""
from __future__ import annotations

import re

from .corners import ROW_SIM, corner as _corner
from . import kit as kitlef
from .gates import gate
from .library import CELLS
from .template import ROW_H, SITE_W, max_tap_pitch_sites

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
           "| cell | sites | kit sites | widened | synth s | area um2 | devices (fingers) | Magic DRC | KLayout DRC | LVS | "
           "logic tt/ss | delay tt rise/fall ps | delay ss rise/fall ps |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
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
        elif "sequential" in s:   # the clocked bench (characterise/sequential.py)
            logic = "clocked " + "/".join("pass" if s["sequential"][k2]["pass"] else "FAIL" for k2 in ROW_SIM)
        elif "dc" in s:
            logic = f"{s['dc']['devices']} devices, {s['dc']['supply_current_a']:.1e} A"
        else:
            logic = "-"
        out.append(f"| {c.name} | {k['sites']} | {_kit_sites(c)} | {k.get('widened', '-')} | {k.get('synth_s', '-')} | "
                   f"{k['area']:.2f} | {k['devices']} ({k['fingers']}) | "
                   f"{d.get('magic', '-')} | {d.get('klayout', '-')} | "
                   f"{'match' if lv.get('match') else 'MISMATCH'} | {logic} | {_d(s, TT)} | {_d(s, SS)} |")
    a = drc.get("udvolt_abut_array", {})
    tp = drc.get("udvolt_tap_pitch_array", {})
    widened = sum(1 for c in CELLS if cells[c.name].get("widened"))
    out += ["", f"Abutment array ({len(CELLS)} rows): Magic DRC {a.get('magic', '-')} errors, "
            f"KLayout sky130A_mr.drc {a.get('klayout', '-')} items. Tap-pitch array (each logic cell "
            f"midway between tap cells {max_tap_pitch_sites()} sites apart, README 'Taps'): Magic DRC "
            f"{tp.get('magic', '-')} errors (latch-up LU.2/LU.3 included), KLayout {tp.get('klayout', '-')} items.",
            "", f"Cells the router had to widen: {widened} of {len(CELLS)} ('widened': sites added; "
            "'synth s': synthesis time in `make cells`).", "",
            "## Beside the kit (sky130_fd_sc_hd, 2.72 um rows)", "",
            "The kit's hd inverters and buffers pull up with sky130_fd_pr__pfet_01v8_hvt, ours with "
            "sky130_fd_pr__pfet_01v8 (read from the kit's SPICE netlist): that, not the layout, is why our "
            "rising edges are the faster ones at the same W. Our rows are 4.08 um against hd's 2.72 um, so "
            "every cell is larger in area, though no wider in sites.", "",
            "| cell | area um2 | kit cell (output pin) | kit area um2 | ours tt rise/fall ps | kit tt rise/fall ps | "
            "ours ss | kit ss |", "|---|---|---|---|---|---|---|---|"]
    for c in CELLS:
        if not c.kit_peer or c.shifter or c.sequential:   # sequential timing beside the kit: issue 20
            continue
        kit = sim["kit"][c.kit_peer]
        s = sim["cells"][c.name]
        out.append(f"| {c.name} | {cells[c.name]['area']:.2f} | {c.kit_peer} ({kitlef.output_pin(c.kit_peer)}) | {kit['area']:.2f} | "
                   f"{_d(s, TT)} | {_d(kit, TT)} | {_d(s, SS)} | {_d(kit, SS)} |")
    out += [""] + shifter_area_table(cells, drc, lvs)
    out += ["", "## Every arc (delay bench)", "",
            f"Each input to each output, the other inputs at the first values that let it through, "
            f"{load:g} fF, rise / fall ps (the table above shows the first arc).", "",
            f"| cell | arc | {_corner(TT).label} | {_corner(SS).label} |", "|---|---|---|---|"]
    for c in CELLS:
        for label, per in sim["cells"].get(c.name, {}).get("arcs", {}).items():
            out.append(f"| {c.name} | {label} | {_d({'delay': per}, TT)} | {_d({'delay': per}, SS)} |")
    out += ["", "Pin access: every signal pin is li1 centred on met1 tracks; access points "
            "(track crossings where an mcon fits inside the pin) per pin: " +
            ", ".join(f"{c.name} {cells[c.name]['access_points']}" for c in CELLS if cells[c.name]['access_points']),
            ""]
    return "\n".join(out)


def _f(v, fmt="{:.3g}", none="-"):
    return none if v is None else fmt.format(v)


SHIFTER_COLS = ["cell", "corner", "required", "area_um2", "vddl", "load_f", "converts", "settle_rise_s",
                "settle_fall_s", "ok", "rise_ps", "fall_ps", "delay_ps", "v_high", "v_low", "energy_fj",
                "energy_vddh_fj", "energy_vddl_fj", "standby_high_w", "standby_low_w", "min_vddl"]


SHIFTER_SITES_ASKED = 20    # issue 7: each udvolt_lsdcvs drive at most this many sites wide


@gate("shifter-sites", f"each udvolt_lsdcvs drive at most {SHIFTER_SITES_ASKED} sites wide (issue 7)")
def shifter_sites_within_ask(sites: int) -> bool:
    return sites <= SHIFTER_SITES_ASKED


def sized_shifters() -> list[str]:
    """The cells issue 7's width applies to: every drive of udvolt_lsdcvs (not the enabled ones)."""
    return [c.name for c in CELLS if c.name.startswith("udvolt_lsdcvs_") and "_en_" not in c.name]


def shifter_area_table(cells, drc, lvs) -> list[str]:
    """The level shifters' size beside the kit's lpflow_lsbuf cells, the kit's
    width, height and site read from its LEF and tech LEF (src/udvolt/kit.py)."""
    rows = [c for c in CELLS if c.shifter or "enabled_shifter" in c.tags]
    out = ["## Level shifters beside the kit's lpflow_lsbuf cells", "",
           f"Issue 7 asks for at most {SHIFTER_SITES_ASKED} sites per udvolt_lsdcvs drive. Ours are one "
           f"{ROW_H:g} um row high; the kit's lpflow_lsbuf_lh_isowell_tap cells are double-height sky130_fd_sc_hd "
           "cells (their SIZE and SITE from the kit's LEF). 'ratio': our area over the kit's.", "",
           "| cell | sites | widened | synth s | area um2 | Magic DRC | KLayout DRC | LVS | kit cell | kit sites x height um "
           "| kit area um2 | ratio |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in rows:
        k = cells[c.name]
        d = drc.get(f"{c.name}_tapped", {})
        lv = lvs.get(c.name, {})
        kit = kitlef.macro(c.kit_peer) if c.kit_peer else None
        kcols = (f"{kit.name} | {kit.sites} x {kit.height:g} | {kit.area:.2f} | {k['area'] / kit.area:.2f}"
                 if kit else "- | - | - | -")
        out.append(f"| {c.name} | {k['sites']} | {k.get('widened', '-')} | {k.get('synth_s', '-')} | {k['area']:.2f} | "
                   f"{d.get('magic', '-')} | {d.get('klayout', '-')} | {'match' if lv.get('match') else 'MISMATCH'} | "
                   f"{kcols} |")
    out += ["", "Figures not yet met are in UNMET.md."]
    return out


def shifter_csv(shifter) -> str:
    out = [",".join(SHIFTER_COLS + ["load16_converts", "load16_delay_ps", "load16_energy_fj"])]
    for r in shifter["rows"]:
        l16 = r.get("load16") or {}
        out.append(",".join("" if v is None else str(v) for v in
                            [r.get(c) for c in SHIFTER_COLS]
                            + [l16.get("converts"), l16.get("delay_ps"), l16.get("energy_fj")]))
    return "\n".join(out) + "\n"


def shifter_plot(shifter, png):
    """Standby power, delay and energy per transition against VDDL, one panel
    row per corner, ours (X1) and the kit's tap_1 (points where the cell converts)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corners = []
    for r in shifter["rows"]:
        if r.get("curve") and r["corner"] not in corners:
            corners.append(r["corner"])
    fig, axes = plt.subplots(len(corners), 3, figsize=(13, 2.6 * len(corners)), squeeze=False)
    for i, cn in enumerate(corners):
        ax1, ax2, ax3 = axes[i]
        for r in shifter["rows"]:
            if r["corner"] != cn or not r.get("curve"):
                continue
            pts = sorted((float(v), c) for v, c in r["curve"].items())
            label = r["cell"].replace("sky130_fd_sc_hd__", "kit ")
            ls = "--" if r["kit"] else "-"
            sb = [(v, c["standby_nw"]) for v, c in pts if c.get("standby_nw")]
            ax1.plot([v for v, _ in sb], [p for _, p in sb], ls, marker="o", ms=3, label=label)
            ok = [(v, c) for v, c in pts if c["converts"] and c["delay_ps"]]
            ax2.plot([v for v, _ in ok], [c["delay_ps"] / 1e3 for _, c in ok], ls, marker="o", ms=3, label=label)
            ax3.plot([v for v, _ in ok], [c["energy_fj"] for _, c in ok], ls, marker="o", ms=3, label=label)
        ax1.set_ylabel(f"{_corner(cn).label}\nstandby nW (worse state)")
        ax2.set_ylabel("delay ns (mean rise/fall)")
        ax3.set_ylabel("energy / transition fJ")
        for ax in (ax1, ax2, ax3):
            ax.set_yscale("log")
            ax.grid(True, which="both", alpha=0.3)
            ax.set_xlabel("VDDL (V)")
        ax3.legend(fontsize=7)
    fig.suptitle(f"Level shifters on extracted netlists: VDDH 1.8 V, 100 kHz, {shifter['load_f'] * 1e15:.1f} fF "
                 "(delay and energy where the cell converts)")
    fig.tight_layout()
    fig.savefig(png, dpi=60)
    plt.close(fig)


def _us(v):
    if v is None:
        return "-"
    return "never" if v == float("inf") else f"{v * 1e6:.2f}"


def _ns(ps):
    return "-" if ps is None else f"{ps / 1e3:.1f}"


def _ns3(ps):
    return "-" if ps is None else f"{ps / 1e3:.3g}"


def shifter_report(cells, shifter, sweep=None) -> str:
    load = shifter["load_f"] * 1e15
    req = shifter.get("required", [])
    tmax = shifter.get("settle_max_s", 5e-6) * 1e6
    out = ["# Level shifters: udvolt_lsdcvs beside the kit's lpflow_lsbuf_lh_isowell_tap", "",
           "Written by `make shifter report` (src/udvolt/flow.py `run_shifter`, bench "
           "src/udvolt/characterise/shifter.py `shifter_bench`, corners src/udvolt/corners.py); the same "
           "rows are in level_shifter.csv, the plots in level_shifter_vs_vddl.png.", "",
           "Topology: An Ultra-Low Voltage Energy Efficient Level Shifter Sec. II.A (input inverter in VDDL, pull-downs MN1/MN2, "
           "diode limiters MP1/MP2, cross pull-ups MP3/MP4, boosts MP5..MP8, split-input stage MP9/MN3, "
           "regenerated by a two-stage buffer since issue 17); "
           "every device's connection and the sentence that fixes it are in cells/udvolt_lsdcvs_*.cdl.", "",
           f"Bench: Magic-extracted netlist with parasitic C (ours) or the kit's SPICE netlist where it lies "
           f"(kit), VDDH 1.8 V, VDDL 0.4 V, load 20 x C_in of udvolt_inv_1 = {load:.2f} fF (C_in = "
           f"{shifter['cin_f'] * 1e15:.3f} fF by charge on the extracted inverter at tt 27 C). One transient: "
           "a 100 kHz part (1 ns edges; delay 50% VDDL at A to 50% VDDH at X; energy per transition = "
           "both supplies over the half period after each edge, mean of rise and fall; 'converts' = X "
           "within 5% of its rail at the end of every half period), then the rise held 50 us and the fall "
           "held 50 us: settling = from the edge until X stays within 5% of its rail and the VDDH current "
           "within 2x its final value; standby = the final currents (mean of the last 1 us) x their "
           f"supplies, the worse input state. 'ok' = converts and settles within {tmax:g} us. Required "
           f"corners: {', '.join(_corner(c).label for c in req)}; the others are reported. Min VDDL: "
           "bisection at 10 mV on 'converts' of the 100 kHz part alone (no held step: so it can lie below "
           "a 0.4 V point whose level after the 50 us hold fails). Time step: at most "
           f"{shifter.get('step_ps', 20)} ps around the input edges, Gear integration.", "",
           "| cell | corner | ok | converts | settle rise / fall us | delay ns (rise/fall) | energy fJ | "
           "standby nW (A high / low) | V(X) high / low | min VDDL V | 16 fF: delay ns, energy fJ |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in shifter["rows"]:
        l16 = r.get("load16") or {}
        sb = (f"{r['standby_high_w'] * 1e9:.3g} / {r['standby_low_w'] * 1e9:.3g}"
              if r.get("standby_high_w") is not None else "-")
        c16 = (f"{_ns(l16.get('delay_ps'))}, {l16['energy_fj']:.0f}" if l16.get("converts") else
               ("no" if l16 else "-"))
        corner = _corner(r["corner"]).label + (" (req.)" if r["corner"] in req else "")
        out.append(f"| {r['cell'].replace('sky130_fd_sc_hd__', '')} | {corner} | "
                   f"{'yes' if r['ok'] else 'NO'} | {'yes' if r['converts'] else 'no'} | "
                   f"{_us(r['settle_rise_s'])} / {_us(r['settle_fall_s'])} | "
                   f"{_ns(r['delay_ps'])} ({_ns(r['rise_ps'])}/{_ns(r['fall_ps'])}) | {r['energy_fj']:.0f} | "
                   f"{sb} | {r['v_high']:.3f} / {r['v_low']:.3f} | {_f(r.get('min_vddl'), '{:.2f}', 'none')} | "
                   f"{c16} |")
    out += ["", "## Reading the table", ""] + _shifter_findings(shifter)
    out += _fanout_section(shifter) + _before_after_section(shifter)
    if sweep:
        out += ["", "## Sizing (make sizing, on the schematic)", "", sweep.strip()]
    out.append("")
    return "\n".join(out)


def _fanout_section(shifter) -> list[str]:
    """Issue 17: each product drive into 4 extracted udvolt_inv_1 plus a capacitor."""
    from .characterise import fanout as fo
    rows = [r for r in shifter["rows"] if r.get("fanout")]
    if not rows:
        return []
    f0 = rows[0]["fanout"]
    out = ["", "## Into a real fan-out (issue 17)", "",
           f"Bench: src/udvolt/characterise/fanout.py `fanout_bench`: X into {fo.FANOUT} extracted "
           f"{fo.RECEIVER} inputs plus {f0['cap_f'] * 1e15:.2f} fF, {f0['load_f'] * 1e15:.2f} fF in all (the "
           "acceptance's load), VDDL 0.4 V, the 100 kHz part of the shifter bench, run once to find X's edges "
           f"and again with {fo.FINE_PS:g} ps time points within {fo.WINDOW_S * 1e9:g} ns of each. X's 10-90 % "
           "transitions beside those of the drive's udvolt_buf into the same load (1 ns input edges); the "
           "shifter's energy per conversion (its two supplies, static current included); the receivers' "
           f"(their own supply from {fo.RCV_BEFORE_S * 1e9:g} ns before X leaves its rail to {fo.RCV_AFTER_S * 1e9:g} "
           "ns after it arrives, less "
           "their final current over that time: what the conversion makes them draw); the total, beside the shifter's own figure before issue 17 "
           f"({fo.BEFORE_CSV.name}, 54 fF bare capacitor) and the paper's {fo.PAPER_FJ:g} fJ. Gates: "
           f"transitions at most {fo.TRANSITION_RATIO_MAX:g} x the buffer's where it converts; receivers at "
           f"most {fo.RECEIVER_SHARE_MAX * 100:g} % of the shifter's and the total at most "
           f"{fo.TOTAL_RATIO_MAX:g} x before, at the required corners; misses are rows of UNMET.md.", "",
           "| cell | corner | converts | X rise / fall ns | buffer rise / fall ns | shifter fJ | receivers fJ "
           "| total fJ | before fJ (shifter alone) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        f = r["fanout"]
        out.append(f"| {r['cell']} | {_corner(r['corner']).label} | {'yes' if f['converts'] else 'no'} | "
                   f"{_ns3(f['x_rise_ps'])} / {_ns3(f['x_fall_ps'])} | {_ns3(f['buf_rise_ps'])} / "
                   f"{_ns3(f['buf_fall_ps'])} ({f['buffer']}) | {f['e_shifter_fj']:.0f} | "
                   f"{f['e_receivers_fj']:.1f} | {f['e_total_fj']:.0f} | {_f(f['before_fj'], '{:.0f}')} |")
    return out


def _before_after_section(shifter) -> list[str]:
    """Issue 17's bound on the new output stage: conversion, settling, standby and min VDDL at
    every corner no worse than before it by more than 10 %."""
    import csv
    from .characterise import fanout as fo
    before = {}
    with open(fo.BEFORE_CSV) as fh:
        for b in csv.DictReader(fh):
            before[(b["cell"], b["corner"])] = b
    out = ["", "## Before and after issue 17 (the bench above, 54 fF bare capacitor)", "",
           f"Before: {fo.BEFORE_CSV.name} (make shifter at a4c9f86, the split buffer driving X). "
           "Settling us (the slower edge), standby nW (the worse held state), min VDDL V; a figure more than 10 % "
           "worse is a shifter-regress row of UNMET.md.", "",
           "| cell | corner | converts before / after | settle before / after us | standby before / after nW "
           "| min VDDL before / after V |", "|---|---|---|---|---|---|"]

    def fl(v):
        return float(v) if v not in ("", None) else None
    for r in shifter["rows"]:
        b = before.get((r["cell"], r["corner"]))
        if b is None or r.get("fanout_only"):
            continue
        sb0 = max(fl(b["standby_high_w"]) or 0, fl(b["standby_low_w"]) or 0) * 1e9
        s0 = max(fl(b["settle_rise_s"]), fl(b["settle_fall_s"]))
        out.append(f"| {r['cell'].replace('sky130_fd_sc_hd__', '')} | {_corner(r['corner']).label} | "
                   f"{'yes' if b['converts'] == 'True' else 'no'} / {'yes' if r['converts'] else 'no'} | "
                   f"{_us(s0)} / {_us(r['settle_s'])} | {sb0:.3g} / {_f(r.get('standby_nw'))} | "
                   f"{_f(fl(b['min_vddl']), '{:.2f}', 'none')} / {_f(r.get('min_vddl'), '{:.2f}', 'none')} |")
    return out


def _shifter_findings(shifter) -> list[str]:
    """Plain statements drawn from the rows."""
    rows = shifter["rows"]
    req = set(shifter.get("required", []))
    ours = [r for r in rows if not r["kit"] and not r.get("rival")]
    rivals = [r for r in rows if r.get("rival")]
    kit = [r for r in rows if r["kit"]]
    out = []
    fails = [r for r in ours if r["corner"] in req and not r["ok"]]
    out.append("- Ours, extracted, required corners: " + (
        "every drive converts 0.4 V and settles." if not fails else
        f"{len(fails)} of {len([r for r in ours if r['corner'] in req])} drive/corner points do not both "
        "convert and settle within the half period."))
    tt1 = next((r for r in ours if r["cell"].endswith("_1") and r["corner"] == "tt"), None)
    if tt1:
        out.append(f"- X1 at tt/27: standby {tt1['standby_nw'] or 0:.3g} nW (the worse held state, both "
                   f"supplies), energy {tt1['energy_fj']:.0f} fJ per transition, delay {_ns(tt1['delay_ps'])} "
                   f"ns, min VDDL {_f(tt1.get('min_vddl'), '{:.2f} V', 'none')}.")
    out.append("- What misses issue 6's targets (conversion and settling at the required corners; energy, "
               "standby and min VDDL at tt) is listed in UNMET.md, which make shifter-accept keeps equal to "
               "what it measures.")
    if rivals:
        rc = [r for r in rivals if r["converts"]]
        chk = [r for r in rivals if (r.get("rival_check") or {}).get("converts")]
        v = next((r["rival_check"]["vddl"] for r in rivals if r.get("rival_check")), None)
        out.append(f"- Rivals (issue 9: {', '.join(sorted({r['cell'] for r in rivals}))}; reported, not gated at "
                   f"0.4 V): convert 0.4 V at {len(rc)} of {len(rivals)} cell/corner points"
                   + (f"; {_f(v, '{:g} V', '-')} (the acceptance's gate for them) at {len(chk)} of {len(rivals)}"
                      if v is not None else "") + ".")
    if kit:
        kc = [r for r in kit if r["converts"]]
        out.append(f"- The kit's lpflow_lsbuf_lh_isowell_tap cells convert 0.4 V at {len(kc)} of {len(kit)} "
                   "corner/drive points; their lowest converting VDDL: "
                   + ", ".join(f"{r['cell'][-5:]} {r['corner']} {_f(r.get('min_vddl'), '{:.2f} V', 'above 1.8 V')}"
                               for r in kit) + ".")
    return out


def _max(a, b):
    return None if a is None or b is None else max(a, b)


def sweep_report(sweep, required) -> str:
    """reports/level_shifter_sizing.md from build/results/sweep.json."""
    def row(r, pre=()):
        cells = list(pre) + [r["label"], _f(r.get("sites"), "{}", "no route")]
        for c in required:
            x = r["results"].get(c)
            cells.append("-" if not x else
                         f"{'ok' if x['ok'] else 'NO'} {_us(x['settle_s'])} "
                         f"({_us(_max(x['settle_x_rise_s'], x['settle_x_fall_s']))}) / {x['energy_fj']:.0f}")
        tt = r["results"].get("tt") or {}
        cells.append(_f(tt.get("standby_nw"), "{:.3g}"))
        return "| " + " | ".join(cells) + " |"

    hdr = (["candidate", "sites"] + [f"{_corner(c).label}: ok, settle (X alone) us / fJ" for c in required]
           + ["tt standby nW"])
    out = [f"Written by `make sizing` (src/udvolt/characterise/shifter.py `sweep_sizes`, "
           "`probe_input_stage`): the schematic written apart from the layout with every device folded as the layout "
           f"draws it (binned models), VDDL 0.4 V, {sweep['load_f'] * 1e15:.0f} fF, the shifter bench with "
           "the held step at every required corner at once. Ranking: required corners failing, worst "
           "settling time, then tt settling time and energy. Sites: the candidate's X1 cell as the "
           "synthesiser places and routes it (one 4.08 um row, 0.46 um sites).", "",
           "Labels: mn<MN1/MN2 W, lvt, 0.85 um fingers>_i<MNI flavour><MNI W>-<MPI W>_d<MP1/MP2 flavour><L>"
           "_pu<MP3/MP4 flavour><L>_b<MP5/MP7 flavour><MP6/MP8 flavour><W><switch gates: n = NL/NH, "
           "nn = NLL/NHH>_o<MP9>-<MN3>; flavours s = plain, h = hvt, l = lvt.", "",
           "| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
    out += [row(r) for r in sweep["table"]]
    out += ["", "Variants of the best three, reported apart and never chosen (issue 6): pfet_01v8_lvt "
            "limiter and boost diodes (_dl/_bl), and an ideal VDDL inverter (_idealin: AN = VDDL - A, "
            "which tells the core's limits from the inverter's):", "", "| " + " | ".join(hdr) + " |",
            "|" + "---|" * len(hdr)]
    out += [row(r) for r in sweep.get("variant_table", [])]
    out += ["", "Output buffer per drive (load n x):", "", "| drive | " + " | ".join(hdr) + " |",
            "|" + "---|" * (len(hdr) + 1)]
    out += [row(r, (f"X{r['drive']}",)) for r in sweep["buffer_table"]]
    out += ["", "## Area against the corners (issue 7: at most 20 sites)", ""] + _area_findings(sweep, required)
    ext = sweep.get("extracted")
    if ext:
        out += ["", f"Extracted (Magic, parasitic C; {sweep['extracted_load_f'] * 1e15:.2f} fF, the acceptance's "
                "load): the chosen core first, then the narrowest cores that miss issue 6's gate on the schematic at no "
                "more required corners than it does, each "
                "with the chosen X1 output buffer. Per corner: converts at 100 kHz, settling "
                "us, delay ns, energy fJ, standby nW.", "",
                "| X1 cell | sites | " + " | ".join(_corner(c).label for c in required) + " |",
                "|---|---|" + "---|" * len(required)]
        for r in ext:
            out.append(f"| {r['label']} | {r['sites']} | " + " | ".join(
                f"{'yes' if x['converts'] else 'no'}, {_us(x['settle_s'])}, {_f(x['delay_ps'] and x['delay_ps'] / 1e3, '{:.0f}')}, "
                f"{x['energy_fj']:.0f}, {_f(x['standby_nw'], '{:.3g}')}" for x in (r["results"][c] for c in required))
                + " |")
        from .characterise.shifter import corners_missed
        ref = corners_missed(ext[0]["results"])
        keep = [r for r in ext[1:] if corners_missed(r["results"]) <= ref]
        out += ["", f"- Extracted, the chosen X1 is {ext[0]['sites']} sites and misses issue 6's gate at {ref} of "
                f"{len(required)} required corners; of the {len(ext) - 1} narrower cells, "
                + (", ".join(f"{r['label']} ({r['sites']} sites)" for r in keep) if keep else "none")
                + " miss(es) it at no more; the narrowest extracted cell is "
                f"{min(r['sites'] for r in ext)} sites, against issue 7's 20."]
    out += ["", f"Result: {sweep['reason']}.", ""]
    p = sweep.get("probe")
    if p:
        out += [f"Input stage of the best candidate ({p['label']}), per corner: the VDDL inverter's "
                "currents (MPI charging AN, MNI discharging it, at |Vgs| = VDDL, |Vds| = VDDL/2), the charge "
                "AN takes (C(AN)), the time the inverter needs to move AN by VDDL/2, MN1 at Vgs = VDDL, "
                "Vds = 0.9 V, and AN 5 us after the held rise / fall (A high: AN should be 0; A low: VDDL).",
                "", "| corner | I(MPI) A | I(MNI) A | C(AN) fF | AN rise needs us | AN fall needs us | "
                "I(MN1) A | AN 5 us after rise / fall V | NH, NHH, NL, NLL 5 us after rise V |",
                "|---|---|---|---|---|---|---|---|---|"]
        for cn, v in p["corners"].items():
            pr = v["probes"]
            out.append(f"| {_corner(cn).label} | {v['i_mpi_a']:.3g} | {v['i_mni_a']:.3g} | "
                       f"{v['c_an_f'] * 1e15:.2f} | {v['t_an_rise_s'] * 1e6:.3g} | {v['t_an_fall_s'] * 1e6:.3g} | "
                       f"{v['i_mn1_a']:.3g} | {pr.get('an_hi', 0):.3f} / {pr.get('an_lo', 0):.3f} | "
                       + ", ".join(f"{pr.get(k + '_hi', 0):.2f}" for k in ("nh", "nhh", "nl", "nll")) + " |")
    out += ["", "## The physics the levers follow", "",
            "- A rising: MN1 (nfet_01v8_lvt, Vgs = VDDL) sinks current from NH; the left pull-up is MP3 "
            "(gate NLL, held a diode drop of MP2 above NL) and the left boost MP6 + diode MP5 (MP6 gated "
            "by NL). NH can only fall by MP1's diode drop while MP3 holds NHH; that drop is what turns "
            "the right boost MP8 on (MP1 and MP8 form a mirror: an hvt MP8 against a plain MP1 passes "
            "a small fraction of MN1's current, a plain one about as much). The right side then rises, NLL "
            "cuts MP3 and NL cuts MP6; NL rises through MP2 as a diode, so its last part is a "
            "logarithmic tail and the left boost's current with it.",
            "- Settling includes the supply current falling within 2x of its final (picoampere) value: "
            "a node charged through a diode approaches its end with a current of about C x n kT/q / t, "
            "so the tail lasts C x n kT/q / I_final, longest at the cold corners.",
            "- The VDDL inverter (MPI/MNI at 0.4 V) drives AN, MN2's gate: at sf/-25 its pfet, at "
            "fs/-25 its nfet, sit deep in subthreshold; AN's charge comes mostly from MN2's gate, so a "
            "wide input pair slows AN while a narrow one cannot discharge NH in time at fs/-25.",
            "- Levers searched: input pair W (whole 0.85 um fingers), the inverter's nfet flavour and "
            "both its widths, the limiter diodes' flavour and L, the boost switches' flavour and L, the "
            "keepers' L, the boost diodes' flavour, the boost switches' gate node (NL/NH as the text "
            "says 'As NH discharges ... the pull-up boost of right branch turns ON', or NLL/NHH, which "
            "Fig. 1 would also allow)."]
    out += ["", "## What the search shows", ""] + _sweep_findings(sweep, required)
    out += ["", "## Chosen (cells/udvolt_lsdcvs_*.cdl)", ""]
    for n, sz in sweep["chosen"].items():
        out.append(f"- X{n}: " + ", ".join(f"{k}={v}" for k, v in sz.items()))
    return "\n".join(out) + "\n"


def _area_findings(sweep, required, target: int = 20) -> list[str]:
    """Which candidates fit ``target`` sites, and what the narrowest ones do at
    the corners: the area/performance trade the sizing leaves."""
    from .characterise.shifter import meets_gate
    rows = [r for r in sweep["table"] if r.get("results") and r.get("sites")]
    if not rows:
        return ["- No candidate carries a synthesised width."]
    fit = [r for r in rows if r["sites"] <= target]
    gated = [r for r in rows if meets_gate(r["results"])]
    out = [f"- Widths over the {len(rows)} candidates: {min(r['sites'] for r in rows)} to "
           f"{max(r['sites'] for r in rows)} sites; {len(fit)} fit within {target}.",
           f"- {len(gated)} candidates meet issue 6's gate (conversion within every half period and "
           f"settling within 5 us at every required corner: `shifter.meets_gate`) on the schematic, which is "
           f"optimistic (the extracted cells settle later); the narrowest of them is "
           + (f"{min(r['sites'] for r in gated)} sites." if gated else "none.")]
    best = min(r["key"][0] for r in rows)
    peers = [r for r in rows if r["key"][0] == best]
    if not gated:
        out.append(f"- Closest: {len(peers)} candidates miss the gate at {best} of the {len(required)} required "
                   f"corners (the chosen core's count, the fewest); the narrowest of them is "
                   f"{min(r['sites'] for r in peers)} sites:")
    for r in sorted(gated or peers, key=lambda r: (r["sites"], r["key"]))[:5]:
        res = r["results"]
        out.append(f"- {r['label']}: {r['sites']} sites, "
                   + ", ".join(f"{_corner(c).label} {'converts' if res[c]['converts'] else 'no'} "
                               f"{_us(res[c]['settle_s'])} us" for c in required) + ".")
    return out


def _sweep_findings(sweep, required) -> list[str]:
    """Statements drawn from the sweep's rows: which lever moves which corner,
    and where the required corners are lost."""
    rows = [r for r in sweep["table"] if r.get("results")]
    out = []

    def n_ok(rs, c):
        return sum(1 for r in rs if r["results"][c]["ok"])

    out.append("- Candidates meeting each required corner (of %d): " % len(rows)
               + ", ".join(f"{_corner(c).label} {n_ok(rows, c)}" for c in required) + ".")
    for key, name, vals in (("diode_model", "limiter diodes MP1/MP2", ("pfet_01v8", "pfet_01v8_hvt")),
                            ("sw_model", "boost switches MP6/MP8", ("pfet_01v8", "pfet_01v8_hvt")),
                            ("mni_model", "input inverter nfet MNI", ("nfet_01v8", "nfet_01v8_lvt"))):
        parts = []
        for v in vals:
            g = [r for r in rows if r["sizing"][key] == v]
            if g:
                parts.append(f"{v}: " + ", ".join(f"{_corner(c).label} {n_ok(g, c)}/{len(g)}" for c in required))
        out.append(f"- By {name}: " + "; ".join(parts) + ".")
    for c in required:
        fin = [r["results"][c]["settle_s"] for r in rows if r["results"][c]["settle_s"] is not None]
        best = min(fin) if fin else None
        out.append(f"- {_corner(c).label}: shortest settling over all candidates {_us(best)} us.")
    ideal = [r for r in sweep.get("variant_table", []) if r["sizing"].get("ideal_input") and r.get("results")]
    for r in ideal:
        out.append(f"- With an ideal VDDL inverter ({r['label']}): "
                   + ", ".join(f"{_corner(c).label} {'ok' if r['results'][c]['ok'] else 'NO'} "
                               f"{_us(r['results'][c]['settle_s'])} us" for c in required)
                   + ": what the core alone reaches.")
    p = sweep.get("probe")
    if p:
        for c, v in p["corners"].items():
            out.append(f"- {_corner(c).label}, the best candidate's VDDL inverter: MPI {v['i_mpi_a']:.3g} A, "
                       f"MNI {v['i_mni_a']:.3g} A into C(AN) {v['c_an_f'] * 1e15:.2f} fF: AN needs "
                       f"{v['t_an_rise_s'] * 1e6:.3g} us to rise and {v['t_an_fall_s'] * 1e6:.3g} us to fall by "
                       f"VDDL/2 (the bound is {sweep.get('settle_max_s', 5e-6) * 1e6:g} us for the whole cell); "
                       f"MN1 sinks {v['i_mn1_a']:.3g} A.")
    return out


def _nums(s: str) -> list[float]:
    """A Liberty values or index string's numbers."""
    return [float(x) for x in s.replace('"', "").split(",")]


def negative_power_counts(root) -> dict:
    """Of a parsed Liberty file's output internal_power tables (rise_power, fall_power under a
    related_pin): how many, how many hold an entry below zero, how many are wholly below zero, how
    many such entries, and the lowest with where it is."""
    n = {"tables": 0, "with_negative": 0, "wholly_negative": 0, "entries": 0, "worst": (0.0, "")}
    for c in root.groups("cell"):
        for p in c.groups("pin"):
            for g in p.groups("internal_power"):
                if g.attr("related_pin") is None:
                    continue
                for t in g.groups("rise_power") + g.groups("fall_power"):
                    vals = [v for r in t.attr("values").args for v in _nums(r)]
                    below = [v for v in vals if v < 0]
                    n["tables"] += 1
                    n["entries"] += len(below)
                    n["with_negative"] += bool(below)
                    n["wholly_negative"] += bool(vals) and len(below) == len(vals)
                    if below and min(below) < n["worst"][0]:
                        w = g.attr("when")
                        n["worst"] = (min(below), f"{c.args[0]} {g.attr('related_pin').value}->{p.args[0]}"
                                      f"{' when ' + w.value if w else ''} {t.name}")
    return n


STEP_PAST = re.compile(r"^(\S+) (\S+) (.+?): (\w+), line \d+: (\S+) -> (\S+) \(([\d.]+) %\)$")
STEP_SECTION = "## Time step: every step halved"
STEP_GROUP_HEAD = "| UNMET.md id | entries past | largest move | where |"


# what the step check found and what was done about it (README, Liberty: 'Time steps', 'Charges')
STEP_STUDY = [
    "What moved, and what was changed. At d7b7e4e the same run found 192 entries past 1 % in 70 groups: "
    "every level shifter's pin capacitance (1.5-7.7 %), the enabled shifters' input-pin energies (up to 187 %) "
    "and falling-output energies of logic cells near zero (1.0-5.2 %). The shifters' entries were charges "
    "summed by the trapezoidal rule over currents Gear had integrated, and a measure's 7 digits and a string's "
    "6 over a 256 us span that carries 1e-13 C of leakage: at 73ac8e7 they were read from integrators Gear "
    "integrates too, at full precision, a shifter's input ramp cut in 4 pieces (README, 'Charges'; "
    "tests/test_table_deck_charge.py holds both on a probe of known charges), and 33 entries in 14 groups "
    "were left.",
    "",
    "Those 33, and what was changed for them (each found on single table points in scratch decks of one "
    "cell and corner written from the characteriser's own, at every step halved and halved again; the "
    "scripts are not kept):",
    "",
    "- udvolt_lsdcvs_en_2's A rise at ss (7 entries, 2.4-3.1 %): -44 aJ beside 0.83 pJ of leakage over its "
    "256 us span. The transient's settled supply power sat -3.4e-15 W off the operating point's at full "
    "step and +2.0e-15 W at half, constant from 50 us after the edge to the span's end: 1e-6 of the leakage, "
    "1.4 aJ over the span. A level shifter's energy is now counted beyond the transient's own current over "
    "the span's last fifth (README, 'Measures'; tests/test_table_deck_charge.py: the probe's aJ edge to 1e-4 "
    "that way too).",
    "- udvolt_xnor2_1's A fall at tt (line 121, up to 5.2 %): the level after each edge had two corners, where "
    "each span's last two fifths start, put there so that their charges start on a time point. A corner is a "
    "breakpoint, where ngspice restarts at first order, and the trapezoidal rule's step-to-step ripple left "
    "from the 17 ps edge stayed in the charge summed across it: -0.45 aJ at the corner 24 ns after the edge, "
    "at every step size. Without the corners the entry moved 0.13 %.",
    "- the logic cells' falling-output energies near zero (1.0-3.9 %): what is left of charges stored in and "
    "returned through VDDH during the edge (udvolt_nand2_1's A fall at ss, 0.65 ns and 1.3 fF: -9.5 aJ beside "
    "1.7 fJ that flows out and back in the first 0.8 ns). Two errors, each some 1e-4 of that charge: the "
    "trajectory's truncation error, which grew over the ramp's middle as the step squared (-9.49, -9.66, "
    "-9.70, -9.72 aJ with every step halved three times), and Newton's, a noise from point to point that "
    "did not shrink with the step (udvolt_xor2_1's B fall at ss: 3.20, 3.16 and 3.10 aJ at TRTOL 0.125, 0.03 "
    "and 0.0046, and 3.11, 3.11 and 3.16 with every step halved). "
    "A logic cell now runs at RELTOL 2e-5 and TRTOL 0.625 (the same truncation-error control, "
    "which scales with their product, and Newton's tolerance five times tighter), and its table points whose "
    "energy is below 0.3 of the largest in its table line, or in a line whose largest is below 0.1 of its "
    "table's, run again at RELTOL / 2 and TRTOL / 6 (README, 'Energies near zero, run again'). With every "
    "cell at every corner, every step halved, the near-zero points at TRTOL / 8 left udvolt_xor2_1's B fall at "
    "ss at 1.09 % and at TRTOL / 12 udvolt_xnor2_1's A fall at tt at 1.05 % (a move of 0.03 aJ, Newton's noise "
    "from point to point), each the one entry past; the largest move above, under 1 %, is that noise's size. "
    "At the tighter RELTOL ngspice "
    "stopped at ramp corners ('timestep too small': udvolt_a21oi_2 at ss and ff, udvolt_o21ai_2 and "
    "udvolt_buf_1 at ff), Newton's test failing on a source's current, a sum of capacitor currents whose "
    "round-off grows as the step shrinks: each input now drives its pin through 1 Ohm, and the transients "
    "run at ABSTOL 1e-12 A (the leakage's operating points at 1e-15 A and RELTOL 1e-4, as before: at RELTOL "
    "2e-5 udvolt_nand3_2's at ff and gmin 1e-21 S went to nW). Tried and left: the near-zero points at "
    "TRTOL / 27 (stopped at a ramp's first corner, udvolt_inv_2 at ff, on the VDDH sense source's current), "
    "1 mOhm between each supply's sense source and the cell (its round-off, 1000 S against fA, moved a tie "
    "cell's leakage to -0.4 pW), TRTOL / 10 on every point (2.1x the time points, and the noise left), Gear "
    "of order 3 to 6 (no better than order 2).",
]


def step_groups(past: list[str]) -> dict:
    """The step check's entries past its tolerance (build/bench/liberty_step.json "past") grouped by
    corner, cell and entry ('liberty-step <corner> <cell> <entry>', a pin's capacitance as
    '<attr> pin <name>'): {id: (count, largest %, its line)}.  A line it cannot read raises."""
    out: dict = {}
    for ln in past:
        m = STEP_PAST.match(ln)
        if not m:
            raise ValueError(f"build/bench/liberty_step.json: a 'past' entry not of the form "
                             f"'<corner> <cell> <group>: <entry>, line N: a -> b (x %)': {ln!r}")
        cn, cell, group, attr, pct = m.group(1), m.group(2), m.group(3), m.group(4), float(m.group(7))
        pin = re.fullmatch(r"pin \((\w+)\)", group)
        key = f"liberty-step {cn} {cell} {attr}" + (f" pin {pin.group(1)}" if pin else "")
        n, worst, where = out.get(key, (0, -1.0, ""))
        out[key] = (n + 1, pct, ln) if pct > worst else (n + 1, worst, where)
    return out


def read_step_groups(report_text: str) -> dict | None:
    """The groups reports/liberty.md's time step section lists ({id: entries past}); None when the
    section says the check was not run.  A section missing or a row it cannot read raises."""
    i = report_text.find(STEP_SECTION)
    if i < 0:
        raise ValueError(f"reports/liberty.md: no section {STEP_SECTION!r}")
    j = report_text.find("\n## ", i + 1)
    sec = report_text[i:j if j >= 0 else len(report_text)]
    if "Not run for this report" in sec:
        return None
    if STEP_GROUP_HEAD not in sec:
        raise ValueError(f"reports/liberty.md: the step section has no table {STEP_GROUP_HEAD!r}")
    rows = sec.split(STEP_GROUP_HEAD, 1)[1].strip().splitlines()[1:]
    out = {}
    for r in rows:
        if not r.startswith("|"):
            break
        cells = [c.strip() for c in r.strip("|").split("|")]
        if cells[0] == "(none)":
            continue
        m = re.fullmatch(r"`(liberty-step [^`]+)`", cells[0])
        if not m or not cells[1].isdigit():
            raise ValueError(f"reports/liberty.md: a step group row it cannot read: {r!r}")
        out[m.group(1)] = int(cells[1])
    return out


KIT_POWER_COMPARISON = "sky130_fd_sc_hd"   # the kit's library whose tt Liberty the report counts beside ours


def rest_section(rest: dict, cns: list) -> list[str]:
    """reports/liberty.md's table of each held input pin's energies: the Liberty's (steady toggling, the
    history rule) beside the same edges from DC (a pin at rest: its bound), from lib/udvolt.rest.json."""
    out = ["", "## Input-pin energy: toggling against a pin at rest", "",
           "Every Liberty edge follows the opposite edge of its input T_H earlier (`udvolt_history_ns`, README "
           "'The history rule'): steady toggling, what a power tool multiplies by the toggle rate. Beside it the "
           "same edges from DC, each pin held at its level long enough for every node to settle: the bound for a "
           "pin at rest. fJ at the input slew shown, the outputs held by `when` (lib/udvolt.rest.json, written by "
           "`make lib`).", "",
           "| corner | cell | pin | when | slew ns | rise toggling | rise from DC | fall toggling | fall from DC | "
           "fall from DC / toggling |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cn in cns:
        for cell in sorted(rest):
            for pin, r in sorted(rest[cell].get(cn, {}).items()):
                (tr, tf), (dr, df) = r["toggling"], r["rest"]
                ratio = f"{df / tf:.2f}" if tf else "-"
                out.append(f"| {_corner(cn).liberty} | {cell} | {pin} | {r['when'] or '-'} | {r['slew_ns']:g} | "
                           f"{tr * 1e3:.4g} | {dr * 1e3:.4g} | {tf * 1e3:.4g} | {df * 1e3:.4g} | {ratio} |")
    return out


def liberty_report(record, libs, point, step=None, check=None, command="make report", rest=None) -> str:
    """reports/liberty.md: the libcheck results per corner (lint, OpenSTA), the independent
    re-simulation (``check``: its section's lines), the internal-power entries below zero, the
    time step check (``step``: build/bench/liberty_step.json) and every timing group of every
    cell (each state of the other inputs its own, issue 19) at one table point per corner.
    ``record``: build/results/lib.json; ``libs``: corner -> Liberty path; ``point``: the
    (slew, load) indices shown."""
    from pathlib import Path

    from .verify.liberty_lint import parse
    i, j = point
    cns = list(libs)


    groups: dict = {}
    negatives: dict = {}
    for cn, path in libs.items():
        root = parse(Path(path).read_text())
        negatives[cn] = negative_power_counts(root)
        for c in root.groups("cell"):
            for p in c.groups("pin"):
                for g in p.groups("timing"):
                    w = g.attr("when")
                    key = (c.args[0], g.attr("related_pin").value, p.args[0], w.value if w else "",
                           g.attr("timing_sense").value)
                    rise = g.groups("cell_rise")[0]
                    d = {t.name: [_nums(r) for r in t.attr("values").args] for t in g.groups("cell_rise")
                         + g.groups("cell_fall")}
                    d["slew"] = _nums(" ".join(rise.attr("index_1").args))[i]
                    d["load"] = _nums(" ".join(rise.attr("index_2").args))[j]
                    groups.setdefault(key, {})[cn] = d
    from .corners import kit_lib_dir
    kit_path = kit_lib_dir(KIT_POWER_COMPARISON) / "lib" / f"{KIT_POWER_COMPARISON}__tt_025C_1v80.lib"
    kit = negative_power_counts(parse(kit_path.read_text()))    # a missing kit file stops the report
    out = ["# Liberty (make lib)", "",
           f"Written by `{command}` from lib/*.lib, build/results/lib.json (`make lib`: "
           "src/udvolt/characterise/liberty.py, checked by `libcheck`) and, where it was run, "
           "build/bench/liberty_step.json (`python -m udvolt bench step`). Level shifters: their data input "
           "swings 0..VDDL, the library's voltage_map VDDL at that corner.", "",
           "| corner | VDDH V | VDDL V | lint | OpenSTA | cells | worst arrival ns |", "|---|---|---|---|---|---|---|"]
    for cn in cns:
        r = record.get(cn, {})
        c = _corner(cn)
        out.append(f"| {c.liberty} | {c.vddh:g} | {c.vddl:g} | {'clean' if not r.get('lint') else len(r['lint'])} | "
                   f"{'ok' if r.get('sta_ok') else 'FAIL'} | {r.get('cells', '-')} | {r.get('arrival_ns', '-')} |")
    if check:
        out += [""] + list(check)
    if rest is not None:
        out += rest_section(rest, cns)
    out += ["", "## Internal power below zero", "",
            "An edge's energy holds the charge its input couples into the supply rails, which the opposite edge "
            "returns (README, Liberty): an entry is below zero where that charge is more than what the edge draws "
            "besides. The specification, [liberty] power_pair_floor_pj, holds rise_power + fall_power of each arc "
            "and input pin at or above its floor at every table point (the lint, gate `liberty-power-sign`); one "
            "edge alone may be below zero, as in the kit's own Liberty. These counts are information.", "",
            "| corner | output power tables | with an entry below zero | wholly below zero | entries below zero | "
            "lowest entry pJ | where |",
            "|---|---|---|---|---|---|---|"]
    for name, n in [(_corner(cn).liberty, negatives[cn]) for cn in cns] + [(f"the kit's {kit_path.name}", kit)]:
        out.append(f"| {name} | {n['tables']} | {n['with_negative']} | {n['wholly_negative']} | {n['entries']} | "
                   f"{n['worst'][0]:.4g} | {n['worst'][1] or '-'} |")
    out += ["", STEP_SECTION, ""]
    if step:
        at = f" at {step['commit']}" if step.get("commit") else ""
        out += [f"`{step['command'].strip()}`{at} over {len(step['cells'])} cells at {', '.join(step['corners'])}: every "
                f"entry characterised again with every time step halved (the maximum step halved and the "
                f"truncation-error tolerance TRTOL divided by 8), against the entry at full step; gate "
                f"`liberty-step`, within {step['tol']:.0%} (relative to the larger value, near zero to 1 % of "
                f"its line's largest). {step['seconds']['full']:.0f} s at full step, "
                f"{step['seconds']['half']:.0f} s at half (that run's wall seconds: decks the deck cache held were read, "
                f"not simulated); {len(step['past'])} entries past, "
                f"{len(step['unpaired'])} not paired.", "",
                "| entry kind | entries | largest move | where |", "|---|---|---|---|"]
        for kind, k in sorted(step["kinds"].items()):
            out.append(f"| {kind} | {k['entries']} | {k['max'] * 100:.3f} % | {k['where']} |")
        past = step_groups(step["past"])
        out += [""] + STEP_STUDY
        out += ["", "Entries past the tolerance, per corner, cell and entry (each an UNMET.md row, "
                "tests/test_liberty_step.py):", "", STEP_GROUP_HEAD, "|---|---|---|---|"]
        out += [f"| `{k}` | {n} | {w:.2f} % | {where} |" for k, (n, w, where) in sorted(past.items())] \
            or ["| (none) | 0 | - | - |"]
    else:
        out.append("Not run for this report (`python -m udvolt bench step` writes build/bench/liberty_step.json); "
                   "CI holds udvolt_inv_1 at tt to it (tests/test_liberty_step.py).")
    out += ["", "## Every timing group at one table point", "",
            f"cell_rise / cell_fall ns at input slew index {i} and load index {j} of each table (the load "
            "scales with the drive); one row per timing group: related pin, output, `when`, sense.", "",
            "| cell | arc | when | sense | slew ns | load pF | "
            + " | ".join(f"{_corner(cn).liberty} rise / fall ns" for cn in cns) + " |",
            "|---|---|---|---|---|---|" + "---|" * len(cns)]
    for (cell, pin, o, w, sense), per in sorted(groups.items()):
        d0 = per.get(cns[0]) or next(iter(per.values()))
        vals = [f"{per[cn]['cell_rise'][i][j]:.4g} / {per[cn]['cell_fall'][i][j]:.4g}" if cn in per else "-"
                for cn in cns]
        out.append(f"| {cell} | {pin}->{o} | {w or '-'} | {sense} | {d0['slew']:g} | {d0['load']:g} | "
                   + " | ".join(vals) + " |")
    out.append("")
    return "\n".join(out)


def en_history_section(rec) -> list[str]:
    """reports/level_shifter.md's section from build/results/en_history.json (flow.run_en_history)."""
    from .characterise import enable_history as eh
    from .flow import EN_HISTORY_SECTION
    rows = rec["rows"]
    out = [EN_HISTORY_SECTION, "",
           f"Written by `{rec['command']}` at {rec['commit']} (src/udvolt/characterise/enable_history.py): "
           "each enabled shifter's extracted netlist (parasitic C) at the Liberty corners, each corner's VDDH and "
           f"VDDL, X into {rec['load_f'] * 1e15:.2f} fF (the acceptance's load), gmin 1e-15 S. Delay: EN's 50 % "
           "rise to X's 50 % rise with A high at the end; EN's edges "
           f"{eh.EDGE_S * 1e12:g} ps, A's {eh.A_EDGE_S * 1e9:g} ns (0-100 %); time step at most "
           f"{eh.MAX_STEP_S * 1e9:g} ns, {eh.FINE_S * 1e12:g} ps for {eh.FINE_WINDOW_S * 1e9:g} ns after every edge. "
           "Histories: EN low from the DC operating point (A high); EN high from DC, low for T, high again; "
           "EN low and A low from DC, A rising T before EN; EN low with A low for 190 ns, EN rising T after A rose.",
           ""]
    cells = sorted({r["cell"] for r in rows})
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    labels = list(dict.fromkeys(r["history"] for r in rows))
    for cell in cells:
        out += [f"{cell}, EN to X (ns):", "", "| history | " + " | ".join(corners) + " |",
                "|---|" + "---|" * len(corners)]
        by = {(r["corner"], r["history"]): r for r in rows if r["cell"] == cell}
        for lab in labels:
            cellv = []
            for cn in corners:
                r = by.get((cn, lab))
                if r is None:
                    cellv.append("-")
                elif r["delay_s"] is None:
                    cellv.append(r["status"])
                else:
                    cellv.append(f"{r['delay_s'] * 1e9:.1f}")
            out.append(f"| {lab} | " + " | ".join(cellv) + " |")
        out.append("")
        for cn in corners:
            rs = [r for r in rows if r["cell"] == cell and r["corner"] == cn]
            w = eh.slowest(rs)
            timed = [r["delay_s"] for r in rs if r["delay_s"] is not None]
            if w is None or not timed:
                continue
            lo, hi = min(timed), max(timed)
            dc = next((r for r in rs if r["kind"] == "dc"), None)
            dc_txt = (f"; EN low from DC {dc['delay_s'] * 1e9:.1f} ns, {(hi - dc['delay_s']) / hi * 100:.1f} % "
                      "below the slowest" if dc and dc["delay_s"] is not None and w["delay_s"] is not None else "")
            out.append(f"- {cn}: slowest after '{w['history']}' "
                       + (f"({w['delay_s'] * 1e9:.1f} ns){dc_txt}; all timed histories {lo * 1e9:.1f}-"
                          f"{hi * 1e9:.1f} ns, a spread of {(hi - lo) / hi * 100:.1f} % of the slowest."
                          if w["delay_s"] is not None else f"({w['status']})."))
        out.append("")
    gaps, spreads = [], []
    for cell in cells:
        for cn in corners:
            rs = [r for r in rows if r["cell"] == cell and r["corner"] == cn]
            w, dc = eh.slowest(rs), next((r for r in rs if r["kind"] == "dc"), None)
            if w and dc and w["delay_s"] is not None and dc["delay_s"] is not None:
                gaps.append((w["delay_s"] - dc["delay_s"]) / w["delay_s"])
                fast = min(r["delay_s"] for r in rs if r["delay_s"] is not None)
                spreads.append((w["delay_s"] - fast) / w["delay_s"])
    if gaps:
        out += [f"The EN-low state is the same whatever came before it once EN has been low a few ns (every "
                "internal node but A's inverter output held by a device): the slowest history is EN low long "
                "enough to settle, as from the DC operating point, and 'EN low from DC' is within "
                f"{max(gaps) * 100:.1f} % of the slowest at every cell and corner. The Liberty EN arc's stimulus: "
                "the DC operating point with EN low and A high (A at the corner's VDDL), then EN rises. Shorter "
                f"EN-low pulses (2-20 ns) and EN rising within 20 ns of A are faster, by up to {max(spreads) * 100:.1f} %.", ""]
    return out
