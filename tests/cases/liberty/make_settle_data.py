"""Writes settle_udvolt_inv_1_tt.json: udvolt_inv_1's Liberty runs at tt (make lib's decks: the
window probe and its settling runs, then the static deck and the seven table decks) on the committed extracted netlist
beside this file.  tests/test_liberty_settle.py reads it.

    .venv/bin/python tests/cases/liberty/make_settle_data.py
"""
import json
import tempfile
from pathlib import Path

from udvolt.characterise import liberty as L

HERE = Path(__file__).parent
NET = HERE / "udvolt_inv_1.canon.spice"
TT = "tt_025C_1v80"


def main():
    f = lambda v: {"Y": 1 - v["A"]}   # noqa: E731
    with tempfile.TemporaryDirectory() as td:
        part = L.probe_plan(NET, "udvolt_inv_1", ["A"], ["Y"], f, TT, Path(td), vddl=None, low_inputs=(),
                            timing=L.LOGIC_TIMING)
        res = L.cached_run(NET, part.workdir, part.deck, part.names, part.what, None)
        pr = L.probe_window("udvolt_inv_1", TT, None, res, L.LOGIC_TIMING)
        w = L.settle_logic_window(pr, NET, "udvolt_inv_1", ["A"], ["Y"], f, TT, Path(td), None).window
        p = L.plan(NET, "udvolt_inv_1", ["A"], ["Y"], f, TT, Path(td), window=w, levels=True)
        runs = [L.run_part(p, x, None) for x in p.parts]
    keep = lambda r: {k: v for k, v in r.items() if not k.startswith("_")}   # noqa: E731
    static, arc = {}, {}
    for part, r in zip(p.parts, runs):
        (static if part.kind != "arc" else arc).update(keep(r))
    out = {"window_ns": w.window_ns, "static": static, "arc": arc}
    (HERE / "settle_udvolt_inv_1_tt.json").write_text(json.dumps(out, indent=0, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
