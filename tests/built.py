"""Library cells for the tests: each synthesised at most once per test process and back end,
and the views `make cells` built, taken only while they are from this source.

    layout(name)              the cell's CellLayout (the back end UDVOLT_BACKEND names, else laygo2)
    layout(name, "gdstk")     the same cell drawn on the other back end
    views(name)               a folder with name.gds, .lef and .gen.spice from this source

A layout is shared by every test of the process that asks for it: a test reads it and never
changes it. A test that synthesises under a patched limit or router calls synthesise_file itself.
"""
import atexit
import functools
import os
import shutil
import tempfile
from pathlib import Path

from udvolt import limits
from udvolt.library import spec

# the limits as imported: a layout cached while a test patched one would serve every test after it
_LIMITS = {k: getattr(limits, k) for k in dir(limits) if k.isupper() and isinstance(getattr(limits, k), int)}


def backend_now() -> str:
    return os.environ.get("UDVOLT_BACKEND", "laygo2")


def layout(name: str, backend: str | None = None):
    patched = {k: getattr(limits, k) for k in _LIMITS if getattr(limits, k) != _LIMITS[k]}
    assert not patched, f"the shared layout of {name} asked for under patched limits {patched}"
    return _layout(name, backend or backend_now())


@functools.lru_cache(maxsize=None)
def _layout(name: str, backend: str):
    from udvolt.synth import synthesise_file
    c = spec(name)
    old = os.environ.get("UDVOLT_BACKEND")
    os.environ["UDVOLT_BACKEND"] = backend
    try:
        lay = synthesise_file(c.cdl, c.name, c.role, c.sites)
    finally:
        if old is None:
            os.environ.pop("UDVOLT_BACKEND", None)
        else:
            os.environ["UDVOLT_BACKEND"] = old
    assert lay.canvas.backend == backend, (name, backend, lay.canvas.backend)
    return lay


def stale(name: str) -> str | None:
    """Why build/cells does not hold name's views from this source, or None when it does."""
    from udvolt.flow import CELL_DIR
    from udvolt.provenance import stale as why
    return why(name, spec(name).cdl, CELL_DIR)


def views(name: str) -> Path:
    """build/cells when its stamp names this source and the files' bytes; else the views
    written here from layout(name), so an old build is never what a test judges."""
    from udvolt.flow import CELL_DIR
    return CELL_DIR if stale(name) is None else _written(name, backend_now())


@functools.lru_cache(maxsize=None)
def _written(name: str, backend: str) -> Path:
    from udvolt.flow import write_cell_views
    out = Path(tempfile.mkdtemp(prefix=f"udvolt-views-{name}-"))
    atexit.register(shutil.rmtree, out, True)
    write_cell_views(_layout(name, backend), out)
    return out
