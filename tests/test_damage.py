"""Damage made by code from a clean built cell, caught by the check it exists for:
the only contact of a node removed must fail LVS (the clean copy matches)."""
import shutil

import gdstk
import pytest

from built import views

from udvolt.flow import extract_for_lvs
from udvolt.library import spec
from udvolt.rules import gds_layer
from udvolt.verify.lvs import netgen_lvs


def _poly_contacts(cell):
    """licon squares that land on poly (gate contacts), each with its index."""
    licon = gds_layer("licon1")
    poly = cell.get_polygons(layer=gds_layer("poly")[0], datatype=gds_layer("poly")[1])
    out = []
    for i, p in enumerate(cell.polygons):
        if (p.layer, p.datatype) == licon and gdstk.boolean([p], poly, "and"):
            out.append(i)
    return out


@pytest.mark.parametrize("name", ["udvolt_inv_1", "udvolt_nand2_1"])
def test_removed_only_gate_contact_fails_lvs(name, tmp_path):
    c = spec(name)
    gds = views(name) / f"{name}.gds"      # the built cell while it is from this source
    clean = tmp_path / "clean.gds"
    shutil.copy(gds, clean)
    sp = extract_for_lvs(clean, name, tmp_path / "clean")
    assert netgen_lvs(sp, name, c.cdl, name, tmp_path / "clean").match
    lib = gdstk.read_gds(str(gds))
    top = lib[name]
    contacts = _poly_contacts(top)
    assert contacts, "no poly contact found to remove"
    # the first input's gate node: drop every licon on the poly island of the first contact
    first = top.polygons[contacts[0]]
    poly = [p for p in top.polygons if (p.layer, p.datatype) == gds_layer("poly")
            and gdstk.boolean([p], [first], "and")]
    doomed = {i for i in contacts if gdstk.boolean([top.polygons[i]], poly, "and")}
    for i in sorted(doomed, reverse=True):
        top.remove(top.polygons[i])
    damaged = tmp_path / "damaged.gds"
    lib.write_gds(str(damaged))
    sp = extract_for_lvs(damaged, name, tmp_path / "damaged")
    r = netgen_lvs(sp, name, c.cdl, name, tmp_path / "damaged")
    assert not r.match, r.summary
