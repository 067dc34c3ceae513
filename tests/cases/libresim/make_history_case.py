"""Writes the history cases of tests/test_libresim.py: udvolt_nor3_1 at tt_025C_1v80, one cell in
a library, from the committed lib/udvolt__tt_025C_1v80.lib at SOURCE (every edge of that file
from DC), with ``define (udvolt_history_ns, cell, float)`` at library level and
``udvolt_history_ns : 10;`` in the cell:

    history_nor3_1_from_dc.lib     the cell's entries as committed: pin A's input-pin energy
                                   (when !B&C) from DC, fall_power 0.00475 pJ
    history_nor3_1_toggling.lib    the same, but pin A's fall_power (when !B&C) the energy of
                                   that fall 10 ns after A's rise: 0.00183 pJ, measured
                                   beforehand with a deck independent of both benches (which
                                   gave 0.00475 pJ from DC, as the committed file holds).

Its rise_power stays as committed: a rise from DC and a rise 10 ns after a fall start from
the same state (A low), and libresim finds them within 0.4 % of each other.  The toggling
figure is written at every slew of the table: libresim finds it 0.1 % apart between 10 ps and
1.5 ns, and the check reads the first slew and the last.  The toggling file is a case for libresim's
comparison, not for the lint: its pin A pair sums to -8.3e-6 pJ at 53 ps, below the specification,
[liberty] power_pair_floor_pj (libresim's own pair under 10 ns of history: -7.4e-6 pJ at 10 ps).

    .venv/bin/python tests/cases/libresim/make_history_case.py
"""
import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
SOURCE = "5864552"                       # the commit whose lib/ is read (every edge from DC)
LIB = "lib/udvolt__tt_025C_1v80.lib"
CELL = "udvolt_nor3_1"
HISTORY_NS = 10
TOGGLING_FALL_PJ = 0.00183               # pin A fall, when !B&C, 10 ns after its rise
DEFINE = "  define (udvolt_history_ns, cell, float);\n"


def source_text() -> str:
    return subprocess.run(["git", "show", f"{SOURCE}:{LIB}"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout


def one_cell(text: str) -> str:
    """The library's header, the define, and CELL's group with udvolt_history_ns."""
    first = text.index("\n  cell (")
    head = text[:first + 1]
    head = head.replace(head[:head.index("\n") + 1],
                        f"/* {CELL} of {LIB} at {SOURCE} with udvolt_history_ns: written by "
                        f"tests/cases/libresim/make_history_case.py */\n", 1)
    t = head.index("  lu_table_template (")
    head = head[:t] + DEFINE + head[t:]
    a = text.index(f"  cell ({CELL}) {{\n")
    b = text.find("\n  cell (", a + 1)
    cell = text[a:b + 1] if b >= 0 else text[a:text.rindex("}")]
    opening = f"  cell ({CELL}) {{\n"
    cell = opening + f"    udvolt_history_ns : {HISTORY_NS};\n" + cell[len(opening):]
    return head + cell + "}\n"


def toggling(text: str) -> str:
    """Pin A's fall_power (when !B&C) set to TOGGLING_FALL_PJ at every slew."""
    p = text.index("    pin (A) {")
    g = text.index('when : "!B&C";', p)
    f = text.index("fall_power (", g)
    v = text.index("values (", f)
    end = text.index(");", v) + 2
    n = len(re.findall(r"[-0-9.eE+]+", text[v + len("values ("):end]))
    return text[:v] + 'values ("' + ", ".join([f"{TOGGLING_FALL_PJ:g}"] * n) + '");' + text[end:]


def main() -> None:
    dc = one_cell(source_text())
    (HERE / "history_nor3_1_from_dc.lib").write_text(dc)
    (HERE / "history_nor3_1_toggling.lib").write_text(toggling(dc))


if __name__ == "__main__":
    main()
