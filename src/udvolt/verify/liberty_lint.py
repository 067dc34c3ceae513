"""Our own Liberty lint, run before OpenSTA sees a file: OpenSTA crashes on a
function naming a missing pin and passes a misspelled attribute in silence.

Checks: every group and attribute name is one this project's writer may use
in that place; every table's values match its indices (its own, or its
template's) and names a declared template; every function, ``when`` and
``related_pin`` names a pin of the cell; no cell, and no pin within a cell,
is defined twice; every related power/ground pin is a
pg_pin of the cell and every pg_pin's voltage_name is in a voltage_map;
every input pin's capacitance, rise_capacitance and fall_capacitance lies
within the bounds of pin_capacitance_ok; every internal_power group, an
output's (one arc) or an input pin's, has rise_power + fall_power at least
the specification, [liberty] power_pair_floor_pj at every table point
(power_pair_ok: one edge alone may be below zero); every cell with an input
pin states udvolt_history_ns, a positive number, declared once by
``define (udvolt_history_ns, cell, float)`` (history_ok).

    python -m udvolt.verify.liberty_lint FILE.lib ...
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from udvolt.gates import gate

# Input pin capacitance bounds (pF, the writer's capacitive_load_unit).  The lower one is
# physical: the kit's smallest gate (0.42 x 0.15 um, Cox = eps_ox / 4.15 nm = 8.3 fF/um2)
# is 0.52 fF, and every input drives at least one such nfet and one pfet (the library's
# smallest pin, udvolt_isohi_1's A, is 1.5 fF); a pin at or under 0.5 fF reaches no whole
# gate (a lost contact) or its charge was not measured, and zero or negative is no
# capacitance at all.  The upper ones hold each pin under what a drive-1 cell should load
# its driver with: 20 fF for a VDDH-domain input (udvolt_inv_4's A is 10 fF), 50 fF for a
# VDDL-domain data input (a shifter's A drives its lvt input pair and a VDDL inverter: 21 fF).
PIN_CAP_MIN_PF = 0.0005
PIN_CAP_MAX_PF = 0.02
PIN_CAP_MAX_LOW_PF = 0.05
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


@gate("pin-capacitance", "an input pin's capacitance (and its rise and fall values) above 0.5 fF, and under "
      "20 fF (a VDDH-domain input) or 50 fF (a VDDL-domain data input: a shifter's A)")
def pin_capacitance_ok(cap_pf: float, low_domain: bool) -> bool:
    """``cap_pf`` is a plausible input pin capacitance; ``low_domain``: the pin's
    related_power_pin is VDDL."""
    return PIN_CAP_MIN_PF < cap_pf < (PIN_CAP_MAX_LOW_PF if low_domain else PIN_CAP_MAX_PF)


@gate("liberty-table-size", "a table's values exactly as many rows and columns as its indices (its own or its "
      "template's) give: one value short or over fails")
def table_size_ok(rows: list[list[float]], want_rows: int, want_cols: int) -> bool:
    """``rows`` (a table's values) is ``want_rows`` x ``want_cols``."""
    return len(rows) == want_rows and all(len(r) == want_cols for r in rows)


@gate("liberty-max-capacitance", "an output pin's every rise_transition and fall_transition, at every input "
      "slew, read (linearly, as a timer does) at every load up to its max_capacitance, at most max_transition "
      "(the library's default_max_transition, 1.5 ns): 1.5001 ns at the max_capacitance fails")
def max_capacitance_ok(loads: list[float], rows: list[list[float]], max_cap: float, max_tran: float) -> bool:
    """A transition table (``rows`` over ``loads``) within ``max_tran`` wherever the load is at
    most ``max_cap``: at each table load below it and at max_cap itself (linear between)."""
    for row in rows:
        for j, c in enumerate(loads):
            if c <= max_cap and row[j] > max_tran:
                return False
        if max_cap > loads[-1] or max_cap < loads[0]:
            return False    # a max_capacitance outside the table is read off no table
        j = next(j for j in range(1, len(loads)) if loads[j] >= max_cap) if max_cap > loads[0] else 0
        at = row[0] if j == 0 else row[j - 1] + (row[j] - row[j - 1]) * (max_cap - loads[j - 1]) / (loads[j] - loads[j - 1])
        if at > max_tran:
            return False
    return True


@gate("liberty-power-sign", "rise_power + fall_power of one arc (an output pin's internal_power group) or of one "
      "input pin's internal_power group at least the specification, [liberty] power_pair_floor_pj (0 pJ) at every "
      "table point; one edge alone may be below zero, a wholly negative table too (the specification asks nothing "
      "of one edge alone: the kit's nand2_1 pin A rise_power is -0.0039 pJ at every slew); a pair with a table "
      "missing, unreadable or of another shape fails")
def power_pair_ok(rise: list[list[float]] | None, fall: list[list[float]] | None, floor_pj: float) -> bool:
    """One internal_power group's rise_power and fall_power values (rows over the same index
    points; None where a table is missing or cannot be read): their sum, what a full cycle of
    the pin costs beyond the load's C V^2, at least ``floor_pj`` at every point."""
    if not rise or not fall or len(rise) != len(fall) or any(len(r) != len(f) or not r for r, f in zip(rise, fall)):
        return False
    sums = [r + f for ra, fa in zip(rise, fall) for r, f in zip(ra, fa)]
    return all(math.isfinite(x) and x >= floor_pj for x in sums)


# ../shared/spec/library.toml beside the repository: [liberty] power_pair_floor_pj, read here and
# nowhere typed again
def library_spec_path() -> Path:
    from udvolt.ci_cost import spec_path
    return spec_path()


def power_pair_floor_pj(path: Path | None = None) -> float:
    """The specification, [liberty] power_pair_floor_pj (pJ); SpecError (one line naming the
    file and the key) when the file cannot be read or the key is missing or not a number."""
    from udvolt.spec import spec_number
    return spec_number(Path(path) if path else library_spec_path(), "liberty.power_pair_floor_pj")


# The history every characterised edge starts from: the switching input rests at DC at the level
# the measured edge ends at, its opposite edge comes first and the measured edge udvolt_history_ns
# later.  A user attribute, declared once at library level (OpenSTA reads it without a warning).
HISTORY_ATTR = "udvolt_history_ns"
HISTORY_DEFINE = [HISTORY_ATTR, "cell", "float"]


@gate("liberty-history", "every cell with an input pin states udvolt_history_ns, a positive finite number of ns "
      "(the time from the opposite edge of an input to its measured edge), and the library declares it once with "
      "define (udvolt_history_ns, cell, float); missing, zero, negative or unreadable fails")
def history_ok(text: str | None) -> bool:
    """``text``, a cell's udvolt_history_ns as written (None: absent), is a positive finite number."""
    if text is None:
        return False
    try:
        v = float(text)
    except ValueError:
        return False
    return math.isfinite(v) and v > 0


@dataclass
class Node:
    kind: str                 # "group", "simple", "complex"
    name: str
    args: list
    line: int
    value: str = ""
    children: list = field(default_factory=list)

    def groups(self, name: str) -> list["Node"]:
        return [c for c in self.children if c.kind == "group" and c.name == name]

    def attr(self, name: str) -> "Node | None":
        return next((c for c in self.children if c.kind != "group" and c.name == name), None)


class LibertySyntaxError(ValueError):
    pass


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertySyntaxError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        line += text[pos:m.start(m.lastindex)].count("\n")
        tok = m.group(m.lastindex)
        if m.lastindex in (2, 4, 5):
            yield tok, line
        line += tok.count("\n")
        pos = m.end()


def parse(text: str) -> Node:
    """The library group (the file's one top-level group)."""
    toks = list(_tokens(text))
    i = 0

    def unq(t: str) -> str:
        return t[1:-1] if t.startswith('"') else t

    def group_body(node: Node):
        nonlocal i
        while i < len(toks):
            t, ln = toks[i]
            if t == "}":
                i += 1
                return
            name = t
            i += 1
            if i >= len(toks):
                break
            t2 = toks[i][0]
            if t2 == ":":
                i += 1
                vals = []
                while i < len(toks) and toks[i][0] != ";":
                    if toks[i][0] == "}":
                        raise LibertySyntaxError(f"line {ln}: attribute {name} has no ';'")
                    vals.append(unq(toks[i][0]))
                    i += 1
                i += 1
                node.children.append(Node("simple", name, [], ln, " ".join(vals)))
            elif t2 == "(":
                i += 1
                args = []
                while i < len(toks) and toks[i][0] != ")":
                    if toks[i][0] != ",":
                        args.append(unq(toks[i][0]))
                    i += 1
                i += 1
                nxt = toks[i][0] if i < len(toks) else ";"
                if nxt == "{":
                    i += 1
                    child = Node("group", name, args, ln)
                    node.children.append(child)
                    group_body(child)
                else:
                    if nxt == ";":
                        i += 1
                    node.children.append(Node("complex", name, args, ln))
            else:
                raise LibertySyntaxError(f"line {ln}: unexpected {t2!r} after {name}")
        raise LibertySyntaxError("unbalanced braces: end of file inside a group")

    root = Node("group", "<file>", [], 0)
    group_body_top = root
    while i < len(toks):
        t, ln = toks[i]
        if i + 1 < len(toks) and toks[i + 1][0] == "(":
            i += 2
            args = []
            while toks[i][0] != ")":
                if toks[i][0] != ",":
                    args.append(unq(toks[i][0]))
                i += 1
            i += 1
            if toks[i][0] != "{":
                raise LibertySyntaxError(f"line {ln}: top-level {t} is not a group")
            i += 1
            g = Node("group", t, args, ln)
            group_body_top.children.append(g)
            group_body(g)
        else:
            raise LibertySyntaxError(f"line {ln}: unexpected {t!r} at top level")
    libs = root.groups("library")
    if len(libs) != 1:
        raise LibertySyntaxError(f"expected one library group, found {len(libs)}")
    return libs[0]


# Where each name may appear: group context -> allowed names (attributes and groups).
_TABLE = {"index_1", "index_2", "values"}
ALLOWED: dict[str, set[str]] = {
    "library": {"technology", "delay_model", "time_unit", "voltage_unit", "current_unit",
                "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
                "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                "default_max_transition", "nom_process", "nom_temperature", "nom_voltage",
                "operating_conditions", "default_operating_conditions", "voltage_map", "lu_table_template",
                "power_lut_template", "cell", "define"},
    "operating_conditions": {"process", "temperature", "voltage"},
    "lu_table_template": {"variable_1", "variable_2", "index_1", "index_2"},
    "power_lut_template": {"variable_1", "variable_2", "index_1", "index_2"},
    "cell": {"area", "dont_touch", "dont_use", "is_physical_only", "cell_leakage_power", "leakage_power",
             "is_isolation_cell", "is_level_shifter", "level_shifter_type", "input_voltage_range",
             "output_voltage_range", "pg_pin", "pin", HISTORY_ATTR},
    "leakage_power": {"when", "value", "related_pg_pin"},
    "pg_pin": {"voltage_name", "pg_type", "std_cell_main_rail"},
    "pin": {"direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
            "max_capacitance", "related_power_pin", "related_ground_pin", "function", "timing",
            "internal_power", "isolation_cell_data_pin", "isolation_cell_enable_pin",
            "level_shifter_data_pin", "input_signal_level"},
    "timing": {"related_pin", "timing_sense", "timing_type", "when", "cell_rise", "cell_fall", "rise_transition",
               "fall_transition"},
    "internal_power": {"related_pin", "related_pg_pin", "when", "rise_power", "fall_power"},
}
TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}
for _t in TABLES:
    ALLOWED[_t] = set(_TABLE)

_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


def _numbers(s: str, where: str, errs: list) -> list[float]:
    try:
        return [float(x) for x in s.replace('"', "").split(",") if x.strip()]
    except ValueError:
        errs.append(f"{where}: not a list of numbers: {s[:40]!r}")
        return []


def _names(expr: str) -> set[str]:
    return set(_IDENT.findall(expr))


def lint(path: Path, floor_pj: float | None = None, listed: bool = True) -> list[str]:
    """Every problem in the file as 'file:line: message'; empty when clean.  ``floor_pj``: the
    power pairs' floor (default: the specification's, power_pair_floor_pj(); a specification
    that cannot be read is a problem, the check never left out).  ``listed``: leave out a power
    pair below the floor that UNMET.md lists for the library's corner (a figure not met, its row:
    pair_id; flow.run_libcheck and tests/test_liberty.py hold the rows to the findings both ways)."""
    errs = _lint(Path(path), floor_pj)
    if not listed or not errs:
        return errs
    from udvolt import unmet
    rows = unmet.ids(PAIR_KIND + " ")
    cn = library_corner(Path(path))
    return [e for e in errs if cn is None or pair_id(e, cn) not in rows]


def library_corner(path: Path) -> str | None:
    """The corner (udvolt.corners) whose Liberty name the file's ``library (udvolt__<name>)`` gives."""
    from udvolt.corners import CORNERS
    m = re.search(r"^library \(udvolt__(\S+)\)", Path(path).read_text(errors="replace"), re.M)
    return next((c.name for c in CORNERS.values() if m and c.liberty == m.group(1)), None)


def _lint(path: Path, floor_pj: float | None) -> list[str]:
    from udvolt.spec import SpecError
    path = Path(path)
    try:
        lib = parse(path.read_text())
    except LibertySyntaxError as exc:
        return [f"{path}: {exc}"]
    errs: list[str] = []
    if floor_pj is None:
        try:
            floor_pj = power_pair_floor_pj()
        except SpecError as exc:
            errs.append(f"{path}: the power pairs (rise_power + fall_power) cannot be checked: {exc}")

    def at(n: Node) -> str:
        return f"{path}:{n.line}"

    def names(node: Node, ctx: str):
        allowed = ALLOWED.get(ctx)
        for ch in node.children:
            if allowed is not None and ch.name not in allowed:
                errs.append(f"{at(ch)}: '{ch.name}' is not a known attribute or group in {ctx}")
            if ch.kind == "group":
                names(ch, ch.name)

    names(lib, "library")
    templates, template_index = {}, {}
    for t in lib.groups("lu_table_template") + lib.groups("power_lut_template"):
        ix = [a for a in t.children if a.name in ("index_1", "index_2")]
        templates[t.args[0]] = [len(_numbers(" ".join(a.args), at(a), errs)) for a in ix]
        template_index[t.args[0]] = {a.name: _numbers(" ".join(a.args), at(a), []) for a in ix}
    errs += _history_define(lib, path)
    voltages = {v.args[0] for v in lib.children if v.name == "voltage_map" and v.args}
    dmt = lib.attr("default_max_transition")
    max_tran = _numbers(dmt.value, at(dmt), errs) if dmt is not None else []
    if len(max_tran) != 1:
        errs.append(f"{path}: the library has no default_max_transition (one number)")
    # OpenSTA takes a second cell or pin of one name in silence (the last one wins)
    seen_cells: dict[str, int] = {}
    for cell in lib.groups("cell"):
        cname = cell.args[0] if cell.args else "?"
        if cname in seen_cells:
            errs.append(f"{at(cell)}: cell {cname} defined again (first on line {seen_cells[cname]})")
        seen_cells.setdefault(cname, cell.line)
        seen_pins: dict[str, int] = {}
        for p in cell.groups("pin") + cell.groups("pg_pin"):
            pn = p.args[0] if p.args else "?"
            if pn in seen_pins:
                errs.append(f"{at(p)}: cell {cname} {p.name} {pn} defined again (first on line {seen_pins[pn]})")
            seen_pins.setdefault(pn, p.line)
        pins = {p.args[0]: p for p in cell.groups("pin")}
        pg = {p.args[0]: p for p in cell.groups("pg_pin")}
        inputs = {n for n, p in pins.items() if (p.attr("direction") or Node("", "", [], 0)).value == "input"}
        ha = cell.attr(HISTORY_ATTR)
        if (inputs or ha is not None) and not history_ok(None if ha is None else ha.value):
            errs.append(f"{at(ha or cell)}: cell {cname}: " + (
                f"no {HISTORY_ATTR} (the time, ns, from an input's opposite edge to its measured edge, which "
                f"every cell with an input pin states)" if ha is None else
                f"{HISTORY_ATTR} {ha.value!r} is not a positive number of ns"))
        for n, p in pg.items():
            vn = p.attr("voltage_name")
            if vn is None or vn.value not in voltages:
                errs.append(f"{at(p)}: cell {cname} pg_pin {n}: voltage_name "
                            f"{vn.value if vn else '(none)'} is not in a voltage_map")
        for lp in cell.groups("leakage_power"):
            w = lp.attr("when")
            if w and _names(w.value) - set(pins):
                errs.append(f"{at(w)}: cell {cname}: when names missing pin(s) {sorted(_names(w.value) - set(pins))}")
        for n, p in pins.items():
            if p.attr("direction") is None:
                errs.append(f"{at(p)}: cell {cname} pin {n} has no direction")
            f = p.attr("function")
            if f is not None:
                missing = _names(f.value) - set(pins)
                if missing:
                    errs.append(f"{at(f)}: cell {cname} pin {n}: function \"{f.value}\" names missing "
                                f"pin(s) {sorted(missing)}")
            for a in ("related_power_pin", "related_ground_pin"):
                r = p.attr(a)
                if r is not None and r.value not in pg:
                    errs.append(f"{at(r)}: cell {cname} pin {n}: {a} {r.value} is not a pg_pin of the cell")
            if n in inputs:
                rpp = p.attr("related_power_pin")
                low = rpp is not None and rpp.value == "VDDL"
                for a in CAPACITANCES:
                    ca = p.attr(a)
                    vals = _numbers(ca.value, at(ca), errs) if ca is not None else []
                    if len(vals) == 1 and not pin_capacitance_ok(vals[0], low):
                        top = PIN_CAP_MAX_LOW_PF if low else PIN_CAP_MAX_PF
                        errs.append(f"{at(ca)}: cell {cname} pin {n}: {a} {vals[0]:g} pF is outside "
                                    f"{PIN_CAP_MIN_PF:g} .. {top:g} pF (a {'VDDL' if low else 'VDDH'}-domain "
                                    f"input)")
            for g in p.groups("timing") + p.groups("internal_power"):
                rp = g.attr("related_pin")
                # an input pin's own internal power names no related pin
                if (rp is not None or n not in inputs or g.name == "timing") and \
                        (rp is None or rp.value not in inputs):
                    errs.append(f"{at(g)}: cell {cname} pin {n}: related_pin "
                                f"{rp.value if rp else '(none)'} is not an input pin")
                w = g.attr("when")
                if w is not None and _names(w.value) - set(pins):
                    errs.append(f"{at(w)}: cell {cname} pin {n}: when names missing pin(s) "
                                f"{sorted(_names(w.value) - set(pins))}")
                rpg = g.attr("related_pg_pin")
                if rpg is not None and rpg.value not in pg:
                    errs.append(f"{at(rpg)}: cell {cname} pin {n}: related_pg_pin {rpg.value} is not a "
                                f"pg_pin of the cell")
                if g.name == "internal_power" and floor_pj is not None:
                    errs += _power_pair(g, cname, n, n in inputs, at, template_index, floor_pj)
                for tab in g.children:
                    if tab.kind != "group" or tab.name not in TABLES:
                        continue
                    tmpl = tab.args[0] if tab.args else None
                    if tmpl not in templates:
                        errs.append(f"{at(tab)}: {tab.name} uses undeclared template {tmpl}")
                        continue
                    dims = list(templates[tmpl])
                    for k, key in enumerate(("index_1", "index_2")):
                        ia = tab.attr(key)
                        if ia is not None and k < len(dims):
                            dims[k] = len(_numbers(" ".join(ia.args), at(ia), errs))
                    va = tab.attr("values")
                    rows = [_numbers(r, at(tab), errs) for r in (va.args if va else [])]
                    want_rows = dims[0] if len(dims) == 2 else 1
                    want_cols = dims[-1] if dims else 0
                    if not table_size_ok(rows, want_rows, want_cols):
                        errs.append(f"{at(tab)}: cell {cname} pin {n} {tab.name}: values are "
                                    f"{len(rows)} x {sorted({len(r) for r in rows})}, template {tmpl} "
                                    f"and indices give {want_rows} x {want_cols}")
            if n not in inputs:
                errs += _output_checks(cname, n, p, at, max_tran[0] if len(max_tran) == 1 else None)
    return errs


def _table(g: Node, name: str) -> tuple[list[float], list[list[float]]] | None:
    """(index_2 loads, values rows) of a 2-D table ``name`` in group ``g`` with its own indices."""
    tab = next((t for t in g.groups(name)), None)
    if tab is None or tab.attr("index_2") is None or tab.attr("values") is None:
        return None
    try:
        loads = [float(x) for x in " ".join(tab.attr("index_2").args).replace('"', "").split(",")]
        rows = [[float(x) for x in r.replace('"', "").split(",")] for r in tab.attr("values").args]
    except ValueError:
        return None
    return loads, rows


def _history_define(lib: Node, path: Path) -> list[str]:
    """The library's define statements: each the one this project's writer uses, written once, and
    present where a cell states udvolt_history_ns or has an input pin."""
    errs, ours = [], []
    for d in lib.children:
        if d.name != "define":
            continue
        if d.kind != "complex" or [a.strip() for a in d.args] != HISTORY_DEFINE:
            errs.append(f"{path}:{d.line}: define ({', '.join(d.args)}) is not "
                        f"define ({', '.join(HISTORY_DEFINE)}), the one define this library may hold")
        else:
            ours.append(d)
    if len(ours) > 1:
        errs.append(f"{path}:{ours[1].line}: define ({', '.join(HISTORY_DEFINE)}) again (first on line "
                    f"{ours[0].line})")
    needs = [c for c in lib.groups("cell") if c.attr(HISTORY_ATTR) is not None or any(
        (p.attr("direction") or Node("", "", [], 0)).value == "input" for p in c.groups("pin"))]
    if needs and not ours:
        errs.append(f"{path}:{lib.line}: no define ({', '.join(HISTORY_DEFINE)}) at library level, where "
                    f"{len(needs)} cell(s) ({needs[0].args[0] if needs[0].args else '?'}, ...) must state "
                    f"{HISTORY_ATTR}")
    return errs


def _power_values(g: Node, name: str, template_index: dict) -> tuple[list, list, list] | str:
    """(index_1, index_2 or [], value rows) of table ``name`` of group ``g`` (its own indices, else
    its template's), or why it cannot be read."""
    tabs = g.groups(name)
    if len(tabs) != 1:
        return f"{len(tabs)} {name} tables, not one"
    tab = tabs[0]
    tmpl = template_index.get(tab.args[0] if tab.args else None, {})
    idx = []
    for key in ("index_1", "index_2"):
        ia = tab.attr(key)
        try:
            idx.append([float(x) for x in " ".join(ia.args).replace('"', "").split(",") if x.strip()]
                       if ia is not None else list(tmpl.get(key, [])))
        except ValueError:
            return f"{name} {key} is not a list of numbers"
    va = tab.attr("values")
    if va is None or not va.args:
        return f"{name} has no values"
    try:
        rows = [[float(x) for x in r.replace('"', "").split(",") if x.strip()] for r in va.args]
    except ValueError:
        return f"{name} values are not numbers"
    want_rows = len(idx[0]) if idx[1] else 1
    want_cols = len(idx[1]) if idx[1] else len(idx[0])
    if not idx[0] or not table_size_ok(rows, want_rows, want_cols):
        return f"{name} values are not {want_rows} x {want_cols} (its indices)"
    return idx[0], idx[1], rows


def _power_pair(g: Node, cname: str, n: str, on_input: bool, at, template_index: dict, floor_pj: float) -> list[str]:
    """The internal_power group ``g`` of pin ``n`` against power_pair_ok: rise_power + fall_power at
    every index point at least the specification's floor; a table missing, unreadable or over
    other indices is a problem too (the pair cannot be summed)."""
    rp, w = g.attr("related_pin"), g.attr("when")
    label = (f"cell {cname} pin {n} internal_power ("
             + ("input pin" if on_input and rp is None else f"related_pin {rp.value if rp else '?'}")
             + (f", when {w.value}" if w else "") + ")")
    r, f = _power_values(g, "rise_power", template_index), _power_values(g, "fall_power", template_index)
    why = next((x for x in (r, f) if isinstance(x, str)), None)
    if why is None and (r[0] != f[0] or r[1] != f[1]):
        why = "rise_power and fall_power over different index points"
    if power_pair_ok(None if why else r[2], None if why else f[2], floor_pj):
        return []
    if why is not None:
        return [f"{at(g)}: {label}: rise_power + fall_power cannot be checked against the specification, "
                f"[liberty] power_pair_floor_pj: {why}"]
    worst = min(((a + b, i, j) for i, (ra, fa) in enumerate(zip(r[2], f[2])) for j, (a, b) in enumerate(zip(ra, fa))),
                key=lambda x: x[0] if math.isfinite(x[0]) else -math.inf)
    s, i, j = worst
    pt = (f"slew {r[0][i]:g} ns, load {r[1][j]:g} pF" if r[1] else f"slew {r[0][j]:g} ns")
    return [f"{at(g)}: {label}: rise_power + fall_power {s:.4g} pJ at {pt}, below the specification, "
            f"[liberty] power_pair_floor_pj {floor_pj:g} pJ"]


PAIR_KIND = "liberty-pair"    # UNMET.md rows: a pair below the specification's floor (a figure not met)
_PAIR_BELOW = re.compile(r"cell (\S+) pin (\S+) internal_power \(([^)]*)\): rise_power \+ fall_power \S+ pJ at .*, "
                         r"below the specification, \[liberty\] power_pair_floor_pj")


def pair_id(finding: str, corner: str) -> str | None:
    """The UNMET.md id of a lint finding that is a power pair below the floor ('liberty-pair <corner>
    <cell> <pin> (<group>)'): a figure not met, which UNMET.md may list; None for any other finding
    (a pair that cannot be summed among them: that is a broken file, never a row)."""
    m = _PAIR_BELOW.search(finding)
    return f"{PAIR_KIND} {corner} {m.group(1)} {m.group(2)} ({m.group(3)})" if m else None


def _output_checks(cname: str, n: str, p: Node, at, max_tran: float | None) -> list[str]:
    """An output pin's transitions within max_transition up to its max_capacitance
    (max_capacitance_ok)."""
    errs = []
    mc = p.attr("max_capacitance")
    if mc is None or max_tran is None:
        if p.groups("timing"):
            errs.append(f"{at(p)}: cell {cname} output pin {n} has no max_capacitance")
        return errs
    try:
        cap = float(mc.value)
    except ValueError:
        return errs + [f"{at(mc)}: cell {cname} pin {n}: max_capacitance {mc.value!r} is not a number"]
    for g in p.groups("timing"):
        for name in ("rise_transition", "fall_transition"):
            tab = _table(g, name)
            if tab and not max_capacitance_ok(tab[0], tab[1], cap, max_tran):
                rp, w = g.attr("related_pin"), g.attr("when")
                errs.append(f"{at(g)}: cell {cname} pin {n} {name} (related_pin {rp.value if rp else '?'}"
                            f"{', when ' + w.value if w else ''}) passes max_transition {max_tran:g} ns at or below "
                            f"max_capacitance {cap:g} pF")
    return errs


def timing_tables(lib: Path) -> dict[tuple[str, str, str, str], dict]:
    """(cell, related pin, output, when) -> {"slews", "loads", "cell_rise", "cell_fall",
    "rise_transition", "fall_transition"} of every timing group of a Liberty file."""
    def nums(s):
        return [float(x) for x in s.replace('"', "").split(",")]
    out = {}
    for c in parse(Path(lib).read_text()).groups("cell"):
        for p in c.groups("pin"):
            for t in p.groups("timing"):
                d = {}
                for tab in t.children:
                    if tab.kind == "group" and tab.name in ("cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition"):
                        d["slews"] = nums(" ".join(tab.attr("index_1").args))
                        d["loads"] = nums(" ".join(tab.attr("index_2").args))
                        d[tab.name] = [nums(r) for r in tab.attr("values").args]
                w = t.attr("when")
                out[(c.args[0], t.attr("related_pin").value, p.args[0], w.value if w else "")] = d
    return out


def main(argv=None) -> int:
    files = list(sys.argv[1:] if argv is None else argv)
    bad = 0
    for f in files:
        errs = lint(Path(f))
        for e in errs:
            print(e)
        bad += len(errs)
        print(f"[lint] {f}: {'clean' if not errs else f'{len(errs)} problem(s)'}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
