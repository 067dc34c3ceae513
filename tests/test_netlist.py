"""Bad CDL is refused with the file and line, and nothing is written."""
import subprocess
import sys

import pytest

from udvolt.netlist import NetlistError, read_cdl
from udvolt.library import CELLS

BAD = {
    "no_domain.cdl": (4, "no domain tag"),
    "unknown_model.cdl": (3, "unknown device model"),
    "unknown_net.cdl": (3, "net 'AA'"),
    "narrow.cdl": (4, "below the kit minimum"),
    "short_l.cdl": (3, "below the kit minimum"),
    "malformed.cdl": (3, "expected 'D G S B model'"),
    "bad_domain.cdl": (4, "unknown domain 'VDDM'"),
    "swapped_wells.cdl": (5, "is not its domain's supply 'VDDL'"),
    "no_ends.cdl": (2, "has no .ends"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_cdl_names_file_and_line(cases, name):
    line, words = BAD[name]
    path = cases / "cdl" / name
    with pytest.raises(NetlistError) as exc:
        read_cdl(path)
    assert str(exc.value).startswith(f"{path}:{line}:"), str(exc.value)
    assert words in str(exc.value)


@pytest.mark.parametrize("name", ["no_domain.cdl", "swapped_wells.cdl"])
def test_bad_cdl_leaves_nothing_written(cases, tmp_path, name):
    out = tmp_path / "out"
    cell = "bad_pair" if "swapped" in name else "bad_inv"
    res = subprocess.run([sys.executable, "-m", "udvolt", "synth", str(cases / "cdl" / name), cell, str(out)],
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert f"{cases / 'cdl' / name}:" in res.stderr
    assert not out.exists() or not any(out.iterdir())


def test_good_cdl_synthesises(cases, tmp_path):
    from udvolt.library import spec
    c = spec("udvolt_inv_1")
    res = subprocess.run([sys.executable, "-m", "udvolt", "synth", str(c.cdl), c.name, str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert {p.name for p in tmp_path.iterdir()} == {f"{c.name}.gds", f"{c.name}.lef", f"{c.name}.gen.spice"}


def test_library_sources_read_with_domains():
    for c in CELLS:
        cell = read_cdl(c.cdl)[c.name]
        assert {"VDDH", "VSS"} <= set(cell.pins)
        vddl = {d.name for d in cell.devices if d.domain == "VDDL"}
        # VDDL devices exactly in the cells with a VDDL pin
        assert bool(vddl) == ("VDDL" in cell.pins), c.name
        if c.shifter:
            # the input inverter in VDDL, all else in VDDH
            assert vddl == {"XMPI", "XMNI"}
        assert c.verilog.exists()
