"""Writes settle_<cell>_tt.json: a cell's Liberty sessions at tt_025C_1v80 (make lib's decks,
liberty.job_deck, on the extracted netlist committed beside this file, <cell>.canon.spice): the
window's trial session at each window tried (from the first until window_problem finds nothing),
then, unless the cell is listed trials-only, the tables session at that window.

  udvolt_inv_1     trials and tables (tests/test_liberty_settle.py, tests/test_liberty_gates.py,
                   tests/test_liberty.py)
  udvolt_nand2_1   trials and tables: a cell with held input pins (input-pin power)
  udvolt_lsdcvs_1  trials only: a level shifter's window trial at the corner's VDDL

The netlists are make lib's extractions (build/work/lib/<cell>/pex/<cell>.canon.spice).

    .venv/bin/python tests/cases/liberty/make_settle_data.py
"""
import json
import tempfile
from pathlib import Path

from udvolt.characterise import liberty as L
from udvolt.characterise import table_deck as TD
from udvolt.characterise.verilog_truth import model_function
from udvolt.library import spec

HERE = Path(__file__).parent
TT = "tt_025C_1v80"
CELLS = {"udvolt_inv_1": True, "udvolt_nand2_1": True, "udvolt_lsdcvs_1": False}   # cell -> with its tables


def job(cell: str, run_dir: Path) -> L.Job:
    """The Job make lib builds for ``cell`` at tt (no cache: every session simulated)."""
    s = spec(cell)
    f = model_function(s.verilog, cell, list(s.inputs), list(s.outputs))
    return L.Job(cell, TT, (HERE / f"{cell}.canon.spice").read_text(), tuple(s.inputs), tuple(s.outputs),
                 L.truth_of(f, list(s.inputs), list(s.outputs)), L.low_inputs_of(s), L.kind_of(s) == "shifter",
                 run_dir=str(run_dir))


def keep(r: dict) -> dict:
    return {k: v for k, v in sorted(r.items()) if not k.startswith("_")}


def write(cell: str, tables: bool) -> None:
    net = HERE / f"{cell}.canon.spice"
    with tempfile.TemporaryDirectory() as td:
        j = job(cell, Path(td))
        trials, why = [], "no window tried"
        for w in j.windows_s():
            d, deck = L.job_deck(j, net, w, True)
            r = L.cached_run(net, Path(td) / f"window{w:.6g}", deck, [], f"{cell} {TT} window {w:.6g} s", None)
            why = L.window_problem(j, r, d)
            trials.append({"window_s": w, "problem": why, "results": keep(r)})
            if why is None:
                break
        assert why is None, f"no window settles {cell} at tt: {why}"
        out = {"about": f"{cell} at {TT} on tests/cases/liberty/{cell}.canon.spice, written by "
                        "tests/cases/liberty/make_settle_data.py: trials (the window's trial session at each window "
                        "tried, its results and window_problem's verdict), window_s (the tables' window, T_H)"
                        + (" and tables (the tables session's results at it)" if tables else ""),
               "cell": cell, "corner": TT, "window_s": w, "trials": trials}
        if tables:
            d, deck = L.job_deck(j, net, w, False)
            r = L.cached_run(net, Path(td) / "tables", deck, TD.result_names(d), f"{cell} {TT} tables", None)
            out["tables"] = keep(r)
    (HERE / f"settle_{cell}_tt.json").write_text(json.dumps(out, indent=0, sort_keys=True) + "\n")


def main():
    for cell, tables in CELLS.items():
        write(cell, tables)


if __name__ == "__main__":
    main()
