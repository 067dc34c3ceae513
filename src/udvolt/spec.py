"""The sign-off spec, read from one file and nowhere typed again.

The file is ../shared/spec/signoff.toml beside the repository (CI clones the
repository with ../shared beside it); ``$UDVOLT_SPEC`` names another file.
Units as the file states them: ns, pF, V, degrees C; kit files relative to
$PDK_ROOT.  A missing file, a missing key or a value of the wrong kind is one
line naming the file (and the key or the line).
"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .library import ROOT

SPEC_ENV = "UDVOLT_SPEC"
CHECKS = ("setup", "hold")


class SpecError(Exception):
    """The spec file cannot be read or lacks a value; the message names the file."""


def spec_path() -> Path:
    env = os.environ.get(SPEC_ENV)
    return Path(env) if env else ROOT.parent / "shared" / "spec" / "signoff.toml"


@dataclass(frozen=True)
class Corner:
    name: str                # the Liberty corner (lib/udvolt__<name>.lib)
    rc: str                  # OpenRCX rules, relative to $PDK_ROOT
    checks: tuple[str, ...]  # of CHECKS: what this corner signs off


@dataclass(frozen=True)
class Spec:
    path: Path
    period: float
    uncertainty_setup: float
    uncertainty_hold: float
    input_delay: float
    output_delay: float
    input_transition: float
    output_load: float
    crossing_max_delay: float
    cell_late: float
    cell_early: float
    net_late: float
    net_early: float
    max_transition: float
    max_fanout: float
    setup_min: float
    hold_min: float
    corners: dict[str, Corner]

    def rc_file(self, corner: str) -> Path:
        """The corner's OpenRCX rules under $PDK_ROOT; a missing file is one line."""
        from .corners import pdk_root
        p = pdk_root() / self.corners[corner].rc
        if not p.is_file():
            raise SpecError(f"{self.path}: corners.{corner}.rc: {p} does not exist (PDK_ROOT={pdk_root()})")
        return p


def _get(doc: dict, path: Path, key: str, what: str = "the sign-off spec"):
    node = doc
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"{path}: no key {key!r} in {what}")
        node = node[part]
    return node


def _num(doc: dict, path: Path, key: str, what: str = "the sign-off spec") -> float:
    v = _get(doc, path, key, what)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf")):
        raise SpecError(f"{path}: {key} = {v!r} is not a number")
    return float(v)


def read_toml(path: Path, what: str, hint: str) -> dict:
    """A specification file's table; SpecError, one line naming the file, where it cannot be read."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as exc:
        raise SpecError(f"{path}: cannot read {what} ({exc.strerror}; {hint})") from None
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{path}: {exc}") from None


def spec_number(path: Path, key: str) -> float:
    """A number of the library's specification (library.toml), ``key`` dotted ("liberty.power_pair_floor_pj")."""
    doc = read_toml(path, "the specification", "put ../shared beside the repository")
    return _num(doc, Path(path), key, "the specification")


def load(path: Path | None = None) -> Spec:
    path = Path(path) if path else spec_path()
    doc = read_toml(path, "the sign-off spec", f"set ${SPEC_ENV} or put ../shared beside the repository")
    corners = {}
    table = _get(doc, path, "corners")
    if not isinstance(table, dict) or not table:
        raise SpecError(f"{path}: [corners] names no corner")
    for name in table:
        rc = _get(doc, path, f"corners.{name}.rc")
        checks = _get(doc, path, f"corners.{name}.checks")
        if not isinstance(rc, str):
            raise SpecError(f"{path}: corners.{name}.rc = {rc!r} is not a file name")
        if not isinstance(checks, list) or not set(checks) <= set(CHECKS):
            raise SpecError(f"{path}: corners.{name}.checks = {checks!r}: each must be one of {', '.join(CHECKS)}")
        corners[name] = Corner(name, rc, tuple(checks))
    n = lambda key: _num(doc, path, key)  # noqa: E731
    return Spec(path, n("clock.period"), n("clock.uncertainty_setup"), n("clock.uncertainty_hold"),
                n("clock.input_delay"), n("clock.output_delay"), n("clock.input_transition"),
                n("clock.output_load"), n("crossing.max_delay"),
                n("derate.cell_late"), n("derate.cell_early"), n("derate.net_late"), n("derate.net_early"),
                n("limits.max_transition"), n("limits.max_fanout"),
                n("slack.setup_min"), n("slack.hold_min"), corners)
