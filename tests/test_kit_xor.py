"""No cell of ours equals a kit cell (KLayout XOR of diff, poly, li1, met1 in
every orientation against sky130_fd_sc_hd and sky130_fd_sc_hdll), and the
comparison does find a cell equal to a moved, mirrored and rotated copy of itself."""
import gdstk

from built import views

from udvolt.library import CELLS
from udvolt.rules import gds_layer
from udvolt.verify.kit_xor import compare_with_kit


def _our_gds():
    paths = [views(c.name) / f"{c.name}.gds" for c in CELLS]      # built, while from this source
    missing = [p.name for p in paths if not p.is_file()]
    assert not missing, f"cells not built (run make cells): {missing}"
    return paths


def test_no_cell_equals_a_kit_cell(tmp_path):
    r = compare_with_kit(_our_gds(), tmp_path)
    assert r.ours == len(CELLS)
    assert r.kit > 700, "both kit libraries read"
    assert r.equal == [], r.equal


def _transformed_copy(src, dst, name, *, nudge_poly=False):
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    flat = top.copy(name, deep_copy=True).flatten()
    out = gdstk.Library()
    cell = out.new_cell(name)
    poly = gds_layer("poly")
    nudged = False
    for p in flat.polygons:
        q = p.copy()
        if nudge_poly and not nudged and (q.layer, q.datatype) == poly:
            q.translate(0.005, 0)
            nudged = True
        # mirror about x, turn 180 degrees, then move far from the origin
        q.mirror((0, 0), (1, 0))
        q.rotate(3.141592653589793)
        q.translate(17.3, -5.1)
        cell.add(q)
    out.write_gds(str(dst))
    return nudged


def test_xor_finds_a_transformed_copy(tmp_path):
    ours = views("udvolt_inv_1") / "udvolt_inv_1.gds"
    assert ours.is_file()
    fake = tmp_path / "fake_kit.gds"
    _transformed_copy(ours, fake, "copy_of_inv")
    r = compare_with_kit([ours], tmp_path / "w1", kit=[fake])
    assert [e[:2] for e in r.equal] == [["udvolt_inv_1", "copy_of_inv"]], r
    near = tmp_path / "near_kit.gds"
    assert _transformed_copy(ours, near, "near_inv", nudge_poly=True)
    r = compare_with_kit([ours], tmp_path / "w2", kit=[near])
    assert r.equal == [], r
