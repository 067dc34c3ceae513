"""Writes tests/cases/shifter/udvolt_lsdcvs_1_tt_bench.json, the results of the two benches
make shifter-accept runs on the extracted udvolt_lsdcvs_1 at tt/27 C into its 20 x C_in load,
for the boundary cases of issue 6's energy and standby gates (tests/test_shifter_figures.py):

    .venv/bin/python tests/cases/shifter/make_bench.py      # after make shifter-accept

"vddl_nominal": the 0.4 V bench with the held step (energy per transition, standby power per
held state and supply); "vddl_min_asked": the 100 kHz part at MIN_VDDL_ASKED (0.33 V). Each is
ShifterResult's own fields (no workdir, probes, seconds), so the test rebuilds the result and
reads energy and standby through its properties. The benches are the flow's own calls into its
bench folder, so a finished make shifter-accept makes this a cache read.
"""
import json
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

from udvolt.characterise import shifter as S
from udvolt.characterise.acceptance import SHIFTER_FIGURES_CORNER, SHIFTER_X1
from udvolt.flow import SHIFTER_STEP_PS, SHIFTER_WORK, VDDL_NOMINAL
from udvolt.flow import shifter_load, shifter_netlist

OUT = Path(__file__).with_name(f"{SHIFTER_X1}_{SHIFTER_FIGURES_CORNER}_bench.json")
DROP = ("workdir", "probes", "seconds")


def fields(r: S.ShifterResult) -> dict:
    return {k: v for k, v in asdict(r).items() if k not in DROP}


def main() -> None:
    S._one_thread_per_ngspice()
    net = shifter_netlist(SHIFTER_X1)
    _, load_f = shifter_load("make_bench")
    nominal = S.shifter_bench(net, SHIFTER_X1, SHIFTER_FIGURES_CORNER, VDDL_NOMINAL, load_f,
                              SHIFTER_WORK / "bench", fine_ps=SHIFTER_STEP_PS)
    low = S.shifter_bench(net, SHIFTER_X1, SHIFTER_FIGURES_CORNER, S.MIN_VDDL_ASKED, load_f,
                          SHIFTER_WORK / "bench" / "minvddl", hold=False, fine_ps=SHIFTER_STEP_PS)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=Path(__file__).parent).stdout.strip()
    OUT.write_text(json.dumps({"written_by": f"tests/cases/shifter/make_bench.py at {commit}",
                               "vddl_nominal": fields(nominal), "vddl_min_asked": fields(low)},
                              indent=1, sort_keys=True) + "\n")
    print(f"{OUT}: energy {nominal.energy_fj:.1f} fJ, standby {nominal.standby_high_w * 1e9:.3f} / "
          f"{nominal.standby_low_w * 1e9:.3f} nW, at {S.MIN_VDDL_ASKED} V converts {low.converts}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
