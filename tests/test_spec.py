"""udvolt.spec, the one reader of ../shared/spec/signoff.toml: where it looks, and
one line naming the file for a missing file, key or a value of the wrong kind.
(What the block flow wrote and ran against the spec: tests/test_block.py.)"""
import re
import subprocess
import sys
import tomllib

import pytest

from udvolt import spec
from udvolt.library import ROOT
from udvolt.verify._run import ToolTimeoutError, run_tool


def test_found_beside_the_repository(monkeypatch):
    monkeypatch.delenv(spec.SPEC_ENV, raising=False)
    assert spec.spec_path() == ROOT.parent / "shared" / "spec" / "signoff.toml"
    s = spec.load()
    doc = tomllib.loads(spec.spec_path().read_text())
    assert s.period == doc["clock"]["period"]
    assert {n: (c.rc, list(c.checks)) for n, c in s.corners.items()} == \
        {n: (c["rc"], c["checks"]) for n, c in doc["corners"].items()}


def test_env_names_another_file(monkeypatch, tmp_path):
    text = spec.spec_path().read_text().replace("period = 10.0", "period = 12.5")
    (tmp_path / "s.toml").write_text(text)
    monkeypatch.setenv(spec.SPEC_ENV, str(tmp_path / "s.toml"))
    assert spec.load().period == 12.5


def _one_line(exc) -> str:
    msg = str(exc.value)
    assert "\n" not in msg
    return msg


def test_missing_file_is_one_line(tmp_path):
    with pytest.raises(spec.SpecError) as e:
        spec.load(tmp_path / "nothere.toml")
    assert str(tmp_path / "nothere.toml") in _one_line(e)


def test_missing_key_names_file_and_key(tmp_path):
    text = re.sub(r"(?m)^uncertainty_hold = .*\n", "", spec.spec_path().read_text())
    (tmp_path / "s.toml").write_text(text)
    with pytest.raises(spec.SpecError) as e:
        spec.load(tmp_path / "s.toml")
    assert _one_line(e) == f"{tmp_path / 's.toml'}: no key 'clock.uncertainty_hold' in the sign-off spec"


def test_wrong_kind_and_syntax_name_the_file(tmp_path):
    (tmp_path / "a.toml").write_text(spec.spec_path().read_text().replace("max_fanout = 16", 'max_fanout = "16"'))
    with pytest.raises(spec.SpecError, match=r"a\.toml: limits\.max_fanout = '16' is not a number"):
        spec.load(tmp_path / "a.toml")
    (tmp_path / "b.toml").write_text(spec.spec_path().read_text().replace('checks = ["setup"]', 'checks = ["slew"]'))
    with pytest.raises(spec.SpecError, match=r"b\.toml: corners\.ss_100C_1v60\.checks"):
        spec.load(tmp_path / "b.toml")
    (tmp_path / "c.toml").write_text(spec.spec_path().read_text().replace("[slack]", "[slack"))
    with pytest.raises(spec.SpecError) as e:
        spec.load(tmp_path / "c.toml")
    assert re.search(r"c\.toml: .*line \d+", _one_line(e))


def test_missing_rc_file_is_one_line(tmp_path):
    text = spec.spec_path().read_text().replace("nom.calibre", "nom.nokit")
    (tmp_path / "s.toml").write_text(text)
    s = spec.load(tmp_path / "s.toml")
    with pytest.raises(spec.SpecError) as e:
        s.rc_file("tt_025C_1v80")
    assert "rules.openrcx.sky130A.nom.nokit does not exist" in _one_line(e)


def test_block_command_stops_on_a_missing_spec_in_one_line(tmp_path):
    """python -m udvolt.block with $UDVOLT_SPEC naming no file: one line, before any tool runs."""
    env = {"UDVOLT_SPEC": str(tmp_path / "none.toml"), "UDVOLT_BUILD": str(tmp_path / "build"),
           "PATH": "/usr/bin:/bin:/usr/local/bin"}
    p = subprocess.run([sys.executable, "-m", "udvolt.block"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert p.stderr.strip().splitlines() == [f"udvolt block: {tmp_path / 'none.toml'}: cannot read the sign-off "
                                             f"spec (No such file or directory; set $UDVOLT_SPEC or put ../shared "
                                             f"beside the repository)"]
    assert not (tmp_path / "build").exists()


def test_tool_time_out_is_reported_as_a_time_out(tmp_path):
    """run_tool's time-out guards a hang; it says so, and is no failed check."""
    with pytest.raises(ToolTimeoutError, match=r"^time-out \(a hang guard, not a check\): sleep still running"):
        run_tool(["sleep", "30"], tmp_path, "sleep.log", timeout=0.2)


def test_missing_liberty_is_one_line(tmp_path):
    """A spec corner with no lib/udvolt__<corner>.lib stops the block's STA in one line."""
    from udvolt.block import BlockError
    from udvolt.block.sta import liberty_file
    with pytest.raises(BlockError) as e:
        liberty_file("tt_025C_1v80", tmp_path)
    assert _one_line(e) == f"{tmp_path / 'udvolt__tt_025C_1v80.lib'}: no Liberty for spec corner tt_025C_1v80 (run 'make lib')"


def test_spec_corners_are_the_liberty_corners():
    """The spec signs off at exactly the Liberty corners make lib writes (corners.LIBERTY),
    each with the supplies and temperature its name states."""
    from udvolt.corners import CORNERS, LIBERTY
    s = spec.load()
    assert set(s.corners) == set(LIBERTY)
    assert all(CORNERS[c].liberty == c for c in LIBERTY)
