"""Bad input to `udvolt synth` and to the library build fails with one line naming
the file and line (or the output path), no traceback, and nothing written."""
import subprocess
import sys
from pathlib import Path

import pytest

from udvolt import flow, library
from udvolt.library import CellSpec

# case file -> (cell asked for, line named, words the message must hold)
CASES = {
    "unused_pin.cdl": ("bad_nand", 2, "pin 'C' reaches no device terminal"),
    "good_inv.cdl": ("no_such_cell", 3, "no .subckt no_such_cell; the file defines good_inv (line 3)"),
    "repeated_subckt.cdl": ("bad_inv", 6, ".subckt bad_inv again (first at line 2)"),
    "repeated_device.cdl": ("bad_inv", 5, "device XMN again in bad_inv (first at line 3)"),
    "no_devices.cdl": ("bad_inv", 2, "has no devices"),
    "off_grid.cdl": ("bad_inv", 3, "W=0.653 is off the 0.005 um manufacturing grid; the nearest that fit: 0.65 or 0.655"),
    "not_text.cdl": ("bad_inv", 2, "byte 0xb5 is not UTF-8 text"),
    # the cases test_netlist checks in-process, here through the command
    "no_domain.cdl": ("bad_inv", 4, "no domain tag"),
    "unknown_net.cdl": ("bad_inv", 3, "net 'AA'"),
    "swapped_wells.cdl": ("bad_pair", 5, "is not its domain's supply 'VDDL'"),
    "narrow.cdl": ("bad_inv", 4, "below the kit minimum"),
    "zero_w.cdl": ("bad_inv", 3, "W=0.0 below the kit minimum"),
    "negative_w.cdl": ("bad_inv", 4, "'-1.0' is not a number"),
    "negative_l.cdl": ("bad_inv", 3, "'-0.15' is not a number"),
    "short_l.cdl": ("bad_inv", 3, "L=0.1 below the kit minimum 0.15"),
    "unknown_model.cdl": ("bad_inv", 3, "unknown device model 'sky130_fd_pr__nfet_03v3'"),
    # a width no equal-finger fold makes: the limit and the nearest widths that fold
    # a width that fits no fold: the limit and the nearest widths that fold
    "no_fold.cdl": ("bad_ls", 9, "device XMP2 (sky130_fd_pr__pfet_01v8, VDDH): W=0.8 does not split into "
                    "fingers of 0.42 to 0.76 um (the row's diffusion height) on the 0.005 um grid; "
                    "widths that fold: 0.76 (1 x 0.76) or 0.84 (2 x 0.42)"),
    # supply names used as signals
    "vddl_as_signal.cdl": ("bad_inv", 5, "pin 'VDDL' is the low supply but no VDDL-domain pfet takes its "
                           "supply from it (device XMN uses it as a signal)"),
    "supply_like_signal.cdl": ("bad_buf", 3, "drain net 'VPWR' is named like a supply"),
    "supply_not_pin.cdl": ("bad_ls", 4, "source net 'VDDL' is a supply but not a pin of bad_ls"),
}


def synth(cdl, cell, out):
    return subprocess.run([sys.executable, "-m", "udvolt", "synth", str(cdl), cell, str(out)],
                          capture_output=True, text=True)


def one_clean_line(res):
    assert res.returncode != 0
    assert "Traceback" not in res.stderr
    lines = res.stderr.strip().splitlines()
    assert len(lines) == 1, res.stderr
    return lines[0]


def no_stage_left(parent: Path):
    assert not [p for p in parent.iterdir() if ".stage-" in p.name]


@pytest.mark.parametrize("name", sorted(CASES))
def test_bad_cdl_one_line_nothing_written(cases, tmp_path, name):
    cell, line, words = CASES[name]
    path = cases / "cdl" / name
    out = tmp_path / "out"
    msg = one_clean_line(synth(path, cell, out))
    assert f"{path}:{line}: " in msg, msg
    assert words in msg, msg
    assert not out.exists()
    no_stage_left(tmp_path)


def test_unused_pin_names_the_pins_that_fit(cases, tmp_path):
    msg = one_clean_line(synth(cases / "cdl" / "unused_pin.cdl", "bad_nand", tmp_path / "o"))
    assert msg.endswith("the pins that fit: A B Y VDDH VSS"), msg


def _unwritable(tmp_path):
    afile = tmp_path / "a_file"
    afile.write_text("not a directory\n")
    return {"under a file": afile / "out", "is a file": afile,
            "parent missing": tmp_path / "no" / "such" / "dir", "in /proc": Path("/proc/udvolt_out")}


@pytest.mark.parametrize("kind", ["under a file", "is a file", "parent missing", "in /proc"])
def test_unwritable_output(cases, tmp_path, kind):
    out = _unwritable(tmp_path)[kind]
    msg = one_clean_line(synth(cases / "cdl" / "good_inv.cdl", "good_inv", out))
    assert f"{out}: cannot write" in msg, msg
    assert not (out.is_dir() and any(out.iterdir()))
    if kind == "is a file":
        assert out.read_text() == "not a directory\n"
    no_stage_left(tmp_path)


def test_good_cell_into_existing_dir(cases, tmp_path):
    (tmp_path / "keep.txt").write_text("x")
    res = synth(cases / "cdl" / "good_inv.cdl", "good_inv", tmp_path)
    assert res.returncode == 0, res.stderr
    assert {p.name for p in tmp_path.iterdir()} == {"keep.txt", "good_inv.gds", "good_inv.lef",
                                                    "good_inv.gen.spice"}


def test_writer_failure_leaves_nothing(cases, tmp_path, monkeypatch):
    """A view that fails after others were written: none of them reach OUTDIR."""
    def broken(lay, path):
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(flow, "write_generated_netlist", broken)
    out = tmp_path / "out"
    with pytest.raises(OSError):
        flow.synth_one([str(cases / "cdl" / "good_inv.cdl"), "good_inv", str(out)])
    assert not out.exists()
    no_stage_left(tmp_path)


def test_library_build_bad_cell_writes_nothing(cases, tmp_path, monkeypatch, capsys):
    """A library cell with bad CDL stops the build before any view or the library LEF is written."""
    src = tmp_path / "cells"
    src.mkdir()
    (src / "udvolt_tap.cdl").write_text(library.spec("udvolt_tap").cdl.read_text())
    (src / "udvolt_badcell.cdl").write_text(
        (cases / "cdl" / "unused_pin.cdl").read_text().replace("bad_nand", "udvolt_badcell"))
    monkeypatch.setattr(library, "CELLS_DIR", src)
    cells = [CellSpec("udvolt_tap", role="tap", sites=2), CellSpec("udvolt_badcell", inputs=("A", "B"),
                                                                    outputs=("Y",))]
    build = tmp_path / "build"
    monkeypatch.setattr(flow, "CELLS", cells)
    monkeypatch.setattr(flow, "CELL_DIR", build / "cells")
    monkeypatch.setattr(flow, "CHECK_DIR", build / "checks")
    monkeypatch.setattr(flow, "BUILD", build)
    monkeypatch.setattr(flow, "LEF_OUT", tmp_path / "lef" / "udvolt.lef")
    with pytest.raises(SystemExit) as exc:
        flow.main(["cells"])
    msg = str(exc.value)
    assert "\n" not in msg
    assert f"{src / 'udvolt_badcell.cdl'}:2: .subckt udvolt_badcell: pin 'C' reaches no device" in msg, msg
    assert "Traceback" not in capsys.readouterr().err
    assert not (build / "cells").exists() and not (build / "checks").exists()
    assert not (tmp_path / "lef").exists()


@pytest.mark.parametrize("case, cell, dev, folds", [
    # 50/58 is off the grid: more fingers (80 x 0.625 um)
    ("wide_fold.cdl", "big_inv", "XMN", [0.625] * 80),
    # 3.335 um has no equal on-grid fold: fingers one grid step apart
    ("uneven_fold.cdl", "odd_inv", "XMN", [0.835, 0.835, 0.835, 0.83]),
])
def test_awkward_width_folds(cases, tmp_path, case, cell, dev, folds):
    """A width with no equal on-grid fold at the row height's finger count is
    folded anyway (more fingers, or fingers one grid step apart, which LVS
    adds up), and the cell is built."""
    from udvolt.fold import fold_device
    from udvolt.netlist import read_cell
    from udvolt.place import fold_cell
    path = cases / "cdl" / case
    got = {d.name: [f.w for f in fold_device(d, nf)] for _, d, nf in fold_cell(read_cell(path, cell))}
    assert got[dev] == folds, got
    res = synth(path, cell, tmp_path / "out")
    assert res.returncode == 0, res.stderr
    assert "Traceback" not in res.stderr
    assert (tmp_path / "out" / f"{cell}.gds").exists()


@pytest.mark.parametrize("region", ["n", "p", "h"])
def test_every_width_folds_or_names_what_fits(region):
    """For every W from the minimum to 20 um (each grid step) and each
    region's height (n, p, and the raised VDDH pfets of an island cell),
    folding gives on-grid fingers within the height that sum to W, or fails
    with a FoldError naming widths that do fold (never another exception)."""
    from udvolt.fold import FoldError, finger_count, finger_widths, foldable
    from udvolt.netlist import min_width
    from udvolt.place import region_rows
    from udvolt.template import GRID
    lim, wmin = region_rows(region)[1], min_width()
    failed = 0
    for k in range(round(wmin / GRID), round(20 / GRID) + 1):
        w = round(k * GRID, 4)
        try:
            n = finger_count([(w, lim)], wmin)
        except FoldError as exc:
            failed += 1
            near = str(exc).split("widths that fold: ")[1]
            for part in near.split(" or "):
                assert foldable(float(part.split(" (")[0]), lim, wmin), part
            continue
        ws = finger_widths(w, n)
        assert round(sum(ws), 4) == w and len(ws) == n
        for f in ws:
            assert wmin - 1e-9 <= f <= lim + 1e-9 and abs(f / GRID - round(f / GRID)) < 1e-6, (w, n, ws)
    # only widths between one finger's height and two minimum fingers fail
    assert failed == max(0, round((2 * wmin - lim) / GRID) - 1), failed
