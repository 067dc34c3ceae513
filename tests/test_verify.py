"""Sign-off checks (udvolt.verify): Magic + KLayout DRC, LVS, PEX, .mag writing.

Every layout here is drawn by the test itself with gdstk (layers from the kit's
layer map via udvolt.rules); no kit cell is used.  The tests at the end check
the project's generated cells (build/cells/<cell>.gds against cells/<cell>.cdl)
and skip while those are not built.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from udvolt.rules import gds_layer, rule_table
from udvolt.corners import model_section
from udvolt.verify import ToolFailedError, ToolMissingError, VerifyError
from udvolt.verify._run import run_magic
from udvolt.verify.drc import magic_drc
from udvolt.verify.klayout_drc import klayout_drc
from udvolt.verify.lvs import LabelJoinError, LvsResult, clean_cdl, extract_lvs, netgen_lvs
from udvolt.verify.pex import extract_pex, fix_netlist, subckt_ports
from udvolt.write.mag import write_mag

ROOT = Path(__file__).resolve().parents[1]
GEN_CDL = ROOT / "cells"


# ---------------------------------------------------------------- drawing helpers

def rect(cell: gdstk.Cell, layer: str, x1, y1, x2, y2, purpose: str = "drawing") -> None:
    l, d = gds_layer(layer, purpose)
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=l, datatype=d))


def pin(cell: gdstk.Cell, layer: str, text: str, x1, y1, x2, y2) -> None:
    rect(cell, layer, x1, y1, x2, y2, "pin")
    l, d = gds_layer(layer, "label")
    cell.add(gdstk.Label(text, ((x1 + x2) / 2, (y1 + y2) / 2), layer=l, texttype=d))


def new_lib() -> gdstk.Library:
    return gdstk.Library(unit=1e-6, precision=1e-9)


def write(lib: gdstk.Library, path: Path) -> Path:
    lib.write_gds(str(path))
    return path


def met1_pair(cell: gdstk.Cell, gap: float, x=0.0, y=0.0) -> None:
    rect(cell, "met1", x, y, x + 1.0, y + 0.3)
    rect(cell, "met1", x, y + 0.3 + gap, x + 1.0, y + 0.6 + gap)


def legal_wire(cell: gdstk.Cell, x=0.0, y=0.0) -> None:
    """li1 pad, one mcon, a met1 wire enclosing it by 0.06 on all sides."""
    rect(cell, "li1", x - 0.1, y - 0.1, x + 0.27, y + 0.27)
    rect(cell, "mcon", x, y, x + 0.17, y + 0.17)
    rect(cell, "met1", x - 0.06, y - 0.06, x + 1.0, y + 0.23)


def nfet_cell(lib: gdstk.Library, name: str = "vt_nfet2", w: float = 0.65,
              fingers: int = 2) -> gdstk.Cell:
    """An nfet drawn as ``fingers`` parallel fingers (S D S ... alternating, even
    count so both ends are sources), gates joined by a poly bar with one contact,
    sources and a body tap joined by an li1 bar.  Pins D, G, S on li1.
    DRC-clean in both decks (asserted below)."""
    assert fingers % 2 == 0
    c = lib.new_cell(name)
    L, lic, sd_in, sd_end, gap = 0.15, 0.17, 0.28, 0.285, 0.27
    x, sd, gates = 0.0, [], []
    sd.append((x, x + sd_end)); x += sd_end
    for f in range(fingers):
        gates.append((x, x + L)); x += L
        width = sd_end if f == fingers - 1 else sd_in
        sd.append((x, x + width)); x += width
    xr = x
    rect(c, "diff", 0, 0, xr, w)
    rect(c, "nsdm", -gap / 2, -0.125, xr + 0.125, w + 0.125)
    ly = w / 2 - lic / 2
    drains = []
    for i, (a, b) in enumerate(sd):
        if i == 0:
            cx = a + 0.06 + lic / 2
        elif i == len(sd) - 1:
            cx = b - 0.06 - lic / 2
        else:
            cx = (a + b) / 2
        rect(c, "licon1", cx - lic / 2, ly, cx + lic / 2, ly + lic)
        if i % 2 == 0:
            rect(c, "li1", cx - lic / 2, -0.6, cx + lic / 2, ly + lic + 0.08)
        else:
            rect(c, "li1", cx - lic / 2, ly - 0.08, cx + lic / 2, ly + lic + 0.08)
            drains.append(cx)
    if len(drains) > 1:   # drains joined on met1 above the li stripes
        for cx in drains:
            rect(c, "mcon", cx - lic / 2, ly, cx + lic / 2, ly + lic)
        rect(c, "met1", drains[0] - lic / 2 - 0.06, ly - 0.03, drains[-1] + lic / 2 + 0.06, ly + lic + 0.03)
    cx = drains[0]
    pin(c, "li1", "D", cx - lic / 2, ly, cx + lic / 2, ly + lic)
    top = w + 0.13 + 0.2
    for a, b in gates:
        rect(c, "poly", a, -0.13, b, top)
    g0, g1 = gates[0][0], gates[-1][1]
    rect(c, "poly", g0, top, g1, top + 0.33)
    gx = (g0 + g1) / 2
    rect(c, "licon1", gx - lic / 2, top + 0.08, gx + lic / 2, top + 0.08 + lic)
    rect(c, "npc", gx - lic / 2 - 0.1, top - 0.02, gx + lic / 2 + 0.1, top + 0.35)
    rect(c, "li1", gx - lic / 2 - 0.08, top + 0.08, gx + lic / 2 + 0.08, top + 0.08 + lic)
    pin(c, "li1", "G", gx - lic / 2, top + 0.08, gx + lic / 2, top + 0.08 + lic)
    tx2 = -gap
    tx1 = tx2 - 0.41
    rect(c, "tap", tx1, ly - 0.12, tx2, ly + lic + 0.12)
    rect(c, "psdm", tx1 - 0.125, ly - 0.245, -gap / 2, ly + lic + 0.245)
    tcx = (tx1 + tx2) / 2
    rect(c, "licon1", tcx - lic / 2, ly, tcx + lic / 2, ly + lic)
    rect(c, "li1", tcx - lic / 2, -0.6, tcx + lic / 2, ly + lic + 0.08)
    rect(c, "li1", tcx - lic / 2, -0.6, sd[-1][1] - 0.06, -0.43)
    pin(c, "li1", "S", tcx - lic / 2, -0.6, tcx + lic / 2, -0.43)
    return c


NFET_CDL = """* two-finger nfet, drawn in the layout as 2 x W=0.65
.subckt vt_nfet2 D G S
XM1 D G S S sky130_fd_pr__nfet_01v8 W={w} L={l} $domain=VDDH
.ends
"""


@pytest.fixture(scope="module")
def nfet_gds(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("nfet")
    lib = new_lib()
    nfet_cell(lib)
    return write(lib, d / "vt_nfet2.gds")


# ---------------------------------------------------------------- narrowing helper

SPACING_RULES = {   # layer: (Magic rule, KLayout rule) for same-layer spacing
    "li1": ("li.3", "li.3"),
    "met1": ("met1.2", "m1.2"),
}


def _is_rect(p: gdstk.Polygon) -> bool:
    (x1, y1), (x2, y2) = p.bounding_box()
    return len(p.points) == 4 and abs(p.area() - (x2 - x1) * (y2 - y1)) < 1e-9


def _touches(polys: list[gdstk.Polygon], others: list[gdstk.Polygon]) -> bool:
    # grown by 1 nm so that abutting shapes count as touching
    grown = gdstk.offset(polys, 0.001)
    return bool(others) and bool(gdstk.boolean(grown, others, "and"))


def _components(polys: list[gdstk.Polygon]) -> list[list[int]]:
    """Groups of polygons that overlap or abut (one merged shape each)."""
    parent = list(range(len(polys)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(polys)):
        for j in range(i + 1, len(polys)):
            if find(i) != find(j) and _touches([polys[i]], [polys[j]]):
                parent[find(i)] = find(j)
    groups: dict[int, list[int]] = {}
    for i in range(len(polys)):
        groups.setdefault(find(i), []).append(i)
    return list(groups.values())


def narrow_one_spacing(src: Path, top: str, dst: Path, layer: str, target: float):
    """Copy ``src`` to ``dst`` with one merged ``layer`` shape of ``top`` (its
    drawing and pin polygons together) moved so that its gap to a neighbouring
    shape becomes ``target`` um.  Takes the closest pair whose moved shape stays
    apart from every other shape of the layer.  Returns the gap's box
    (x1, y1, x2, y2) in um, or None."""
    lib = gdstk.read_gds(str(src))
    cell = next(c for c in lib.cells if c.name == top)
    keys = {gds_layer(layer, "drawing"), gds_layer(layer, "pin")}
    polys = [p for p in cell.polygons if (p.layer, p.datatype) in keys]
    comps = _components(polys)
    cands = []
    for ia, A in enumerate(comps):
        for ib, B in enumerate(comps):
            if ia == ib or not all(_is_rect(polys[k]) for k in B):
                continue
            best = {}
            for i in A:
                (ax1, ay1), (ax2, ay2) = polys[i].bounding_box()
                for j in B:
                    (bx1, by1), (bx2, by2) = polys[j].bounding_box()
                    if min(ax2, bx2) - max(ax1, bx1) > 0 and by1 - ay2 > 0:
                        g = by1 - ay2
                        box = (max(ax1, bx1), ay2, min(ax2, bx2), ay2 + target)
                        if g < best.get("y", (9e9,))[0]:
                            best["y"] = (g, box, min(ax2, bx2) - max(ax1, bx1))
                    if min(ay2, by2) - max(ay1, by1) > 0 and bx1 - ax2 > 0:
                        g = bx1 - ax2
                        box = (ax2, max(ay1, by1), ax2 + target, min(ay2, by2))
                        if g < best.get("x", (9e9,))[0]:
                            best["x"] = (g, box, min(ay2, by2) - max(ay1, by1))
            for axis, (g, box, overlap) in best.items():
                if g > target + 1e-6 and overlap >= 0.1:
                    shift = round(g - target, 4)
                    cands.append((g, ib, (-shift, 0.0) if axis == "x" else (0.0, -shift), box))
    for _gap, ib, (dx, dy), box in sorted(cands, key=lambda t: t[0]):
        moved = []
        for k in comps[ib]:
            m = gdstk.Polygon(polys[k].points, polys[k].layer, polys[k].datatype)
            m.translate(dx, dy)
            moved.append(m)
        others = [p for k, p in enumerate(polys) if k not in comps[ib]]
        if _touches(moved, others):
            continue
        for k in comps[ib]:
            cell.remove(polys[k])
        cell.add(*moved)
        lib.write_gds(str(dst))
        return box
    return None


def _boxes_overlap(a, b, tol=0.01) -> bool:
    return a[0] <= b[2] + tol and b[0] <= a[2] + tol and a[1] <= b[3] + tol and b[1] <= a[3] + tol


def assert_narrowing_flagged(src: Path, top: str, work: Path, layer: str) -> None:
    magic_rule, kl_rule = SPACING_RULES[layer]
    target = round(rule_table().value(magic_rule) - 0.04, 3)
    dst = work / f"{top}_narrow.gds"
    box = narrow_one_spacing(src, top, dst, layer, target)
    assert box is not None, f"no {layer} shape in {src} could be moved"
    before_m = magic_drc(src, top, work / "m0").by_rule.get(magic_rule, 0)
    before_k = klayout_drc(src, top, work / "k0").by_rule.get(kl_rule, 0)
    m = magic_drc(dst, top, work / "m1")
    k = klayout_drc(dst, top, work / "k1")
    assert m.by_rule.get(magic_rule, 0) > before_m, m.summary()
    assert k.by_rule.get(kl_rule, 0) > before_k, k.summary()
    # Magic's error box lies in the narrowed gap
    boxes = [tuple(map(float, e.where.split())) for e in m.errors if e.rule == magic_rule]
    assert any(_boxes_overlap(b, box) for b in boxes), (box, boxes)


# ---------------------------------------------------------------- DRC

def test_met1_spacing_flagged_by_both_decks(tmp_path):
    lib = new_lib()
    met1_pair(lib.new_cell("sp"), 0.10)
    gds = write(lib, tmp_path / "sp.gds")
    m = magic_drc(gds, "sp", tmp_path / "magic")
    k = klayout_drc(gds, "sp", tmp_path / "klayout")
    assert m.by_rule.get("met1.2", 0) >= 1 and m.count == sum(m.by_rule.values())
    assert k.by_rule.get("m1.2", 0) >= 1 and k.count == sum(k.by_rule.values())
    assert set(m.by_rule) == {"met1.2"} and set(k.by_rule) == {"m1.2"}
    # Magic's boxes are in um, at the gap y = 0.30 .. 0.40
    for e in m.errors:
        x1, y1, x2, y2 = map(float, e.where.split())
        assert 0.25 <= y1 and y2 <= 0.45 and x2 <= 1.0
    assert m.log.is_file() and k.log.is_file()
    assert m.log.parent == tmp_path / "magic" and k.log.parent == tmp_path / "klayout"


def test_legal_met1_wire_with_mcon_is_clean(tmp_path):
    lib = new_lib()
    legal_wire(lib.new_cell("wire"))
    gds = write(lib, tmp_path / "wire.gds")
    m = magic_drc(gds, "wire", tmp_path / "magic")
    k = klayout_drc(gds, "wire", tmp_path / "klayout")
    assert m.count == 0, m.summary()
    assert k.count == 0, k.summary()


def test_error_inside_subcell_is_counted(tmp_path):
    lib = new_lib()
    sub = lib.new_cell("bad_sub")
    met1_pair(sub, 0.10)
    top = lib.new_cell("top")
    top.add(gdstk.Reference(sub, (5, 5)))
    legal_wire(top)
    gds = write(lib, tmp_path / "hier.gds")
    m = magic_drc(gds, "top", tmp_path / "magic")
    k = klayout_drc(gds, "top", tmp_path / "klayout")
    assert m.by_rule.get("met1.2", 0) >= 1, m.summary()
    assert k.by_rule.get("m1.2", 0) >= 1, k.summary()
    # Magic reports in top-cell coordinates: the gap is at y = 5.30 .. 5.40
    assert all(5.0 <= float(e.where.split()[1]) <= 5.5 for e in m.errors)


def test_error_between_clean_subcells_is_counted(tmp_path):
    lib = new_lib()
    sub = lib.new_cell("ok_sub")
    rect(sub, "met1", 0, 0, 1.0, 0.3)
    top = lib.new_cell("top")
    top.add(gdstk.Reference(sub, (0, 0)))
    top.add(gdstk.Reference(sub, (0, 0.4)))       # 0.10 apart: met1.2
    gds = write(lib, tmp_path / "pair.gds")
    assert magic_drc(gds, "ok_sub", tmp_path / "m_sub").count == 0
    m = magic_drc(gds, "top", tmp_path / "magic")
    k = klayout_drc(gds, "top", tmp_path / "klayout")
    assert m.by_rule.get("met1.2", 0) >= 1, m.summary()
    assert k.by_rule.get("m1.2", 0) >= 1, k.summary()


def test_transistor_layout_is_clean(nfet_gds, tmp_path):
    m = magic_drc(nfet_gds, "vt_nfet2", tmp_path / "magic")
    k = klayout_drc(nfet_gds, "vt_nfet2", tmp_path / "klayout")
    assert m.count == 0, m.summary()
    assert k.count == 0, k.summary()


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_narrowed_spacing_flagged_by_both_decks(nfet_gds, tmp_path, layer):
    if layer == "met1":   # the nfet has no met1: add two legal wires 0.31 um apart
        lib = gdstk.read_gds(str(nfet_gds))
        legal_wire(lib.cells[0], 3.0, 0.0)
        legal_wire(lib.cells[0], 3.0, 0.6)
        src = write(lib, tmp_path / "with_met1.gds")
    else:
        src = nfet_gds
    assert_narrowing_flagged(src, "vt_nfet2", tmp_path, layer)


def test_missing_cell_or_file_raises(tmp_path):
    lib = new_lib()
    legal_wire(lib.new_cell("wire"))
    gds = write(lib, tmp_path / "wire.gds")
    with pytest.raises(ToolFailedError, match="not in") as e:
        magic_drc(gds, "nosuch", tmp_path / "m")
    assert e.value.log and e.value.log.is_file()
    with pytest.raises(ToolFailedError) as e:
        klayout_drc(gds, "nosuch", tmp_path / "k")
    assert e.value.log and "not found" in e.value.log.read_text()
    with pytest.raises(VerifyError, match="does not exist"):
        magic_drc(tmp_path / "none.gds", "wire", tmp_path / "m2")
    with pytest.raises(ToolFailedError, match="not in"):
        extract_lvs(gds, "nosuch", tmp_path / "l")
    with pytest.raises(ToolFailedError, match="not in"):
        extract_pex(gds, "nosuch", tmp_path / "p")


def test_missing_tool_raises(tmp_path, monkeypatch):
    lib = new_lib()
    legal_wire(lib.new_cell("wire"))
    gds = write(lib, tmp_path / "wire.gds")
    monkeypatch.setenv("UDVOLT_MAGIC", str(tmp_path / "no-magic"))
    monkeypatch.setenv("UDVOLT_KLAYOUT", str(tmp_path / "no-klayout"))
    monkeypatch.setenv("UDVOLT_NETGEN", str(tmp_path / "no-netgen"))
    with pytest.raises(ToolMissingError, match="magic"):
        magic_drc(gds, "wire", tmp_path / "m")
    with pytest.raises(ToolMissingError, match="klayout"):
        klayout_drc(gds, "wire", tmp_path / "k")
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".subckt wire A\n.ends\n")
    with pytest.raises(ToolMissingError, match="netgen"):
        netgen_lvs(cdl, "wire", cdl, "wire", tmp_path / "n")


def test_magic_script_error_is_not_a_success(tmp_path):
    """A Magic script that dies half-way must raise, not return."""
    lib = new_lib()
    legal_wire(lib.new_cell("wire"))
    gds = write(lib, tmp_path / "wire.gds")
    with pytest.raises(ToolFailedError, match="Magic"):
        run_magic("drc.tcl", {"gds": gds, "top": "wire"}, tmp_path, "no_out_param")


# ---------------------------------------------------------------- LVS

def _lvs(nfet_gds, tmp_path, cdl_text: str) -> LvsResult:
    spice = extract_lvs(nfet_gds, "vt_nfet2", tmp_path / "ext")
    cdl = tmp_path / "vt_nfet2.cdl"
    cdl.write_text(cdl_text)
    return netgen_lvs(spice, "vt_nfet2", cdl, "vt_nfet2", tmp_path / "lvs")


def test_extracted_layout_has_two_fingers(nfet_gds, tmp_path):
    spice = extract_lvs(nfet_gds, "vt_nfet2", tmp_path)
    devs = [l for l in spice.read_text().splitlines() if l.startswith("X")]
    assert len(devs) == 2 and all("sky130_fd_pr__nfet_01v8" in d and "w=0.65" in d for d in devs)
    assert (tmp_path / "magic_extract_lvs.log").is_file()


def test_lvs_merges_parallel_fingers(nfet_gds, tmp_path):
    r = _lvs(nfet_gds, tmp_path, NFET_CDL.format(w=1.3, l=0.15))
    assert r.match and r.unique, r.summary
    assert "Circuits match uniquely" in r.summary
    assert r.report.is_file() and r.log.is_file()


@pytest.mark.parametrize("w,l", [(1.2, 0.15), (0.65, 0.15), (1.3, 0.18)])
def test_lvs_property_error_fails(nfet_gds, tmp_path, w, l):
    r = _lvs(nfet_gds, tmp_path, NFET_CDL.format(w=w, l=l))
    assert not r.match, r.summary
    assert r.unique          # topology matches; only W or L differ
    assert "Property errors" in r.summary


def test_lvs_pin_mismatch_fails(nfet_gds, tmp_path):
    text = NFET_CDL.format(w=1.3, l=0.15).replace(".subckt vt_nfet2 D G S", ".subckt vt_nfet2 D G S B")
    r = _lvs(nfet_gds, tmp_path, text)
    assert not r.match, r.summary


def test_lvs_wrong_device_fails(nfet_gds, tmp_path):
    text = NFET_CDL.format(w=1.3, l=0.15).replace("nfet_01v8", "nfet_01v8_lvt")
    r = _lvs(nfet_gds, tmp_path, text)
    assert not r.match and not r.unique, r.summary


def test_lvs_wrong_wiring_fails(nfet_gds, tmp_path):
    text = NFET_CDL.format(w=1.3, l=0.15).replace("XM1 D G S S", "XM1 D S G S")
    r = _lvs(nfet_gds, tmp_path, text)
    assert not r.match, r.summary


def test_same_label_on_unconnected_nets_is_refused(nfet_gds, tmp_path):
    """A second, unconnected li1 shape labelled S must not pass as the S net."""
    lib = gdstk.read_gds(str(nfet_gds))
    cell = lib.cells[0]
    rect(cell, "li1", 3.0, 0.0, 3.17, 0.5)
    pin(cell, "li1", "S", 3.0, 0.0, 3.17, 0.5)
    gds = write(lib, tmp_path / "two_s.gds")
    with pytest.raises(LabelJoinError, match="S on 2 separate nets") as e:
        extract_lvs(gds, "vt_nfet2", tmp_path / "strict")
    assert "S" in e.value.labels and e.value.log.is_file()
    spice = extract_lvs(gds, "vt_nfet2", tmp_path / "joined", join_same_labels=True)
    assert spice.is_file()


def test_clean_cdl_drops_dollar_comments_only():
    text = "* $ in a comment stays\nXM1 a$1 b c d nfet W=1 L=0.15 $domain=VDDH\n+ m=1 $x\n"
    assert clean_cdl(text) == "* $ in a comment stays\nXM1 a$1 b c d nfet W=1 L=0.15\n+ m=1\n"


# ---------------------------------------------------------------- PEX, .mag

def test_pex_netlist_simulates_with_kit_models(nfet_gds, tmp_path):
    pex = extract_pex(nfet_gds, "vt_nfet2", tmp_path / "pex")
    text = pex.read_text()
    assert "FLOATING" not in text and not re.search(r"(?im)^\s*\.option.*scale", text)
    assert subckt_ports(pex, "vt_nfet2") == ["D", "G", "S"]
    assert re.search(r"(?m)^C\d+ ", text), "no parasitic capacitors"
    devs = [l for l in text.splitlines() if l.startswith("X")]
    assert len(devs) == 2 and all("w=0.65" in d and "l=0.15" in d for d in devs)
    deck = tmp_path / "op.sp"
    deck.write_text(f"""* drain current of the extracted nfet
.include {model_section("tt")}
.include {pex}
X1 d g 0 vt_nfet2
VD d 0 1.8
VG g 0 1.8
.control
op
print -i(VD)
.endc
.end
""")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    out = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=300,
                         cwd=tmp_path)
    m = re.search(r"-i\(vd\)\s*=\s*([0-9.eE+-]+)", out.stdout, re.I)
    assert m, out.stdout + out.stderr
    ids = float(m.group(1))
    # W = 1.3 um, L = 0.15 um at Vgs = Vds = 1.8 V: some hundreds of uA.  A unit
    # error (w in m or in Magic units) would be off by orders of magnitude.
    assert 2e-4 < ids < 2e-3, ids


def test_pex_scaled_output_is_converted_to_um(nfet_gds, tmp_path):
    """Magic's ``ext2spice scale on`` output, once fixed, equals the um output."""
    plain = extract_pex(nfet_gds, "vt_nfet2", tmp_path / "plain")
    scaled = tmp_path / "scaled.spice"
    run_magic("extract_pex.tcl", {"gds": nfet_gds, "top": "vt_nfet2", "out": scaled, "scale": "on"},
              tmp_path, "scaled")
    raw = scaled.read_text()
    assert re.search(r"(?im)^\.option\s+scale", raw)
    dev = lambda t: sorted(l for l in t.splitlines() if l.startswith("X"))
    assert dev(fix_netlist(raw)) == dev(plain.read_text())


def test_pex_port_order(nfet_gds, tmp_path):
    pex = extract_pex(nfet_gds, "vt_nfet2", tmp_path, ports=["S", "G", "D"])
    assert subckt_ports(pex, "vt_nfet2") == ["S", "G", "D"]
    with pytest.raises(ToolFailedError, match="not the extracted ports"):
        extract_pex(nfet_gds, "vt_nfet2", tmp_path / "bad", ports=["S", "G", "X"])


def test_fix_netlist_strips_floating():
    text = "C1 a b 0.1f **FLOATING\nC2 a VSUBS 0.3f $ **FLOATING\n"
    assert fix_netlist(text) == "C1 a b 0.1f\nC2 a VSUBS 0.3f\n"


def test_write_mag(nfet_gds, tmp_path):
    mag = write_mag(nfet_gds, "vt_nfet2", tmp_path / "mag")
    text = mag.read_text()
    assert mag == tmp_path / "mag" / "vt_nfet2.mag"
    assert text.startswith("magic") and "tech sky130A" in text
    assert len(re.findall(r"(?m)^[fr]label locali .* [DGS]$", text)) == 3


def test_write_mag_hierarchical(tmp_path):
    lib = new_lib()
    sub = lib.new_cell("leaf")
    legal_wire(sub)
    top = lib.new_cell("parent")
    top.add(gdstk.Reference(sub, (2, 0)))
    gds = write(lib, tmp_path / "h.gds")
    mag = write_mag(gds, "parent", tmp_path / "mag")
    assert "use leaf" in mag.read_text()
    assert (tmp_path / "mag" / "leaf.mag").is_file()


# ---------------------------------------------------------------- generated cells

def _need(cell: str) -> Path:
    """The cell's GDS as `make cells` built it, while from this source (tests/built.py views);
    every cell's own sign-off is in test_signoff.py (tapped, from make's results)."""
    from built import views
    return views(cell) / f"{cell}.gds"


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_generated_cell_narrowed_spacing(tmp_path, layer):
    gds = _need("udvolt_inv_1")
    src = tmp_path / gds.name
    shutil.copy(gds, src)
    assert_narrowing_flagged(src, "udvolt_inv_1", tmp_path, layer)


def test_klayout_batch_clean_and_catches_a_narrowed_cell(tmp_path):
    """The DRC step's one-run KLayout batch: clean cells give every top 0; one
    narrowed copy among them makes the batch report markers (None), so the step
    checks each target alone."""
    from udvolt.verify.klayout_drc import klayout_drc_batch
    clean = [(n, _need(n)) for n in ("udvolt_inv_1", "udvolt_nand2_1")]
    got = klayout_drc_batch(clean, tmp_path / "clean")
    assert got is not None and set(got) == {n for n, _ in clean} and all(r.count == 0 for r in got.values())
    magic_rule, _ = SPACING_RULES["met1"]
    bad = tmp_path / "udvolt_buf_1_narrow.gds"
    box = narrow_one_spacing(_need("udvolt_buf_1"), "udvolt_buf_1", bad, "met1",
                             round(rule_table().value(magic_rule) - 0.04, 3))
    assert box is not None
    assert klayout_drc_batch(clean + [("udvolt_buf_1", bad)], tmp_path / "bad") is None


def test_klayout_gets_the_cores_of_the_run(tmp_path, monkeypatch):
    """The deck's thr (its threads; the deck's own default is 4 whatever the machine):
    jobs() unless the caller gives the cores its run has, alone or in the batch."""
    from udvolt.verify.klayout_drc import klayout_drc_batch
    lib = new_lib()
    legal_wire(lib.new_cell("wire"))
    gds = write(lib, tmp_path / "wire.gds")
    monkeypatch.setenv("UDVOLT_JOBS", "2")
    r = klayout_drc(gds, "wire", tmp_path / "k")
    assert r.count == 0 and "-rd thr=2" in r.log.read_text().splitlines()[0]
    assert klayout_drc_batch([("wire", gds)], tmp_path / "b", threads=1) is not None
    assert "-rd thr=1" in (tmp_path / "b" / "run" / "klayout_drc.log").read_text().splitlines()[0]
    with pytest.raises(ValueError, match="threads"):
        klayout_drc(gds, "wire", tmp_path / "z", threads=0)


# ---------------------------------------------------------------- spacing at the rule

def _deck_spacing(deck: str, layer: str) -> tuple[str, float]:
    """The spacing rule of ``layer`` in one deck: its name and value as that deck's file gives it."""
    magic_rule, kl_rule = SPACING_RULES[layer]
    if deck == "magic":
        return magic_rule, rule_table().value(magic_rule)
    return kl_rule, next(r.value for r in rule_table().klayout if r.name == kl_rule and r.kind == "space")


def _tapped_row(path: Path, name: str) -> Path:
    """A library cell synthesised here, between two tap cells (as the DRC step checks it); top <name>_row."""
    from built import layout
    from udvolt.write.gds import write_array_gds
    lays = [layout(n) for n in ("udvolt_tap", name)]
    write_array_gds(path, f"{name}_row", lays, [[("udvolt_tap", False), (name, False), ("udvolt_tap", False)]])
    return path


def _cheb(a, b) -> float:
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def grow_to_gap(src: Path, cell_name: str, dst: Path, layer: str, gap: float, room: float):
    """Copy ``src`` to ``dst`` with one ``layer`` rectangle of ``cell_name`` grown
    towards a facing shape of another piece until the two are ``gap`` apart.
    Nothing moves, so every enclosure stays; the rectangle is the one with the
    smallest gap (then the smallest) whose grown form stays ``room`` from every
    other piece. Returns (grown rectangle, the shape it faces)."""
    lib = gdstk.read_gds(str(src))
    cell = next(c for c in lib.cells if c.name == cell_name)
    keys = {gds_layer(layer, "drawing"), gds_layer(layer, "pin")}
    rects = [tuple(round(v, 4) for xy in p.bounding_box() for v in xy) for p in cell.polygons
             if (p.layer, p.datatype) in keys]
    piece = list(range(len(rects)))          # touching rectangles: one piece

    def find(i):
        while piece[i] != i:
            i = piece[i]
        return i

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if _cheb(rects[i], rects[j]) <= 1e-9:
                piece[find(i)] = find(j)
    cands = []
    for i, a in enumerate(rects):
        for j, b in enumerate(rects):
            for ax in (0, 1):
                o = 1 - ax
                if find(i) == find(j) or min(a[o + 2], b[o + 2]) - max(a[o], b[o]) <= 1e-9:
                    continue
                for g, up in ((b[ax] - a[ax + 2], True), (a[ax] - b[ax + 2], False)):
                    if g > room + 1e-9:
                        cands.append((round(g, 4), (a[2] - a[0]) * (a[3] - a[1]), i, j, ax, up))

    def grown(i, j, ax, up, to):
        r = list(rects[i])
        if up:
            r[ax + 2] = round(rects[j][ax] - to, 4)
        else:
            r[ax] = round(rects[j][ax + 2] + to, 4)
        return tuple(r)

    for _g, _area, i, j, ax, up in sorted(cands):
        if all(_cheb(grown(i, j, ax, up, room), q) >= room - 1e-9
               for k, q in enumerate(rects) if find(k) != find(i)):
            r = grown(i, j, ax, up, gap)
            gl, gd = gds_layer(layer, "drawing")
            cell.add(gdstk.rectangle(r[:2], r[2:], layer=gl, datatype=gd))
            lib.write_gds(str(dst))
            return r, rects[j]
    raise AssertionError(f"no {layer} rectangle of {cell_name} in {src} can grow to a neighbour")


@pytest.fixture(scope="module")
def inv_row(tmp_path_factory) -> Path:
    return _tapped_row(tmp_path_factory.mktemp("row") / "inv_row.gds", "udvolt_inv_1")


@pytest.mark.parametrize("side", ["at_rule", "5nm_under"])
@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_spacing_at_the_rule(inv_row, tmp_path, deck, layer, side):
    """udvolt_inv_1 between taps with one of its li1 (met1) rectangles grown
    towards a neighbour until the gap is exactly the deck's spacing rule: the
    deck's verdict is clean; one manufacturing grid step (5 nm) closer: not
    clean, with errors of that rule only. The rule comes from the deck's own file."""
    from udvolt.template import GRID
    from udvolt.verify.drc import magic_drc_clean
    from udvolt.verify.klayout_drc import klayout_drc_clean
    rule, value = _deck_spacing(deck, layer)
    gap = value if side == "at_rule" else round(value - GRID, 4)
    dst = tmp_path / "grown.gds"
    r, other = grow_to_gap(inv_row, "udvolt_inv_1", dst, layer, gap, value)
    assert round(_cheb(r, other), 4) == gap, (r, other)
    run, clean = (magic_drc, magic_drc_clean) if deck == "magic" else (klayout_drc, klayout_drc_clean)
    res = run(dst, "udvolt_inv_1_row", tmp_path / deck)
    assert clean(res.count) is (side == "at_rule"), res.summary()
    if side != "at_rule":
        assert set(res.by_rule) == {rule}, res.summary()
