"""CI's cost report (udvolt.ci_cost) on a recorded run (tests/cases/ci_cost), and the ledger
that records it (udvolt.ledger, scripts/ci_steps.sh). No test here runs CI or reads a clock."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from udvolt import ci_cost, ledger

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ci_cost"
SPEC = CASE / "library.toml"


@pytest.fixture
def run_dir(tmp_path):
    """A copy of the recorded run to damage."""
    d = tmp_path / "ci"
    shutil.copytree(CASE / "run", d)
    return d


def report(src: Path, tmp_path: Path) -> tuple[Path, str]:
    out = tmp_path / "out" / "ci_cost.md"
    ci_cost.main(["--from", str(src), "--spec", str(SPEC), "--out", str(out)])
    return out, out.read_text()


def fails(src: Path, tmp_path: Path) -> str:
    """The one line a bad record gives; no report written."""
    out = tmp_path / "out" / "ci_cost.md"
    with pytest.raises(SystemExit) as exc:
        ci_cost.main(["--from", str(src), "--spec", str(SPEC), "--out", str(out)])
    msg = str(exc.value.code)
    assert "\n" not in msg and msg.startswith("udvolt bench ci: "), msg
    assert not out.exists()
    return msg


# ---------------------------------------------------------------- sums and lists

def test_the_steps_and_the_work_summed():
    run = ci_cost.load_run(CASE / "run")
    assert list(run.steps) == list(ci_cost.CI_STEPS) and run.absent == []
    assert run.steps["lib"]["wall_s"] == 600 and run.steps["lib"]["cpu_s"] == 1000
    assert run.outside == 1                       # the line of step "-" is no step's
    w = ci_cost.work_by_step(run)
    assert (w["sim"].decks, w["sim"].points, w["sim"].points_missing, w["sim"].cpu_s) == (2, 2000, 0, 9.5)
    # one lib deck printed no time points: missing, not 0, and not in the sum
    assert (w["lib"].decks, w["lib"].points, w["lib"].points_missing, w["lib"].cpu_s) == (4, 5500, 1, 800)
    assert w["drc"].tools == {"magic": [2, 150, 147], "klayout": [1, 30, 29]}
    assert w["lvs"].tools == {"netgen": [1, 10, 9], "magic": [1, 5, 4]}
    assert w["lib"].tools == {"magic": [1, 5, 4]}
    assert (w["pytest"].decks, w["cells"].decks, w["cells"].tools) == (1, 0, {})
    split = ci_cost.lib_split(run)
    assert split["logic"]["cpu_s"] == 500 and split["shifter"]["cpu_s"] == 300 and split["other"]["decks"] == 0
    assert split["logic"]["simulated"] == {("udvolt_inv_1", "tt_025C_1v80"), ("udvolt_inv_1", "ss_100C_1v60"),
                                           ("udvolt_nand2_1", "tt_025C_1v80")}
    assert split["shifter"]["simulated"] == {("udvolt_lsdcvs_1", "ss_100C_1v60")}


def test_the_report_holds_the_figures(tmp_path):
    _, text = report(CASE / "run", tmp_path)
    assert "every cell characterised (UDVOLT_LIB_KEYS=ignore)" in text
    assert "0123456789ab" in text                                   # the run's commit
    assert "| lib | 0 | 600 | 1000 | 1.67 | 2 |" in text
    assert "5500 time points (1 of the decks printed none: missing, not counted)" in text
    assert "3 of 6 other cell-corners" in text and "1 of 2 shifter cell-corners" in text
    assert "magic 2 runs, 150 s" in text and "klayout 1 run, 30 s" in text
    assert "5 tests (1 failed, 4 passed)" in text
    assert "Tests that did not pass in this run (1): " in text
    assert "Steps together: **1434 s wall (23.9 min)**, 2280 CPU s" in text
    assert "**Absent" not in text


def _rows(text: str, head: str) -> list[str]:
    """The first column of the table after the line starting with ``head``."""
    block = text.split(head, 1)[1].split("\n\n", 2)[1]
    return [ln.split("|")[1].strip() for ln in block.splitlines()[2:]]


def test_heaviest_first_whatever_the_order():
    a, b = {"n": "a", "s": 1.0}, {"n": "b", "s": 5.0}
    for items in ([a, b], [b, a]):
        assert ci_cost.heaviest(items, lambda x: x["s"]) == [b, a]
        assert ci_cost.heaviest(items, lambda x: x["s"], 1) == [b]


def test_heaviest_tables_ordered_in_both_orders(tmp_path):
    """The same run with its ledger lines and tests in reverse order gives the same lists, largest first."""
    flipped = tmp_path / "flipped"
    shutil.copytree(CASE / "run", flipped)
    for f in (flipped / "ledger").glob("*.jsonl"):
        f.write_text("".join(reversed(f.read_text().splitlines(keepends=True))))
    (flipped / "ledger" / "100.jsonl").rename(flipped / "ledger" / "300.jsonl")    # files read in the other order
    xml = (flipped / "pytest.xml").read_text()
    cases = re.findall(r"<testcase .*?(?:/>|</testcase>)", xml)
    (flipped / "pytest.xml").write_text(xml.replace("".join(c + "\n" for c in cases),
                                                    "".join(c + "\n" for c in reversed(cases))))
    texts = [report(src, tmp_path / tag)[1] for tag, src in (("a", CASE / "run"), ("b", flipped))]
    for text in texts:
        assert _rows(text, "Heaviest 15 tests") == ["tests.test_b::test_b", "tests.test_a::test_a[udvolt_inv_1]",
                                                   "tests.test_c::test_c[udvolt_lsdcvs_1-tt]",
                                                   "tests.test_g::test_g[udvolt_inv_1x]",
                                                   "tests.test_a::test_a[udvolt_nand2_1]"]
        decks = text.split("Heaviest 15 ngspice decks", 1)[1].split("\n\n", 2)[1].splitlines()[2:]
        secs = [float(d.split("|")[3]) for d in decks]
        assert secs == [320, 210, 160, 155, 7.5, 3, 2]


# ---------------------------------------------------------------- bad records: one line, no report

def test_missing_steps_json_fails(run_dir, tmp_path):
    (run_dir / "steps.json").unlink()
    msg = fails(run_dir, tmp_path)
    assert "steps.json: missing" in msg


def test_garbled_ledger_line_fails(run_dir, tmp_path):
    f = run_dir / "ledger" / "200.jsonl"
    lines = f.read_text().splitlines()
    lines.insert(3, '{"step": "drc", "kind": "tool", "wall_s": 9')
    f.write_text("\n".join(lines) + "\n")
    msg = fails(run_dir, tmp_path)
    assert f"{f}:4: not a ledger record" in msg


def test_ledger_line_without_cpu_fails(run_dir, tmp_path):
    f = run_dir / "ledger" / "100.jsonl"
    recs = [json.loads(ln) for ln in f.read_text().splitlines()]
    del recs[1]["cpu_s"]
    f.write_text("".join(json.dumps(r) + "\n" for r in recs))
    assert f"{f}:2: not a ledger record (cpu_s = None)" in fails(run_dir, tmp_path)


def test_ngspice_line_without_its_points_fails(run_dir, tmp_path):
    """A deck's time points are a count or null (ngspice printed none); a line without the key is garbled."""
    f = run_dir / "ledger" / "200.jsonl"
    recs = [json.loads(ln) for ln in f.read_text().splitlines()]
    del recs[0]["points"]
    f.write_text("".join(json.dumps(r) + "\n" for r in recs))
    assert f"{f}:1: not a ledger record (points = '(absent)'" in fails(run_dir, tmp_path)


def test_step_without_cpu_fails(run_dir, tmp_path):
    data = json.loads((run_dir / "steps.json").read_text())
    next(s for s in data["steps"] if s["step"] == "sim")["cpu_s"] = None
    (run_dir / "steps.json").write_text(json.dumps(data))
    msg = fails(run_dir, tmp_path)
    assert "steps.json: step sim: no CPU seconds" in msg and "missing, not 0" in msg


def test_missing_pytest_xml_fails(run_dir, tmp_path):
    (run_dir / "pytest.xml").unlink()
    assert "pytest.xml: missing" in fails(run_dir, tmp_path)


def test_broken_pytest_xml_fails(run_dir, tmp_path):
    (run_dir / "pytest.xml").write_text("<testsuites><testcase name='x' time='1'>")
    assert "pytest.xml: not JUnit XML" in fails(run_dir, tmp_path)


# ---------------------------------------------------------------- a partial run

def test_absent_steps_are_named_not_zeroed(run_dir, tmp_path, monkeypatch):
    data = json.loads((run_dir / "steps.json").read_text())
    data["steps"] = [s for s in data["steps"] if s["step"] in ("cells", "lvs", "pytest")]
    (run_dir / "steps.json").write_text(json.dumps(data))
    monkeypatch.setenv("UDVOLT_BUILD", str(tmp_path / "build"))
    out = ci_cost.main(["--from", str(run_dir), "--spec", str(SPEC)])
    assert out == tmp_path / "build" / "bench" / "ci_cost.md"       # not reports/: the run is partial
    text = out.read_text()
    assert "**Absent from this run** (not measured: no figure, not 0): drc, sim, shifter-accept, lib, libcheck." in text
    assert "| drc | absent | - | - | - | - | not run here |" in text
    assert "| lib | - | - | no figure: absent from this run |" in text
    assert "total not known (drc, sim, shifter-accept, lib, libcheck without a figure)" in text
    assert "drc no figure" in text and "drc missing" not in text
    # ledger lines of the steps not in the run are left out and counted
    assert "11 ledger lines of no recorded step left out" in text     # 3 drc, 2 sim, 5 lib, 1 of none


# ---------------------------------------------------------------- the projection

def test_catalogue_kinds():
    kinds = {c: ci_cost.catalogue_kind(c) for c in ("udvolt_lsdcvs_en_1", "udvolt_lshl_1", "udvolt_lscc_2",
                                                    "udvolt_lsdiode_1", "udvolt_inv_1", "udvolt_dfxtp_1",
                                                    "udvolt_tap")}
    assert kinds == {"udvolt_lsdcvs_en_1": "shifter", "udvolt_lshl_1": "shifter", "udvolt_lscc_2": "rival",
                     "udvolt_lsdiode_1": "rival", "udvolt_inv_1": "logic", "udvolt_dfxtp_1": "logic",
                     "udvolt_tap": "logic"}


def test_catalogue_kind_agrees_with_the_library():
    """The name rule the projection uses for cells not built yet gives today's cells the kind
    the Liberty step and shifter-accept give them."""
    counts = ledger.library_counts()
    for name, kind in counts["lib_kinds"].items():
        assert ci_cost.catalogue_kind(name) == kind, name
    benched = {c for c in counts["cells"] if ci_cost.catalogue_kind(c) in ("shifter", "rival")}
    assert benched == set(counts["shifters"])
    rivals = {c for c in counts["cells"] if ci_cost.catalogue_kind(c) == "rival"}
    assert rivals and not rivals & set(counts["lib_kinds"])


def test_projection_arithmetic():
    run, cat = ci_cost.load_run(CASE / "run"), ci_cost.catalogue(SPEC)
    assert ci_cost.catalogue_units(cat, 2) == {"cell": 10, "shifter benched": 4, "logic cell-corner": 12,
                                               "shifter cell-corner": 6, "Liberty cell": 9,
                                               "Liberty cell-corner": 18}
    rows = {(r["part"].step, r["part"].unit): r for r in ci_cost.project(run, cat)}
    expect = {  # (units in run, s per unit, projected at 2 corners, at 4 corners)
        ("cells", "cell"): (5, 20, 200, 200), ("drc", "cell"): (5, 40, 400, 400), ("lvs", "cell"): (5, 10, 100, 100),
        ("sim", "cell"): (5, 16, 160, 160), ("shifter-accept", "shifter benched"): (2, 20, 80, 80),
        # lib: 600 s wall split by CPU: logic ngspice 500, shifters' 300, the rest 200 of 1000
        ("lib", "logic cell-corner"): (6, 50, 600, 1200), ("lib", "shifter cell-corner"): (2, 90, 540, 1080),
        ("lib", "Liberty cell"): (4, 30, 270, 270), ("libcheck", "Liberty cell-corner"): (8, 8, 144, 288),
        # pytest: 60 of 120 test seconds name a cell (udvolt_inv_1x is none): 150 s per-cell, 150 s fixed
        ("pytest", "cell"): (5, 30, 300, 300), ("pytest", "fixed"): (1, 150, 150, 150)}
    assert set(rows) == set(expect)
    for key, (now, per, today, full) in expect.items():
        r = rows[key]
        got = (r["part"].now, r["per_unit_s"], r["today_s"], r["full_s"])
        assert got == pytest.approx((now, per, today, full)), key
    rows = ci_cost.project(run, cat)
    today, full = ci_cost.step_totals(rows, "today_s"), ci_cost.step_totals(rows, "full_s")
    assert list(full) == list(ci_cost.CI_STEPS)
    assert sum(today.values()) == pytest.approx(2944) and sum(full.values()) == pytest.approx(4228)
    assert full["lib"] == pytest.approx(2550)
    # running total at 4 corners: 200, 600, 700, 860, 940, 3490, 3778: past 60 min during libcheck
    assert ci_cost.crossings(full, 60).startswith("during libcheck")
    assert ci_cost.crossings(today, 60).startswith("not passed")
    assert ci_cost.crossings(full, 40) == "during lib (the steps before it and lib together); alone past it: lib"
    assert ci_cost.crossings({"a": 10.0, "b": None, "c": 9000.0}, 60) == "not known: b has no figure"


def test_ci_steps_are_the_makefiles():
    line = next(ln for ln in (ROOT / "Makefile").read_text().splitlines() if "scripts/ci_steps.sh" in ln
                and not ln.lstrip().startswith("#"))
    steps = line.split("scripts/ci_steps.sh", 1)[1].split("--", 1)[0].split()
    assert tuple(steps) + ("pytest",) == ci_cost.CI_STEPS


# ---------------------------------------------------------------- the ledger

NGSPICE_LOG = """Circuit: * liberty a->x
No. of Data Rows : 358
meas...
No. of Data Rows : 360
@@ cr_a0_0_0 2.2E-07
No. of Data Rows : 1
"""


def test_time_points_parsed_and_missing_kept_missing():
    assert ledger.data_rows(NGSPICE_LOG) == (719, 3)
    assert ledger.data_rows("Circuit: x\nError: no such model\n") == (None, 0)
    assert ledger.data_rows("No. of Data Rows : \n") == (None, 0)


def test_record_goes_to_the_build_under_the_step(tmp_path, monkeypatch):
    monkeypatch.setenv("UDVOLT_BUILD", str(tmp_path))
    monkeypatch.setenv(ledger.STEP_ENV, "sim")
    proc = ledger.run([sys.executable, "-c", "import sys; sum(range(10**6)); sys.exit(3)"],
                      stdout=subprocess.DEVNULL)
    assert proc.returncode == 3 and proc.cpu_s > 0 and not proc.timed_out
    ledger.ngspice("a deck", tmp_path / "work" / "x", proc, NGSPICE_LOG)
    ledger.ngspice("a failed deck", tmp_path / "work" / "y", proc, "no rows")
    lines = (tmp_path / "ci" / "ledger" / f"{os.getpid()}.jsonl").read_text().splitlines()
    recs = [json.loads(ln) for ln in lines]
    assert [(r["step"], r["kind"], r["dir"], r["rc"], r["points"], r["analyses"]) for r in recs] == [
        ("sim", "ngspice", "work/x", 3, 719, 3), ("sim", "ngspice", "work/y", 3, None, 0)]
    assert ci_cost.read_ledger(tmp_path / "ci" / "ledger") == recs      # what it writes, the report reads


def test_run_past_its_timeout_is_killed_and_said_so(tmp_path):
    proc = ledger.run(["sleep", "30"], timeout=0.2)
    assert proc.timed_out and proc.returncode != 0


def _ledger(tmp_path, *args):
    env = {**os.environ, "UDVOLT_BUILD": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "udvolt.ledger", *args], env=env, capture_output=True, text=True)


def test_step_record_in_steps_json(tmp_path):
    assert _ledger(tmp_path, "begin", "cells").returncode == 0
    p = _ledger(tmp_path, "step", "cells", "--", sys.executable, "-c",
                "import os, sys; print(os.environ['UDVOLT_STEP']); sys.exit(4)")
    assert p.returncode == 4 and p.stdout == "cells\n" and p.stderr == ""     # nothing of its own printed
    data = json.loads((tmp_path / "ci" / "steps.json").read_text())
    assert data["planned"] == ["cells"] and data["cores_allowed"] == len(os.sched_getaffinity(0))
    assert set(data["library"]) == {"cells", "lib_kinds", "liberty_corners", "shifters"}
    (s,) = data["steps"]
    assert (s["step"], s["rc"], s["cores"]) == ("cells", 4, len(os.sched_getaffinity(0)))
    assert s["cpu_s"] > 0 and s["wall_s"] > 0


def test_step_without_begin_fails_even_when_its_command_passes(tmp_path):
    p = _ledger(tmp_path, "step", "cells", "--", sys.executable, "-c", "pass")
    assert p.returncode == 1 and len(p.stderr.splitlines()) == 1 and "steps.json" in p.stderr


def test_ci_steps_keeps_its_lines_and_records(tmp_path):
    """scripts/ci_steps.sh with no flow step and pytest printing its version: the lines it always
    printed, the closing count, and steps.json holding the pytest step."""
    env = {**os.environ, "UDVOLT_BUILD": str(tmp_path)}
    p = subprocess.run(["bash", "scripts/ci_steps.sh", "--", "--version"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    out = p.stdout.splitlines()
    assert p.returncode == 0, p.stdout + p.stderr
    assert out[0] == "== step pytest: start" and re.fullmatch(r"== step pytest: rc=0, \d+ s", out[2])
    assert out[1].startswith("pytest ")        # pytest --version
    assert out[-1] == "ci: 0 passed, 0 failed"
    data = json.loads((tmp_path / "ci" / "steps.json").read_text())
    assert [s["step"] for s in data["steps"]] == ["pytest"] and data["planned"] == ["pytest"]


def test_two_runs_one_report_each_with_its_mode(run_dir, tmp_path):
    data = json.loads((run_dir / "steps.json").read_text())
    data["env"] = {}
    (run_dir / "steps.json").write_text(json.dumps(data))
    out = tmp_path / "two.md"
    ci_cost.main(["--from", str(CASE / "run"), "--from", str(run_dir), "--spec", str(SPEC), "--out", str(out)])
    heads = [ln for ln in out.read_text().splitlines() if ln.startswith("## ")]
    assert heads == ["## Summary", "## Run A: every cell characterised (UDVOLT_LIB_KEYS=ignore)",
                     "## Run B: keys reused (UDVOLT_LIB_KEYS unset)",
                     "## Liberty: repeatability, and every entry before and after"]
    assert out.read_text().count("This run reused Liberty keys") == 1


def test_a_new_run_never_empties_a_run_it_reads(tmp_path):
    """--run into a scratch folder holding a --from run stops in one line, before any clone."""
    scratch = tmp_path / "scratch"
    shutil.copytree(CASE / "run", scratch / "old")
    with pytest.raises(SystemExit) as exc:
        ci_cost.main(["--run", "--from", str(scratch / "old"), "--dir", str(scratch), "--spec", str(SPEC),
                      "--out", str(tmp_path / "r.md")])
    assert "inside the scratch folder" in str(exc.value.code) and "\n" not in str(exc.value.code)
    assert sorted(p.name for p in scratch.iterdir()) == ["old"] and not (tmp_path / "r.md").exists()


# ---------------------------------------------------------------- the summary and its bound

def test_summary_row_and_bounds(run_dir, tmp_path):
    """The recorded run (every cell characterised, 1434 s of steps, no bench.json) against the
    specification's 60 minutes; the same run with the keys reused against half of it."""
    _, text = report(CASE / "run", tmp_path)
    rows = ci_cost.read_summary(text)
    assert rows == [{"mode": "every-cell", "commit": "0123456789ab", "cores": 2, "wall_s": 1434.0,
                     "minutes": 23.9, "bound": 60.0, "within": True}]
    data = json.loads((run_dir / "steps.json").read_text())
    data["env"] = {}
    (run_dir / "steps.json").write_text(json.dumps(data))
    out = tmp_path / "keys.md"
    ci_cost.main(["--from", str(run_dir), "--spec", str(SPEC), "--out", str(out)])
    assert ci_cost.read_summary(out.read_text())[0]["bound"] == 30.0


def test_summary_takes_the_whole_run_when_bench_recorded_it(run_dir, tmp_path):
    (run_dir / "bench.json").write_text(json.dumps({"command": "taskset -c 0,1 bash .ci/run", "cores": "0,1",
                                                    "env": {"UDVOLT_LIB_KEYS": "ignore"}, "rc": 0,
                                                    "wall_s": 3700.0, "commit": "0123456789ab", "clone": "x"}))
    out = tmp_path / "b.md"
    ci_cost.main(["--from", str(run_dir), "--spec", str(SPEC), "--out", str(out)])
    r = ci_cost.read_summary(out.read_text())[0]
    assert r["wall_s"] == 3700.0 and r["within"] is False


@pytest.mark.parametrize("minutes,verdict", [(59.9, True), (60.0, True), (60.1, False)],
                         ids=["under", "at", "over"])
def test_ci_minutes_boundary(minutes, verdict):
    assert ci_cost.within_bound(minutes, 60.0) is verdict


@pytest.mark.parametrize("text", ["# no summary\n", ci_cost.SUMMARY_HEAD + "\n|---|\n",
                                  ci_cost.SUMMARY_HEAD + "\n|---|\n| A | odd | x | 2 | 1 | 1 | 60 | yes |\n"],
                         ids=["missing", "empty", "garbled"])
def test_summary_that_does_not_read_fails(text):
    with pytest.raises(ci_cost.CiCostError):
        ci_cost.read_summary(text)


@pytest.mark.parametrize("cpu,verdict", [(3199.9, True), (3200.0, True), (3200.1, False)], ids=["under", "at", "over"])
def test_lib_cpu_boundary(cpu, verdict):
    assert ci_cost.lib_cpu_within(cpu) is verdict


def _every_cell(run):
    run.head = {**run.head, "env": {**run.head.get("env", {}), "UDVOLT_LIB_KEYS": "ignore"}}
    return run


@pytest.mark.parametrize("order", ["as_recorded", "reversed"])
def test_liberty_cpu_section_from_a_run(order):
    """The fixture run's lib ledger (logic: inv_1 tt 200 + ss 150, nand2_1 tt 150 CPU s; shifter: lsdcvs_1 ss
    300): 166.7 s per logic cell-corner, 300 per shifter one, 800 in all, the longest task the shifter's;
    the same whichever order the ledger lists them (min and max never swapped)."""
    run, cat = _every_cell(ci_cost.load_run(CASE / "run")), ci_cost.catalogue(SPEC)
    if order == "reversed":
        run.ledger = list(reversed(run.ledger))
    text = "\n".join(ci_cost.liberty_cpu_section(run, cat))
    assert "| 3 | 500 | 166.7 |" in text and "| 1 | 300 | 300.0 |" in text
    assert ci_cost.read_lib_cpu(text) == [800.0] and "within it." in text
    assert "The longest single cell-corner task: udvolt_lsdcvs_1 at ss_100C_1v60, 300 CPU s." in text
    # the catalogue (6 logic, 3 shifters at 4 corners): 166.7 x 24 + 300 x 12 = 7600 s; 16 workers: 475 s
    assert "2.11 CPU-hours" in text and "63 min of wall time on 2 cores" in text and "7.9 min on a 16-worker" in text


def test_liberty_cpu_section_needs_an_every_cell_run():
    """The same run as if it had reused the Liberty keys: no per-cell-corner figure, never a zero."""
    run, cat = ci_cost.load_run(CASE / "run"), ci_cost.catalogue(SPEC)
    run.head = {**run.head, "env": {k: v for k, v in run.head.get("env", {}).items() if k != "UDVOLT_LIB_KEYS"}}
    text = "\n".join(ci_cost.liberty_cpu_section(run, cat))
    assert text.count("No figure") == 1 and ci_cost.read_lib_cpu(text) == []


def test_conditions_written_under_the_summary(run_dir, tmp_path):
    """--conditions TEXT: the text under the Summary, the command line naming it TEXT."""
    out = tmp_path / "ci_cost.md"
    ci_cost.main(["--from", str(run_dir), "--spec", str(SPEC), "--out", str(out),
                  "--conditions", "cores 2,3 busy with another run"])
    text = out.read_text()
    assert "**Conditions of the runs.** cores 2,3 busy with another run" in text
    assert text.index("## Summary") < text.index("**Conditions of the runs.**") < text.index("## Run A")
    assert "--conditions TEXT" in text.splitlines()[2] and "busy" not in text.splitlines()[2]
    ci_cost.main(["--from", str(run_dir), "--spec", str(SPEC), "--out", str(out)])
    assert "Conditions of the runs" not in out.read_text()
