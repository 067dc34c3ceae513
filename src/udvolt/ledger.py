"""The work ledger and the step record: what CI did, written while it runs.

Every ngspice run (characterise/spice.run) and every sign-off tool run
(verify/_run.run_tool: Magic, KLayout, netgen, OpenROAD, OpenSTA) appends one
JSON line to ``<build>/ci/ledger/<pid>.jsonl`` (<build> is $UDVOLT_BUILD, else
build/): the step ($UDVOLT_STEP, set by scripts/ci_steps.sh; "-" outside CI),
what ran, its wall and CPU seconds and exit status, and for ngspice the time
points it kept. scripts/ci_steps.sh runs each step through

    python -m udvolt.ledger begin STEP ...            # clears <build>/ci, writes steps.json's head
    python -m udvolt.ledger step STEP -- CMD ...      # runs CMD, appends its record to steps.json

which records the step's wall and CPU seconds (user + system of its whole
process tree), the cores it could use and its exit status. udvolt.ci_cost
reads both into reports/ci_cost.md. Nothing here prints: CI's own lines stay
as they are.

CPU seconds come from os.wait4 on the one child: the kernel's figure for that
process and the children it waited for, exact even when threads start runs
side by side (getrusage(RUSAGE_CHILDREN) would mix the threads' children).

Time points: ngspice 45 in batch mode prints ``No. of Data Rows : N`` after
each analysis it runs (a .control ``tran``, ``op``, ``dc``; once per ``tran``
of an ``alter`` loop). For a transient from t = 0 that is every accepted time
point (checked against ``rusage tranpoints``: the same figure). The ledger
keeps their sum and the number of analyses; a run that printed none has
``points: null`` (missing, never 0). The decks are not touched: ``.option
acct`` prints nothing when a deck has a .control section, and ``rusage`` would
mean another line in every deck.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .library import ROOT

STEP_ENV = "UDVOLT_STEP"
_LOCK = threading.Lock()
_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", re.M)


def build_dir() -> Path:
    """$UDVOLT_BUILD, else build/ in the repository (read at each call: tests move it)."""
    return Path(os.environ.get("UDVOLT_BUILD", ROOT / "build"))


def ci_dir() -> Path:
    return build_dir() / "ci"


def ledger_dir() -> Path:
    return ci_dir() / "ledger"


# ---------------------------------------------------------------- one child, counted

@dataclass
class Counted:
    args: list
    returncode: int
    wall_s: float
    cpu_s: float            # user + system of the child and of the children it waited for
    timed_out: bool = False


def _die_with_parent(parent: int):
    """In the child: SIGKILL when the thread that waits for it dies (PR_SET_PDEATHSIG), so a
    Dask worker killed mid-run (udvolt.engine) leaves no ngspice writing into a folder its
    rerun elsewhere uses."""
    def preexec():
        _PRCTL(1, 9)    # PR_SET_PDEATHSIG, SIGKILL
        if os.getppid() != parent:
            os._exit(1)
    return preexec


try:
    import ctypes
    _PRCTL = ctypes.CDLL(None, use_errno=True).prctl   # resolved here: nothing is looked up after fork
except (OSError, AttributeError):   # not Linux
    _PRCTL = None


def run(cmd, *, timeout: float | None = None, **popen) -> Counted:
    """``cmd`` run to its end (subprocess.Popen keywords), reaped with os.wait4 for
    its own CPU seconds. Past ``timeout`` seconds the child is killed and the
    result says ``timed_out`` (the caller decides what that means). The child dies
    with the thread that waits for it."""
    fired = threading.Event()
    t0 = time.monotonic()
    if _PRCTL is not None:
        popen.setdefault("preexec_fn", _die_with_parent(os.getpid()))
    with subprocess.Popen(cmd, **popen) as p:
        timer = None
        if timeout is not None:
            def kill():
                fired.set()
                p.kill()
            timer = threading.Timer(timeout, kill)
            timer.daemon = True
            timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            if timer is not None:
                timer.cancel()
        # Popen must know the child is reaped, or it would wait for (or signal) the pid again
        p.returncode = os.waitstatus_to_exitcode(status)
    return Counted(list(map(str, cmd)), p.returncode, time.monotonic() - t0,
                   ru.ru_utime + ru.ru_stime, fired.is_set())


# ---------------------------------------------------------------- the ledger

def data_rows(log_text: str) -> tuple[int | None, int]:
    """(time points, analyses) from an ngspice batch log: the sum of its
    ``No. of Data Rows`` lines and how many there were; (None, 0) without one."""
    rows = [int(n) for n in _ROWS.findall(log_text)]
    return (sum(rows) if rows else None), len(rows)


def _where(path) -> str:
    """A path under the build relative to it, any other as it is."""
    p = Path(path).resolve()
    b = build_dir().resolve()
    return str(p.relative_to(b)) if p.is_relative_to(b) else str(p)


def record(kind: str, **fields) -> dict:
    """One line appended to this process's ledger file; threads of one process share
    it under a lock, processes each have their own."""
    rec = {"step": os.environ.get(STEP_ENV, "-"), "kind": kind, **fields}
    line = json.dumps(rec, sort_keys=True) + "\n"
    d = ledger_dir()
    with _LOCK:
        d.mkdir(parents=True, exist_ok=True)
        with open(d / f"{os.getpid()}.jsonl", "a") as fh:
            fh.write(line)
    return rec


def mark() -> dict[str, int]:
    """Where every ledger file ends now (mark, then ngspice_cpu_since: what ran in between, in any
    process: the fan-out's workers write their own files)."""
    d = ledger_dir()
    return {f.name: f.stat().st_size for f in d.glob("*.jsonl")} if d.is_dir() else {}


def ngspice_cpu_since(start: dict[str, int], what_prefix: str) -> float:
    """The CPU seconds of the ngspice runs whose ``what`` starts with ``what_prefix``, recorded since
    ``start`` (mark)."""
    total = 0.0
    d = ledger_dir()
    for f in sorted(d.glob("*.jsonl")) if d.is_dir() else ():
        with open(f) as fh:
            fh.seek(start.get(f.name, 0))
            for line in fh:
                rec = json.loads(line)
                if rec.get("kind") == "ngspice" and str(rec.get("what", "")).startswith(what_prefix):
                    total += rec.get("cpu_s") or 0.0
    return total


def ngspice(what: str, workdir, proc: Counted, log_text: str) -> dict:
    """The ledger line of one ngspice run (spice.run)."""
    points, analyses = data_rows(log_text)
    return record("ngspice", what=what, dir=_where(workdir), rc=proc.returncode,
                  wall_s=round(proc.wall_s, 3), cpu_s=round(proc.cpu_s, 3), points=points, analyses=analyses)


def tool(proc: Counted, log) -> dict:
    """The ledger line of one sign-off tool run (verify/_run.run_tool)."""
    return record("tool", tool=Path(proc.args[0]).name, what=Path(log).name, dir=_where(Path(log).parent),
                  rc=proc.returncode, wall_s=round(proc.wall_s, 3), cpu_s=round(proc.cpu_s, 3),
                  timed_out=proc.timed_out)


# ---------------------------------------------------------------- the steps (scripts/ci_steps.sh)

def _git(*args) -> str | None:
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def library_counts() -> dict:
    """What the run's steps work through, as the run's own code counts it: every
    cell (cells, drc, lvs, sim), the Liberty cells by kind and corners (lib,
    libcheck), the shifters shifter-accept benches."""
    from .characterise.liberty import kind_of
    from .corners import LIBERTY
    from .flow import lib_cells
    from .library import CELLS
    return {"cells": [c.name for c in CELLS],
            "lib_kinds": {c.name: ("shifter" if kind_of(c) == "shifter" else "logic") for c in lib_cells()},
            "liberty_corners": list(LIBERTY),
            "shifters": [c.name for c in CELLS if c.shifter or "enabled_shifter" in c.tags]}


# the environment that changes what a run does (the Liberty keys, the jobs, the caches)
RUN_ENV = ("UDVOLT_LIB_KEYS", "UDVOLT_JOBS", "UDVOLT_CACHE", "UDVOLT_BUILD", "OMP_NUM_THREADS")


def begin(steps: list[str]) -> Path:
    """A fresh <build>/ci: the old ledger, steps.json and pytest.xml removed, and
    steps.json's head (commit, cores, environment, the library's counts)."""
    import shutil
    ci = ci_dir()
    shutil.rmtree(ci / "ledger", ignore_errors=True)
    for f in ("steps.json", "pytest.xml"):
        (ci / f).unlink(missing_ok=True)
    ci.mkdir(parents=True, exist_ok=True)
    head = {"commit": _git("rev-parse", "HEAD"),
            "dirty": bool(_git("status", "--porcelain", "--untracked-files=no")),
            "cores_allowed": len(os.sched_getaffinity(0)),
            "env": {k: os.environ[k] for k in RUN_ENV if k in os.environ},
            "planned": list(steps), "library": library_counts(), "steps": []}
    _write(ci / "steps.json", head)
    return ci / "steps.json"


def _write(path: Path, data):
    from .staging import write_text_atomic
    write_text_atomic(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def step(name: str, cmd: list[str]) -> int:
    """Run one step's command with UDVOLT_STEP=name, append its record to
    steps.json; the command's exit status (a record that cannot be written fails
    a step that passed)."""
    env = {**os.environ, STEP_ENV: name}
    cores = len(os.sched_getaffinity(0))
    try:
        proc = run(cmd, env=env)
        rc = proc.returncode if proc.returncode >= 0 else 128 - proc.returncode   # as bash reports a signal
    except OSError as exc:
        print(f"udvolt.ledger: step {name}: cannot start {cmd[0]}: {exc}", file=sys.stderr, flush=True)
        return 127
    path = ci_dir() / "steps.json"
    try:
        data = json.loads(path.read_text())
        data["steps"].append({"step": name, "rc": rc, "wall_s": round(proc.wall_s, 3),
                              "cpu_s": round(proc.cpu_s, 3), "cores": cores})
        _write(path, data)
    except (OSError, ValueError, KeyError, AttributeError) as exc:
        print(f"udvolt.ledger: step {name}: cannot record it in {path}: {exc}", file=sys.stderr, flush=True)
        return rc or 1
    return rc


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["begin"]:
        begin(argv[1:])
        return 0
    if argv[:1] == ["step"] and len(argv) >= 4 and argv[2] == "--":
        return step(argv[1], argv[3:])
    print("usage: python -m udvolt.ledger begin STEP ... | step STEP -- CMD ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
