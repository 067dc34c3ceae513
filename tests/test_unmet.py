"""UNMET.md: the one list of figures not yet met.  Every row is re-measured here or
by the test of its kind (which compares the measured unmet set with the rows both
ways); a row of an unknown kind fails; `make release` refuses while a row exists."""
import subprocess
from pathlib import Path

import pytest

from udvolt import unmet
from udvolt.library import ROOT
from udvolt.report import SHIFTER_SITES_ASKED, shifter_sites_within_ask, sized_shifters
from udvolt.template import SITE_W
from udvolt.verify.lef_layout import read_lef

# each kind of row and the test that re-measures it against UNMET.md, both ways
KINDS = {
    "sites": "tests/test_unmet.py::test_sites_rows_are_the_cells_over_the_ask",
    # issue 6's points of the product shifters, from what make shifter-accept measured
    "shifter-convert": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    "shifter-settle": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    "shifter-energy": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    "shifter-standby": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    "shifter-min-vddl": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    # issue 17's points, on the fan-out bench make shifter-accept runs
    "shifter-edge": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    "shifter-receivers": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    "shifter-total": "tests/test_signoff.py::test_shifter_unmet_rows_equal_the_measured_misses",
    "shifter-regress": "tests/test_fanout.py::test_regressions_are_the_unmet_rows",
    # the routed block's design-limit violations, per net (its driver) and spec corner
    "block-max-transition": "tests/test_block.py::test_limit_violations_are_the_unmet_rows",
    "block-max-capacitance": "tests/test_block.py::test_limit_violations_are_the_unmet_rows",
    "block-max-fanout": "tests/test_block.py::test_limit_violations_are_the_unmet_rows",
    # an entry of lib/ the independent re-simulation disagrees with (issue 19), from libcheck's results
    "libresim": "tests/test_liberty.py::test_libcheck_results",
    # a level shifter's edges that had not settled within its longest window, marked in lib/
    "liberty-settle": "tests/test_liberty.py::test_unsettled_input_power_rows_are_the_marked_pins",
    # an arc's or input pin's rise_power + fall_power below the specification's floor in lib/, from the lint
    "liberty-pair": "tests/test_liberty.py::test_lint_clean",
    # corner, cell and entry groups past 1 % with every time step halved (bench step; issue 19)
    "liberty-step": "tests/test_liberty_step.py::test_step_rows_are_the_groups_past_the_tolerance",
    # an every-cell make lib's ngspice CPU past its bound, from the committed reports/ci_cost.md (make ci-cost)
    "lib-cpu": "tests/test_unmet.py::test_lib_cpu_row_is_the_every_cell_run_over_its_bound",
    # CI's own time on two cores, per mode, from the committed reports/ci_cost.md (make ci-cost)
    "ci-minutes": "tests/test_unmet.py::test_ci_minutes_rows_are_the_runs_over_their_bound",
    # a module that fans out on a pool of its own rather than on the fan-out engine (udvolt.engine)
    "fanout-pool": "tests/test_unmet.py::test_fanout_pool_rows_are_the_modules_with_a_pool",
}


def test_unmet_parses_and_every_row_has_a_kind_that_is_measured():
    rows = unmet.rows()
    for r in rows:
        kind = r.id.split(" ")[0]
        assert kind in KINDS, f"UNMET.md:{r.line}: row {r.id!r} is of no kind a test re-measures"


def _sites(name: str) -> int:
    w = read_lef(ROOT / "lef" / "udvolt.lef")[name].size[0]
    return round(w / SITE_W)


def test_sites_rows_are_the_cells_over_the_ask():
    """Issue 7: each udvolt_lsdcvs drive at most 20 sites; issue 18: each sequential cell at most
    its kit peer's sites (read from the kit's LEF); lef/udvolt.lef is what make cells wrote
    (tests/test_committed_views.py holds it equal to the build)."""
    from udvolt import kit
    from udvolt.library import SEQUENTIAL
    measured = {f"sites {n}" for n in sized_shifters() if not shifter_sites_within_ask(_sites(n))}
    measured |= {f"sites {c.name}" for c in SEQUENTIAL
                 if not kit.within_kit_width(_sites(c.name), kit.macro(c.kit_peer))}
    assert measured == unmet.ids("sites "), "UNMET.md's sites rows differ from the cells' widths"


@pytest.mark.parametrize("sites,verdict", [(SHIFTER_SITES_ASKED, True), (SHIFTER_SITES_ASKED + 1, False)],
                         ids=["at-ask", "one-over"])
def test_shifter_sites_gate(sites, verdict):
    assert shifter_sites_within_ask(sites) is verdict


HEAD = "| id | figure | target (asked in) | measured | command |\n|---|---|---|---|---|\n"


@pytest.mark.parametrize("body,msg", [
    ("| a | b | c | d |\n", "has 4 cells"),
    ("| a | b | c | d | |\n", "an empty cell"),
    ("| a | b | c | d | e |\n| a | x | y | z | w |\n", "also on line 5"),
], ids=["short", "empty", "twice"])
def test_bad_unmet_names_file_and_line(tmp_path, body, msg):
    p = tmp_path / "UNMET.md"
    p.write_text("# x\n\n" + HEAD + body)
    with pytest.raises(unmet.UnmetError, match=msg) as e:
        unmet.rows(p)
    assert str(p) in str(e.value) and ":" in str(e.value)


def _clone(tmp_path: Path, body: str) -> Path:
    """A clone of the committed tree whose UNMET.md holds ``body`` as its rows."""
    dst = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(dst)], check=True)
    subprocess.run(["git", "-C", str(dst), "config", "user.email", "ci@udvolt"], check=True)
    subprocess.run(["git", "-C", str(dst), "config", "user.name", "ci"], check=True)
    (dst / "UNMET.md").write_text("# Figures not yet met\n\n" + HEAD + body)
    return dst


def _make_release(dst: Path, version: str):
    import os
    import sys
    env = dict(os.environ, PYTHONPATH=str(dst / "src"))   # the clone's udvolt, so its UNMET.md
    return subprocess.run(["make", "-s", "-C", str(dst), "release", f"VERSION={version}",
                           f"PY={sys.executable}"], capture_output=True, text=True, env=env)


def _tags(dst: Path) -> list[str]:
    return subprocess.run(["git", "-C", str(dst), "tag"], capture_output=True, text=True).stdout.split()


def test_make_release_refused_while_a_row_exists(tmp_path):
    dst = _clone(tmp_path, "| `sites udvolt_lsdcvs_1` | width | at most 20 sites | 29 sites | make cells |\n")
    p = _make_release(dst, "9.9.9")
    assert p.returncode != 0
    assert "release refused" in p.stderr and "1 figure(s) not met" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr
    assert _tags(dst) == []


def test_make_release_tags_when_nothing_is_unmet(tmp_path):
    dst = _clone(tmp_path, "")
    p = _make_release(dst, "9.9.9")
    assert p.returncode == 0, p.stderr
    assert _tags(dst) == ["v9.9.9"]


def test_the_committed_unmet_blocks_a_release():
    """Today's UNMET.md holds rows, so no release can be cut from this tree."""
    assert unmet.rows(), "UNMET.md is empty: a release may be cut (and this test must change)"


def test_lib_cpu_row_is_the_every_cell_run_over_its_bound():
    """reports/ci_cost.md holds one every-cell run's Liberty CPU figure, and a row `lib-cpu every-cell`
    exactly when it is past the bound (ci_cost.lib_cpu_within); a report without the figure fails."""
    from udvolt import ci_cost
    found = ci_cost.read_lib_cpu((ROOT / "reports" / "ci_cost.md").read_text())
    assert len(found) == 1, f"reports/ci_cost.md: {len(found)} every-cell Liberty CPU figures, not one"
    want = set() if ci_cost.lib_cpu_within(found[0]) else {"lib-cpu every-cell"}
    assert unmet.ids("lib-cpu ") == want


def test_ci_minutes_rows_are_the_runs_over_their_bound():
    """reports/ci_cost.md's Summary: a run of each mode (every cell characterised, keys reused),
    and a row `ci-minutes <mode>` exactly where that run is over its bound."""
    from udvolt import ci_cost
    rows = ci_cost.read_summary((ROOT / "reports" / "ci_cost.md").read_text())
    assert {r["mode"] for r in rows} == {"every-cell", "keys"}, rows
    over = {f"ci-minutes {r['mode']}" for r in rows if not r["within"]}
    assert over == unmet.ids("ci-minutes "), "UNMET.md's ci-minutes rows differ from reports/ci_cost.md"


POOLS = ("ThreadPoolExecutor", "ProcessPoolExecutor", "multiprocessing.Pool")


def pool_modules(src: Path, root: Path = ROOT) -> set[str]:
    """The modules under ``src`` (paths from ``root``) that name a pool of the standard library (POOLS)."""
    return {str(f.relative_to(root)) for f in sorted(src.rglob("*.py"))
            if any(p in f.read_text() for p in POOLS)}


def test_fanout_pool_rows_are_the_modules_with_a_pool(tmp_path):
    """A row `fanout-pool <module>` exactly for each module of src/ that fans out on a pool of its own
    (udvolt.engine is the fan-out engine); a pool planted in one of two modules is found, and only there."""
    assert unmet.ids("fanout-pool ") == {f"fanout-pool {m}" for m in pool_modules(ROOT / "src")}
    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "m.py").write_text("from concurrent.futures import ThreadPoolExecutor\n")
    (tmp_path / "src" / "n.py").write_text("from udvolt import engine\n")
    assert pool_modules(tmp_path / "src", tmp_path) == {"src/m.py"}
