"""Liberty (NLDM) text from characterised cells (udvolt.characterise.liberty).

Units: ns, V, pF, mA, kohm, nW; internal energy in pJ (pF x V^2).  Every
table uses the 7 x 7 templates below and carries its own indices.
"""
from __future__ import annotations

from udvolt.corners import Corner

DELAY_TEMPLATE = "udvolt_delay_7x7"
POWER_TEMPLATE = "udvolt_power_7x7"
INPUT_POWER_TEMPLATE = "udvolt_power_in_7"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
MAX_TRANSITION_NS = 1.5
UNSETTLED_MARK = "energy not settled"   # a level shifter pin whose edges had not settled in the longest window
HISTORY_ATTR = "udvolt_history_ns"   # a shifter pin whose input-power edges had not settled


def num(v: float) -> str:
    s = f"{v:.5g}"
    return "0" if s in ("-0", "0") else s


def _list(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def _table(kind: str, template: str, slews, loads, grid, ind: str) -> list[str]:
    """A table over (slews, loads); ``loads`` None: one row over the slews alone."""
    rows = [_list(r) for r in grid]
    out = [f"{ind}{kind} ({template}) {{", f"{ind}  index_1 ({_list(slews)});"]
    if loads is not None:
        out.append(f"{ind}  index_2 ({_list(loads)});")
    out.append(f"{ind}  values ({rows[0]}" + ("" if len(rows) == 1 else ", \\"))
    for k, r in enumerate(rows[1:], 1):
        out.append(f"{ind}    {r}" + (");" if k == len(rows) - 1 else ", \\"))
    if len(rows) == 1:
        out[-1] += ");"
    out.append(f"{ind}}}")
    return out


def max_capacitance(ch, output: str, kind: str = "") -> float:
    """The load at which the output's transition reaches MAX_TRANSITION_NS: the largest load
    at which every rise_transition and fall_transition of every timing group of ``output``, at
    every input slew, is within it, between table loads where the table crosses it (linear,
    as a timer reads the table), the largest table load where none does; so that a net within
    max_capacitance is within max_transition.  The smallest table load when even that one
    is past it (the table still says so: an UNMET.md row, tests/test_liberty_gates.py)."""
    # the tables as written (num's digits): the timer reads those, not the simulated values
    tabs = [[[float(num(v)) for v in row] for row in a.tables[t]]
            for a in ch.arcs if a.output == output for t in ("rise_transition", "fall_transition")]
    worst = [max(row[j] for tab in tabs for row in tab) for j in range(len(ch.loads))]
    if not tabs or worst[-1] <= MAX_TRANSITION_NS:
        return ch.loads[-1]
    if worst[0] > MAX_TRANSITION_NS:
        return ch.loads[0]
    j = next(j for j in range(1, len(worst)) if worst[j] > MAX_TRANSITION_NS)
    # the rows' upper envelope between loads j-1 and j is not one line: the first load where any row crosses
    c0, c1 = ch.loads[j - 1], ch.loads[j]
    cross = min(c0 + (MAX_TRANSITION_NS - row[j - 1]) / (row[j] - row[j - 1]) * (c1 - c0)
                for tab in tabs for row in tab if row[j] > MAX_TRANSITION_NS and row[j] != row[j - 1])
    return _floor_digits(max(c0, cross))


def _floor_digits(x: float, digits: int = 5) -> float:
    """``x`` cut (not rounded) to the digits num() writes: a written max_capacitance never
    lies past the crossing it was computed at."""
    import math
    e = math.floor(math.log10(x)) - (digits - 1)
    return round(math.floor(round(x / 10 ** e, 9)) * 10 ** e, 15)


def header(lib: str, c: Corner, vddl: float, slews, loads) -> list[str]:
    return [
        f"library ({lib}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : " + num(MAX_TRANSITION_NS) + ";",
        # each cell's history (README, Liberty): every edge of its tables follows the opposite edge of the
        # same input this many ns earlier, the input having rested at DC before that opposite edge
        f"  define ({HISTORY_ATTR}, cell, float);",
        "  nom_process : 1;",
        f"  nom_temperature : {num(c.temp_c)};",
        f"  nom_voltage : {num(c.vddh)};",
        f"  operating_conditions ({c.liberty}) {{",
        "    process : 1;",
        f"    temperature : {num(c.temp_c)};",
        f"    voltage : {num(c.vddh)};",
        "  }",
        f"  default_operating_conditions : {c.liberty};",
        f"  voltage_map (VDDH, {num(c.vddh)});",
        f"  voltage_map (VDDL, {num(vddl)});",
        "  voltage_map (VSS, 0);",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_list(slews)});",
        f"    index_2 ({_list(loads)});",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_list(slews)});",
        f"    index_2 ({_list(loads)});",
        "  }",
        f"  power_lut_template ({INPUT_POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_list(slews)});",
        "  }",
    ]


def cell(ch, area: float, kind: str, *, vddl: float | None = None, vddh: float = 1.8) -> list[str]:
    """One cell group.  ``kind``: logic, tie, tap, fill, isolation, shifter."""
    i2 = "    "
    out = [f"  cell ({ch.name}) {{", f"{i2}area : {num(area)};"]
    if ch.inputs:
        out.append(f"{i2}{HISTORY_ATTR} : {num(ch.window_ns)};")
    if kind in ("tap", "fill"):
        out += [f"{i2}dont_touch : true;", f"{i2}dont_use : true;", f"{i2}is_physical_only : true;"]
    if ch.leakage:
        out.append(f"{i2}cell_leakage_power : {num(sum(v for _, v in ch.leakage) / len(ch.leakage))};")
        for w, v in ch.leakage:
            if w:
                out += [f"{i2}leakage_power () {{", f'{i2}  when : "{w}";', f"{i2}  value : {num(v)};",
                        f"{i2}}}"]
    if kind == "isolation":
        out.append(f"{i2}is_isolation_cell : true;")
    if kind == "shifter":
        out += [f"{i2}is_level_shifter : true;", f"{i2}level_shifter_type : LH;",
                f"{i2}input_voltage_range ({num(vddl)}, {num(vddl)});",
                f"{i2}output_voltage_range ({num(vddh)}, {num(vddh)});"]
    for p in ch.ports:
        if p == "VSS":
            out += [f"{i2}pg_pin (VSS) {{", f"{i2}  voltage_name : VSS;", f"{i2}  pg_type : primary_ground;",
                    f"{i2}}}"]
        elif p in ("VDDH", "VDDL"):
            out += [f"{i2}pg_pin ({p}) {{", f"{i2}  voltage_name : {p};", f"{i2}  pg_type : primary_power;"]
            if kind == "shifter" and p == "VDDH":
                out.append(f"{i2}  std_cell_main_rail : true;")
            out.append(f"{i2}}}")
    for x in ch.inputs:
        rc, fc = ch.caps[x]
        shifter_in = kind == "shifter" and x in ch.low_inputs
        rel = "VDDL" if shifter_in else "VDDH"
        out += [f"{i2}pin ({x}) {{", f"{i2}  direction : input;",
                f"{i2}  capacitance : {num((rc + fc) / 2)};",
                f"{i2}  rise_capacitance : {num(rc)};", f"{i2}  fall_capacitance : {num(fc)};",
                f"{i2}  max_transition : {num(MAX_TRANSITION_NS)};",
                f"{i2}  related_power_pin : {rel};", f"{i2}  related_ground_pin : VSS;"]
        if kind == "isolation":
            out.append(f"{i2}  isolation_cell_{'enable' if x == 'SLEEP' else 'data'}_pin : true;")
        if shifter_in:
            out += [f"{i2}  level_shifter_data_pin : true;", f"{i2}  input_signal_level : VDDL;"]
        if x in ch.input_power:
            w, rise, fall = ch.input_power[x]
            out += [f"{i2}  internal_power () {{"] + ([f'{i2}    when : "{w}";'] if w else [])
            out += _unsettled(ch, x, i2 + "    ")
            out.append(f"{i2}    related_pg_pin : VDDH;")
            for t, vals in (("rise_power", rise), ("fall_power", fall)):
                out += _table(t, INPUT_POWER_TEMPLATE, ch.slews, None, [vals], i2 + "    ")
            out.append(f"{i2}  }}")
        out.append(f"{i2}}}")
    for o in ch.outputs:
        out += [f"{i2}pin ({o}) {{", f"{i2}  direction : output;", f'{i2}  function : "{ch.function[o]}";',
                f"{i2}  related_power_pin : VDDH;", f"{i2}  related_ground_pin : VSS;"] + _unsettled(ch, o, i2 + "  ")
        if ch.loads and ch.inputs:
            out.append(f"{i2}  max_capacitance : {num(max_capacitance(ch, o, kind))};")
        for a in ch.arcs:
            if a.output != o:
                continue
            cond = [f'{i2}    when : "{a.when}";'] if getattr(a, "when", "") else []
            out += [f"{i2}  timing () {{", f'{i2}    related_pin : "{a.input}";',
                    f"{i2}    timing_sense : {a.sense};", f"{i2}    timing_type : combinational;"] + cond
            for t in TIMING_TABLES:
                out += _table(t, DELAY_TEMPLATE, ch.slews, ch.loads, a.tables[t], i2 + "    ")
            out.append(f"{i2}  }}")
            out += [f"{i2}  internal_power () {{", f'{i2}    related_pin : "{a.input}";'] + cond + [
                    f"{i2}    related_pg_pin : VDDH;"]
            for t in POWER_TABLES:
                out += _table(t, POWER_TEMPLATE, ch.slews, ch.loads, a.tables[t], i2 + "    ")
            out.append(f"{i2}  }}")
        out.append(f"{i2}}}")
    out.append("  }")
    return out


def _unsettled(ch, pin: str, ind: str) -> list[str]:
    """A level shifter's mark on a pin whose edges (an output's arcs, an input's held edges) had not
    settled at the end of the longest window: written, integrated to the span's end (UNMET.md)."""
    if pin not in getattr(ch, "unsettled", {}):
        return []
    tail, e, name = ch.unsettled[pin]
    return [f"{ind}/* {UNSETTLED_MARK}: {name} still drew {num(tail * 1e15)} fJ beyond leakage in the last fifth "
            f"of its {num(ch.window_ns)} ns span, of {num(e * 1e15)} fJ */"]


def library(lib: str, c: Corner, vddl: float, cells: list, slews, loads) -> str:
    """``cells`` in library order: (CellChar, area, kind), or a cell group's text as
    ``cell`` wrote it (an entry kept from the committed file)."""
    out = [f"/* {lib}: written by udvolt (make lib) from ngspice runs on the Magic-extracted "
           f"netlists, {c.label} VDDH {num(c.vddh)} V, VDDL {num(vddl)} V */"]
    out += header(lib, c, vddl, slews, loads)
    for item in cells:
        if isinstance(item, str):
            out += item.splitlines()
            continue
        ch, area, kind = item
        out += cell(ch, area, kind, vddl=vddl, vddh=c.vddh)
    out.append("}")
    return "\n".join(out) + "\n"
