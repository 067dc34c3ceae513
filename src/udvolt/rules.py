"""The kit's design rules and GDS layer map, read from $PDK_ROOT at run time.

No value here is typed in: every value comes from the Magic tech file's
DRC section (which names each rule, e.g. ``(nwell.2a)``) or, where Magic has no
such rule, from the KLayout deck sky130A_mr.drc. Layers come from the KLayout
layer properties file (``diff.drawing - 65/20``).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from udvolt.corners import kit_dir


class RuleFileError(Exception):
    """A rule or layer file of the kit is missing or unreadable."""


@dataclass(frozen=True)
class Rule:
    name: str      # kit rule name, e.g. "difftap.3"
    kind: str      # width, spacing, surround, overhang, extend, area, ...
    value: float   # um (um^2 for area)
    message: str
    source: str    # file:line


def rule_kit_dir() -> Path:
    """The kit's folder (sky130A, udvolt.corners.kit_dir), or a one-line error without $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise RuleFileError("PDK_ROOT is not set: the kit's rule files cannot be found")
    return kit_dir()


def magic_tech_path() -> Path:
    return Path(os.environ.get("UDVOLT_MAGIC_TECH", rule_kit_dir() / "libs.tech/magic/sky130A.tech"))


def klayout_deck_path() -> Path:
    return Path(os.environ.get("UDVOLT_KLAYOUT_DRC", rule_kit_dir() / "libs.tech/klayout/drc/sky130A_mr.drc"))


def layer_props_path() -> Path:
    return Path(os.environ.get("UDVOLT_LAYER_PROPS", rule_kit_dir() / "libs.tech/klayout/tech/sky130A.lyp"))


def _read(path: Path) -> list[str]:
    try:
        return path.read_text(errors="replace").splitlines()
    except OSError as exc:
        raise RuleFileError(f"{path}: cannot read kit rule file ({exc.strerror})") from None


_RULE_IN_MSG = re.compile(r"\(([^()]*)\)\s*$")


def _normalise(name: str) -> str:
    # Magic writes diff/tap.3 where the rule manual writes difftap.3.
    return name.strip().replace("diff/tap", "difftap").replace("nsd/psd", "nsd")


def parse_magic_drc(path: Path) -> list[Rule]:
    lines = _read(path)
    rules: list[Rule] = []
    in_drc = False
    stmt, start = "", 0
    for no, raw in enumerate(lines, 1):
        if raw.strip() == "drc":
            in_drc = True
            continue
        if not in_drc:
            continue
        if raw.strip() == "end":
            break
        if not stmt:
            start = no
        stmt += " " + raw.rstrip().rstrip("\\")
        if raw.rstrip().endswith("\\"):
            continue
        text, stmt = stmt.strip(), ""
        m = re.match(r'(\w+)\s+(.*?)"(.*)"\s*$', text)
        if not m:
            continue
        kind, body, msg = m.group(1), m.group(2).split(), m.group(3)
        nums = [t for t in body if re.fullmatch(r"\d+", t)]
        rm = _RULE_IN_MSG.search(msg)
        if not nums or not rm:
            continue
        scale = 1e-6 if kind == "area" else 1e-3
        # a derived limit such as "(via.5a - via.4a)" is kept under its whole text
        names = re.split(r"[+,]", rm.group(1)) if "-" not in rm.group(1) else [rm.group(1)]
        for name in names:
            name = _normalise(name)
            if re.fullmatch(r"[a-z0-9]+\.[0-9a-z]+( - [a-z0-9]+\.[0-9a-z]+)?", name):
                rules.append(Rule(name, kind, round(int(nums[0]) * scale, 6), msg, f"{path}:{start}"))
    if not rules:
        raise RuleFileError(f"{path}: no DRC section with named rules found")
    return rules


_KL_OUT = re.compile(r'^(.*?)\.output\("([^"]+)"')


def parse_klayout_deck(path: Path) -> list[Rule]:
    rules = []
    for no, line in enumerate(_read(path), 1):
        m = _KL_OUT.search(line)
        if not m:
            continue
        # the limit is the last number before .output(...): width(0.84, ...), enclosing(v, 0.055, ...)
        nums = re.findall(r"(?<![\d.])\d+\.\d+", m.group(1))
        if nums:
            kind = (re.findall(r"\.(width|space|separation|enclosing|with_area|drc)\(", m.group(1)) or ["check"])[-1]
            rules.append(Rule(_normalise(m.group(2)), kind, float(nums[-1]), line.strip(), f"{path}:{no}"))
    if not rules:
        raise RuleFileError(f"{path}: no rule outputs found")
    return rules


class RuleTable:
    """Rules by kit name. ``value(name, match)`` picks the entry whose message
    contains ``match`` when a rule name has several (licon.5c for n and p)."""

    def __init__(self, magic: list[Rule], klayout: list[Rule]):
        self.magic, self.klayout = magic, klayout

    def entries(self, name: str) -> list[Rule]:
        return [r for r in self.magic if r.name == name] or [r for r in self.klayout if r.name == name]

    def value(self, name: str, match: str | None = None) -> float:
        found = self.entries(name)
        if match:
            found = [r for r in found if match.lower() in r.message.lower()]
        if not found:
            raise KeyError(f"rule {name}{' (' + match + ')' if match else ''} not in "
                           f"{magic_tech_path()} or {klayout_deck_path()}")
        return found[0].value

    def __getitem__(self, name: str) -> float:
        return self.value(name)


@lru_cache(maxsize=None)
def rule_table() -> RuleTable:
    return RuleTable(parse_magic_drc(magic_tech_path()), parse_klayout_deck(klayout_deck_path()))


_LYP_NAME = re.compile(r"<name>\s*([\w.]+)\.(\w+)\s*-\s*(\d+)/(\d+)\s*</name>")


@lru_cache(maxsize=None)
def gds_layers() -> dict[tuple[str, str], tuple[int, int]]:
    """(layer, purpose) -> (gds layer, datatype), e.g. ("li1","pin") -> (67,16)."""
    path = layer_props_path()
    out: dict[tuple[str, str], tuple[int, int]] = {}
    for line in _read(path):
        for m in _LYP_NAME.finditer(line):
            out.setdefault((m.group(1), m.group(2)), (int(m.group(3)), int(m.group(4))))
    if ("diff", "drawing") not in out:
        raise RuleFileError(f"{path}: no layer/purpose entries found")
    return out


def gds_layer(layer: str, purpose: str = "drawing") -> tuple[int, int]:
    try:
        return gds_layers()[(layer, purpose)]
    except KeyError:
        raise KeyError(f"layer {layer}.{purpose} not in {layer_props_path()}") from None
