"""The level shifter's layout: the VDDL island, the VDDL bar, diodes drawn as
diodes, and an LVS that sees a cut diode tie."""
import built
import gdstk
import pytest

from udvolt.flow import extract_for_lvs
from udvolt.library import spec
from udvolt.netlist import read_cdl
from udvolt.place import gate_pitch, place_chains
from udvolt.rules import gds_layer
from udvolt.template import VDDL_TRACK, track_y
from udvolt.verify.lvs import netgen_lvs
from udvolt.write.gds import write_cell_gds
from udvolt.write.lef import macro_lef

CELL = "udvolt_lsdcvs_1"


@pytest.fixture(scope="module")
def layout():
    return built.layout(CELL)


def test_vddl_pfet_in_its_own_well(layout):
    pl = layout.placement
    assert pl.island is not None
    x0, y0, x1, y1 = pl.island.well
    lvl = [c for c in pl.contacts if c.region == "l"]
    assert lvl and all(x0 < c.x < x1 and y0 < c.y0 and c.y1 < y1 for c in lvl)
    assert {c.net for c in lvl} == {"VDDL", "AN"}
    # its own contacted n+ tap, inside the island
    assert x0 < pl.island.tap_x < x1


def test_vddl_on_its_met2_bar_never_on_the_rails(layout):
    shapes = layout.canvas.shapes()
    bar = [s for s in shapes if s.layer == "met2" and s.purpose == "drawing" and s.net == "VDDL"
           and s.x0 == 0 and s.x1 == layout.width]
    assert len(bar) == 1
    assert bar[0].y0 < track_y(VDDL_TRACK) < bar[0].y1
    rails = [s for s in shapes if s.layer == "met1" and s.net in ("VDDH", "VSS") and s.w == layout.width]
    vddl_m1 = [s for s in shapes if s.layer == "met1" and s.net == "VDDL"]
    for r in rails:
        for v in vddl_m1:
            assert v.y1 < r.y0 or v.y0 > r.y1
    lef = macro_lef(layout)
    pin = lef[lef.index("PIN VDDL"):lef.index("END VDDL")]
    assert "USE POWER" in pin and "LAYER met2" in pin


def test_diodes_are_tied_at_the_device(layout):
    cell = layout.netlist
    diodes = {d.gate for d in cell.devices if d.diode and d.polarity == "p"}
    assert diodes == {"NH", "NL", "NHH", "NLL"}
    tied = [g for g in layout.placement.gates if g.tie_x is not None]
    assert {g.net for g in tied} == diodes
    for g in tied:  # the tie runs to the contact right beside the gate
        assert abs(abs(g.tie_x - g.x) - gate_pitch(g.l) / 2) < 1e-6


def test_ratioed_devices_keep_their_fingers():
    cell = read_cdl(spec("udvolt_lsdcvs_4").cdl)["udvolt_lsdcvs_4"]
    pl = place_chains(cell)
    count = {}
    for dev, *_ in pl.drawn_fingers():
        count[dev.name] = count.get(dev.name, 0) + 1
    # the output pull-down is 6x the pull-up limiter's width: more fingers, not a symmetric pair
    assert count["XMN9"] > count["XMP1"] == 1


def test_lvs_sees_a_cut_diode_tie(layout, tmp_path):
    """Cut MP1's gate poly between its diffusion and its poly contact: the diode
    opens, and LVS against the CDL written apart from the layout must fail; the intact copy matches."""
    c = spec(CELL)
    gds = tmp_path / "intact.gds"
    write_cell_gds(layout, gds)
    sp = extract_for_lvs(gds, CELL, tmp_path / "intact")
    assert netgen_lvs(sp, CELL, c.cdl, CELL, tmp_path / "intact").match
    mp1 = [g for g in layout.placement.gates if g.net == "NH" and g.tie_x is not None]
    assert len(mp1) == 1
    g = mp1[0]
    pad_top = g.pc[1] + 0.165
    cut = gdstk.rectangle((g.x - 0.2, pad_top + 0.04), (g.x + 0.2, g.y0 - 0.04))
    lib = gdstk.read_gds(str(gds))
    top = lib[CELL]
    layer, dt = gds_layer("poly", "drawing")
    polys = top.get_polygons(layer=layer, datatype=dt)
    top.filter([(layer, dt)], remove=True)
    for p in gdstk.boolean(polys, cut, "not", layer=layer, datatype=dt):
        top.add(p)
    damaged = tmp_path / "cut.gds"  # the damaged copy stays in the test's tmp dir
    lib.write_gds(str(damaged))
    sp = extract_for_lvs(damaged, CELL, tmp_path / "cut")
    r = netgen_lvs(sp, CELL, c.cdl, CELL, tmp_path / "cut")
    assert not r.match, r.summary
