"""Timing sign-off of the routed block against the spec (udvolt.spec, the one
reader of ../shared/spec/signoff.toml).

- an SDC written from the spec (virtual clock: the block has no registers);
- for each spec corner: OpenRCX with the corner's rules from the kit writing one
  SPEF, then OpenSTA with that corner's Liberty (lib/udvolt__<corner>.lib), the
  SPEF and the SDC: worst setup slack where the corner's checks hold "setup",
  worst hold slack where they hold "hold", and the design-limit violators
  (max transition, max capacitance from each output pin's Liberty
  max_capacitance, max fanout) at every corner;
- every Warning/Error line of OpenSTA and OpenRCX is kept.

The verdicts are the gates below; run.block_pass combines them.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..gates import gate
from ..library import CELLS, ROOT
from ..spec import Spec
from ..verify._run import ToolFailedError, find_tool, run_tool
from . import BlockError
from .signoff import _ID, _name, flat_module

CLOCK = "vclk"
LIB_DIR = ROOT / "lib"
# OpenSTA's report_check_types section -> the kind in a violation's id
KINDS = {"max slew": "max-transition", "max capacitance": "max-capacitance", "max fanout": "max-fanout"}
DIGITS = 4          # digits of every OpenSTA figure read back (0.1 ps)


def liberty_file(corner: str, lib_dir: Path = LIB_DIR) -> Path:
    p = lib_dir / f"udvolt__{corner}.lib"
    if not p.is_file():
        raise BlockError(f"{p}: no Liberty for spec corner {corner} (run 'make lib')")
    return p


# ---------------------------------------------------------------- SDC
def write_sdc(out: Path, spec: Spec, crossing_from: list[str]) -> Path:
    """The block's constraints, every number from the spec.  max_capacitance is
    not set here: OpenSTA checks each output pin against its Liberty max_capacitance."""
    if not crossing_from:
        raise BlockError(f"{out}: no port starts a domain crossing (set_max_delay would constrain nothing)")
    lines = [
        f"# {out.name}: written by udvolt.block.sta from {spec.path}",
        "# virtual clock: the block has no registers",
        f"create_clock -name {CLOCK} -period {spec.period:g}",
        f"set_clock_uncertainty -setup {spec.uncertainty_setup:g} [get_clocks {CLOCK}]",
        f"set_clock_uncertainty -hold {spec.uncertainty_hold:g} [get_clocks {CLOCK}]",
        f"set_input_delay {spec.input_delay:g} -clock {CLOCK} [all_inputs]",
        f"set_output_delay {spec.output_delay:g} -clock {CLOCK} [all_outputs]",
        f"set_input_transition {spec.input_transition:g} [all_inputs]",
        f"set_load {spec.output_load:g} [all_outputs]",
        "# the crossing: paths from the low domain's inputs and the shifters' enable",
        f"set_max_delay {spec.crossing_max_delay:g} -from [get_ports {{{' '.join(crossing_from)}}}]",
        f"set_timing_derate -early -cell_delay {spec.cell_early:g}",
        f"set_timing_derate -late -cell_delay {spec.cell_late:g}",
        f"set_timing_derate -early -net_delay {spec.net_early:g}",
        f"set_timing_derate -late -net_delay {spec.net_late:g}",
        f"set_max_transition {spec.max_transition:g} [current_design]",
        f"set_max_fanout {spec.max_fanout:g} [current_design]",
    ]
    out.write_text("\n".join(lines) + "\n")
    return out


# ---------------------------------------------------------------- RC
def extract_rc(wd: Path, tech_lef: Path, cells_lef: Path, def_file: Path, top: str,
               corner: str, rc_file: Path) -> Path:
    """OpenRCX with the corner's rules: one SPEF, <top>.<corner>.spef."""
    spef = wd / f"{top}.{corner}.spef"
    spef.unlink(missing_ok=True)
    tcl = wd / f"rcx.{corner}.tcl"
    tcl.write_text(f"read_lef {tech_lef}\nread_lef {cells_lef}\nread_def {def_file}\n"
                   f"define_process_corner -ext_model_index 0 {corner}\n"
                   f"extract_parasitics -ext_model_file {rc_file}\n"
                   f"write_spef {spef}\nputs UDVOLT_RCX_DONE\n")
    run = run_tool([find_tool("openroad"), "-no_init", "-exit", str(tcl)], wd, f"rcx.{corner}.log")
    if "UDVOLT_RCX_DONE" not in run.output or not spef.is_file():
        raise ToolFailedError(f"OpenRCX wrote no SPEF for {corner}", run.log)
    return spef


# ---------------------------------------------------------------- OpenSTA
def sta_tcl(out: Path, corner: str, checks: tuple, liberty: Path, flat_v: Path, top: str,
            spef: Path, sdc: Path) -> Path:
    lines = [f"read_liberty {liberty}", f"read_verilog {flat_v}", f"link_design {top}",
             f"read_spef {spef}", f"read_sdc {sdc}", "report_parasitic_annotation"]
    if "setup" in checks:
        lines += [f"report_checks -path_delay max -digits {DIGITS}", f"report_worst_slack -max -digits {DIGITS}"]
    if "hold" in checks:
        lines += [f"report_checks -path_delay min -digits {DIGITS}", f"report_worst_slack -min -digits {DIGITS}"]
    lines += [f"report_check_types -max_slew -max_capacitance -max_fanout -violators -digits {DIGITS}",
              # the constraints as OpenSTA holds them (the spec test reads this back)
              f"write_sdc -no_timestamp -digits {DIGITS} {out.with_suffix('.sdc')}",
              "puts UDVOLT_STA_DONE"]
    out.write_text("\n".join(lines) + "\n")
    return out


def parse_sta_log(text: str) -> dict:
    """What an STA log says: worst slacks (None where not checked), the design-limit
    violators (kind, pin, value, limit), Warning/Error lines, drivers without parasitics."""
    def last(pat):
        found = re.findall(pat, text)
        return float(found[-1]) if found else None
    problems = [l.strip() for l in text.splitlines() if re.match(r"\s*(Warning|Error)\b", l)]
    unannotated = sum(int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers", text))
    if unannotated:
        problems.append(f"{unannotated} drivers without (or with partial) parasitics (report_parasitic_annotation)")
    violations, kind = [], None
    for line in text.splitlines():
        s = line.strip()
        if s in KINDS:
            kind = KINDS[s]
            continue
        m = re.match(r"(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\(VIOLATED\)$", s)
        if kind and m:
            violations.append({"kind": kind, "pin": m.group(1), "limit": float(m.group(2)),
                               "value": float(m.group(3))})
    return {"setup_wns_ns": last(r"worst slack max (\S+)"), "hold_wns_ns": last(r"worst slack min (\S+)"),
            "violations": violations, "problems": problems, "done": "UDVOLT_STA_DONE" in text}


def net_drivers(flat_v: Path, top: str) -> dict[str, str]:
    """Every pin (inst/pin, or a port) of the flat netlist -> the driver of its net
    (an output pin of a library cell, or an input port)."""
    body = flat_module(flat_v, top).group(2)
    outputs = {c.name: set(c.outputs) for c in CELLS}
    pins: dict[str, list[str]] = {}
    driver: dict[str, str] = {}
    for p in re.findall(r"^\s*input\s+(\S+?)\s*;", body, re.M):
        driver[p] = p
        pins.setdefault(p, []).append(p)
    for p in re.findall(r"^\s*output\s+(\S+?)\s*;", body, re.M):
        pins.setdefault(p, []).append(p)
    for im in re.finditer(rf"^\s*(udvolt_\w+)\s+{_ID}\s*\((.*?)\)\s*;", body, re.S | re.M):
        cell, inst = im.group(1), _name(im.group(2))
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*{_ID}\s*\)", im.group(3)):
            net = _name(net)
            pins.setdefault(net, []).append(f"{inst}/{pin}")
            if pin in outputs.get(cell, ()):
                driver[net] = f"{inst}/{pin}"
    return {p: driver.get(net, p) for net, ps in pins.items() for p in ps}


def violation_id(kind: str, driver: str, corner: str) -> str:
    return f"block-{kind} {driver} {corner}"


def group_violations(per_corner: dict[str, list[dict]], drivers: dict[str, str]) -> dict[str, dict]:
    """One violation per (kind, net, corner), named by the net's driver: a slow net
    shows on its driver and on each load pin."""
    out: dict[str, dict] = {}
    for corner, viols in per_corner.items():
        for v in viols:
            drv = drivers.get(v["pin"], v["pin"])
            vid = violation_id(v["kind"], drv, corner)
            row = out.setdefault(vid, {"kind": v["kind"], "driver": drv, "corner": corner, "pins": [],
                                       "value": v["value"], "limit": v["limit"]})
            row["pins"] = sorted(set(row["pins"]) | {v["pin"]})
            if abs(v["value"] - v["limit"]) > abs(row["value"] - row["limit"]):
                row["value"], row["limit"] = v["value"], v["limit"]
    return dict(sorted(out.items()))


# ---------------------------------------------------------------- the gates
def _at_resolution(v: float) -> int:
    """A figure in units of the reports' last digit, so a boundary compares exactly."""
    return round(v * 10 ** DIGITS)


@gate("block-setup-slack", "worst setup slack >= the spec's slack.setup_min at each spec corner whose "
      "checks hold setup, compared at OpenSTA's 0.1 ps")
def setup_slack_met(slack_ns: float | None, minimum_ns: float) -> bool:
    return slack_ns is not None and _at_resolution(slack_ns) >= _at_resolution(minimum_ns)


@gate("block-hold-slack", "worst hold slack >= the spec's slack.hold_min at each spec corner whose "
      "checks hold hold, compared at OpenSTA's 0.1 ps")
def hold_slack_met(slack_ns: float | None, minimum_ns: float) -> bool:
    return slack_ns is not None and _at_resolution(slack_ns) >= _at_resolution(minimum_ns)


@gate("block-sta-clean", "no Warning or Error line from OpenSTA or OpenRCX at any corner, and every "
      "driver annotated with the corner's parasitics")
def sta_clean(problems: list[str]) -> bool:
    return not problems


@gate("block-design-limits", "no max_transition / max_capacitance / max_fanout violation at any corner "
      "other than the ones UNMET.md lists (its block- rows)")
def limits_met(violation_ids, expected_ids) -> bool:
    return not (set(violation_ids) - set(expected_ids))


# ---------------------------------------------------------------- the step
def timing(wd: Path, tech_lef: Path, cells_lef: Path, def_file: Path, top: str, flat_v: Path,
           crossing_from: list[str], spec: Spec, lib_dir: Path = LIB_DIR, say=print) -> dict:
    """SDC, then OpenRCX and OpenSTA at every spec corner; the parsed result."""
    sdc = write_sdc(wd / f"{top}.sdc", spec, crossing_from)
    # every input is checked before any tool runs: a missing one is one line
    libs = {c: liberty_file(c, lib_dir) for c in spec.corners}
    rcs = {c: spec.rc_file(c) for c in spec.corners}
    drivers = net_drivers(flat_v, top)
    corners, problems = {}, []
    for name, corner in spec.corners.items():
        spef = extract_rc(wd, tech_lef, cells_lef, def_file, top, name, rcs[name])
        rcx_log = (wd / f"rcx.{name}.log").read_text(errors="replace")
        rcx_problems = [l.strip() for l in rcx_log.splitlines() if re.match(r"\s*\[(WARNING|ERROR)", l)]
        tcl = sta_tcl(wd / f"sta.{name}.tcl", name, corner.checks, libs[name], flat_v, top, spef, sdc)
        run = run_tool([find_tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], wd, f"sta.{name}.log",
                       check_rc=False)
        r = parse_sta_log(run.output)
        if not r["done"]:
            raise ToolFailedError(f"OpenSTA did not reach the end of {tcl.name}", run.log)
        corners[name] = {"checks": list(corner.checks), "liberty": libs[name].name, "rc": corner.rc,
                         "spef": spef.name, "setup_wns_ns": r["setup_wns_ns"], "hold_wns_ns": r["hold_wns_ns"],
                         "violations": r["violations"], "problems": rcx_problems + r["problems"],
                         "log": str(run.log), "rcx_log": str(wd / f"rcx.{name}.log")}
        problems += [f"{name}: {p}" for p in rcx_problems + r["problems"]]
        wns = ", ".join(f"{k} WNS {r[k + '_wns_ns']} ns" for k in corner.checks)
        say(f"[block] STA {name} ({libs[name].name}, {Path(corner.rc).name}): {wns}, "
            f"{len(r['violations'])} limit-violating pins, {len(r['problems']) + len(rcx_problems)} warnings/errors")
    violations = group_violations({c: v["violations"] for c, v in corners.items()}, drivers)
    return {"spec": str(spec.path), "sdc": str(sdc), "setup_min_ns": spec.setup_min, "hold_min_ns": spec.hold_min,
            "crossing_from": crossing_from, "corners": corners, "violations": violations, "problems": problems}


def timing_verdicts(st: dict, expected_ids) -> dict[str, bool]:
    """Each timing gate's verdict over every corner of the parsed result."""
    c = st["corners"]
    return {
        "block-setup-slack": all(setup_slack_met(v["setup_wns_ns"], st["setup_min_ns"])
                                 for v in c.values() if "setup" in v["checks"]),
        "block-hold-slack": all(hold_slack_met(v["hold_wns_ns"], st["hold_min_ns"])
                                for v in c.values() if "hold" in v["checks"]),
        "block-sta-clean": sta_clean(st["problems"]),
        "block-design-limits": limits_met(st["violations"], expected_ids),
    }
