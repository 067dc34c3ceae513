"""Writes tests/cases/shifter/udvolt_lsdcvs_1_tt_hold.txt, the held steps of one real
shifter bench run, decimated, for the boundary cases of the shifter gates
(tests/test_shifter_gates.py).

    .venv/bin/python tests/cases/shifter/make_hold.py      # after make cells (reads build/cells)

The bench (characterise/shifter.py shifter_bench) runs once into a temporary folder on
the Magic-extracted udvolt_lsdcvs_1 (flow.shifter_netlist) at tt/27 C, VDDL 0.4 V, into
the acceptance's 20 x C_in load; its wrdata file (t, v(x), i(vvddh), i(vvddl)) is cut to
the two holds and a row kept when X moved by DX_V, ln|I(VDDH)| by DLN_I, or DT_S passed
since the last kept row (the raw file is 0.8 MB; this one about 36 kB).
"""
import math
import subprocess
import sys
import tempfile
from pathlib import Path

from udvolt.characterise import shifter as S
from udvolt.flow import shifter_load, shifter_netlist

CELL, CORNER, VDDL = "udvolt_lsdcvs_1", "tt", 0.4
DX_V, DLN_I, DT_S = 0.02, 0.1, 0.25e-6
OUT = Path(__file__).with_name(f"{CELL}_{CORNER}_hold.txt")


def decimate(rows: list[list[float]], t_from: float, keep_at: tuple[float, ...]) -> list[list[float]]:
    """The rows from ``t_from`` on, thinned as the module says; rows at ``keep_at`` kept."""
    def ln_i(i):
        return math.log(abs(i) + 1e-15)
    hold = [r for r in rows if r[0] >= t_from]
    out = [hold[0]]
    for r in hold[1:]:
        k = out[-1]
        if (abs(r[1] - k[1]) > DX_V or abs(ln_i(r[2]) - ln_i(k[2])) > DLN_I or r[0] - k[0] > DT_S
                or any(abs(r[0] - t) < 1e-12 for t in keep_at)):
            out.append(r)
    if out[-1] is not hold[-1]:
        out.append(hold[-1])
    return out


def main() -> None:
    S._one_thread_per_ngspice()
    net = shifter_netlist(CELL)
    _, load_f = shifter_load("make_hold")
    e2 = S.T_WARM + 2 * S.HALF_S
    e3 = e2 + S.HOLD_S
    with tempfile.TemporaryDirectory() as td:
        r = S.shifter_bench(net, CELL, CORNER, VDDL, load_f, Path(td))
        rows = []
        for line in (r.workdir / "hold.txt").read_text().splitlines():
            try:
                rows.append([float(v) for v in line.split()[:4]])
            except ValueError:
                continue
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=Path(__file__).parent).stdout.strip()
    kept = decimate(rows, e2 - 2e-9, (e3,))
    head = [f"# shifter_bench {CELL} {CORNER} VDDL {VDDL} V load {load_f * 1e15:.2f} fF, extracted, at {commit}:",
            f"# the holds from {e2 * 1e6:.2f} us (rise held to {e3 * 1e6:.2f} us, then the fall), decimated "
            "by tests/cases/shifter/make_hold.py",
            f"# measured on the raw file: settle rise {r.settle_rise_s * 1e6:.3f} us fall "
            f"{r.settle_fall_s * 1e6:.3f} us",
            " time            v(x)            i(vvddh)        i(vvddl)"]
    OUT.write_text("\n".join(head) + "\n" + "".join(f"{t:.7e} {x:.6e} {ih:.6e} {il:.6e}\n"
                                                     for t, x, ih, il in kept))
    print(f"{OUT}: {len(kept)} rows, {OUT.stat().st_size} bytes", file=sys.stderr)


if __name__ == "__main__":
    main()
