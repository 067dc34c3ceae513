# Udvolt: every view and check rebuilt from source.
#   make            venv, cells and views, DRC, LVS, extracted simulation, report
#   make lib        Liberty for every row cell (lib/*.lib) and its checks
#   make test       every check and the test suite (what CI runs); the shifter measurements are make's
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
RUN    := $(PY) -m udvolt
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv cells lef drc lvs sim lib shifter shifter-accept sizing sweep mc report test release clean
all: report

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@
venv: $(VENV)/.stamp

# GDS, LEF, Magic .mag, PNG, generator netlist, tapped and abutment checks
cells: venv
	$(RUN) cells
lef: cells
drc: cells
	$(RUN) drc
lvs: cells
	$(RUN) lvs
sim: cells
	$(RUN) sim
# level shifters at the seven corners of udvolt.corners: 0.4 V with the held step
# (settling, standby), delay, energy, 16 fF too, min VDDL, VDDL curves, beside the kit's (never gated);
# judged at the four required corners as shifter-accept judges them
shifter: cells
	$(RUN) shifter
# the 0.4 V acceptance alone, for make test: every product drive (udvolt_lsdcvs_1/2/4,
# udvolt_lsdcvs_en_1/2) extracted at tt/27, sf/-25, fs/-25, sf/125 must convert within every
# 5 us half period (both levels within 5 % of the rails) and settle within 5 us after each
# edge, or the point is a row of UNMET.md (fails on a failing point without a row and on a
# row whose point passes); at tt also every drive converting at VDDL 0.33 V and X1's energy
# (400 fJ) and standby (1 nW per held state), met or a row the same way; settling within the
# 50 us hold is required everywhere; the rivals must convert at RIVAL_VDDL (0.8 V)
shifter-accept: cells
	$(RUN) shifter-accept
# corner-aware shifter sizing search on the schematic (tens of minutes); writes
# reports/level_shifter_sizing.md
sizing: venv
	$(RUN) sizing
# issue 9: every shifter topology (udvolt_lsdcvs_1 and the rivals) on its extracted netlist,
# VDDL 0.20..0.60 V at corners.SWEEP with the acceptance bench, in parallel, resumable;
# writes reports/sweep.csv, sweep.md, sweep_<corner>.png
sweep: cells
	$(RUN) sweep
# issue 9: mismatch Monte Carlo of every topology at VDDL 0.4 V, tt/27 C (kit's tt_mm models),
# MC_N samples each (default 1000), fixed seed; writes reports/mc.md, mc_hist.png
MC_N ?= 1000
mc: cells
	MC_N=$(MC_N) $(RUN) mc
# Liberty (NLDM) for every row cell at corners.LIBERTY from ngspice on the extracted netlists
# into lib/ (committed; unchanged cells come from the cache in build/work/lib), then lint,
# OpenSTA and the independent re-simulation of every cell at every corner (verify/libresim.py:
# two table points of every entry kind, the timing groups against the Verilog models;
# build/results/libresim.json, README 'Independent Liberty check')
lib: cells
	$(RUN) lib
	$(RUN) libcheck
report: drc lvs sim shifter
	$(RUN) report
# the two-domain block: OpenROAD places and routes a design using every cell at 70 %,
# Magic and KLayout DRC and netgen LVS of the merged GDS, OpenSTA when lib/ holds Liberty;
# writes reports/block.md and build/png/mvtop.png
.PHONY: block
block: cells
	$(PY) -m udvolt.block
# seconds per cell for synthesis on both back ends (laygo2, UDVOLT_BACKEND=gdstk) beside the
# counted work that bounds it (udvolt.limits), and the block's wall time (run into
# build/bench/block); writes reports/bench.md; then the scaling bench (inverter chains of
# 10..80 devices and every logic cell: devices against seconds and work, growth exponents);
# writes reports/synth_scaling.md (python -m udvolt bench scaling [DEVICES ...] [CELL ...]: alone)
# then the simulator's repeatability on the Liberty entries and lib/ against 196bcf1 (bench repeat), and
# CI's cost: .ci/run on a clean clone of HEAD on two cores (taskset), once characterising every cell and once
# with the Liberty keys, each step's wall and CPU seconds and work, the heaviest tests and ngspice decks,
# projected to the catalogue: reports/ci_cost.md (udvolt.ci_cost; about as long as CI itself, twice)
.PHONY: bench ci-cost
bench: cells
	$(RUN) bench
	$(RUN) bench repeat
	$(RUN) bench ci --env UDVOLT_LIB_KEYS=ignore --dir build/bench/ci/ignore --out build/bench/ci_ignore.md
	$(RUN) bench ci --run --from build/bench/ci/ignore/udvolt
# CI's cost alone; CI_COST='--from CLONE' writes the report from a run made before,
# CI_COST='--env UDVOLT_LIB_KEYS=ignore' runs CI with every cell characterised
ci-cost: venv
	$(RUN) bench ci $(CI_COST)

# the checks: every cell's DRC, LVS and extracted simulation, the shifters'
# acceptance, then the tests (the full shifter measurements are make's, not CI's)
# scripts/ci_steps.sh times each step and closes with 'ci: N passed, N failed'
# the cores this run may use (taskset counts; nproc would also read OMP_NUM_THREADS)
CORES = $$($(PY) -c 'import os; print(len(os.sched_getaffinity(0)))')
test: venv
	bash scripts/ci_steps.sh cells drc lvs sim shifter-accept lib libcheck -- -q --durations=15 -n $(CORES) --dist loadscope tests

# tag VERSION (git tag -a vVERSION); refused while UNMET.md holds a row
release:
	$(RUN) release $(VERSION)

clean:
	rm -rf build
