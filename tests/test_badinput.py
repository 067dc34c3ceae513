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
