"""Every pass/fail gate of the project, registered where its verdict is computed.

A gate is the one function that turns a measured figure into pass or fail
(levels within 5 % of the rails, a re-simulated arc within 10 %, slack at or
above the spec's minimum, ...).  Decorating it with ``@gate(name, limit)``
puts it in REGISTRY; tests/gates.py lists every registered gate with its
boundary cases (just inside the limit must pass, just past it must fail, on
each side and of each kind), and the suite fails when a registered gate has
no row there or a row names a test that does not exist.
"""
from __future__ import annotations

from typing import Callable

REGISTRY: dict[str, dict] = {}


def gate(name: str, limit: str) -> Callable:
    """Register the decorated function as the gate ``name`` (``limit``: the limit in words)."""
    def deco(fn: Callable) -> Callable:
        where = f"{fn.__module__}.{fn.__qualname__}"
        old = REGISTRY.get(name)
        if old is not None and old["where"] != where:
            raise ValueError(f"gate {name!r} registered twice: {old['where']} and {where}")
        REGISTRY[name] = {"limit": limit, "where": where}
        return fn
    return deco


def all_gates() -> dict[str, dict]:
    """Import every udvolt module (so every decorator has run) and return REGISTRY."""
    import importlib
    import pkgutil

    import udvolt
    for m in pkgutil.walk_packages(udvolt.__path__, "udvolt."):
        if m.name.endswith("__main__"):
            continue
        try:
            importlib.import_module(m.name)
        except ModuleNotFoundError as exc:
            # scripts that KLayout runs with its own pya module are not imported here
            if exc.name != "pya":
                raise
    return dict(REGISTRY)
