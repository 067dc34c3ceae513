"""LEF versus layout for every library cell (a LEF pin moved off its shape in a
copy is caught), and the two-domain block: every cell instanced, placed and
routed at 70 % with zero violations, DRC- and LVS-clean (a supply swap is caught)."""
import re
import time
from pathlib import Path

import pytest

from udvolt.block import design, run
from udvolt.flow import CELL_DIR
from udvolt.library import CELLS
from udvolt.verify.lef_layout import check_cell, check_lef, read_lef
from udvolt.verify.lvs import netgen_lvs


def _built(name: str) -> tuple[Path, Path]:
    lef, gds = CELL_DIR / f"{name}.lef", CELL_DIR / f"{name}.gds"
    assert lef.is_file() and gds.is_file(), f"{lef} / {gds} missing: run 'make cells'"
    return lef, gds


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_lef_matches_layout(name):
    lef, _ = _built(name)
    assert check_lef(lef, CELL_DIR, [name]) == {name: []}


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
    missing = {c.name for c in CELLS} - taps - set(INST.findall(v))
    assert not missing, f"not instanced in the block: {sorted(missing)}"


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
    t0 = time.time()
    rec = run.run_block(wd=tmp / "block", cases=tmp / "cases", report=tmp / "block.md",
                        results=tmp / "results")
    rec["test_seconds"] = time.time() - t0
    rec["wd"] = tmp / "block"
    return rec


def test_block_routes_and_signs_off(block):
    assert block["drt_violations"] == 0
    assert abs(block["utilisation"] - run.TARGET_UTIL) <= run.UTIL_TOL
    assert block["unused_cells"] == []
    assert block["power_grid"] == {"VDDH": "PASS", "VDDL": "PASS", "VSS": "PASS"}
    assert block["magic_drc"] == 0, block["magic_rules"]
    assert block["klayout_drc"] == 0, block["klayout_rules"]
    assert block["lvs_match"], block["lvs_summary"]
    assert block["pass"]
    # the CI budget: the whole block, sign-off included, in a few minutes on 2 cores
    assert block["test_seconds"] < 600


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
