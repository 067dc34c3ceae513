"""The views `make cells` built are what this source builds: every library cell's stamp
(udvolt.provenance) names this tree and the files' bytes, so a test that takes a view from
build/cells (tests/built.py views) judges this source; a view changed after the build, a
CDL edited since or a missing stamp is seen. The views and layouts a test process shares
(tests/built.py) are the ones synthesis gives."""
import shutil

import gdstk
import pytest

import built
from udvolt import limits, provenance
from udvolt.flow import CELL_DIR, write_cell_views
from udvolt.library import CELLS, spec
from udvolt.rules import gds_layer
from udvolt.synth import synthesise_file


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_built_views_are_from_this_source(name):
    assert built.stale(name) is None, f"{built.stale(name)}: run 'make cells'"


def _copy(name, folder):
    for v in provenance.VIEWS:
        (folder / f"{name}{v}").write_bytes((CELL_DIR / f"{name}{v}").read_bytes())
    cdl = folder / f"{name}.cdl"
    shutil.copy(spec(name).cdl, cdl)
    provenance.write_stamp(name, cdl, folder)
    return cdl


@pytest.mark.parametrize("damage", ["none", "gds-byte", "lef-line", "netlist-gone", "stamp-gone", "cdl-edited"])
def test_stale_views_are_seen(tmp_path, damage):
    """A stamped copy of udvolt_inv_1's views is current; one byte of its GDS or a LEF line
    changed, its generator netlist or its stamp removed, or its CDL edited after the stamp: stale."""
    name = "udvolt_inv_1"
    cdl = _copy(name, tmp_path)
    if damage == "gds-byte":
        p = tmp_path / f"{name}.gds"
        b = bytearray(p.read_bytes())
        b[len(b) // 2] ^= 1
        p.write_bytes(bytes(b))
    elif damage == "lef-line":
        p = tmp_path / f"{name}.lef"
        p.write_text(p.read_text().replace("END LIBRARY", "# moved\nEND LIBRARY"))
    elif damage == "netlist-gone":
        (tmp_path / f"{name}.gen.spice").unlink()
    elif damage == "stamp-gone":
        provenance.stamp_path(tmp_path, name).unlink()
    elif damage == "cdl-edited":
        cdl.write_text(cdl.read_text() + "* a comment is a change\n")
    why = provenance.stale(name, cdl, tmp_path)
    assert (why is None) is (damage == "none"), why


def test_digest_follows_the_back_end(monkeypatch):
    """Views drawn on the other back end are not this source's."""
    cdl = spec("udvolt_inv_1").cdl
    monkeypatch.delenv("UDVOLT_BACKEND", raising=False)
    a = provenance.source_digest(cdl)
    monkeypatch.setenv("UDVOLT_BACKEND", "gdstk")
    assert provenance.source_digest(cdl) != a


def _drawn(lay):
    return (sorted((s.layer, s.purpose, s.x0, s.y0, s.x1, s.y1, str(s.net)) for s in lay.canvas.shapes()),
            sorted((lb.layer, lb.text, lb.x, lb.y) for lb in lay.canvas.labels()))


def _gds_shapes(path, name):
    cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)
    rects = sorted((p.layer, p.datatype, *(round(v, 4) for xy in p.bounding_box() for v in xy))
                   for p in cell.polygons)
    labels = sorted((lb.text, lb.layer, lb.texttype, round(lb.origin[0], 4), round(lb.origin[1], 4))
                    for lb in cell.labels)
    return rects, labels


@pytest.mark.parametrize("name", ["udvolt_inv_1", "udvolt_mux2_1", "udvolt_tap", "udvolt_lscc_1"])
def test_shared_layout_is_what_synthesis_gives(tmp_path, name):
    """The layout tests/built.py shares is one object per process, draws what a synthesis of
    the CDL here draws, and writes the views build/cells holds (LEF and netlist byte for byte,
    the GDS shape for shape: its header carries the time it was written)."""
    c = spec(name)
    lay = built.layout(name)
    assert built.layout(name) is lay
    fresh = synthesise_file(c.cdl, c.name, c.role, c.sites)
    assert _drawn(fresh) == _drawn(lay)
    assert fresh.work.counts() == lay.work.counts() and fresh.pins.keys() == lay.pins.keys()
    write_cell_views(lay, tmp_path)
    src = built.views(name)
    for v in (".lef", ".gen.spice"):
        assert (tmp_path / f"{name}{v}").read_bytes() == (src / f"{name}{v}").read_bytes(), v
    assert _gds_shapes(tmp_path / f"{name}.gds", name) == _gds_shapes(src / f"{name}.gds", name)
    assert gds_layer("li1", "drawing") in {r[:2] for r in _gds_shapes(src / f"{name}.gds", name)[0]} \
        or c.role != "logic"


def test_no_shared_layout_under_a_patched_limit(monkeypatch):
    """A test that patches a limit synthesises for itself: the shared layout is refused to it."""
    built.layout("udvolt_fill_1")
    monkeypatch.setattr(limits, "MAX_PLACEMENTS", limits.MAX_PLACEMENTS - 1)
    with pytest.raises(AssertionError, match="patched limits"):
        built.layout("udvolt_fill_1")


def test_stale_build_is_built_here(monkeypatch):
    """Where build/cells is not this source's (here: drawn on the other back end), views gives
    the cell's views written in this process, never the build's."""
    name = "udvolt_inv_1"
    other = "gdstk" if built.backend_now() == "laygo2" else "laygo2"
    monkeypatch.setenv("UDVOLT_BACKEND", other)
    assert built.stale(name) is not None
    folder = built.views(name)
    assert folder != CELL_DIR
    assert provenance.stale(name, spec(name).cdl, folder) is not None      # no stamp: written, not built
    assert all((folder / f"{name}{v}").is_file() for v in provenance.VIEWS)
    assert _gds_shapes(folder / f"{name}.gds", name)[0] == \
        _gds_shapes(CELL_DIR / f"{name}.gds", name)[0]                     # both back ends draw the same
