"""The benches read each corner's models through corners.model_section: the kit's
own section of sky130.lib.spice without its legacy discrete models.  It must give
the same currents as the whole .lib section for every device flavour we draw."""
import re
import subprocess

import pytest

from udvolt import corners

DEVICES = (  # (model, W, L, polarity)
    ("nfet_01v8", 0.42, 0.15, 1), ("nfet_01v8_lvt", 0.85, 0.15, 1),
    ("pfet_01v8", 0.42, 0.15, -1), ("pfet_01v8_hvt", 0.42, 1.0, -1), ("pfet_01v8_lvt", 0.42, 0.35, -1),
)


VGS = (0.4, 1.8)   # subthreshold (a 0.4 V input) and on


def _deck(models_line: str) -> str:
    lines = ["* model section check", models_line, ".option scale=1e-6", ".temp -25", "Vdd vdd 0 1.8"]
    k = 0
    for j, vgs in enumerate(VGS):
        lines += [f"Vg{j} g{j} 0 {vgs}", f"Vgp{j} gp{j} 0 {1.8 - vgs}"]
        for m, w, l, pol in DEVICES:
            if pol > 0:
                lines.append(f"Vs{k} d{k} vdd 0\nX{k} d{k} g{j} 0 0 sky130_fd_pr__{m} w={w} l={l}")
            else:
                lines.append(f"Vs{k} d{k} 0 0\nX{k} d{k} gp{j} vdd vdd sky130_fd_pr__{m} w={w} l={l}")
            k += 1
    lines += [".control", "op"] + [f'echo "@@ {i} $&i(Vs{i})"' for i in range(k)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _currents(tmp_path, name, models_line):
    deck = tmp_path / f"{name}.cir"
    deck.write_text(_deck(models_line))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=300).stdout
    got = {int(k): float(v) for k, v in re.findall(r"^@@ (\d+) (\S+)", out, re.M)}
    assert len(got) == len(DEVICES) * len(VGS), out[-2000:]
    return got


@pytest.mark.parametrize("section", ["sf"])
def test_model_section_equals_whole_library(tmp_path, section):
    whole = _currents(tmp_path, "whole", f'.lib "{corners.model_lib()}" {section}')
    ours = _currents(tmp_path, "ours", f'.include "{corners.model_section(section)}"')
    for k in whole:
        assert whole[k] != 0
        assert ours[k] == pytest.approx(whole[k], rel=1e-9), DEVICES[k % len(DEVICES)]


def test_model_section_is_the_kit_section():
    text = corners.model_section("tt_mm").read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert "parameters_fet_tt.spice" in text and "models_fet.spice" in text
    includes = [x for x in text.splitlines() if x.startswith(".include")]
    assert not any("/corners/" in x or "/rescap/" in x for x in includes)
    with pytest.raises(KeyError, match="no section"):
        corners.model_section("xx")


def test_model_section_written_by_many_threads_at_once(tmp_path, monkeypatch):
    """The Liberty step probes cells on a thread pool: on a fresh machine every
    thread finds the section missing and writes it at the same moment."""
    import pathlib
    import time
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setenv("UDVOLT_CACHE", str(tmp_path))
    replace = pathlib.Path.replace

    def slow_replace(self, target):     # widen the window between writing and renaming
        time.sleep(0.05)
        return replace(self, target)
    monkeypatch.setattr(pathlib.Path, "replace", slow_replace)
    with ThreadPoolExecutor(16) as ex:
        outs = list(ex.map(lambda _: corners.model_section("ff"), range(64)))
    assert len(set(outs)) == 1 and outs[0].read_text().startswith("* section ff")
    assert [p.name for p in (tmp_path / "models").iterdir()] == [outs[0].name]   # no temporary left


def test_atomic_writes_are_readable_by_all(tmp_path):
    from udvolt.staging import write_text_atomic
    p = write_text_atomic(tmp_path / "a" / "x.lib", "library (x) {}\n")
    assert p.read_text() == "library (x) {}\n" and (p.stat().st_mode & 0o777) == 0o644
    assert [q.name for q in p.parent.iterdir()] == ["x.lib"]
