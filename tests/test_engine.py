"""udvolt.engine: the fan-out of ngspice runs on dask.distributed.

The Liberty step through an existing cluster (a scheduler and two single-threaded workers on
127.0.0.1, started and stopped here) gives the bytes the embedded LocalCluster gives, also when
one worker is killed mid-run; a scheduler address where nothing listens is one line and leaves the
output folder as it was; and map_tasks itself on trivial tasks. Every wait is a count of polls.
"""
from __future__ import annotations

import json
import os
import signal
import socket
import subprocess
import sys
import time
from pathlib import Path

import pytest

from udvolt import engine

ROOT = Path(__file__).resolve().parents[1]
CELLS_BUILT = ROOT / "build" / "cells"
BIN = Path(sys.executable).parent
CELLS = ("udvolt_inv_1", "udvolt_nand2_1")
CORNER = "tt_025C_1v80"
LIB = f"udvolt__{CORNER}.lib"
POLL_S = 0.2
RUN_POLLS = 3000            # 10 min for one lib run
START_POLLS = 300           # 1 min for the scheduler and its workers


# ---------------------------------------------------------------- helpers

def _poll(ok, what: str, polls: int = START_POLLS):
    for _ in range(polls):
        v = ok()
        if v:
            return v
        time.sleep(POLL_S)
    raise AssertionError(f"not within {polls} polls: {what}")


def _env(build: Path, cache: Path, **extra) -> dict:
    env = {k: v for k, v in os.environ.items() if k != engine.SCHEDULER_ENV}
    env.update(UDVOLT_BUILD=str(build), UDVOLT_CACHE=str(cache), OMP_NUM_THREADS="1", **extra)
    return env


def _build(tmp: Path) -> Path:
    """A build folder whose cells are the repository's built ones (the lib step reads its GDS and LEF)."""
    for c in CELLS:
        assert (CELLS_BUILT / f"{c}.gds").is_file(), f"{CELLS_BUILT}/{c}.gds missing: run make cells"
    tmp.mkdir(parents=True)
    (tmp / "cells").symlink_to(CELLS_BUILT)
    return tmp


def _lib_cmd() -> list[str]:
    return [sys.executable, "-m", "udvolt", "lib", *CELLS, "--corners", CORNER]


def _wait(p: subprocess.Popen, what: str) -> int:
    return _poll(lambda: p.poll() is not None and [p.returncode], what, RUN_POLLS)[0]


def _stop(procs):
    for p in procs:
        if p.poll() is None:
            p.kill()
    for p in procs:
        _poll(lambda: p.poll() is not None, f"pid {p.pid} ends after SIGKILL")


def _files(folder: Path) -> dict:
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def _ledger(build: Path) -> dict[int, list[dict]]:
    """pid -> the ledger lines that process wrote (udvolt.ledger)."""
    d = build / "ci" / "ledger"
    return {int(f.stem): [json.loads(ln) for ln in f.read_text().splitlines()] for f in d.glob("*.jsonl")}


def _children(pid: int, comm: str) -> list[int]:
    """Live processes named ``comm`` whose parent is ``pid`` (read from /proc)."""
    out = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name == comm and int(fields[1]) == pid and fields[0] != "Z":
            out.append(int(stat.parent.name))
    return out


def _alive(pid: int) -> bool:
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return text[text.rindex(")") + 2:].split()[0] != "Z"


def _free_port() -> int:
    """A port on 127.0.0.1 that was bound and closed: nothing listens there."""
    s = socket.socket()
    s.bind(("127.0.0.1", 0))
    port = s.getsockname()[1]
    s.close()
    return port


class Cluster:
    """``dask scheduler`` and two ``dask worker --nthreads 1 --no-nanny`` (a killed worker stays dead:
    its tasks must go to the other) on 127.0.0.1, from the virtualenv's bin."""

    def __init__(self, tmp: Path, env: dict):
        self.procs: list[subprocess.Popen] = []
        self.tmp = tmp
        tmp.mkdir(parents=True, exist_ok=True)
        try:
            self._up(env)
        except BaseException:   # a half-started cluster is stopped here: the caller holds nothing yet
            self.stop()
            raise

    def _up(self, env: dict):
        tmp = self.tmp
        info = tmp / "scheduler.json"
        self._start("scheduler", [str(BIN / "dask"), "scheduler", "--host", "127.0.0.1", "--port", "0",
                                  "--no-dashboard", "--scheduler-file", str(info)], env)
        self.address = _poll(lambda: info.is_file() and json.loads(info.read_text() or "{}").get("address"),
                             "the scheduler writes its address")
        self.workers = {}
        for name in ("w1", "w2"):
            self.workers[name] = self._start(name, [str(BIN / "dask"), "worker", self.address, "--nthreads", "1",
                                                    "--nworkers", "1", "--no-nanny", "--no-dashboard",
                                                    "--name", name, "--local-directory", str(tmp / name)], env)
        _poll(lambda: self._registered() == 2, "both workers register with the scheduler")

    def _start(self, name, cmd, env) -> subprocess.Popen:
        log = open(self.tmp / f"{name}.log", "w")
        p = subprocess.Popen(cmd, env=env, cwd=self.tmp, stdout=log, stderr=subprocess.STDOUT)
        log.close()
        self.procs.append(p)
        return p

    def _registered(self) -> int:
        for p in self.procs:
            assert p.poll() is None, f"{p.args[:2]} ended: {(self.tmp / 'scheduler.log').read_text()[-2000:]}"
        text = "".join((self.tmp / f"{n}.log").read_text() for n in ("w1", "w2"))
        return text.count("Registered to:")

    def pids(self) -> set[int]:
        return {p.pid for p in self.workers.values()}

    def stop(self):
        _stop(self.procs)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """The two cells at one corner on the embedded LocalCluster, from an empty cache."""
    tmp = tmp_path_factory.mktemp("embedded")
    build = _build(tmp / "build")
    # two workers, as many as the existing cluster below has
    p = subprocess.Popen(_lib_cmd(), env=_env(build, tmp / "cache", UDVOLT_JOBS="2"), cwd=ROOT)
    try:
        rc = _wait(p, "the lib step on the embedded cluster")
    finally:
        _stop([p])
    assert rc == 0
    lib = build / "lib" / LIB
    assert lib.is_file() and "udvolt_nand2_1" in lib.read_text()
    return lib.read_bytes()


# ---------------------------------------------------------------- an existing cluster

def test_lib_on_an_existing_cluster_matches_the_embedded_one(reference, tmp_path):
    """UDVOLT_SCHEDULER set: the same Liberty bytes, and the ngspice runs were the remote workers'
    (their pids wrote the ledger's ngspice lines)."""
    cluster = None
    p = None
    try:
        cluster = Cluster(tmp_path / "dask", _env(tmp_path / "unused", tmp_path / "unused-cache"))
        build = _build(tmp_path / "build")
        p = subprocess.Popen(_lib_cmd(), env=_env(build, tmp_path / "cache", UDVOLT_SCHEDULER=cluster.address),
                             cwd=ROOT)
        assert _wait(p, "the lib step on the existing cluster") == 0
        assert (build / "lib" / LIB).read_bytes() == reference
        ledger = _ledger(build)
        spice = {pid for pid, rows in ledger.items() if any(r["kind"] == "ngspice" for r in rows)}
        assert spice and spice <= cluster.pids(), (spice, cluster.pids())
        assert not (tmp_path / "unused").exists()   # the tasks took the client's UDVOLT_BUILD
    finally:
        _stop([p] if p else [])
        if cluster:
            cluster.stop()


def test_a_worker_killed_mid_run_loses_nothing(reference, tmp_path):
    """One worker SIGKILLed while its ngspice runs: its task reruns on the other worker, the Liberty is
    the reference's bytes, the killed worker's ngspice dies with it, and every run the ledger holds
    finished."""
    cluster = None
    p = None
    try:
        cluster = Cluster(tmp_path / "dask", _env(tmp_path / "unused", tmp_path / "unused-cache"))
        build = _build(tmp_path / "build")
        p = subprocess.Popen(_lib_cmd(), env=_env(build, tmp_path / "cache", UDVOLT_SCHEDULER=cluster.address),
                             cwd=ROOT)

        def running():
            assert p.poll() is None, "the lib step ended before any ngspice ran on a worker"
            for name, w in cluster.workers.items():
                kids = _children(w.pid, "ngspice")
                if kids:
                    return name, kids
            return None

        name, spice = _poll(running, "an ngspice run on a worker", RUN_POLLS)
        victim = cluster.workers[name]
        # the deck it was running, in the worker's run folder (engine.run_folder)
        deck = Path(os.readlink(f"/proc/{spice[0]}/cwd")).relative_to(build / "work" / "engine" / name)
        os.kill(victim.pid, signal.SIGKILL)
        _poll(lambda: victim.poll() is not None, "the killed worker is gone")
        _poll(lambda: not any(_alive(k) for k in spice), "the killed worker's ngspice dies with it")
        assert _wait(p, "the lib step after a worker was killed") == 0
        assert _files(build / "lib") == {LIB: reference}
        rows = [r for rs in _ledger(build).values() for r in rs]
        assert rows and all(r["rc"] == 0 for r in rows), [r for r in rows if r["rc"] != 0]
        other, survivor = next((n, w) for n, w in cluster.workers.items() if n != name)
        assert survivor.poll() is None
        # the killed deck ran again, to its end, on the other worker
        rerun = str(Path("work", "engine", other, deck))
        assert any(r["kind"] == "ngspice" and r["dir"] == rerun for r in _ledger(build).get(survivor.pid, [])), rerun
    finally:
        _stop([p] if p else [])
        if cluster:
            cluster.stop()


def test_no_scheduler_is_one_line_and_touches_nothing(tmp_path):
    """UDVOLT_SCHEDULER where nothing listens: one line naming the address, a non-zero exit, and the
    output folder's files byte for byte as they were."""
    build = _build(tmp_path / "build")
    out = build / "lib"
    out.mkdir()
    (out / LIB).write_text("library (untouched) { }\n")
    (out / "keep.txt").write_bytes(b"\x00bytes")
    before = _files(out)
    address = f"tcp://127.0.0.1:{_free_port()}"
    r = subprocess.run(_lib_cmd(), env=_env(build, tmp_path / "cache", UDVOLT_SCHEDULER=address), cwd=ROOT,
                       capture_output=True, text=True)
    lines = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    assert r.returncode != 0
    assert len(lines) == 1 and address in lines[0] and "scheduler" in lines[0], lines
    assert "Traceback" not in r.stderr
    assert _files(out) == before


# ---------------------------------------------------------------- map_tasks itself (embedded cluster)

def square(x: int) -> int:
    return x * x


def fails_at_three(x: int) -> int:
    if x == 3:
        raise ValueError(f"item {x} fails")
    return x


def task_env(_) -> tuple:
    return os.getpid(), os.environ.get("UDVOLT_ENGINE_PROBE"), str(engine.run_folder(f"probe/{os.getpid()}"))


def nested(n: int) -> list:
    """A task that fans out itself: its items run in place."""
    return engine.map_tasks(square, range(n))


def dies_once(marker: str) -> str:
    """Kills its own worker the first time (the marker file says which time this is)."""
    m = Path(marker)
    if not m.exists():
        m.write_text("died\n")
        os.kill(os.getpid(), signal.SIGKILL)
    return "rerun"


@pytest.fixture
def embedded(tmp_path, monkeypatch):
    """The embedded LocalCluster with two workers, on a build of its own; closed after."""
    engine.close()
    monkeypatch.delenv(engine.SCHEDULER_ENV, raising=False)
    monkeypatch.setenv("UDVOLT_JOBS", "2")
    monkeypatch.setenv("UDVOLT_BUILD", str(tmp_path / "build"))
    try:
        yield tmp_path
    finally:
        engine.close()


def test_results_in_item_order(embedded):
    items = list(range(40, 0, -1))
    seen = []
    assert engine.map_tasks(square, items, label="square", each=lambda i, r: seen.append((i, r))) == \
        [x * x for x in items]
    assert sorted(seen) == [(i, x * x) for i, x in enumerate(items)]


def test_identical_items_all_run(embedded):
    assert engine.map_tasks(square, [7] * 5) == [49] * 5


def test_a_tasks_exception_is_raised_here(embedded):
    with pytest.raises(ValueError, match="item 3 fails"):
        engine.map_tasks(fails_at_three, range(6))
    out = engine.map_tasks(fails_at_three, range(6), catch=(ValueError,))
    assert isinstance(out[3], ValueError) and out[:3] == [0, 1, 2] and out[4:] == [4, 5]


def test_zero_items(embedded):
    assert engine.map_tasks(square, []) == []
    assert engine.starmap_tasks(divmod, []) == []


def test_starmap_with_keywords(embedded):
    assert engine.starmap_tasks(divmod, [(7, 2), engine.Call(9, 4)]) == [(3, 1), (2, 1)]
    assert engine.starmap_tasks(int, [engine.Call("ff", base=16)]) == [255]


def test_closures_are_refused(embedded):
    with pytest.raises(TypeError, match="module-level"):
        engine.map_tasks(lambda x: x, [1])


def test_workers_processes_env_and_run_folders(embedded, monkeypatch):
    """Two worker processes (UDVOLT_JOBS), not this one; the client's UDVOLT_* variables in every task;
    each worker's run folder under the build's work/engine."""
    monkeypatch.setenv("UDVOLT_ENGINE_PROBE", "seen")
    out = engine.map_tasks(task_env, range(12))
    workers = set(engine.client().run(os.getpid).values())
    pids = {pid for pid, _, _ in out}
    assert len(workers) == 2 and os.getpid() not in workers and pids <= workers
    assert {v for _, v, _ in out} == {"seen"}
    base = embedded / "build" / "work" / "engine" / "local"
    for pid, _, folder in out:
        f = Path(folder)
        assert f.is_dir() and f.name == str(pid) and base in f.parents
    # one cluster for the process: a second call runs on the same workers
    assert {pid for pid, _, _ in engine.map_tasks(task_env, range(12))} <= workers
    assert set(engine.client().run(os.getpid).values()) == workers


def test_a_task_that_fans_out_runs_its_items_in_place(embedded):
    assert engine.map_tasks(nested, [3, 4]) == [[0, 1, 4], [0, 1, 4, 9]]


def test_a_dead_worker_has_its_task_rerun(embedded):
    marker = embedded / "died"
    assert engine.map_tasks(dies_once, [str(marker)]) == ["rerun"]
    assert marker.read_text() == "died\n"


def test_run_folder_outside_a_worker_is_fresh(embedded):
    a = engine.run_folder("x/y")
    (a / "old").write_text("1")
    b = engine.run_folder("x/y")
    assert a == b and not any(b.iterdir())
    assert b.parent.parent.name == "client"
    with pytest.raises(ValueError):
        engine.run_folder("..")
