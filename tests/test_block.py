"""LEF versus layout for every library cell (a LEF pin moved off its shape in a
copy is caught), and the two-domain block: every cell instanced, placed and
routed at 70 % with zero violations, DRC- and LVS-clean (a supply swap is caught),
timed against the spec (../shared/spec/signoff.toml) at every spec corner, the
spec compared with what the flow wrote and ran, and every block gate's boundary
cases on the routed block's own logs and record."""
import copy
import json
import re
import tomllib
from pathlib import Path

import pytest

from built import stale, views

from udvolt import spec as specmod
from udvolt import unmet
from udvolt.block import design, run, sta
from udvolt.flow import CELL_DIR
from udvolt.library import CELLS, ROOT
from udvolt.verify.lef_layout import check_cell, check_lef, lef_matches_layout, read_lef
from udvolt.verify.lvs import netgen_lvs


def _built(name: str) -> tuple[Path, Path]:
    """The cell's LEF and GDS as `make cells` built them, while they are from this source."""
    folder = views(name)
    return folder / f"{name}.lef", folder / f"{name}.gds"


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_lef_matches_layout(name):
    lef, _ = _built(name)
    assert check_lef(lef, lef.parent, [name]) == {name: []}


@pytest.mark.parametrize("case,ok", [("as-built", True), ("pin-one-grid-past", False),
                                     ("size-one-grid-wider", False)])
def test_lef_layout_boundary(tmp_path, case, ok):
    """udvolt_inv_1's LEF as built, then its A pin's first RECT grown by one grid step (5 nm)
    past the drawn li1, then its SIZE one grid step wider than the boundary."""
    from udvolt.template import GRID
    lef, gds = _built("udvolt_inv_1")
    lines, out, inside, grown = lef.read_text().splitlines(), [], False, False
    for line in lines:
        s = line.strip()
        inside = True if s == "PIN A" else (False if s == "END A" else inside)
        if case == "pin-one-grid-past" and inside and s.startswith("RECT") and not grown:
            x0, y0, x1, y1 = (float(v) for v in s[4:].strip(" ;").split())
            line, grown = f"        RECT {x0:.3f} {y0:.3f} {x1 + GRID:.3f} {y1:.3f} ;", True
        if case == "size-one-grid-wider" and s.startswith("SIZE"):
            w, h = float(s.split()[1]), float(s.split()[3])
            line = f"  SIZE {w + GRID:.3f} BY {h:.3f} ;"
        out.append(line)
    edited = tmp_path / lef.name
    edited.write_text("\n".join(out) + "\n")
    faults = check_cell(read_lef(edited)["udvolt_inv_1"], gds)
    assert lef_matches_layout(faults) is ok, faults


def _first_signal_cell():
    return next(c for c in CELLS if c.inputs)


def test_moved_lef_pin_is_caught(tmp_path):
    """Damage generated from the clean cell: its first input pin's RECTs moved
    right by their own width plus one site, in a copy of the LEF."""
    c = _first_signal_cell()
    lef, gds = _built(c.name)
    pin = c.inputs[0]
    mac = read_lef(lef)[c.name]
    rects = [r for _, r in mac.pins[pin].rects]
    dx = max(r[2] for r in rects) - min(r[0] for r in rects) + 0.46
    text, out, inside = lef.read_text().splitlines(), [], False
    for line in text:
        s = line.strip()
        inside = True if s == f"PIN {pin}" else (False if s == f"END {pin}" else inside)
        if inside and s.startswith("RECT"):
            x0, y0, x1, y1 = (float(v) for v in s[4:].strip(" ;").split())
            line = re.sub(r"RECT .*", f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;", line)
        out.append(line)
    bad = tmp_path / lef.name
    bad.write_text("\n".join(out) + "\n")
    faults = check_cell(read_lef(bad)[c.name], gds)
    assert any(f.startswith(f"{c.name}.{pin}:") and "label" in f for f in faults), faults
    # the clean copy is still clean, so the damage is what was caught
    assert check_cell(read_lef(lef)[c.name], gds) == []


def test_wrong_size_is_caught(tmp_path):
    c = _first_signal_cell()
    lef, gds = _built(c.name)
    text = lef.read_text()
    w = read_lef(lef)[c.name].size[0]
    bad = tmp_path / lef.name
    bad.write_text(text.replace(f"SIZE {w:.3f} BY", f"SIZE {w + 0.46:.3f} BY"))
    faults = check_cell(read_lef(bad)[c.name], gds)
    assert any("LEF SIZE" in f for f in faults), faults


# ---------------------------------------------------------------- the block

INST = re.compile(r"^\s*(udvolt_\w+)\s+\w+\s*\(", re.M)


def test_design_instances_every_library_cell():
    v = design.verilog(design.plan(run.CHAINS))
    taps = {c.name for c in CELLS if c.role == "tap"}      # tapcell places these
    # the sequential cells wait for issue 20 (their Liberty and a clocked place in the block)
    missing = {c.name for c in CELLS if not c.rival and not c.sequential} - taps - set(INST.findall(v))
    assert not missing, f"not instanced in the block: {sorted(missing)}"
    # the rivals (no Liberty, no conversion at the block's VDDL) stay out of it, and so do the
    # sequential cells before issue 20
    assert not {c.name for c in CELLS if c.rival or c.sequential} & set(INST.findall(v))


def test_committed_design_is_the_generated_one(cases):
    """tests/cases/block holds what `make block` generates from library.py."""
    p = design.plan(run.CHAINS)
    assert (cases / "block" / f"{design.TOP}.v").read_text() == design.verilog(p), "run 'make block'"
    assert (cases / "block" / f"{design.TOP}.upf").read_text() == design.upf()


def test_too_few_chains_refused():
    with pytest.raises(ValueError, match="chains cannot use every cell"):
        design.plan(1)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The whole block step into a scratch directory (the design regenerated there)."""
    tmp = tmp_path_factory.mktemp("block")
    # the block reads build/cells itself: an old build would be what it judges
    old = {c.name: why for c in CELLS if (why := stale(c.name))}
    assert not old, f"build/cells is not from this source (run 'make cells'): {old}"
    # strict=False: the record comes back with its verdicts, pass or fail, so every
    # test below runs on it (python -m udvolt.block exits non-zero on a fail)
    rec = run.run_block(wd=tmp / "block", cases=tmp / "cases", report=tmp / "block.md",
                        results=tmp / "results", strict=False)
    rec["wd"] = tmp / "block"
    rec["cases"] = tmp / "cases"
    return rec


def test_block_routes_and_signs_off(block):
    v = block["verdicts"]
    assert v["block-drt"], block["drt_violations"]
    assert v["block-utilisation"], block["utilisation"]
    assert v["block-every-cell"], block["unused_cells"]
    assert v["block-power-grid"], block["power_grid"]
    assert v["block-drc"], (block["magic_rules"], block["klayout_rules"])
    assert v["block-lvs"], block["lvs_summary"]
    assert v["block-setup-slack"], {c: x["setup_wns_ns"] for c, x in block["sta"]["corners"].items()}
    assert v["block-hold-slack"], {c: x["hold_wns_ns"] for c, x in block["sta"]["corners"].items()}
    assert v["block-sta-clean"], block["sta"]["problems"][:12]
    assert v["block-design-limits"], sorted(set(block["sta"]["violations"]) - set(unmet.ids("block-")))
    assert block["pass"] == all(v.values()) and block["pass"]


def test_lvs_catches_a_shifter_on_the_wrong_supply(block):
    """Damage made from the routed netlist: the first VDDL cell's VDDL pin on VDDH."""
    wd = block["wd"]
    schem = wd / f"{design.TOP}.schematic.spice"
    lines = schem.read_text().splitlines()
    for k, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].startswith("X") and tok[-1] in {c.name for c in CELLS}:
            ports = design.cdl_ports(next(c.cdl for c in CELLS if c.name == tok[-1]), tok[-1])
            if "VDDL" in ports and "VDDH" in ports:
                tok[1 + ports.index("VDDL")] = tok[1 + ports.index("VDDH")]
                lines[k] = " ".join(tok)
                break
    else:
        pytest.fail("no instance with a VDDL pin in the block")
    bad = wd / "damaged.spice"
    bad.write_text("\n".join(lines) + "\n")
    r = netgen_lvs(wd / "lvs" / f"{design.TOP}.lvs.spice", design.TOP, bad, design.TOP, wd / "lvs_damaged")
    assert not r.match, r.summary
    assert not run.lvs_clean(r.match)          # block-lvs's fail case


def test_lvs_catches_the_vddl_strap_removed(block, tmp_path):
    """Damage made from the routed DEF: the met2 VDDL straps over the shifter slots
    deleted, so the shifters' VDDL bars lose their feed; the merged GDS no longer matches."""
    from udvolt.block.signoff import merge_gds
    from udvolt.flow import extract_for_lvs
    wd = block["wd"]
    lines = (wd / f"{design.TOP}.def").read_text().splitlines()
    special = next(i for i, l in enumerate(lines) if l.startswith("SPECIALNETS"))
    start = next(i for i in range(special, len(lines)) if lines[i].strip().startswith("- VDDL "))
    end = next(i for i in range(start + 1, len(lines)) if lines[i].strip().startswith("- "))
    strap = [i for i in range(start, end)
             if re.match(r"\s*(\+ ROUTED|NEW) met2 \d+ \+ SHAPE STRIPE \( \d+ \d+ \) \( \d+ \d+ \)\s*$", lines[i])]
    assert len(strap) == run.SLOTS, [lines[i] for i in strap]   # one strap per slot column
    for i in reversed(strap):
        if lines[i].strip().startswith("+ ROUTED"):
            lines[i + 1] = lines[i + 1].replace("NEW", "+ ROUTED", 1)
        del lines[i]
    bad = tmp_path / f"{design.TOP}.def"
    bad.write_text("\n".join(lines) + "\n")
    gds = merge_gds(tmp_path, CELL_DIR, wd / "tech.lef", bad, design.TOP)
    lay = extract_for_lvs(gds, design.TOP, tmp_path / "lvs")
    r = netgen_lvs(lay, design.TOP, wd / f"{design.TOP}.schematic.spice", design.TOP, tmp_path / "lvs")
    assert not r.match, r.summary


def test_tech_lef_is_the_kits_with_our_site(tmp_path):
    from udvolt.block import write_tech_lef
    from udvolt.kit import techlef
    from udvolt.template import ROW_H, SITE_NAME, SITE_W
    out = write_tech_lef(tmp_path / "tech.lef").read_text()
    kit = techlef().read_text()
    assert re.search(rf"SITE {SITE_NAME}\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE {SITE_W:.3f} BY {ROW_H:.3f} ;", out)
    # every kit layer and via is there, unchanged
    assert re.findall(r"^(?:LAYER|VIA) \S+", out, re.M) == re.findall(r"^(?:LAYER|VIA) \S+", kit, re.M)
    a, b = out.index("\n\n# udvolt:"), out.index(f"END {SITE_NAME}\n") + len(f"END {SITE_NAME}\n")
    assert out[:a] + out[b:] == kit


def test_met1_tracks_are_the_templates():
    from udvolt.block import tracks_tcl
    from udvolt.template import SITE_W, TRACK_PITCH, TRACK_X0, TRACK_Y0
    line = next(l for l in tracks_tcl().splitlines() if l.startswith("make_tracks met1 "))
    assert line.split()[2:] == ["-x_offset", str(TRACK_X0), "-x_pitch", str(SITE_W),
                                "-y_offset", str(TRACK_Y0), "-y_pitch", str(TRACK_PITCH)]


# ---------------------------------------------------------------- timing against the spec

SPEC = specmod.load()
SPEC_DOC = tomllib.loads(SPEC.path.read_text())
SETUP_CORNERS = [c for c, x in SPEC.corners.items() if "setup" in x.checks]
HOLD_CORNERS = [c for c, x in SPEC.corners.items() if "hold" in x.checks]


def test_limit_violations_are_the_unmet_rows(block):
    """The design-limit violations of every corner, one per net (named by its driver):
    exactly UNMET.md's block- rows, both ways, so the check stays as strict as the spec."""
    found, rows = set(block["sta"]["violations"]), unmet.ids("block-")
    assert found - rows == set(), f"violations without an UNMET.md row: {sorted(found - rows)}"
    assert rows - found == set(), f"UNMET.md block- rows no longer violated: {sorted(rows - found)}"


def test_no_net_takes_an_instance_name():
    """OpenSTA reads SPEF node iso1:15 of a net iso1 as a pin of instance iso1 (Warning 1652)."""
    v = design.verilog(design.plan(run.CHAINS))
    insts = set(re.findall(r"^\s*\w+\s+(\w+)\s*\(", v, re.M))
    nets = set(re.findall(r"\.\w+\((\w+)\)", v))
    assert not insts & nets, sorted(insts & nets)


def _leaves(d: dict, prefix: str = ""):
    for k, v in d.items():
        if isinstance(v, dict):
            yield from _leaves(v, f"{prefix}{k}.")
        else:
            yield f"{prefix}{k}", v


def _lookup(doc: dict, key: str):
    for part in key.split("."):
        doc = doc[part]
    return doc


def _dump_toml(doc: dict) -> str:
    """The spec's shape (tables of numbers, strings and string lists) back as TOML."""
    out = []

    def table(name, t):
        scalars = {k: v for k, v in t.items() if not isinstance(v, dict)}
        if scalars or not t:
            out.append(f"[{name}]")
            out.extend(f"{k} = {json.dumps(v) if isinstance(v, (str, list)) else repr(v)}" for k, v in scalars.items())
        for k, v in t.items():
            if isinstance(v, dict):
                table(f"{name}.{k}", v)
    for name, t in doc.items():
        table(name, t)
    return "\n".join(out) + "\n"


def _num(s: str) -> float:
    return float(s)


def _ports(verilog: Path, top: str, direction: str) -> set[str]:
    text = verilog.read_text()
    body = text[text.index(f"module {top} "):]
    body = body[:body.index("endmodule")]
    return set(re.findall(rf"^\s*{direction}\s+(\w+)\s*;", body, re.M))


def _crossing_ports(verilog: Path, top: str) -> set[str]:
    """Read apart from the flow: top inputs wired to the low-domain instance, and shifter enables."""
    text = verilog.read_text()
    body = text[text.index(f"module {top} "):]
    ins = _ports(verilog, top, "input")
    low = re.search(rf"\b{design.LOW} {design.LOW_INST}\s*\((.*?)\);", body, re.S).group(1)
    return ({n for n in re.findall(r"\((\w+)\)", low)} | set(re.findall(r"\.EN\((\w+)\)", body))) & ins


def _sta_written(text: str) -> dict:
    """OpenSTA's write_sdc: the constraints as the tool holds them, per port."""
    text = re.sub(r"\\\n\s*", " ", text)
    per_port = lambda cmd: {p: _num(v) for v, p in re.findall(  # noqa: E731
        rf"^{cmd} (\S+) .*\[get_ports {{(\S+?)}}\]\s*$", text, re.M)}
    out = {
        "period": [_num(v) for v in re.findall(r"^create_clock -name \S+ -period (\S+)", text, re.M)],
        "uncertainty_setup": [_num(v) for v in re.findall(r"^set_clock_uncertainty -setup (\S+)", text, re.M)],
        "uncertainty_hold": [_num(v) for v in re.findall(r"^set_clock_uncertainty -hold (\S+)", text, re.M)],
        "input_delay": per_port("set_input_delay"), "output_delay": per_port("set_output_delay"),
        "input_transition": per_port("set_input_transition"), "output_load": per_port("set_load -pin_load"),
        "max_transition": [_num(v) for v in re.findall(r"^set_max_transition (\S+) \[current_design\]", text, re.M)],
        "max_fanout": [_num(v) for v in re.findall(r"^set_max_fanout (\S+) \[current_design\]", text, re.M)],
        "derate": {},
    }
    for kind, when, v in re.findall(r"^set_timing_derate (?:-(cell_delay|net_delay) )?-(early|late) (\S+)\s*$",
                                    text, re.M):
        for k in ([kind] if kind else ["cell_delay", "net_delay"]):
            out["derate"][f"{k.split('_')[0]}_{when}"] = _num(v)
    m = re.search(r"^set_max_delay -from \[list (.*?)\] (\S+)\s*$", text, re.M)
    out["max_delay"] = (set(re.findall(r"\[get_ports {(\S+?)}\]", m.group(1))), _num(m.group(2))) if m else None
    return out


def spec_mismatches(spec_file: Path, block) -> list[str]:
    """Every value of the spec file against what the flow wrote (mvtop.sdc, the rcx and
    sta Tcl) and what the tools ran and hold (OpenRCX's log, OpenSTA's log and its own
    write_sdc at each corner, block.json's slack minima); a spec key no check reads is
    a mismatch too."""
    doc = tomllib.loads(Path(spec_file).read_text())
    wd, top = block["wd"], design.TOP
    sdc = (wd / f"{top}.sdc").read_text()
    verilog = block["cases"] / f"{top}.v"
    inputs, outputs = _ports(verilog, top, "input"), _ports(verilog, top, "output")
    crossing = _crossing_ports(verilog, top)
    bad, checked = [], set()
    corner_names = sorted(p.name[len("sta."):-len(".tcl")] for p in wd.glob("sta.*.tcl"))
    written = {c: _sta_written((wd / f"sta.{c}.sdc").read_text()) for c in corner_names}

    def check(key, got, where):
        checked.add(key)
        want = _lookup(doc, key)
        same = (isinstance(got, (int, float)) and isinstance(want, (int, float))
                and abs(got - want) <= 1e-9 * max(1.0, abs(want))) or got == want
        if not same:
            bad.append(f"{key}: spec {want!r}, {where} {got!r}")

    def sdc_value(pattern):
        m = re.search(pattern, sdc, re.M)
        return _num(m.group(1)) if m else None

    clk = r"\S+"
    ours = {
        "clock.period": sdc_value(rf"^create_clock -name {clk} -period (\S+)$"),
        "clock.uncertainty_setup": sdc_value(r"^set_clock_uncertainty -setup (\S+) \[get_clocks \S+\]$"),
        "clock.uncertainty_hold": sdc_value(r"^set_clock_uncertainty -hold (\S+) \[get_clocks \S+\]$"),
        "clock.input_delay": sdc_value(r"^set_input_delay (\S+) -clock \S+ \[all_inputs\]$"),
        "clock.output_delay": sdc_value(r"^set_output_delay (\S+) -clock \S+ \[all_outputs\]$"),
        "clock.input_transition": sdc_value(r"^set_input_transition (\S+) \[all_inputs\]$"),
        "clock.output_load": sdc_value(r"^set_load (\S+) \[all_outputs\]$"),
        "crossing.max_delay": sdc_value(r"^set_max_delay (\S+) -from \[get_ports \{[^}]*\}\]$"),
        "derate.cell_early": sdc_value(r"^set_timing_derate -early -cell_delay (\S+)$"),
        "derate.cell_late": sdc_value(r"^set_timing_derate -late -cell_delay (\S+)$"),
        "derate.net_early": sdc_value(r"^set_timing_derate -early -net_delay (\S+)$"),
        "derate.net_late": sdc_value(r"^set_timing_derate -late -net_delay (\S+)$"),
        "limits.max_transition": sdc_value(r"^set_max_transition (\S+) \[current_design\]$"),
        "limits.max_fanout": sdc_value(r"^set_max_fanout (\S+) \[current_design\]$"),
    }
    for key, got in ours.items():
        check(key, got, f"{top}.sdc")
    m = re.search(r"^set_max_delay \S+ -from \[get_ports \{([^}]*)\}\]$", sdc, re.M)
    if not m or set(m.group(1).split()) != crossing:
        bad.append(f"crossing: {top}.sdc constrains {m and sorted(m.group(1).split())}, the design's crossing "
                   f"ports are {sorted(crossing)}")
    # what OpenSTA holds at each corner, port by port
    for c, w in written.items():
        where = f"OpenSTA's write_sdc at {c}"
        for key, got in (("clock.period", w["period"]), ("clock.uncertainty_setup", w["uncertainty_setup"]),
                         ("clock.uncertainty_hold", w["uncertainty_hold"]),
                         ("limits.max_transition", w["max_transition"]), ("limits.max_fanout", w["max_fanout"])):
            check(key, got[0] if len(got) == 1 else got, where)
        for key, ports, got in (("clock.input_delay", inputs, w["input_delay"]),
                                ("clock.output_delay", outputs, w["output_delay"]),
                                ("clock.input_transition", inputs, w["input_transition"]),
                                ("clock.output_load", outputs, w["output_load"])):
            if set(got) != ports:
                bad.append(f"{key}: {where} sets it on {sorted(got)}, the ports are {sorted(ports)}")
            for p, v in got.items():
                check(key, v, f"{where} on {p}")
        for k in ("cell_early", "cell_late", "net_early", "net_late"):
            check(f"derate.{k}", w["derate"].get(k), where)
        if w["max_delay"] is None or w["max_delay"][0] != crossing:
            bad.append(f"crossing: {where} holds set_max_delay from {w['max_delay'] and sorted(w['max_delay'][0])}, "
                       f"the crossing ports are {sorted(crossing)}")
        else:
            check("crossing.max_delay", w["max_delay"][1], where)
    # each corner: its Liberty, its RC rules (as written and as OpenRCX read them), its checks
    from udvolt.corners import pdk_root
    spec_corners = doc.get("corners", {})
    for c in sorted(set(spec_corners) | set(corner_names)):
        if c not in spec_corners:
            bad.append(f"corners: the flow ran STA at {c}, which the spec does not name")
            continue
        if c not in corner_names:
            bad.append(f"corners.{c}: the flow ran no STA there (no sta.{c}.tcl)")
            checked |= {f"corners.{c}.rc", f"corners.{c}.checks"}
            continue
        tcl = (wd / f"sta.{c}.tcl").read_text()
        log = (wd / f"sta.{c}.log").read_text()
        rcx_tcl = (wd / f"rcx.{c}.tcl").read_text()
        rcx_log = (wd / f"rcx.{c}.log").read_text()
        lib = re.findall(r"^read_liberty (\S+)$", tcl, re.M)
        if lib != [str(ROOT / "lib" / f"udvolt__{c}.lib")]:
            bad.append(f"corners.{c}: sta.{c}.tcl reads Liberty {lib}")
        rules = re.findall(r"^extract_parasitics -ext_model_file (\S+)$", rcx_tcl, re.M)
        read = re.findall(r"Reading extraction model file (\S+)", rcx_log)
        rel = lambda p: str(Path(p).relative_to(pdk_root())) if Path(p).is_relative_to(pdk_root()) else p  # noqa: E731
        check(f"corners.{c}.rc", rel(rules[0]) if len(rules) == 1 else rules, f"rcx.{c}.tcl")
        check(f"corners.{c}.rc", rel(read[0]) if len(read) == 1 else read, f"rcx.{c}.log (OpenRCX)")
        spef_w = re.findall(r"^write_spef (\S+)$", rcx_tcl, re.M)
        spef_r = re.findall(r"^read_spef (\S+)$", tcl, re.M)
        if len(spef_w) != 1 or spef_w != spef_r:
            bad.append(f"corners.{c}: OpenRCX wrote {spef_w}, OpenSTA read {spef_r}")
        if re.findall(r"^read_sdc (\S+)$", tcl, re.M) != [str(wd / f"{top}.sdc")]:
            bad.append(f"corners.{c}: sta.{c}.tcl does not read {top}.sdc")
        ran = [k for k, cmd, said in (("setup", "report_worst_slack -max", "worst slack max"),
                                      ("hold", "report_worst_slack -min", "worst slack min"))
               if cmd in tcl and said in log]
        check(f"corners.{c}.checks", ran, f"sta.{c}.tcl and its log")
        if "UDVOLT_STA_DONE" not in log:
            bad.append(f"corners.{c}: sta.{c}.log does not reach the script's end")
    rec = json.loads((wd.parent / "results" / "block.json").read_text())["sta"]
    check("slack.setup_min", rec["setup_min_ns"], "block.json (the setup gate's minimum)")
    check("slack.hold_min", rec["hold_min_ns"], "block.json (the hold gate's minimum)")
    bad += [f"{k}: no check reads this spec key" for k, _ in _leaves(doc) if k not in checked]
    return bad


def test_spec_matches_what_the_flow_wrote_and_ran(block):
    assert spec_mismatches(SPEC.path, block) == []


def _wrong(key: str, value):
    if isinstance(value, bool):
        raise TypeError(key)
    if isinstance(value, (int, float)):
        return value * 1.5 + 0.5
    if key.endswith(".rc"):
        return value.replace(".calibre", ".magic")          # a kit file, the wrong one
    if key.endswith(".checks"):
        return ["setup"] if value != ["setup"] else ["setup", "hold"]
    raise TypeError(f"{key}: no wrong value for {value!r}")


@pytest.mark.parametrize("key", [k for k, _ in _leaves(SPEC_DOC)])
def test_wrong_value_in_a_copied_spec_is_caught(block, tmp_path, key):
    doc = copy.deepcopy(SPEC_DOC)
    *path, last = key.split(".")
    _lookup(doc, ".".join(path))[last] = _wrong(key, _lookup(SPEC_DOC, key))
    text = _dump_toml(doc)
    assert tomllib.loads(text) == doc
    (tmp_path / "signoff.toml").write_text(text)
    bad = spec_mismatches(tmp_path / "signoff.toml", block)
    assert bad and all(b.startswith(f"{key}:") for b in bad), bad


def test_liberty_carries_the_spec_limits():
    """limits.max_transition equals each spec corner's Liberty default_max_transition, and
    every output pin with a timing arc states the max_capacitance OpenSTA checks."""
    for c in SPEC.corners:
        text = sta.liberty_file(c).read_text()
        assert [float(v) for v in re.findall(r"default_max_transition : ([\d.]+)", text)] == [SPEC.max_transition]
        for cell in re.split(r"\n  cell \(", text)[1:]:
            for pin in re.split(r"\n    pin \(", cell)[1:]:
                if "direction : output" in pin and "timing ()" in pin:
                    assert "max_capacitance" in pin, (c, cell.split(")")[0], pin.split(")")[0])


# ---------------------------------------------------------------- the block's gates, at their boundaries

def _log(block, corner: str) -> str:
    return Path(block["sta"]["corners"][corner]["log"]).read_text()


def _reparsed(block, logs: dict[str, str]) -> dict:
    """The record's timing with each corner re-read from its (edited) log."""
    st = copy.deepcopy(block["sta"])
    st["problems"] = []
    for c, x in st["corners"].items():
        r = sta.parse_sta_log(logs.get(c, _log(block, c)))
        x.update(setup_wns_ns=r["setup_wns_ns"], hold_wns_ns=r["hold_wns_ns"], violations=r["violations"])
        rcx = [l.strip() for l in Path(x["rcx_log"]).read_text().splitlines() if re.match(r"\s*\[(WARNING|ERROR)", l)]
        st["problems"] += [f"{c}: {p}" for p in rcx + r["problems"]]
    drivers = sta.net_drivers(block["wd"] / f"{design.TOP}.flat.nopwr.v", design.TOP)
    st["violations"] = sta.group_violations({c: x["violations"] for c, x in st["corners"].items()}, drivers)
    return st


SLACK_CASES = [("at-minimum", 0.0, True), ("1ps-under", -0.001, False)]


@pytest.mark.parametrize("corner,delta,ok", [pytest.param(c, d, ok, id=f"{c}-{label}")
                                             for c in SETUP_CORNERS for label, d, ok in SLACK_CASES])
def test_setup_slack_boundary(block, corner, delta, ok):
    """The corner's STA log with its worst setup slack set to the spec's minimum, and 1 ps under."""
    slack = block["sta"]["setup_min_ns"] + delta
    edited, n = re.subn(r"worst slack max \S+", f"worst slack max {slack:.4f}", _log(block, corner))
    assert n == 1
    st = _reparsed(block, {corner: edited})
    assert st["corners"][corner]["setup_wns_ns"] == pytest.approx(slack, abs=1e-9)
    assert sta.setup_slack_met(st["corners"][corner]["setup_wns_ns"], st["setup_min_ns"]) is ok
    assert sta.timing_verdicts(st, st["violations"])["block-setup-slack"] is ok


@pytest.mark.parametrize("corner,delta,ok", [pytest.param(c, d, ok, id=f"{c}-{label}")
                                             for c in HOLD_CORNERS for label, d, ok in SLACK_CASES])
def test_hold_slack_boundary(block, corner, delta, ok):
    """The corner's STA log with its worst hold slack set to the spec's minimum, and 1 ps under."""
    slack = block["sta"]["hold_min_ns"] + delta
    edited, n = re.subn(r"worst slack min \S+", f"worst slack min {slack:.4f}", _log(block, corner))
    assert n == 1
    st = _reparsed(block, {corner: edited})
    assert sta.hold_slack_met(st["corners"][corner]["hold_wns_ns"], st["hold_min_ns"]) is ok
    assert sta.timing_verdicts(st, st["violations"])["block-hold-slack"] is ok


def _without_problems(text: str) -> str:
    return "\n".join(l for l in text.splitlines() if not re.match(r"\s*(Warning|Error)\b", l)) + "\n"


@pytest.mark.parametrize("case,ok", [pytest.param("none", True, id="none"),
                                     pytest.param("one-warning", False, id="one-warning"),
                                     pytest.param("one-error", False, id="one-error"),
                                     pytest.param("driver-without-parasitics", False, id="driver-without-parasitics")])
def test_sta_warning_boundary(block, case, ok):
    """Every corner's log with its Warning/Error lines taken out; then one put back in the
    first corner's (a real one where the run had one), or one driver left unannotated."""
    logs = {c: _without_problems(_log(block, c)) for c in block["sta"]["corners"]}
    first = next(iter(logs))
    real = [l for c in logs for l in _log(block, c).splitlines() if l.startswith("Warning")]
    line = {"one-warning": real[0] if real else "Warning 1652: mvtop.spef line 1, pin iso1:15 not found.",
            "one-error": "Error: mvtop.sdc line 3, unknown clock vclk."}.get(case)
    if line:
        logs[first] = logs[first].replace("Found 0 unannotated", f"{line}\nFound 0 unannotated", 1)
    if case == "driver-without-parasitics":
        logs[first], n = re.subn(r"Found 0 partially unannotated", "Found 1 partially unannotated", logs[first])
        assert n == 1
    st = _reparsed(block, logs)
    assert sta.sta_clean(st["problems"]) is ok
    assert sta.timing_verdicts(st, st["violations"])["block-sta-clean"] is ok


def _slew_row(pin: str, limit: float, value: float, section: str = "max slew") -> str:
    return (f"\n{section}\n\nPin  Limit  Value  Slack\n-----\n"
            f"{pin:40s}{limit:8.4f}{value:10.4f}{limit - value:10.4f} (VIOLATED)\n")


@pytest.mark.parametrize("case,ok", [pytest.param("as-run", True, id="as-run"),
                                     pytest.param("logic-output-max-transition", False, id="logic-output-max-transition"),
                                     pytest.param("shifter-max-capacitance", False, id="shifter-max-capacitance"),
                                     pytest.param("shifter-another-corner", False, id="shifter-another-corner")])
def test_design_limits_boundary(block, case, ok):
    """The corners' logs as run (their violations are UNMET.md's block- rows), then one
    violation more: a logic cell's output 0.1 ps over max_transition, a shifter's output
    over its max_capacitance, a shifter's slow edge at a corner UNMET.md does not list."""
    drivers = sta.net_drivers(block["wd"] / f"{design.TOP}.flat.nopwr.v", design.TOP)
    corners = list(block["sta"]["corners"])
    logs = {c: _log(block, c) for c in corners}
    tr = SPEC.max_transition
    if case == "logic-output-max-transition":
        logic = sorted(d for d in set(drivers.values()) if d.startswith("tc"))[0]
        logs[corners[0]] += _slew_row(logic, tr, tr + 0.0001)
    elif case == "shifter-max-capacitance":
        logs[corners[0]] += _slew_row("ls3/X", 0.1694, 0.1695, "max capacitance")
    elif case == "shifter-another-corner":
        # a shifter output over max_transition at a corner UNMET.md does not list it at (one
        # listed at another corner if there is one; since issue 17 none is listed)
        rows = unmet.ids("block-max-transition ")
        shifters = sorted({d for d in drivers.values() if d.startswith("ls")})
        pick = next((d, c) for d in sorted({r.split()[1] for r in rows}) + shifters for c in corners
                    if sta.violation_id("max-transition", d, c) not in rows)
        logs[pick[1]] += _slew_row(pick[0], tr, tr + 0.0001)
    st = _reparsed(block, logs)
    assert sta.limits_met(st["violations"], unmet.ids("block-")) is ok
    assert sta.timing_verdicts(st, unmet.ids("block-"))["block-design-limits"] is ok


@pytest.mark.parametrize("pct,ok", [pytest.param("69.49", False, id="69.49"),
                                    pytest.param("69.50", True, id="69.50"),
                                    pytest.param("69.51", True, id="69.51"),
                                    pytest.param("70.49", True, id="70.49"),
                                    pytest.param("70.50", True, id="70.50"),
                                    pytest.param("70.51", False, id="70.51")])
def test_utilisation_boundary(block, pct, ok):
    """The routed block's flow log with its utilisation line edited (70 % +- 0.5 %, inclusive)."""
    edited, n = re.subn(r"UDVOLT_UTIL \S+", f"UDVOLT_UTIL {float(pct) / 100:.4f}",
                        Path(block["flow_log"]).read_text())
    assert n == 1
    util = run.parse_flow_log(edited)["utilisation"]
    assert run.utilisation_met(util) is ok
    assert run.block_verdicts(dict(block, utilisation=util), unmet.ids("block-"))["block-utilisation"] is ok


def _last_replaced(pattern: str, new: str, text: str) -> str:
    m = list(re.finditer(pattern, text))
    assert m, pattern
    return text[:m[-1].start()] + new + text[m[-1].end():]


@pytest.mark.parametrize("n,ok", [(0, True), (1, False)], ids=["0-violations", "1-violation"])
def test_drt_boundary(block, n, ok):
    """The flow log's last detailed-route count as run (0), and set to 1."""
    edited = _last_replaced(r"Number of violations = \d+", f"Number of violations = {n}",
                            Path(block["flow_log"]).read_text())
    got = run.parse_flow_log(edited)["drt_violations"]
    assert got == n
    assert run.drt_clean(got) is ok
    assert run.block_verdicts(dict(block, drt_violations=got), unmet.ids("block-"))["block-drt"] is ok


@pytest.mark.parametrize("magic,klayout,ok", [(0, 0, True), (1, 0, False), (0, 1, False)],
                         ids=["clean", "magic-1", "klayout-1"])
def test_drc_boundary(block, magic, klayout, ok):
    """The routed block's record (both decks 0) with one Magic or one KLayout error."""
    assert (block["magic_drc"], block["klayout_drc"]) == (0, 0), (block["magic_rules"], block["klayout_rules"])
    rec = dict(block, magic_drc=magic, klayout_drc=klayout)
    assert run.drc_clean(magic, klayout) is ok
    assert run.block_verdicts(rec, unmet.ids("block-"))["block-drc"] is ok


def test_lvs_gate_on_the_routed_block(block):
    """Pass case of block-lvs; its fail case is test_lvs_catches_a_shifter_on_the_wrong_supply."""
    assert run.lvs_clean(block["lvs_match"])
    assert run.block_verdicts(block, unmet.ids("block-"))["block-lvs"]


@pytest.mark.parametrize("case,ok", [pytest.param("as-run", True, id="as-run"),
                                     pytest.param("VDDL-fails", False, id="VDDL-fails"),
                                     pytest.param("VSS-not-checked", False, id="VSS-not-checked")])
def test_power_grid_boundary(block, case, ok):
    """The flow log's check_power_grid lines as run, one supply failing, one not checked."""
    text = Path(block["flow_log"]).read_text()
    if case == "VDDL-fails":
        text, n = re.subn(r"UDVOLT_PG VDDL PASS", "UDVOLT_PG VDDL FAIL PSM-0069 unconnected", text)
        assert n == 1
    elif case == "VSS-not-checked":
        text, n = re.subn(r"UDVOLT_PG VSS \S+\n", "", text)
        assert n == 1
    pg = run.parse_flow_log(text)["power_grid"]
    assert run.power_grid_met(pg) is ok
    assert run.block_verdicts(dict(block, power_grid=pg), unmet.ids("block-"))["block-power-grid"] is ok


@pytest.mark.parametrize("case,ok", [pytest.param("as-routed", True, id="as-routed"),
                                     pytest.param("one-cell-left-out", False, id="one-cell-left-out")])
def test_every_cell_boundary(block, tmp_path, case, ok):
    """The routed DEF's cells as run, and with every instance of one logic cell taken out."""
    text = (block["wd"] / f"{design.TOP}.def").read_text()
    if case == "one-cell-left-out":
        gone = next(c.name for c in CELLS if c.role == "logic")
        text = re.sub(rf"^\s*-\s+\S+\s+{gone}\b.*?;\s*\n", "", text, flags=re.M | re.S)
    (tmp_path / "x.def").write_text(text)
    unused = run.unused_cells(run.cell_counts(tmp_path / "x.def"))
    assert run.every_cell_used(unused) is ok
    assert run.block_verdicts(dict(block, unused_cells=unused), unmet.ids("block-"))["block-every-cell"] is ok


# ---------------------------------------------------------------- counts, not seconds

def test_flow_is_bounded_by_counts(block):
    """What ran, read from the logs: the detailed-route iterations within -droute_end_iter,
    global placement's initial place capped, the floorplan probes within their cap."""
    params = (block["wd"] / "params.tcl").read_text()
    assert f"set drt_end_iter {{{run.DRT_END_ITER}}}" in params
    assert f"set gpl_initial_iter {{{run.GPL_INITIAL_ITER}}}" in params
    tcl = run.TCL.read_text()
    assert "-droute_end_iter $drt_end_iter" in tcl and "-initial_place_max_iter $gpl_initial_iter" in tcl
    log = run.parse_flow_log(Path(block["flow_log"]).read_text())
    assert 1 <= log["drt_iterations"] <= run.DRT_END_ITER, log["drt_iterations"]
    assert log["drt_iterations"] == block["drt_iterations"]
    assert log["gpl_iterations"] is not None and log["gpl_iterations"] == block["gpl_iterations"]
    probes = sorted((block["wd"]).glob("size*.log"))
    assert 1 <= len(probes) == block["floorplan_probes"] <= run.MAX_FLOORPLAN_PROBES
    assert all("UDVOLT_UTIL" in p.read_text() for p in probes)


def test_floorplan_probes_stop_at_their_cap(block, tmp_path, monkeypatch):
    """size_floorplan with a cap of one probe: a first floorplan that misses the target (the
    block's own, widened by 20 top-domain sites so that it misses whatever the cells' widths),
    and the second probe is refused in one line naming the cap."""
    import dataclasses
    assert block["floorplan_probes"] >= 1
    for f in ("tech.lef", "cells.lef", "tracks.tcl"):
        (tmp_path / f).write_text((block["wd"] / f).read_text())
    plan = design.plan(run.CHAINS)
    lef = read_lef(tmp_path / "cells.lef")
    first = run.first_floorplan
    monkeypatch.setattr(run, "first_floorplan",
                        lambda *a, **k: dataclasses.replace(first(*a, **k), top_sites=first(*a, **k).top_sites + 20))
    monkeypatch.setattr(run, "MAX_FLOORPLAN_PROBES", 1)
    with pytest.raises(run.BlockError, match=r"size_floorplan: 1 floorplan probes \(run.MAX_FLOORPLAN_PROBES\)"):
        run.size_floorplan(tmp_path, plan, lef, block["cases"])
    assert len(list(tmp_path.glob("size*.log"))) == 1
