"""reports/block.md from build/results/block.json (written by `make block`)."""
from __future__ import annotations

from pathlib import Path


def _rules(d: dict) -> str:
    return ", ".join(f"{k} x{v}" for k, v in sorted(d.items())) or "-"


def write_block_report(r: dict, out: Path) -> Path:
    fp = r["floorplan"]
    c = r["core_um"]
    lines = [
        "# Two-domain block: placed, routed and signed off",
        "",
        "Written by `make block` (`python -m udvolt block`); every figure below comes from that run.",
        "The design (tests/cases/block/mvtop.v, .upf) is generated from library.py: "
        f"{r['chains']} chains from the low domain (VDDL) through a level shifter and an isolation clamp "
        "into the 1.8 V domain, with tie, tap and fill cells. Flow: src/udvolt/block/flow.tcl (plain OpenROAD).",
        "",
        f"**Result: {'PASS' if r['pass'] else 'FAIL'}**"
        + ("" if r["pass"] else f" (gates failed: {', '.join(g for g, ok in r['verdicts'].items() if not ok)})"),
        "",
        "| what | value |",
        "|---|---|",
        f"| core | {c[2] - c[0]:.2f} x {c[3] - c[1]:.2f} um, {fp['rows']} rows; low domain {fp['low_sites']} sites, "
        f"gap {fp['gap_sites']} sites, top {fp['top_sites']} sites |",
        f"| utilisation (cells incl. taps / core area, fillers excluded) | {100 * r['utilisation']:.2f} % |",
        f"| detailed-route violations | {r['drt_violations']} |",
        f"| wire length | {r['wire_length_um']:.0f} um |",
        f"| check_power_grid | {', '.join(f'{k} {v}' for k, v in sorted(r['power_grid'].items()))} |",
        f"| Magic drc(full) on the merged GDS | {r['magic_drc']} ({_rules(r['magic_rules'])}) |",
        f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {r['klayout_drc']} ({_rules(r['klayout_rules'])}) |",
        f"| netgen LVS (VDDH, VDDL, VSS as pins) | {'match' if r['lvs_match'] else 'MISMATCH'}: "
        f"{r['lvs_summary'].splitlines()[0]} |",
    ]
    lines.append(f"| detailed-route iterations (-droute_end_iter {r['limits']['drt_end_iter']}) "
                 f"| {r['drt_iterations']} |")
    lines.append(f"| global placement: Nesterov iterations (initial place capped at "
                 f"{r['limits']['gpl_initial_iter']}) | {r['gpl_iterations']} |")
    lines.append(f"| floorplan probes (at most {r['limits']['max_floorplan_probes']}) | {r['floorplan_probes']} |")
    lines.append(f"| library cells not used | {', '.join(r['unused_cells']) or 'none'} |")
    if r["pin_access_faults"]:
        lines.append(f"| pins with fewer than 2 on-grid access points | {'; '.join(r['pin_access_faults'])} |")
    lines += ["", "## What the floorplan does about the real cells' FEOL", "",
              "- The domains sit side by side (low on the left), with a gap of nwell.2a rounded up to sites, "
              "so the VDDL and VDDH n-wells never meet; nothing is placed in the gap.",
              "- Every row ends in an end cap tap on both sides (tapcell -endcap_master; flow.tcl for any "
              "PD_LOW row tapcell leaves empty): cells whose diffusion or narrow n-well reach their edge had "
              "no neighbour at a domain edge (Magic diff/tap.8, nwell.1, nwell.4, LU.2/LU.3).",
              "- Every shifter has a tap abutting it on both sides: a shifter beside a filler or another "
              "shifter had diffusions beyond a tap's latch-up reach (Magic LU.2/LU.3). Each slot column has "
              "its own VDDL strap.",
              "- Two shifters facing each other across a shared VSS rail put their lvt implants closer than "
              "lvtn.2 (KLayout lvtn.1a/lvtn.2): the slots are in rows r with r % 4 in {0, 1} only "
              "(pairs share VDDH), two slots per row.",
              "- pdngen does not draw a met2 stripe across the shifters' met2 VDDL pins; flow.tcl draws the "
              "straps and their via2/via3 stacks (met3 pad sized for met3.6) where a met4 VDDL stripe lies above.",
              ""]
    lines += timing_section(r)
    lines += ["## Cells", "", "| cell | count |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in r["cells"].items()]
    lines += ["", "## Run time", "", "| step | s |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in r["seconds"].items()]
    lines += ["", "OpenROAD steps inside place_route: "
              + ", ".join(f"{k} {v} s" for k, v in r["openroad_steps_s"].items()), "",
              f"PNG of the routed block: {Path(r['png']).name} in build/png/ (not committed).", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def timing_section(r: dict) -> list[str]:
    """Per spec corner: setup/hold WNS, the RC rules, the limits violated; the gates' verdicts."""
    st = r["sta"]
    ok = lambda g: "pass" if r["verdicts"].get(g) else "FAIL"  # noqa: E731
    out = ["## Timing against the spec", "",
           f"Spec: {st['spec']} (read by udvolt.spec); SDC written from it: {Path(st['sdc']).name} "
           f"(virtual clock; paths from {', '.join(st['crossing_from'])} at most the spec's crossing max_delay). "
           "OpenRCX with each corner's rules from the kit, one SPEF per corner; OpenSTA with the corner's "
           "Liberty, that SPEF and the SDC. Setup is signed off where the corner's checks hold setup, hold "
           f"where they hold hold (minimum slack {st['setup_min_ns']:g} / {st['hold_min_ns']:g} ns).", "",
           "| corner | Liberty | RC rules ($PDK_ROOT/...) | setup WNS (ns) | hold WNS (ns) | limits violated | "
           "OpenSTA/OpenRCX warnings, errors |", "|---|---|---|---|---|---|---|"]
    for name, c in st["corners"].items():
        mine = [v for v in st["violations"].values() if v["corner"] == name]
        lim = "; ".join(f"{v['kind']} {v['driver']} {v['value']:g} > {v['limit']:g}" for v in mine) or "none"
        wns = lambda k, chk: (f"{c[k]:.4f}" if c[k] is not None else "-") if chk in c["checks"] \
            else "not signed off here"  # noqa: E731
        out.append(f"| {name} | {c['liberty']} | {c['rc']} | {wns('setup_wns_ns', 'setup')} | "
                   f"{wns('hold_wns_ns', 'hold')} | {lim} | {len(c['problems'])} |")
    out += ["", "Gates: " + ", ".join(f"{g} {ok(g)}" for g in r["verdicts"]), ""]
    expected = set(r["expected_violations"])
    found = set(st["violations"])
    if found - expected:
        out += ["Limit violations not in UNMET.md: " + "; ".join(sorted(found - expected)), ""]
    if expected - found:
        out += ["UNMET.md block- rows not violated in this run: " + "; ".join(sorted(expected - found)), ""]
    if st["problems"]:
        out += ["OpenSTA/OpenRCX said (first 12):", ""] + [f"    {p}" for p in st["problems"][:12]] + [""]
    return out


def write_failure_report(out: Path, what: str, errors: list[str], pin_faults: list[str], secs: dict) -> Path:
    """reports/block.md when the flow stops before sign-off: what stopped it."""
    lines = ["# Two-domain block: placed, routed and signed off", "",
             "Written by `make block` (`python -m udvolt block`).", "",
             f"**Result: FAIL ({what})**", "", "The tools said:", ""]
    lines += [f"    {e}" for e in errors]
    if pin_faults:
        lines += ["", "Pins with fewer than 2 on-grid met1 access points (udvolt.verify.pin_access):", ""]
        lines += [f"- {f}" for f in pin_faults]
    lines += ["", "Run time: " + ", ".join(f"{k} {v} s" for k, v in secs.items()), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def unmet_rows(violations: dict, cell_of: dict[str, str]) -> list[str]:
    """UNMET.md rows (markdown) for the block's limit violations: what `make block`
    found, to paste into UNMET.md when the set of violations changes for a reason."""
    units = {"max-transition": "ns", "max-capacitance": "pF", "max-fanout": ""}
    out = []
    for vid, v in sorted(violations.items()):
        inst = v["driver"].split("/")[0]
        what = v["kind"].replace("max-", "")
        u = units.get(v["kind"], "")
        out.append(f"| `{vid}` | {what} of {v['driver']} ({cell_of.get(inst, 'port')}) on its net in the routed "
                   f"block ({', '.join(v['pins'])}) | <= {v['limit']:g} {u} at {v['corner']}, limits of "
                   f"signoff.toml (issue 16) | {v['value']:g} {u} | `.venv/bin/python -m udvolt.block` |")
    return out
