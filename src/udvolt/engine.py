"""Fan-out of ngspice runs on dask.distributed: the one module that knows about Dask.

    results = engine.map_tasks(fn, items)          # fn(item) for every item, results in item order

Where the tasks run
  default                 an embedded ``distributed.LocalCluster``, started on the first call
                          and reused by every later one in this process (closed at exit): one
                          single-threaded worker process per core in the affinity mask
                          (UDVOLT_JOBS overrides the count), no dashboard, quiet logs.  Its
                          processes inherit this process's environment (PDK_ROOT, UDVOLT_*,
                          OMP_NUM_THREADS=1).
  UDVOLT_SCHEDULER=tcp://HOST:PORT
                          a ``distributed.Client`` on that running scheduler instead
                          (``dask scheduler``; ``dask worker tcp://HOST:PORT --nthreads 1`` on
                          each machine).  A remote worker needs this package, ngspice and the
                          kit at its $PDK_ROOT, and sees the paths the tasks name (the build
                          folder) as this machine does: a shared file system.  Nothing answering
                          there is an EngineError, one line naming the address.

Every task gets this process's UDVOLT_* variables and OMP_NUM_THREADS before its function
and item are unpickled (udvolt.ledger's step and build folder, the caches), so a remote worker
started with another environment still writes its ledger lines where this run reads them.

Tasks are functions importable by name (module-level, no closures or lambdas) with picklable
items.  A task's exception is re-raised here.  A worker that dies mid-task has its tasks rerun
on another worker by the scheduler (allowed-failures 3 on the embedded cluster; a remote
scheduler that allows none is refused); ngspice dies with the worker that started it
(udvolt.ledger.run), so a rerun never shares its folder with a run still writing there.

Each worker has its own run folder, $UDVOLT_BUILD/work/engine/<worker> (``run_folder``).
A task that calls map_tasks itself runs its items in place, one after another: workers do not
start clusters.
"""
from __future__ import annotations

import atexit
import logging
import os
import pickle
import re
import shutil
import threading
import uuid
from pathlib import Path
from typing import Callable, Iterable, Sequence

SCHEDULER_ENV = "UDVOLT_SCHEDULER"
DIR_ENV = "UDVOLT_ENGINE_DIR"        # the embedded cluster's workers: where their run folders lie
CONNECT_TIMEOUT_S = 5                # a scheduler that does not answer within this is not there
WORKER_WAIT_S = 60                   # a scheduler without workers: how long to wait for the first
ALLOWED_FAILURES = 3                 # workers a task may see die under it before it fails (dask's default)
_LOCAL = ("UDVOLT_SCHEDULER", DIR_ENV)   # never forwarded: they describe this process's own cluster

_LOCK = threading.Lock()
_CLIENT = None
_CLUSTER = None


class EngineError(RuntimeError):
    """The fan-out cannot run (no scheduler at UDVOLT_SCHEDULER, no workers): one line."""


# ---------------------------------------------------------------- the cluster

def _quiet() -> None:
    for name in ("distributed", "tornado", "bokeh"):
        logging.getLogger(name).setLevel(logging.ERROR)


def _workers() -> int:
    from .library import jobs
    return max(1, jobs())


def _engine_dir() -> Path:
    from .ledger import build_dir
    return build_dir() / "work" / "engine"


def _embedded():
    from distributed import Client, LocalCluster
    base = _engine_dir() / "local"
    base.mkdir(parents=True, exist_ok=True)
    cluster = LocalCluster(
        n_workers=_workers(), threads_per_worker=1, processes=True, host="127.0.0.1",
        dashboard_address=None, silence_logs=logging.CRITICAL,   # a task's error is raised here
        local_directory=str(base),
        # tasks return small results: no memory pause, spill or restart of a worker
        memory_limit=0,
        # the scheduler's HTTP routes (no dashboard) on a free local port, never 8787 of another cluster
        scheduler_kwargs={"allowed_failures": ALLOWED_FAILURES, "dashboard": False,
                          "dashboard_address": "127.0.0.1:0"},
        env={DIR_ENV: str(base), "OMP_NUM_THREADS": os.environ.get("OMP_NUM_THREADS", "1")})
    return cluster, Client(cluster, set_as_default=False)


def _connect(address: str):
    from distributed import Client
    from distributed.comm.addressing import parse_address, parse_host_port
    where = f"{SCHEDULER_ENV} {address}"
    try:   # before a Client exists: a half-made one stalls the exit
        parse_host_port(parse_address(address, strict=True)[1])
    except ValueError as exc:
        raise EngineError(f"{where}: not a scheduler address, tcp://HOST:PORT ({exc})") from None
    try:
        client = Client(address, timeout=CONNECT_TIMEOUT_S, set_as_default=False)
    except (OSError, TimeoutError, ValueError, TypeError) as exc:
        why = " ".join(str(exc).split()) or type(exc).__name__
        raise EngineError(f"{where}: no Dask scheduler answers there ({why})") from None
    try:
        try:   # sent by value: the scheduler's machine need not have this package
            allowed = client.run_on_scheduler(lambda dask_scheduler: dask_scheduler.allowed_failures)
        except Exception:   # a scheduler that refuses the probe keeps its own setting (dask's default: 3)
            allowed = None
        if allowed is not None and allowed < 1:
            raise EngineError(f"{where}: the scheduler allows no failures (distributed.scheduler."
                              f"allowed-failures 0): a worker lost mid-run would fail the run")
        client.wait_for_workers(1, timeout=WORKER_WAIT_S)
    except EngineError:
        client.close()
        raise
    except (OSError, TimeoutError) as exc:
        client.close()
        why = " ".join(str(exc).split()) or type(exc).__name__
        raise EngineError(f"{where}: the scheduler has no workers ({why})") from None
    return client


def client():
    """The process's one client, made on first use: on UDVOLT_SCHEDULER's scheduler, else
    on the embedded LocalCluster."""
    global _CLIENT, _CLUSTER
    with _LOCK:
        if _CLIENT is not None:
            return _CLIENT
        _quiet()
        address = os.environ.get(SCHEDULER_ENV, "").strip()
        if address:
            _CLIENT = _connect(address)
        else:
            _CLUSTER, _CLIENT = _embedded()
        atexit.register(close)
        return _CLIENT


def close() -> None:
    """Close the client and the embedded cluster (at exit; a later map_tasks starts anew)."""
    global _CLIENT, _CLUSTER
    with _LOCK:
        c, k = _CLIENT, _CLUSTER
        _CLIENT = _CLUSTER = None
    if c is not None:
        c.close()
    if k is not None:
        k.close()


# ---------------------------------------------------------------- the worker side

def _worker():
    try:
        from distributed import get_worker
        return get_worker()
    except (ImportError, ValueError):
        return None


def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "-", name).strip("-") or "worker"


def run_folder(tag: str) -> Path:
    """A fresh, empty folder for one task, ``<worker's run folder>/<tag>``: the embedded
    cluster's workers under $UDVOLT_BUILD/work/engine/local/<name>, a remote worker under
    $UDVOLT_BUILD/work/engine/<its name: --name, else its address>, and outside a worker under
    .../engine/client.  A rerun of the task finds it emptied.  ``tag`` names the task, unique
    within a run ('/' makes subfolders: "lib/udvolt_inv_1/tt_025C_1v80")."""
    w = _worker()
    if w is None:
        root = _engine_dir() / "client"
    elif os.environ.get(DIR_ENV):
        root = Path(os.environ[DIR_ENV]) / _safe(str(w.name))
    else:
        root = _engine_dir() / _safe(str(w.name))
    d = root.joinpath(*(_safe(p) for p in tag.split("/") if p not in ("", ".", "..")))
    if d == root:
        raise ValueError(f"run_folder: tag {tag!r} names no folder")
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def _forwarded() -> dict:
    """The variables a task sees as this process has them."""
    return {k: v for k, v in os.environ.items()
            if (k.startswith("UDVOLT_") or k == "OMP_NUM_THREADS") and k not in _LOCAL}


def _take_env(env: dict) -> None:
    for k in [k for k in os.environ if k.startswith("UDVOLT_") and k not in _LOCAL and k not in env]:
        del os.environ[k]
    os.environ.update(env)


def _guarded(fn, item, catch):
    if not catch:
        return fn(item)
    try:
        return fn(item)
    except catch as exc:
        return exc


def _task(env: dict, payload: bytes):
    """One task on a worker: the client's environment first, then the function and item
    (their modules import with it)."""
    _take_env(env)
    fn, item, catch = pickle.loads(payload)
    return _guarded(fn, item, catch)


class Call:
    """One task's arguments for starmap_tasks, keywords included: ``Call(a, b, key=c)``."""

    def __init__(self, *args, **kwargs):
        self.args, self.kwargs = args, kwargs


def _star(call):
    fn, args = call
    if isinstance(args, Call):
        return fn(*args.args, **args.kwargs)
    return fn(*args)


# ---------------------------------------------------------------- fan-out

def map_tasks(fn: Callable, items: Iterable, *, label: str = "",
              each: Callable[[int, object], None] | None = None,
              catch: tuple = ()) -> list:
    """``fn(item)`` for every item on the cluster; the results in item order.  Earlier
    items start first (put the costliest first).  ``each(i, result)`` is called here as
    each task finishes (progress lines); ``catch``: exception classes a task returns as its
    result instead of raising.  Any other exception of a task is re-raised here and the
    tasks not yet finished are cancelled.  ``label`` names the tasks (the scheduler's keys)."""
    items = list(items)
    if not items:
        return []
    catch = tuple(catch)
    if _worker() is not None:
        out = []
        for i, item in enumerate(items):
            out.append(_guarded(fn, item, catch))
            if each is not None:
                each(i, out[-1])
        return out
    name = _safe(label or getattr(fn, "__name__", "task"))
    payloads = []
    for i, item in enumerate(items):
        try:
            payloads.append(pickle.dumps((fn, item, catch), protocol=pickle.HIGHEST_PROTOCOL))
        except (pickle.PicklingError, AttributeError, TypeError) as exc:
            raise TypeError(f"map_tasks {name}: item {i} cannot go to a worker ({exc}): the function must be "
                            f"module-level and its arguments picklable") from None
    from distributed import as_completed
    c = client()
    env, run, n = _forwarded(), uuid.uuid4().hex[:12], len(items)
    futures = [c.submit(_task, env, p, key=f"{name}-{run}-{i}", priority=n - i, retries=0)
               for i, p in enumerate(payloads)]
    where = {f.key: i for i, f in enumerate(futures)}
    results: list = [None] * n
    try:
        for f in as_completed(futures, loop=c.loop):
            i = where[f.key]
            results[i] = f.result()
            if each is not None:
                each(i, results[i])
    except BaseException:
        c.cancel(futures)
        raise
    finally:   # the scheduler forgets the tasks once no future holds them
        futures.clear()
    return results


def starmap_tasks(fn: Callable, calls: Sequence, **kw) -> list:
    """map_tasks of ``fn(*args)`` for every tuple of arguments (or ``Call``: keywords too);
    the keywords of map_tasks."""
    return map_tasks(_star, [(fn, c if isinstance(c, Call) else tuple(c)) for c in calls],
                     label=kw.pop("label", "") or getattr(fn, "__name__", ""), **kw)
