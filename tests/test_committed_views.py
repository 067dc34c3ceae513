"""The committed LEF and Liberty equal what `make test`'s cells and lib steps
regenerated into the work tree (byte for byte: neither carries a timestamp)."""
import subprocess

from udvolt.library import ROOT


def test_committed_lef_and_liberty_equal_the_regenerated():
    r = subprocess.run(["git", "status", "--porcelain", "--", "lef", "lib"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout == "", "regenerated views differ from the commit:\n" + r.stdout
