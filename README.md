# Udvolt

A layout synthesiser for dual-supply standard cells on SKY130. It reads a CDL
netlist whose devices carry a supply-domain tag (`$domain=VDDH` or
`$domain=VDDL`), folds each device to the row's diffusion height, orders the
fingers by Euler paths per domain and well, places them on laygo2 grids (or
plain gdstk rectangles when laygo2 is absent), routes in li1 and met1, and
writes GDS, a LEF abstract and a Magic layout. Every cell is checked with the
kit's own sign-off tools: Magic DRC (full style) and the KLayout deck
sky130A_mr.drc between tap cells and in an abutment array, netgen LVS against
the CDL written apart from the layout, and ngspice on the Magic-extracted netlist at tt and ss.

## On a fresh machine

    make            # installs into .venv, builds every cell and view, runs every check, writes reports/
    make test       # every check (cells, DRC, LVS, extracted simulation, shifter acceptance, Liberty and its checks), then the tests: what CI runs (.ci/run)

Needs the tools this machine kind has where they lie: Magic, Netgen, KLayout,
ngspice and the sky130A kit at `$PDK_ROOT` (default `/opt/pdk`). Python 3.11;
the packages are pinned in pyproject.toml (laygo2 imports yaml without
declaring it, so PyYAML is listed).

## Targets

| target | what it rebuilds |
|---|---|
| `make cells` (= `lef`) | build/cells: GDS, per-cell LEF, Magic .mag, generator netlist, and `<cell>.source` (udvolt.provenance: the digest of the source the views came from and each view's SHA-256); lef/udvolt.lef (committed); build/png; build/checks: each cell between two taps, the abutment array whole and in pieces |
| `make drc` | Magic `drc(full)` and KLayout sky130A_mr.drc (feol, beol, offgrid) on every tapped cell, the abutment array (Magic in overlapping pieces, see DRC in pieces) and the tap-pitch array (each logic cell midway between two taps at the library's tap distance) |
| `make lvs` | Magic extraction and netgen (kit setup) against cells/*.cdl |
| `make sim` | Magic extraction with parasitic C, ngspice logic check at tt/25 C/1.8 V and ss/100 C/1.6 V, delay at 10 fF, and the same bench on the kit's hd cells; the sequential cells (tag `sequential`) on the clocked bench instead (see Sequential cells) |
| `make shifter` | level shifters on their extracted netlists at the seven corners of `udvolt.corners` (required: tt/27, sf/-25, fs/-25, sf/125; reported: ss/100, ff/-40, fs/125): 0.4 V to 1.8 V into 20 x C_in of udvolt_inv_1 (and 16 fF), a 100 kHz part (delay, energy) and a 50 us held step (settling, standby power), min VDDL (10 mV), VDDL curves; the same bench on the kit's lpflow_lsbuf_lh_isowell_tap_1/2/4 read where they lie |
| `make shifter-accept` | the acceptance alone (part of `make test`): every product drive (udvolt_lsdcvs_1/2/4, udvolt_lsdcvs_en_1/2 enabled) on its extracted netlist at the four required corners (tt/27, sf/-25, fs/-25, sf/125) must convert within every 5 us half period (both levels within 5 % of the rails at the end of each) and settle within 5 us after each edge (X within 5 % of its rail, VDDH current within 2x its final value), and, at tt, X1 must take at most 400 fJ per transition and idle at 1 nW or less in each held state, and every drive must convert at VDDL 0.33 V (issue 6); into a real fan-out (4 extracted udvolt_inv_1 plus a capacitor, at all seven corners) X's 10-90 % edges must be within 1.3x udvolt_buf_<drive>'s, and at the required corners the receivers must draw at most 10 % of the shifter's energy and the total at most 1.2x the shifter's own figure before issue 17 (issue 17), or the point is a row of UNMET.md; it fails on a failing point without a row, on a row whose point passes, on a product drive that does not settle within the 50 us held step at a required corner, and on a rival that does not convert `flow.RIVAL_VDDL` (see Level shifter status) |
| `make sizing` | corner-aware shifter sizing search on the schematic, devices folded as drawn, every candidate at the four required corners and synthesised (its width in sites); the chosen X1 and the narrowest candidates that meet the gate then extracted and benched again (5 min on 6 jobs; not part of `make`): reports/level_shifter_sizing.md |
| `make sweep` | issue 9: every shifter topology (udvolt_lsdcvs_1 and the rivals) on its extracted netlist, VDDL 0.20..0.60 V in 0.05 V steps at `corners.SWEEP` with the acceptance bench; parallel, resumable: reports/sweep.csv, sweep.md, sweep_<corner>.png (see Sweep and Monte Carlo) |
| `make mc` | issue 9: mismatch Monte Carlo of every topology at VDDL 0.4 V, tt/27 C, `MC_N` samples each (default 1000), fixed seed: reports/mc.md, mc_hist.png |
| `make report` | reports/cells.md, reports/level_shifter.md, .csv and _vs_vddl.png from build/results/*.json |
| `make lib` | Liberty (NLDM) for every cell (level shifters at the corner's VDDL, 0.4/0.4/0.45 V; not the rival shifters) at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 (`corners.LIBERTY`) from ngspice on the extracted netlists into lib/ (committed), each cell and corner characterised only where its key in lib/udvolt.keys.json changed (and udvolt_inv_1 and udvolt_lsdcvs_1 always; `UDVOLT_LIB_KEYS=ignore`: every cell), failing when lib/ then differs from what was there (see Liberty keys), then `libcheck`: our Liberty lint, OpenSTA (read, link a netlist instancing every cell, report_checks; any warning or error fails) and the independent re-simulation of every cell at every corner (see Independent Liberty check) |
| `make block` | a two-domain block using every cell but the rival shifters (tests/cases/block/mvtop.v, .upf, generated from library.py), placed and routed by plain OpenROAD (src/udvolt/block/flow.tcl) at 70 % with taps counted, check_power_grid per supply, the merged GDS through Magic drc(full), KLayout sky130A_mr.drc and netgen LVS, OpenRCX and OpenSTA at every corner of ../shared/spec/signoff.toml against its SDC, derates and limits: reports/block.md, build/png/mvtop.png |
| `make bench` | synthesis seconds per cell on laygo2 and `UDVOLT_BACKEND=gdstk` beside the counted work that bounds it (`udvolt.limits`: placements tried, routing attempts, maze nodes expanded), and the block's wall time (`run_block` into build/bench/block): reports/bench.md; then the scaling bench (issue 18): inverter chains of 10, 20, ..., 80 devices (`bench.chain_cdl`, generated into build/bench/chains) and every logic cell, each synthesised once, devices against seconds and the work counts, each count's growth exponent over the chains (log-log least squares) and the gate `synthesis-growth` on the router's work at 10, 20, 40, 80 devices (tests/test_synth_scaling.py asserts it): reports/synth_scaling.md and its plot (reports/ under 100 KiB, else build/png). `python -m udvolt bench scaling [DEVICES ...] [CELL ...]` runs the scaling bench alone (a selection into build/bench); then `bench repeat` (the simulator's repeatability on the Liberty entries, lib/ against 196bcf1) and CI's cost, `.ci/run` on a clean clone on two cores characterising every cell and again with the Liberty keys: reports/ci_cost.md (see make test and CI) |
| `make ci-cost` | CI's cost alone (`CI_COST='--from CLONE'`: from a run made before; `CI_COST='--env UDVOLT_LIB_KEYS=ignore'`: characterising every cell) |
| `make release VERSION=x.y.z` | tags vx.y.z, refused while UNMET.md holds a row (tests/test_unmet.py) |

Step times are in "make test and CI" below; `make shifter` (the full shifter measurements at seven
corners with the minimum-VDDL bisections, the kit's lsbuf cells and the rivals) took 13.6 min on 3 cores,
which is why `make test` runs only the shifter acceptance.

One cell from any CDL: `.venv/bin/python -m udvolt synth FILE.cdl CELL OUTDIR`.
Bad input (CDL, a cell the placer or router cannot build, an OUTDIR that cannot be written) stops with one line
naming the file and line (or the path) and the limit; the views are written to a temporary directory beside
their destination and renamed in only when every view is written, in `synth` and in `make cells` alike
(tests/test_badinput.py). Every .subckt pin must reach a device terminal, except in device-less cells (tap, fill).
Any W folds: equal on-grid fingers no taller than the row allows where such a count exists (W = 50 um: 80 x 0.625),
otherwise the fewest fingers one grid step apart (3.335 um: 3 x 0.835 + 0.83; LVS adds parallel widths); only a
W between one finger's height and two minimum-width fingers fails, naming the nearest widths that fold. Supply names
are supplies: VDDL must feed a VDDL-domain pfet, VDDH/VDDL/VSS must be pins, and a signal named like another
library's supply (VPWR, VGND, VDD, GND, ...) is refused.
`UDVOLT_BACKEND=gdstk` forces the plain gdstk placer path; `UDVOLT_JOBS=N` sets parallelism.

Cells that are not in the library, written as a new user would (tests/cases/cdl/newuser/: nand3, nor3, aoi21,
oai21, xor2 of 12 devices, a transmission-gate D latch, and2, or2), go through `synth` and the flow's sign-off in
CI (tests/test_newuser_cells.py: between two taps, Magic drc(full) and the KLayout deck 0, netgen LVS match
against the CDL written apart from the layout; `test_sites_beside_the_kit` prints and bounds the widths). Sites against the kit's
hd cell of the same function (read from the kit LEF): nand3 4/4, nor3 4/4, aoi21 4/4 (a21oi), oai21 4/4
(o21ai), and2 5/5, or2 5/5, dlxtp 10/12, xor2 9/7. The compact placer puts an n and a p finger of one gate net
in every column, so a cell whose n and p sides want different gate orders (the 12-device xor2) pays a
diffusion break; the library's udvolt_xor2_1, a NOR2 into an AOI21 (10 devices), is the kit's 7. The LVS reference takes what the reader
takes: `M` device cards and W/L with unit suffixes (`W=0.65u`) are compared as the reader reads them, and a CDL
whose first line is its .subckt is handed to netgen as .spice (netgen knows no .cdl extension).

## Fan-out (Dask)

The ngspice runs of `make lib`, `libcheck`, `sweep`, `mc` and `sizing` are tasks on dask.distributed
(src/udvolt/engine.py, `map_tasks`). By default each step starts an embedded `LocalCluster`: one
single-threaded worker process per core in the affinity mask (`UDVOLT_JOBS=N`: N), no dashboard, each
worker with its own run folder (build/work/engine/local/<worker>); the workers inherit the step's
environment (PDK_ROOT, UDVOLT_*, OMP_NUM_THREADS=1). A task's error stops the step; a worker that dies
mid-run has its tasks rerun on another (its ngspice dies with it). To use an existing cluster:

    dask scheduler                                   # one machine: tcp://HOST:8786
    dask worker tcp://HOST:8786 --nthreads 1         # every other machine
    UDVOLT_SCHEDULER=tcp://HOST:8786 make lib

Every worker needs this package, ngspice, Magic and the kit at its `$PDK_ROOT`; each task gets the step's
UDVOLT_* variables. `make lib`'s tasks carry what they simulate (a cell's GDS to extract, its extracted
netlist to characterise) and run in the worker's own run folder; `libcheck` and the shifter benches read
the build folder, so their workers need it at the same path (a shared file system). A
`UDVOLT_SCHEDULER` where no scheduler answers stops the step with one line naming the address, before
anything is written (tests/test_engine.py).

## Sign-off: gates, UNMET.md, release

Every pass/fail verdict of the project is one function registered with `udvolt.gates.gate` where the figure is
judged (levels within 5 % of a rail, a re-simulated arc within 10 %, slack at the spec's minimum, a DRC count of
zero, a cell's counted synthesis work, ...). tests/gates.py is the one table of those gates: for each, the cases
just inside its limit that must pass and just past it that must fail, on each side and of each kind, built from
real data (a simulated waveform shifted or scaled, a Liberty table scaled, a routed block's log edited). The
suite stops when a registered gate has no row or a row names a test that does not exist, and prints every
case with its outcome at the end of the run.

UNMET.md is the one list of figures not yet met: its id, the figure, the target and the issue that asks for it,
the value measured and the command that measures it. The step or test of each kind (shifter points from
`make shifter-accept`, the block's limit violations from the routed block, the shifters' widths from the LEF)
compares what it measures with the rows both ways: a figure that fails without a row, or a row whose figure now
passes, fails CI. `scripts/ci_steps.sh` prints UNMET.md before its closing line, and `make release` refuses to
tag while a row remains.

## make test and CI

`make test` runs `scripts/ci_steps.sh`: the flow steps cells, drc, lvs, sim, shifter-accept, lib, libcheck
(each `python -m udvolt STEP`, printed with its time), then pytest on every core the run may use
(pytest-xdist, one worker per test module; the two-domain block included), and closes with
`ci: N passed, N failed` (steps plus tests). A failing step does not hide the others; the run exits
non-zero. The tests reuse what the steps built: a test that reads a cell's GDS, LEF or generator netlist
takes it from build/cells only while the cell's `.source` stamp names this tree and the files' bytes, and
otherwise synthesises the cell itself (tests/built.py `views`; tests/test_built_views.py fails on every
stale cell); a test that needs the layout in memory shares one synthesis per cell and back end within its
pytest worker (tests/built.py `layout`), and a test whose subject is a patched limit synthesises for
itself. The pytest log ends with the damage catalogue (tests/conftest.py `DAMAGE`): every damaged copy,
the check that must catch it and "caught" or "NOT CAUGHT"; a catalogue entry whose test is missing stops
the suite.

While it runs, CI records what it costs: each step's wall and CPU seconds, cores and exit status
(build/ci/steps.json, `udvolt.ledger`), one ledger line per ngspice, Magic, KLayout, netgen or OpenROAD run
(its own CPU seconds and, for ngspice, the time points it kept: build/ci/ledger), and pytest's seconds per test
(build/ci/pytest.xml). `make ci-cost` (and `make bench`, after its other benches) runs `.ci/run` on a clean
clone of HEAD on two cores (`taskset`), with an empty HOME, once characterising every cell
(`UDVOLT_LIB_KEYS=ignore`) and once with the Liberty keys, and writes reports/ci_cost.md from what they
recorded: per step the seconds and the work behind them, the heaviest tests and ngspice decks, each run against
its bound, the projection to the catalogue, and the Liberty figures of `python -m udvolt bench repeat`
(the simulator's repeatability; lib/ against 196bcf1 entry by entry). `make ci-cost CI_COST='--from CLONE'`
writes the report from a run made before. A run over its bound is a row of UNMET.md (`ci-minutes`).

What CI costs, from reports/ci_cost.md (its Summary; the commands and commits are there):

| `.ci/run` on 2 cores, clean clone, empty HOME | cells | drc | lvs | sim | shifter-accept | lib | libcheck | pytest | whole run |
|---|---|---|---|---|---|---|---|---|---|
| 196bcf1, before (measured then: `taskset -c 6,7`, the rest of the machine busy with other work) | 146 | 694 | 45 | 72 | 404 | 3746 | 158 | 1300 | 6587 s (1 h 50 min) |
| 9719393, every cell characterised (`UDVOLT_LIB_KEYS=ignore`, `taskset -c 0,1`, alone) | 42 | 202 | 18 | 50 | 309 | 1692 | 381 | 377 | **3092 s (51.5 min)** |
| 9719393, keys reused (`taskset -c 0,1`, alone, after the run above) | 40 | 177 | 14 | 41 | 323 | 113 | 433 | 355 | **1515 s (25.3 min)** |
| 3ea7eaa, every cell characterised (`taskset -c 0,1`, beside the run below for 33 min) | 56 | 272 | 19 | 46 | 414 | 2151 | 511 | 495 | **3984 s (66.4 min)** |
| 3ea7eaa, keys reused (`taskset -c 2,3`, beside the run above) | 57 | 270 | 21 | 48 | 413 | 164 | 545 | 450 | **1988 s (33.1 min)** |
| c557e36, every cell characterised (`taskset -c 0,1`, alone) | 45 | 200 | 15 | 45 | 354 | 1940 | 419 | 436 | **3474 s (57.9 min)** |
| 78971d9, keys reused (`taskset -c 0,1`, alone, after the run above) | 63 | 281 | 23 | 55 | 358 | 118 | 480 | 539 | **1942 s (32.4 min)** |

The two 9719393 runs ran one after the other on cores 0 and 1, nothing else running on the machine:
within the specification's [ci] max_minutes_on_2_cores (60 minutes) and [ci] max_minutes_on_2_cores_keys
(30 minutes). The two 3ea7eaa runs ran side by side, on a machine that ran the same work 29-33 % slower
than for the 9719393 runs (the same 323 libcheck decks: 925 ngspice CPU s against 696, run B's libcheck step
alone on the machine; reports/ci_cost.md, 'Conditions of the runs'): both are over their bounds there, and
the every-cell `make lib` over its 3200 CPU s (3984), each a row of UNMET.md. At c557e36 (every entry
converged with every step halved: Liberty, 'Energies near zero, run again') the every-cell run alone on
cores 0 and 1 took 57.9 minutes, within its 60, its `make lib` 3612 s of ngspice CPU, still over 3200 (an
UNMET.md row); the keys mode at 78971d9, alone after it on the same cores, took 32.4 minutes, over its 30
(an UNMET.md row). Side by side at one time on
one machine, 3ea7eaa's characteriser takes 0.94 of e90124c's CPU (4103 s against 4369 s). The report's
projection to the catalogue (69 cells, linear in cells and Liberty cell-corners) and its Liberty section
give the catalogue at its 8 corners at run B's rates; the low-voltage corners' edges are microseconds long,
so the projection is low for them.

What made it so (each measured in reports/ci_cost.md or below):
- the Liberty step keeps every entry whose inputs did not change (Liberty keys, below) and characterises the
  rest; two cells, a logic cell and a shifter, in full on every run;
- one ngspice session per cell and corner for its tables (the kit's models read once, 0.3 s a session), a
  single instance of the cell, every table point a transient of its own whose time points ngspice's
  truncation-error control puts on that point's edges (Liberty, above): an every-cell `make lib` of the 41
  cells at the three corners took 3197 s of ngspice CPU in a clean-clone `.ci/run` of 9719393 on two cores
  alone on the machine (`UDVOLT_LIB_KEYS=ignore`; the ledger's CPU seconds per ngspice run), against
  16 025 s at 3fea521: 18.4 s per logic, isolation or tie cell-corner (82 before) and 95.4 s per
  level-shifter cell-corner (540 before); the tables' session takes the trial's points from the trial;
- the fan-out on dask.distributed (Fan-out (Dask), above): one single-threaded worker process per core;
- ngspice's KLU solver on every bench (`corners.spice_header`);
- Magic checks the abutment array in overlapping pieces on every core (DRC in pieces, below), and KLayout
  runs on the cores it is given;
- `make cells` synthesises in one process per core and renders every PNG in one KLayout run (3 s a cell
  before);
- the tests take a cell's views from build/cells while they are this source's, and one synthesis per cell
  and back end per pytest worker (tests/built.py); pytest runs one worker per core the run may use (the
  Makefile reads the affinity: `nproc` also reads OMP_NUM_THREADS, which udvolt sets for ngspice).
Tried and left (udvolt_nor3_1 at tt, every entry against the same characterisation with every step halved):
TRTOL 0.25 for the logic cells (two falling-output energies near zero moved 1.3-2.3 %), RELTOL 1e-3 or
3e-4 (14 and 5 entries past 1 %), a maximum step of the window / 50 (2 entries at 1.0-1.1 %), and Gear for
the logic cells (1.1-4.8 % on the same entries).

### DRC in pieces

Magic's run time grows faster than the array, and one run is one process. `make cells` therefore writes
the abutment array a second time in pieces (`udvolt.array_pieces`, build/checks/udvolt_abut_array__pK.gds
and the list udvolt_abut_array.pieces.json), each piece a GDS of its own with every cell where the whole
array has it, and `make drc` runs Magic on the pieces beside the tapped cells on `jobs()` cores and merges
their errors under `udvolt_abut_array` in build/results/drc.json (the same keys, and `magic_pieces`; an
error two pieces both find is counted once). Every piece holds every row, cut across at points that give
each piece as much row as the next (`flow.ARRAY_PIECE_UM`, 6000 um of row: 8 pieces); a piece reaches past
its core by half the widest abutted pair plus 15.48 um (Magic's latch-up reach LU.2/LU.3, 15 um read from
the kit, and the 0.24 um the cells' shapes stand past their boxes, twice), then on to the next tap in each
row, so its rows begin and end on a tap as the array's do. So every abutted pair, side by side or in two
rows sharing a rail, lies in one piece with every cell within that reach of it; tests/test_drc_pieces.py
checks this from the cells' boxes alone and on the built pieces against the built array, and plants an
error in one piece (and in an overlap) to see the array fail while the other pieces pass. The tap-pitch
array stays whole (3 s). KLayout is given the run's cores as the deck's `thr` (its own default is 4
threads whatever the machine).

Magic alone on the abutment array at 95fc0cc (47 rows, 13431 cells, the longest row 2386 um), two cores
(`taskset -c 5,6`) of a machine shared with other runs (load 6-7 of 8):

| Magic runs | row checked / the array's | CPU s, summed | wall s on 2 cores |
|---|---|---|---|
| the whole array, one process | 1.00 | 460 (514 in an earlier run) | 519 |
| 4 pieces (12000 um) | 1.21 | 334 | 190 |
| 8 pieces (6000 um, chosen) | 1.47 | 358 | 202 |
| 12 pieces (4000 um) | 1.73 | 402 | 240 |
| 16 pieces (3000 um) | 1.98 | 477 | 281 |

Eight pieces cost 7 % more CPU than four on two cores; four cannot finish sooner than their longest
(a quarter of the work) however many cores the run has, eight than an eighth. The whole step (`UDVOLT_JOBS=2 taskset -c 5,6 python -m udvolt drc`):
584 s wall (634 s user) at 196bcf1, 297 s (529 s user) at 95fc0cc, KLayout's one run 82 s then 69 s of it;
with `UDVOLT_JOBS=3` on three cores (`taskset -c 5,6,7`) 215 s at 8982eb4.

The Liberty decks' results are also cached in ~/.cache/udvolt/lib (see Liberty), outside the repo: on a
machine that keeps its HOME an unchanged deck is not simulated again (CI, whose HOME is empty, relies on
the Liberty keys instead; the cells characterised on every run never read the cache). The model sections sit beside them in ~/.cache/udvolt/models;
`$UDVOLT_CACHE` moves both (`corners.cache_root`). Every cache and result file is written through a private
temporary and a rename (`staging.write_text_atomic`): the Liberty step's thread pool once wrote one model
section from several threads under one temporary name and failed on a fresh machine (tests/test_models.py).

## Level shifter status

What `make shifter-accept` checks (`characterise/acceptance.py shifter_gate`; the verdicts are the bench's gate functions in
src/udvolt/characterise/shifter.py, `on_rail`, `current_settled`, `settles_in_time`, `settles_in_hold`,
each with its boundary cases in tests/gates.py, run on a real extracted waveform by tests/test_shifter_gates.py):
every product drive, udvolt_lsdcvs_1/2/4 and udvolt_lsdcvs_en_1/2 (EN tied to VDDH), on its extracted
netlist at VDDL 0.4 V into 51.84 fF, at tt/27, sf/-25, fs/-25 and sf/125. Conversion: X within 5 % of VDDH
of its rail at the end of every 5 us half period of the 100 kHz part, both delays found. Settling: after
each edge of the 50 us held step, X within 5 % of its rail and the VDDH current within 2x its final value
within 5 us. Each (drive, corner, figure) that fails is a row of UNMET.md (`shifter-convert CELL CORNER`,
`shifter-settle CELL CORNER`) with what was measured: the step fails on a failing point without a row and on
a row whose point passes, and tests/test_signoff.py compares build/results/shifter_accept.json with UNMET.md
the same way. Issue 6's other figures are held the same way at tt/27 (`shifter-energy`, `shifter-standby`,
`shifter-min-vddl` rows; gates `energy_within`, `standby_within`, and `on_rail` at VDDL 0.33 V: X1's energy per
transition at most 400 fJ, its standby power in each held state at most 1 nW, every drive converting at 0.33 V).
Settling within the 50 us hold (a finite settling time) is required at every required corner
without exception. The figures not met today are in UNMET.md; the search of `make sizing` (90 candidates,
every required corner at once) and the input-stage probe are in reports/level_shifter_sizing.md; the cell
figures beside the kit's lpflow_lsbuf cells (which convert 0.4 V at no corner) in reports/level_shifter.md.
A low domain need not sit at 0.4 V: tests/test_sweep_mc.py `test_converts_up_to_vddh` checks that the
extracted X1 converts (at 100 kHz and held) and settles with VDDL at 1.2 V and at 1.8 V (= VDDH) at every
required corner.
Every bench runs at gmin 1e-15 S (`corners.GMIN_S`); at ngspice's default 1e-12 S the held states' final
currents, which set the settling criterion and the standby figures, carried gmin's own current. At 1e-15 they
rest on the devices: the acceptance bench rerun at `corners.GMIN_CHECK_S` (1e-17 S) moves every product
drive's final VDDH current by at most 0.59 % (udvolt_lsdcvs_2, fs/-25, A held high; most under 0.1 %) and its
settling times by at most 0.35 us of 46 us, at the four required corners (at 6b9a84d, the enabled drives
again at a482955: at most 0.06 %). The lower final current is why settling at tt moved from about 12 to
about 17 us (UNMET.md).

Issue 17, the shifter into a real fan-out (src/udvolt/characterise/fanout.py, `make shifter-accept` at every one of
the seven corners; reports/level_shifter.md "Into a real fan-out"): X drives 4 extracted udvolt_inv_1 inputs plus a
capacitor, 51.84 fF in all. Before issue 17 the split buffer MP9/MN3 drove X itself: X rose in 0.44 us at tt (schematic,
tests/test_fanout.py) and the four receivers drew 6.4 pJ per conversion, 27 times the shifter's own. Now MP9/MN3 drive one
small gate Q, a buffer's two stages regenerate it, and two keeper pairs give Q hysteresis (the CDL says why each device is
there and what was tried). Extracted, X1 at tt: X rises in 1.16 ns and falls in 0.77 ns (udvolt_buf_1 into the same load
0.65/0.34 ns), the receivers draw 24.6 fJ, 3.8 % of the shifter's 656 fJ (21-35 fJ at every drive and corner where it converts),
the total 680 fJ against the shifter's own 460 fJ before (the paper: 93 fJ). Not met, each a row of UNMET.md: X's edges within 1.3x the buffer's at 28 of the 30 drive/corner
points where it converts (both edges within it only at fs/125 for X1 and en_1; the fall is mostly 1.5-5x, at sf/-25
10-20x), the total within 1.2x the figure before at tt for X1 and en_1, at sf/-25 for every drive and at sf/125 for
X1 and en_1 (X2, X4 and en_2 meet it at tt, where their larger output stage's energy fell with the slow edge), the settling and conversion rows of issue 6 as before, and 22 figures
the new stage made more than 10 % worse (`shifter-regress` rows, reports/level_shifter.md "Before and after"):
settling 15-25 % longer at tt, ss/100 and sf/-25 (the keepers' gates on NH and NHH load the slow nodes), standby
up where the core leaves Q between the rails (X1 at fs/-25, which converts at neither: 9.4 -> 183 nW). The Liberty of the
shifters is regenerated: their output transitions are now those of a buffer, and max_capacitance is the largest table
load at which every one of them is within max_transition.

The rivals (issue 9), on the extracted netlist into 51.84 fF (`python -m udvolt shifter-accept` and, for
the lowest VDDL, `python -m udvolt shifter udvolt_lscc_1 udvolt_lsdiode_1 udvolt_lscc_2 udvolt_lsdiode_2`,
both at 4ec9e93): with the input pair at Vgs = 0.4 V the nfet cannot overcome a fully-on latch pfet,
so 0.4 V converts at no required corner (at 4ec9e93 udvolt_lsdiode_2 just did at sf/125; re-routed at
67cb1a3 it needs 0.44 V there, reports/level_shifter.md), udvolt_lsdiode_1 just short at sf/125 (0.41 V). udvolt_lscc_1 holds NH high
while A is high and burns 579 nW (tt), 982 nW (sf/-25), 9.6 nW (fs/-25), 10.7 uW (sf/125) in the
contention; udvolt_lsdiode_1 (no boost to raise NLL) 280 nW, 1.99 uW, 5.6 nW, 21.3 uW.
tests/test_rivals.py shows the same on the schematic at tt. So `make shifter-accept` measures and
prints them at 0.4 V but gates them at `flow.RIVAL_VDDL` = 0.8 V, where all four convert at all
four required corners (X1, rise/fall 50 %-50 %, energy per transition): lscc_1 0.8/3.5 ns, 145 fJ
(tt); 0.9/35.5 ns, 286 fJ (sf/-25); 1.0/4.0 ns, 158 fJ (fs/-25); 0.7/2.8 ns, 212 fJ (sf/125);
lsdiode_1 0.8/851 ns, 4.7 pJ (tt); 0.9/13.9 ns, 5.3 pJ (sf/-25); 1.0/686 ns, 5.1 pJ (fs/-25);
0.7/225 ns, 1.8 pJ (sf/125): its plain inverter on NH, which the diode leaves about |Vtp| below
VDDH, draws static current while X is low (the split buffer of udvolt_lsdcvs is what avoids it).
Lowest VDDL that converts (100 kHz part, 10 mV bisection): lscc_1 0.60 V (tt), 0.57 V (sf/-25),
0.73 V (fs/-25), 0.43 V (sf/125); lsdiode_1 0.54, 0.47, 0.66, 0.41 V; the X2 rivals (the X1 core,
lsdcvs_2's output stage) within 10 mV of X1 (lsdiode_2 0.44 V at sf/125 at 67cb1a3); figures in the CDL comments.
The gate (`characterise/acceptance.py shifter_gate`, tests/test_rivals.py) holds the product cells to issue 6 as above and
the rivals at 0.8 V only.
`make sweep` (reports/sweep.md) gives each topology's conversion from 0.2 to 0.6 V per corner.

## Sweep and Monte Carlo (issue 9)

`make sweep` (`python -m udvolt sweep`, src/udvolt/characterise/sweep.py) runs the acceptance bench
(characterise/shifter.py `shifter_bench`: 100 kHz input, 50 us held step, 20 x C_in(udvolt_inv_1) =
51.84 fF, 20 ps step at the edges) on the extracted netlist of every shifter topology (the X1 cell of each:
udvolt_lsdcvs_1 and every cell tagged `rival`), VDDL 0.20..0.60 V in 0.05 V steps at `corners.SWEEP`
(tt/27, fs/-25, sf/125, sf/-25): 108 points, one progress line each, in parallel over `UDVOLT_JOBS`;
a point whose deck and netlist are unchanged comes from the bench's cache. It writes reports/sweep.csv,
reports/sweep.md (per corner and VDDL: converts, delay at the 100 kHz edges, settling within the half
period, energy per transition, leakage, and the winner) and reports/sweep_<corner>.png (delay-energy).
"Converts" is physical: X ends each held state (50 us high, 50 us low) within 5 % of VDDH of its correct
rail. The 100 kHz figures (delay 50 % VDDL to 50 % VDDH, X on its rail at the end of every 5 us half
period) are reported apart. Winner: the lowest energy x delay among the topologies that convert at
100 kHz, else the lowest energy among those that convert at all.
Measured (`UDVOLT_JOBS=2 taskset -c 2-7 python -m udvolt sweep`, cells built, load average about 20 on 8 cores): 108 points in 153 s; rerun with nothing changed, every point from the cache (36 points of one topology in 4 s).
The committed reports/sweep.* come from 3286eae at gmin 1e-15 S (`UDVOLT_JOBS=2 python -m udvolt sweep`, 141 s;
before, from a clean clone at 0f4b280 at ngspice's default gmin 1e-12 S).
Result: udvolt_lsdcvs_1 wins 23 of the 36 (corner, VDDL) points, udvolt_lsdiode_1 2 (sf/-25 at
0.55 V and above; at 0f4b280 also at 0.5 V), udvolt_lscc_1 3 (sf/125 at 0.5 V and above), none converts at 8. At 0.4 V the
product shifter ends both held states on its rails at all four corners, the rivals at none; where it
misses the half period, UNMET.md's shifter- rows say so.

`make mc` (`MC_N=1000 python -m udvolt mc`, src/udvolt/characterise/mc.py) is the mismatch Monte Carlo
at VDDL 0.4 V, tt/27 C, of every topology, on the kit's mismatch models: the bench header reads the
`tt_mm` section of sky130.lib.spice (MC_MM_SWITCH=1: each device instance of the extracted netlist draws
its own AGAUSS threshold offset, scaled by 1/sqrt(W L mult)). The same deck builder as the acceptance
(`shifter_bench_mc`) runs the 100 kHz part (no held step) in a `.control` loop, one sample per seed:
`setseed 20260916 + i` then `mc_source`, 50 samples per ngspice run, at a 100 ps step at the edges
(the nominal sample moves by under 0.1 % in delay and about 1 % in energy against 20 ps). reports/mc.md
gives mean, sigma and sigma/mu of delay (converting samples) and energy (every sample) and the fraction
that fails to convert beside the paper's 0.21 and 0.26; reports/mc_hist.png the histograms.
Measured (`UDVOLT_JOBS=2 taskset -c 2,3 python -m udvolt mc`, 3 x 1000 samples, cache empty): 831 s
(13.9 min) with a load average of about 5 on 8 cores; 1739 s at a load of about 25. The committed
reports/mc.* come from ee18e45 at gmin 1e-15 S (`MC_N=1000 UDVOLT_JOBS=3 python -m udvolt mc`, 738 s
with the cache empty; the committed header's 4 s is the rerun at ee18e45 that read every run from the
cache; before, a clean clone at 0f4b280, before issue 17's output stage, at gmin 1e-12 S: delay 363 ns,
sigma/mu 0.39, energy 505 fJ, sigma/mu 0.20). At VDDL 0.4 V, tt/27: udvolt_lsdcvs_1 converts in all
1000 samples, delay 329 ns (sigma 201 ns, sigma/mu 0.61; rise alone 1.13, fall 0.13), energy 732 fJ
(sigma/mu 0.24), beside the paper's 0.21 and 0.26. The delay spreads more than the paper's, almost all
of it in the rising edge (a tail of samples at 0.5-1.6 us in reports/mc_hist.png). udvolt_lscc_1 and
udvolt_lsdiode_1 fail in every sample (as at nominal): energy 1533 fJ (sigma/mu 0.14) and 1628 fJ
(sigma/mu 1.09: bimodal in reports/mc_hist.png, most samples near 0.7 pJ and a tail at 2-8 pJ),
mostly contention current.

CI (tests/test_sweep_mc.py, 30 to 50 s pinned to 2 cores): three sweep points (0.4 V at tt, fs/-25,
sf/125: udvolt_lsdcvs_1 must convert, numbers in range) and one at 0.2 V that must not, and 24 Monte
Carlo samples (spread and fail fraction in range, a sample depends on its seed alone).

ngspice takes its OpenMP thread count from its own `num_threads`, not from OMP_NUM_THREADS; every
bench's .spiceinit now sets it (characterise/spice.py). Before, a run allowed two or more cores spun
two threads: the 0.4 V bench took 147 s instead of 6 s on 2 cores.

## Layout

- `src/udvolt/rules.py` reads the kit's rule table (Magic tech DRC section, KLayout deck) and layer map at run time;
  `template.py` holds the fixed 12-track template (4.08 um rows, 0.46 um site, 0.48 um met1 rails).
- Synthesiser, one module per step: `netlist.py` (CDL), `fold.py`, `euler.py`, `place.py`, `route.py`, `synth.py`;
  writers in `write/` (gds, lef, mag, png); checks in `verify/` (drc, klayout_drc, lvs, pex); benches in `characterise/sim.py` (ngspice plumbing shared by every bench in `characterise/spice.py`, corners in `corners.py`); Liberty: `characterise/liberty.py`, `write/liberty.py`, `verify/liberty_lint.py`, `verify/sta.py`.
- `cells/`: CDL sources written apart from the layout and Verilog models. `tests/cases/`: inputs the tests write themselves.

## Cells

| cell | what |
|---|---|
| udvolt_inv_1/2/4, udvolt_buf_1/2/4 | inverters and buffers (a buffer's input stage has its output stage's finger width, as in the kit's buf cells), compact placer |
| udvolt_nand2_1/2, udvolt_nor2_1/2 | two-input NAND and NOR, sized as the kit's hd cells of the same drive (n 0.65/1.3, p 1.0/2.0 um per input) |
| udvolt_nand3_1/2, udvolt_nor3_1/2, udvolt_a21oi_1/2, udvolt_o21ai_1/2 | three-input NAND and NOR, Y = !((A1 & A2) \| B1), Y = !((A1 \| A2) & B1): n 0.65 / p 1.0 um per device (X2: 1.3 / 2.0); X1 4 sites each as the kit's hd cells, X2 7/7/7/7 against the kit's 8/8/7/7 |
| udvolt_xor2_1, udvolt_xnor2_1 | XOR as a NOR2 into an AOI21's side input, XNOR as a NAND2 into an OAI21's (10 devices, n 0.65 / p 1.0 um): 7 sites each as the kit's |
| udvolt_and2_1/2, udvolt_or2_1/2 | NAND2 / NOR2 (n 0.65 / p 1.0 um) into an inverter (X1 0.65 / 1.0, X2 1.3 / 2.0): 5 sites each, the kit's and2 5/6, or2 5/5 |
| udvolt_mux2_1/2 | 2:1 mux X = S ? A1 : A0: S inverter, two transmission gates onto an internal node, two inverters restoring it (every gate net with as many n as p fingers, one diffusion break: 9 sites as the kit's) |
| udvolt_isolo_1/2, udvolt_isohi_1/2 | isolation clamps: clamp-low X = A & !SLEEP (A inverter into a NOR with SLEEP), clamp-high X = A \| SLEEP (NOR into an inverter); output n 0.65/1.3, p 1.0/2.0 um; Liberty `is_isolation_cell`, SLEEP the enable pin |
| udvolt_dlxtp_1 | D latch, transparent while GATE is high (kit peer sky130_fd_sc_hd__dlxtp_1, 12 sites): transmission gates in and in the keeper loop, 12 devices, 9 sites with two split-gate columns (see Sequential cells) |
| udvolt_dfxtp_1 | rising-edge D flip-flop (kit peer sky130_fd_sc_hd__dfxtp_1, 16 sites): transmission gates in, clocked inverters keep, D into the master gate unbuffered, 22 devices, 18 sites (a row of UNMET.md) |
| udvolt_tiehi, udvolt_tielo | tie cells (a diode-connected device holds the driver's gate) |
| udvolt_tap | one site: n+ tap to VDDH, p+ tap to VSS (LEF CLASS CORE WELLTAP); the only taps of the row (see Taps) |
| udvolt_fill_1/2/4 | rails, well and implants only (CLASS CORE SPACER) |
| udvolt_lsdcvs_1/2/4 | DCVS level shifter with self-adapting pull-ups and a split-input stage (An Ultra-Low Voltage Energy Efficient Level Shifter) into one small gate Q, regenerated by a buffer's two stages with hysteresis on Q (issue 17: X switches in about a nanosecond and the gates it drives draw a few per cent of its energy), general chain placer and maze router; the VDDL input pfet in its own n-well with its own n+ tap (the only tap a logic cell carries), VDDL on a met2 bar at y = 1.87 um shared by every VDDL cell |
| udvolt_lscc_1/2, udvolt_lsdiode_1/2 | rival shifters of issue 9 (library tags `shifter`, `rival`): the conventional cross-coupled shifter (Conventional CMOS Level Shifter) and the DCVS shifter with the diode current limiters only (udvolt_lsdcvs_<d> without MP5-MP8, plain output inverter on NH); every device they share with udvolt_lsdcvs_<d> has its size (input inverter, lvt input pair, hvt latch pfets), so only the topology differs; they keep the output stage that drove X before issue 17 (MP9/MN3 of the drive's size on X), which issue 17 left to them as comparison cells. Measured and reported at 0.4 V, gated only where they convert (see Level shifter status) |
| udvolt_lsdcvs_en_1/2 | the DCVS shifter with an enable, X = A & EN (EN in VDDH): while EN is low a footer under the input pair cuts every path from VDDH to VSS and hvt pfets gated by EN hold NH, NHH, NL and NS (and PK in en_1) high (hvt: off while EN is high, their leakage is what they cost), so X is clamped low, a switched-off VDDL domain neither makes it leak nor float, and no internal node is left to the simulator's gmin (tests/test_enable_driven.py, gate `shifter-enable-driven`: every internal node of the extracted cell within 10 mV when gmin goes from 1e-15 to 1e-12 or 1e-17 S, at the Liberty corners, A low and high; the cell before the NL/NS/PK pull-ups, kept in tests/cases/shifter, moved NL by about 1 V); the EN arc after each EN-low history in reports/level_shifter.md (`python -m udvolt en-history`); checked at VDDL 0.4 V at tt and ss (the sim step); the same output stage as udvolt_lsdcvs_<d> (en_2 without the pfet pair of Q's hysteresis, which the router cannot place) |

## Sequential cells

udvolt_dlxtp_1 (D latch, transparent while GATE is high, 12 devices) and udvolt_dfxtp_1 (rising-edge D
flip-flop, 22 devices) have CDL written apart from the layout and Verilog models (cells/*.v: `always @*` latch, `always @(posedge
CLK)` flop). Both are `library.SEQUENTIAL`, tag `sequential`, and in CELLS: the latch is 9 sites (the kit's
dlxtp_1 12), the flip-flop 18 (the kit's dfxtp_1 16; a row of UNMET.md: its 16-site split-column placements
do not route, see Placement). They have no
Liberty and no place in the two-domain block before issue 20 (`flow.lib_cells`, `liberty.kind_of`,
`block.design.block_cells` leave them out); their DRC, LVS, abutment and tap pitch are checked as every cell's are.

`make sim` runs the clocked bench (src/udvolt/characterise/sequential.py) on each sequential cell's extracted
netlist at tt/25 C/1.8 V and ss/100 C/1.6 V into 10 fF, one line per cell and corner, and keeps the figures
in build/results/sim.json. One stimulus serves both cells: 30 input edges 4 ns apart (100 ps ramps) that take
the clock through rising and falling edges with D at 0 and at 1 and toggle D two to four times in every
phase in which the clock stands still. The expected Q of each interval is the cell's own Verilog model run in
Icarus Verilog on the same edges. ngspice (one thread) steps at most 5 ps, and every interval is judged by a
gate (boundary cases in tests/gates.py): Q ends it within 5 % of VDDH of the model's rail (`seq-level`);
where the model holds Q, Q stays within 10 % of VDDH of its rail at every time point (`seq-hold`: no glitch);
where the model changes Q, Q is on its new rail within 2 ns and stays there (`seq-capture`); and the
stimulus, against the model, exercised all of the above (`seq-coverage`). tests/test_sequential.py shows it
passing on the extracted latch and on the flip-flop's CDL (simulated directly) at both corners, and failing on
a latch whose input gate is clocked on the wrong phase, on a flip-flop whose clock phases are swapped and on
the flip-flop against a falling-edge model. Measured by `make sim` on the extracted cells (build/results/sim.json,
tt / ss): the latch (9 sites) ends every interval on its rails (within 4 uV), its hold excursions reach 0.83 % /
0.86 % of VDDH (15 / 14 mV), captures settle within 5 % in 0.38 / 0.50 ns (rise) and 0.27 / 0.37 ns (fall),
edge to Q (50 %) 198 / 279 ps rising and 160 / 230 ps falling; the flip-flop (18 sites) ends every interval
on its rails (within 6 uV), holds within 0.28 % of VDDH (5 mV) while D toggles, and CLK to Q (50 %) is
291 / 443 ps rising and 320 / 490 ps falling, settled in 0.47 / 0.67 ns. tests/test_sequential_resim.py
re-simulates every reported edge-to-Q delay of both cells at both corners on a deck of its own (its own
extraction, stimulus and ngspice .meas, sharing only the models and the corner table): within 5 % (they agree
within 0.2 %), which a swap of rise and fall or a factor of 2 would break.
A latch whose feedback gate's clocks are swapped holds Q dynamically for the bench's 16 ns holds and passes
it (LVS catches that one); the bench does not measure retention.

## Placement

- Static CMOS on one supply (inverters, buffers, nand2, nor2, mux2, isolation clamps) goes to the compact
  placer: each gate net's n and p fingers form gate columns, and an Euler path over both diffusions and
  the whole cell (fewest diffusion breaks) orders them, so stages share a contact column (a buffer is one n
  and one p diffusion). Contacts sit at the rules' gate pitch (0.43 um for L = 0.15), not on site
  boundaries; each run of same-net gates has its poly contact on a gate, on a gap track that keeps it a
  poly space from its neighbours'. Where fingers of two widths share a contact, the narrower gate moves
  out of the wider diffusion's way (poly.7 overhang, then poly.4). Devices fold to the row's height first
  (n 0.875 um, p 1.215 um per finger) and only then into more fingers.
- Split-gate columns (issue 18): a column may pair an n and a p finger of different gate nets, the poly
  cut in the gap with a poly contact on each outer gap track (n below, p above), so a transmission gate
  or a clocked inverter's switch pair is one column as in hand-drawn latches. The order search then costs
  a break 4 and a split column 1 (`place.BREAK_COST`, `SPLIT_COST`), and such orders are offered only
  where they make a cell narrower than every order without them. A split column keeps `place.split_gap`
  (0.07 um, from poly.2 and li.3) more from the gate beside it, so its pads clear a neighbour's on any
  track. The latch is 9 sites with them (10 without).
- The order search is exact (fewest breaks over every order) while a cell has at most
  `limits.COMPACT_STATES` column states; past that a counted greedy walk (`COMPACT_VISITS` states) takes
  the move that keeps the diffusion going, counting the next move, then the one wired to the column
  before it: a 200-device chain's orders take well under a second.
- The router (li1 and met1, `route.route_chains`, `maze.py`) routes every net of a placement together by
  negotiated congestion (PathFinder, as LibreCell's lclayout does): each round routes the nets that need
  it one by one with A*, where the kit's spacing to the fixed shapes (contacts, poly pads, rails) binds
  and another net's routed wire is a cost that grows with the nets it touches and round by round
  (`PRESENT_FIRST`, `PRESENT_GROWTH`, capped at `PRESENT_MAX`), and every node fought over gains
  history (`HISTORY_STEP`); the nets left in conflict are ripped up one by one and routed again. The
  first round is strict (a step near another net costs more than any legal path), so a cell that routes
  in one pass routes as a sequential maze router would. Pins (two-track li1 pieces with two met1 landing
  pads) and the VDDL bar's via are part of their net's route. A gate tied to VDDH or VSS is routed to
  its rail like any net. A search stays within `SEARCH_MARGIN` node columns of its net's own nodes and
  takes the whole cell only where that finds no path, so a blocked net does not flood a long cell.
- A placement is given up after `limits.NEGOTIATE_ROUNDS` rounds (60), or after `STALL_ROUNDS` (24)
  without fewer nets in conflict; at most `PLANS_PER_WIDTH` (4) compact placements of one width are
  tried before the next width, and a cell widens one site at a time (at most three). One router serves
  every cell, the level shifters' chain placements included. A cell that does not route stops with one
  line naming the nets left unrouted and the widest width tried
  (`cells/udvolt_dfxtp_1.cdl:8: udvolt_dfxtp_1: nets left unrouted: CLK, CLKN, M0; widest width tried 18
  sites`, tests/test_router.py). The cell results (build/results/cells.json) record `widened`, the
  synthesis time `synth_s` and the counted work (`placements`, `route_attempts`, `maze_nodes`) per cell.
- Cells with diodes or a VDDL island (tie cells, level shifters) keep the stage and chain placers. A VDDL
  pfet taller than the usual island finger (0.58 um) and too narrow to fold (the common 0.64 um inverter
  pfet) grows the island: the cell's VDDH well rises (`place.island_lift`, up to a 0.735 um island
  finger); a VDDL pfet that no island height can fold fails with one line naming the widths that fit.
- Chain placer (level shifters): every nfet shares the substrate chains whatever its domain (the VDDL
  inverter's nfet sits in the input pair's lvt chain); a run of same-net gates carries its poly contact
  mid-run, so a gate-net change between runs of three or more needs no second contact column (poly straps
  end at the gate edge); where two finger widths meet at a shared contact the narrower gate moves 15 nm
  (poly.4) instead. The VDDL island may sit between n chains (`place.chain_variants`: every subset of n
  chains right of the island, narrowest first, then the shortest wiring), its n+ tap off the site grid,
  and the VDDH pfets slide over the n devices they wire to. The variants are routed narrowest first, each
  by the negotiated router above.
- `place.py` holds positions only; `draw.py` turns them into shapes.
- Synthesis is bounded by counts, not by time: `udvolt.limits` holds every limit in one place, per cell
  MAX_PLACEMENTS 64 placements tried, MAX_ROUTE_ATTEMPTS 640 routing attempts (negotiation rounds) and
  MAX_MAZE_NODES 1300000 maze nodes expanded, and the search's own shape (widening, orders, tracks,
  variants, nodes per search). A cell that reaches one stops with one line naming its file, line, the cell
  and the count, then the nets still in conflict and the widest width tried
  (`cells/udvolt_lsdcvs_en_1.cdl:9: udvolt_lsdcvs_en_1: synthesis stopped at its limit of 17 routing attempts
  (udvolt.limits.MAX_ROUTE_ATTEMPTS); nets left unrouted: A, AN, EN, NH, NHH, NL, Q, X, XN; widest width tried
  41 sites`). tests/test_synth.py checks every library cell
  within the limits on both back ends, and each count set to exactly what a cell needs (passes, the same
  layout) and one below (fails with that line). The most any library cell needs (reports/synth_scaling.md):
  3 placements, 121 routing rounds and 417776 maze nodes (udvolt_dfxtp_1, whose 16-site split plans fail
  before an 18-site plan routes); udvolt_lsdcvs_en_1 2 placements, 69 rounds, 304271 nodes with its EN pull-ups on NL, NS and PK (80 and 357430 before them; reports/synth_scaling.md is from before); the limits sit
  above every library cell and the scaling bench's chains. `make sizing`'s candidates were measured before
  issue 18's router (at most 520 net orders and 1060162 maze nodes) and have not been run through it.
  `make bench` (`UDVOLT_JOBS=2 .venv/bin/python -m udvolt bench`, 8 cores beside a CI run, load average 9.6)
  gives the seconds beside the counts: reports/bench.md (per-cell best of three on both back ends: 47 cells in
  74.3 s laygo2 / 79.2 s gdstk, the slowest udvolt_dfxtp_1 31 s; the block 112.3 s wall) and
  reports/synth_scaling.md (issue 18: inverter chains of 10 to 80 devices and every logic cell, each once: an
  80-device chain in 3 rounds and 21961 maze nodes against 680 at 10 devices, growth exponent of the maze
  nodes 1.54, of the rounds 0.42).

## Level shifter layout

udvolt_lsdcvs_1/2/4: 38/40/42 sites (71.3/75.1/78.8 um2), udvolt_lsdcvs_en_1/2: 45/43 (84.5/80.7 um2; en_1 41 before its NL/NS/PK pull-ups, 44 before issue 18's router), since issue 17's
output stage (Q, its hysteresis pairs and a buffer's two stages: 6 to 8 devices more, 9 to 12 sites; before it
29/29/30 and 32/32 sites, 36/36/37 and 41 before issue 7's denser placement); DRC/LVS clean, acceptance as UNMET.md says; reports/cells.md sets them beside the kit's lpflow_lsbuf_lh_isowell_tap_1/2/4
(14/14/16 sites of the double-height hd row, 35.0/35.0/40.0 um2, read from the kit LEF): 2.04/2.14/1.97 x their
area (1.55/1.55/1.41 x before issue 17). The paragraphs below measured the cells before issue 17's output stage. Issue 7 asks for at most 20 sites (UNMET.md); a sizing does not reach it either: `make sizing` (reports/level_shifter_sizing.md,
"Area against the corners", `UDVOLT_JOBS=6 python -m udvolt sizing`, 313 s with its bench cache warm) synthesises
every one of its 90 candidates; the narrowest is 25 sites (24 with the X1 output buffer), even with a 2-finger input
pair, where the VDDH pfets set the width. Extracted at the acceptance's load, the chosen X1 (29 sites) settles
in 10.3/29.6/48.4/0.22 us at tt, sf/-25, fs/-25, sf/125 with 320 ns delay and 460 fJ at tt; the narrowest that
still meet the gate are the 4-finger pair (25 sites: 11.8/33.3/48.1/0.25 us, 458 ns, 464 fJ, but 118 nW held at
fs/-25 against 9.4) and the 3-finger pair (24 sites: 13.6/36.5/48.8/0.28 us, 746 ns); the 2-finger pair no longer
settles at fs/-25. So 4 to 5 sites cost 40 to 130 % of the tt delay; the cells keep the search's best. What sets the width (X1, one 4.08 um row): the lower half holds
12.3 um of nfet W at 0.875 um per finger (15 fingers, 14 of them in one lvt chain, 6.4 um) and the VDDL island
(MPI 3.4 um in 5 fingers of 0.68 um, 3.5 um of well, kept 1.27 um (nwell.2a) from the VDDH well legs at the
cell ends): 13.3 um. The VDDH pfets above (10 devices, 4 diode ties, two L = 1 um hvt gates) take 10.6 um
(23 sites) on their own. Tried and not kept: n fingers grown up to the island's poly-contact track (1.215 um,
MN1/MN2 5 x 1.02 instead of the sized 6 x 0.85) gave 27 sites, but the binned finger width is not the one the
sizing search chose and the extracted X1 got worse (tt settling 10.07 -> 11.72 us, 441 -> 517 fJ, sf/-25
settling 30.8 -> 36.8 us); contacts at the rules' gate pitch (0.43 um) in the chain placer gave 28 but left
lsdcvs_en_1 unroutable. Cost of the denser placement, on the extracted netlists (`python -m udvolt
shifter-accept udvolt_lsdcvs_1 udvolt_lsdcvs_2 udvolt_lsdcvs_4`, the cells of 1ff5071 against these), settling
us / energy fJ, before -> now: X1 tt 10.07/441 -> 10.31/460, sf/-25 30.8/250 -> 29.6/251, fs/-25 48.4/80 ->
48.4/80; X2 tt 10.74/648 -> 9.99/672, sf/-25 29.8/291 -> 31.3/292, fs/-25 45.8/165 -> 48.6/176; X4 tt 11.14/938
-> 10.62/946, sf/-25 32.6/355 -> 30.4/351, fs/-25 48.4/240 -> 48.4/240; tt and sf/125 convert at every drive,
fs/-25 and sf/-25 at none, before and after. NH and NL now run from the n chain right of the island up to the
pfets; another routing of the same placement gave X1 tt 11.17/477 (the slow nodes move ~10 % with their wiring). The
placement with the island at the cell's right end (32/32/33 sites, `chain_variants` entry `()`) measured X1 tt
10.07/450, sf/-25 31.1/250; X2 tt 10.09/663, sf/-25 30.8/294; X4 tt 11.22/917, sf/-25 31.8/354: the placer
takes the narrower one.

## Taps

Logic cells carry no VDDH/VSS taps: the block places udvolt_tap cells, as the kit's tapvpwrvgnd cells.
The kit's latch-up rules (Magic `drc(full)` LU.2 and LU.3, read from the tech file by
`template.latchup_reach()`) require every n diffusion to lie within 15.0 um of a p+ tap and every p
diffusion within 15.0 um of an n+ tap. A diffusion midway between two taps is half their distance
from each, so the library needs **tap cells at most 29.9 um apart, contact to contact (65 sites of
0.46 um, `template.max_tap_pitch_sites()`)**, i.e. at most 64 sites of logic between two one-site tap
cells. `make drc` checks this on `udvolt_tap_pitch_array` (every logic cell midway between two taps
that far apart), and tests/test_place_compact.py shows the same check clean at 65 sites and failing
(LU.2, LU.3) one site further apart.
The abutment array (`flow.array_rows`) likewise puts a tap wherever the cells since the last one
would pass that distance (two level shifters side by side get a tap between them).

## The two-domain block

`make block` (`.venv/bin/python -m udvolt.block`) proves the library in a routed block:
lowcore (inverters and buffers) runs on VDDL in a fenced region on the left, a gap of
nwell.2a keeps its n-wells off the 1.8 V domain's, and each chain crosses through a level
shifter and an isolation clamp into the top domain's logic. Checks on the cells' LEF come first:
`python -m udvolt.verify.pin_access LEF` (every signal pin needs two on-grid met1 access points;
OpenROAD's pin_access agrees, tests/test_pin_access.py) and `python -m udvolt.verify.lef_layout
LEF GDSDIR` (each pin on a same-named label and drawn shape, SIZE = boundary). The tech LEF is the
kit's sky130_fd_sc_hd tech LEF plus our SITE, generated into build/block; nothing routed is committed.

STA against the spec (`udvolt.spec`, the one reader of ../shared/spec/signoff.toml, or `$UDVOLT_SPEC`;
src/udvolt/block/sta.py): build/block/mvtop.sdc is written from it (a virtual clock at the spec's period with
its setup and hold uncertainty; input and output delay, input transition and load on every port;
`set_max_delay` crossing.max_delay from the low domain's inputs and the shifters' enable; cell and net
early/late derates; max_transition and max_fanout on the design; max_capacitance is each output pin's
Liberty value). At each spec corner OpenRCX with the corner's rules from the kit ($PDK_ROOT/`rc`) writes one
SPEF, and OpenSTA with lib/udvolt__<corner>.lib, that SPEF and the SDC reports the worst setup slack where the
corner's checks hold setup (tt, ss), the worst hold slack where they hold hold (tt, ff) and the max
slew/capacitance/fanout violators. A missing spec key, Liberty or rules file stops with one line. The block
passes only when every gate holds (block-setup-slack, block-hold-slack, block-sta-clean: no OpenSTA or OpenRCX
Warning/Error and every driver annotated, block-design-limits: no violation but UNMET.md's block- rows,
block-utilisation, block-drt, block-drc, block-lvs, block-power-grid, block-every-cell; boundary cases in
tests/gates.py); `python -m udvolt.block` exits non-zero otherwise. tests/test_block.py compares every spec
value with the SDC, the RCX/STA scripts and what the tools held and logged. The flow is bounded by counts, not
time: `detailed_route -droute_end_iter 20`, `global_placement -initial_place_max_iter 20`, at most 40 floorplan
probes (read back from the logs by the tests); run_tool's time-out only guards a hang and says "time-out".
In reports/block.md (`python -m udvolt.block`): PASS; setup WNS 4.59 ns (tt), 4.37 ns (ss); hold WNS 4.14 ns (tt),
4.10 ns (ff). The shifters' outputs and some clamps they drive pass max_transition: those are UNMET.md's block- rows
(build/block/unmet_rows.md holds the rows a run found). The block instances every cell but the rival shifters
(issue 9's comparison cells: no Liberty, no conversion at the block's VDDL; STA could only black-box them)
and the sequential cells (no Liberty before issue 20, which puts them in the block).

Measured pinned to 2 cores (`taskset -c 0,1 .venv/bin/python -m pytest -q tests/test_block.py
tests/test_pin_access.py`, cells built, at 7579ac5): 77 s, of which the block (P&R, both DRC decks, LVS, STA, PNG) 61 s.

## Liberty (make lib)

lib/udvolt__<corner>.lib, one per `corners.LIBERTY` corner, written by `python -m udvolt lib` and
checked by `python -m udvolt libcheck` (both are `make lib`; `make test` runs it, and
tests/test_liberty.py fails if lib/ differs from what it regenerated). Every cell of the library is in
it, the level shifters included, but not the sequential cells (setup, hold and clock-to-Q are issue 20's);
the rival shifter topologies (issue 9, `rival` in library.py) are not there either:
they do not convert 0.4 V at the Liberty corners (udvolt_lscc_1 and udvolt_lsdiode_1 probed at tt and
ss: X stays low at the largest table load; both convert at 0.6 V at tt and ff), and one VDDL per
library cannot describe both them and the product shifters.

**Arcs.** Every state of the other inputs under which the output follows an input is an arc of its own
(`liberty.all_arcs`), written as its own `timing ()` and `internal_power ()` group with that state as
`when` ("A1&!A2"): a non-unate pin (xor2's A, mux2's S) gets its positive_unate and its negative_unate
groups, each with the states that give it, as the kit's Liberty splits them, and udvolt_a21oi_1's B1 three
negative_unate groups (A1A2 = 00, 01, 10). The rule is **every state written with its `when`, no default
arc**: a timer without case analysis takes the worst of a pin's groups; with it, the state's own. A
one-input cell (inverter, buffer, lsdcvs_1/2/4) has one group and no `when`.

**One task per cell and corner.** `characterise_job` (characterise/liberty.py) runs on the fan-out engine
(Fan-out (Dask), above): one ngspice session per window tried and one for the tables
(characterise/table_deck.py), each reading the kit's models once and holding a single instance of the
cell, every input on a PWL source of its own, every output on a load capacitor, each supply through a
sense source. Between transients the control loop changes the sources and the
load (`alter`), so every table point runs alone and ngspice's truncation-error control puts the time
points on that point's own edges (instances batched in one transient all step at the fastest edge among
them, and each pays for the slowest one's window).

**The history rule.** Every edge that a table holds, timing, internal power, pin capacitance, logic
cells and level shifters alike, **follows the opposite edge of the same input T_H earlier**: a table
point is one transient from DC with the input low (the other inputs held throughout), toggled every T_H,
high at t0, low at t0 + T_H and high again at t0 + 2 T_H; the fall (the second edge) and the last rise
(the third) are the table's, the first only sets the history. T_H is the cell's window at the corner
(below) and is written into the Liberty: `define (udvolt_history_ns, cell, float);` at library level and
`udvolt_history_ns : <T_H>;` in every cell with inputs. This is steady toggling, as a power tool assumes
when it multiplies an entry by the toggle rate. From DC, a node between series pfets that nothing drives
while the pin is high sits near VDDH (about 1.65 V in udvolt_nor3_1 between its pA and pB) and reaches
that only after 0.1-1 ms at rest; while the pin toggles it stays near 0.5-0.9 V, and udvolt_nor3_1's A
fall_power at tt is 0.0018 pJ toggling against 0.0047 pJ from DC. The from-DC energy of every held input
edge, the bound for a pin at rest, is measured too (the first edge of each transient, and one more
transient for the fall), integrated over its span of T_H like the table's edges but not held to their
settling rule (a node at rest creeps for up to a millisecond), and reported beside the table in
reports/liberty.md, not written to the Liberty.
The independent check simulates with the T_H each cell states and fails a table made with the other rule
(Independent Liberty check, below).

**The window.** T_H is the first of 10, 20, 40, 80 ns (a logic cell; `LOGIC_WINDOWS_NS`) or 64, 256,
1024 us (a level shifter; `SHIFTER_WINDOWS_US`) at which the table's corner points (smallest and largest
slew and load) of every arc, every held input edge at the smallest and largest slew and every pin's
capacitance edges all end each span with the output within 5 % of its rail and every energy settled
within half the limit below (`window_problem`). Each edge's span is T_H; the steps over a settled span
grow to T_H / 100 (`TMAX_DIVISOR`; a level shifter's to 1 us at most, `SHIFTER_TMAX_S`: ngspice's
smallest step is 1e-11 of the largest), so a longer window costs few time points. The tables' session does not run the trial's points again: it takes their results from the trial at its window (the same transients in the same circuit; tests/test_liberty.py holds the tables equal to those of a session that runs every point).

**Time steps.** ngspice's own truncation-error control (`.options` CHGTOL 1e-19 C, VNTOL 0.1 uV; the
default CHGTOL, 1e-14 C, exceeds a small cell's whole edge), ABSTOL 1e-15 A (the default, 1 pA, is a small cell's leakage).
A logic cell: the trapezoidal rule, RELTOL 2e-5, TRTOL 0.625, its transients at ABSTOL 1e-12 A (`LOGIC_METHOD`,
`LOGIC_RELTOL`, `LOGIC_TRTOL`, `LOGIC_TRAN_ABSTOL`: at 1e-15 A Newton's test on the supply's sense-source
current, whose round-off grows as the step shrinks, stopped runs);
a level shifter: Gear, RELTOL 1e-4, TRTOL 1 (`SHIFTER_METHOD`, `SHIFTER_TRTOL`; table_deck's RELTOL). The truncation-error control scales with RELTOL x TRTOL, so a logic cell steps as it did at RELTOL
1e-4 and TRTOL 0.125; the tighter RELTOL is Newton's, whose error at each time point (some 1e-4 of the
current at 1e-4) stayed in a charge summed over an edge: udvolt_xor2_1's B fall at ss, 3.2 aJ in a table line
whose largest is 220 aJ, moved 3 % with every step halved at RELTOL 1e-4, 1.3 % at 2e-5, and 0.1 % at 2e-5
run again at TRTOL / 8 (below; these figures, and the others in this paragraph and the next, from scratch
decks of single table points written from the characteriser's own, reports/liberty.md 'Time step: every
step halved'). Each input's source drives its pin through 1 Ohm (`R_IN_OHM`; 1e-15 s
with the gate): the source's current is then the resistor's, not the sum of the gate's capacitor currents,
whose round-off at a ramp's corner, in steps of 1e-22 s, outgrew Newton's test on it and stopped runs
("timestep too small"). The trapezoidal
rule integrates a capacitor's current on its own time points to exactly C times its voltage step, so a
falling output's energy, a small difference of coupled charges, converges where Gear's does not (Gear at
TRTOL 0.125 moved udvolt_nor3_1's A fall_power at tt by 1.1 %). A level shifter's steps grow to
microseconds over its settling supplies, where the trapezoidal rule leaves the currents ringing from step
to step (tails of +-3 fJ beyond leakage in udvolt_lsdcvs_1 at tt); Gear does not. A level shifter's input
ramps are cut in 4 straight pieces (`SHIFTER_RAMP_PIECES`), a time point at each corner: after a settled
span of 64 us Gear's first steps strode across a 0.47 ns ramp. No input has a corner on a level (a
corner is a breakpoint, where ngspice restarts at first order, and the trapezoidal rule's step-to-step
ripple the restart cuts off stayed in a charge summed across it: 5 % of udvolt_xnor2_1's A fall at tt).

**Energies near zero, run again.** A logic cell's energy below 0.3 of the largest magnitude in its table
line (`REFINE_FRACTION`: a falling output's energy, or a held pin's, that is what is left of charges stored
in and returned through the supply during the edge, as udvolt_nand2_1's A fall at ss, -9.5 aJ beside
1.7 fJ through VDDH) carries the truncation error of their trajectory, some 1e-4 of them, at its full
size; so does every entry of a table line whose largest is below 0.1 of its table's
(`REFINE_LINE_FRACTION`). Those table points (a few in a hundred) are run again in a session of their own
at RELTOL / 2 and TRTOL / 6 (the truncation-error control 12 times tighter, every step it takes 0.44 times
as long, and Newton's noise half: `refine_points`, `REFINE_RELTOL_DIVISOR`, `REFINE_TRTOL_DIVISOR`; at TRTOL
/ 27 ngspice stopped at a ramp's first corner), and their results replace the first session's.

**Charges.** Every energy and pin capacitance is a charge through a source over a span
(`table_deck.Deck.charge`). Under the trapezoidal rule a measure's INTEG: its trapezoidal sum is the
simulator's own, so a charge stored and returned cancels exactly. Under Gear it is not (the sum moved the
shifters' pin capacitance 1.5-7.7 % and their input-pin energies up to 187 % with every step halved), so a
level shifter's source currents each charge a 1 F integrator per edge (a B source from the edge on), which
Gear integrates as it does the cell's own charges; each end is read in two measures (a measure keeps 7
digits: an edge of tens of aJ rides on 1e-13 C of leakage over a 256 us span), and each input state's DC
power is kept as a vector of ngspice's const plot (a string keeps 6 digits). tests/test_table_deck_charge.py
holds both on a probe of known charges. `python -m udvolt bench step` characterises again with every step
halved: the maximum step halved and TRTOL divided by 8 (the second-order truncation error grows as the
step cubed), and holds every entry to the specification, [liberty] step_convergence (reports/liberty.md,
"Time step: every step halved"; CI runs it on udvolt_inv_1 at tt).

**Measures.** cell_rise/fall 50 % of the input swing to 50 % of VDDH, rise/fall_transition 20-80 % of
VDDH; every table point's output must end each span within 5 % of its rail, or no table is written.
**Energy**: what the supplies (VDDH, and VDDL on a shifter) deliver over the edge's span beyond the
instance's DC leakage in the state after the edge (an operating point per input state at the transients'
gmin), so that a pin's rise and fall add up to what a cycle draws beyond the leakage the Liberty's own
leakage tables give. A level shifter's beyond the transient's own current over the span's last fifth
instead (`Deck.tail_baseline`): its span of 64-1024 us carries 1e4-1e5 times an edge's energy in leakage,
and the transient's settled current sits some 1e-6 of it off the operating point's, differently at every
step size (udvolt_lsdcvs_en_2's A rise at ss, -44 aJ beside 0.83 pJ, moved 3 % with every step halved);
the two leakages agree to 1e-6, so the pair still adds up to a cycle's energy beyond the Liberty's
leakage. On a rising output less VDDH times the load's charge, C times its voltage step
over the span (the load's share, which the timer counts as switching power; the output's own step rather
than the full swing, so an output a hair short of its rail moves both charges alike). What the supplies
deliver over the span's fifth before the last beyond what they deliver over its last fifth (a current
still changing at the span's end) must then be no more than 0.2 % of the edge's energy (the load's share
included), or 60 aJ (`edge_settled`, gate `liberty-energy-settled`): a logic cell's table is refused where an edge has
not; a level shifter's is written, integrated to the span's end, marked `/* energy not settled ... */` on
the pin, and is an UNMET.md row (liberty-settle; at 9719393 every shifter settled within 64 or 256 us,
none is marked). What the
60 aJ admits, and the tables do not count: a node that a pfet pulls towards 0 ends in subthreshold
(udvolt_xor2_1's pm through MPC once X is low) and its current falls as 1/t for microseconds; the tables
count that creep up to the span's end only. **Input-pin power** (the kit's convention): the energy of the
pin's edges with every output held (the first state of the other inputs that blocks them, its `when`; 7
input slews, `udvolt_power_in_7`), the outputs unloaded; an input that no state blocks (inverter, buffer,
a plain shifter's A) has none, its energy being in the output arc's tables. **Pin capacitance**: the
charge into the pin over a 0.1 ns edge's span, after the history, over the swing (the other inputs at the
pin's first arc's state).

An edge's energy holds the charge its input couples into the supply rails, which the opposite edge
returns: one edge alone can be below zero (the kit's nand2_1 pin A rise_power is -0.0039 pJ at every
slew). The rule is the specification's, [liberty] power_pair_floor_pj: rise_power + fall_power of one arc
or one input pin, what a full cycle costs beyond C V^2 and the DC leakage, at least the floor (0 pJ) at
every table point. The lint holds every internal_power group to it, the outputs' and the input pins', the
floor read from the specification (`liberty_lint.power_pair_floor_pj`); a pair that cannot be summed (a
table missing, a value unreadable or short) fails too (`liberty-power-sign`). reports/liberty.md counts
the output power tables with an entry below zero beside the kit's own tt Liberty (the kit's: 1376 of
2592, 33 of them wholly below zero), as information.

**Leakage.** One DC operating point per input state at gmin 1e-19 S (`corners.LEAKAGE_GMIN_S`), then
again at 1e-21 S: every state within 1 %, or within 1e-6 nW (gate `liberty-leakage-gmin`), so the value
is the devices', not gmin's: at ngspice's default 1e-12 S, and even at the benches' 1e-15 S, gmin carried
as much current as the kit's smallest leakage entries (3.3e-6 nW). The 1e-6 nW: at ff/-40 an off device
passes about 1e-18 A, what gmin 1e-19 S carries at 10 mV, so the nodes between off devices in a stack sit
where gmin puts them, and a leakage of 1e-7 nW (udvolt_o21ai_1, every input low: 4.7e-7 against 6.1e-7 nW)
moves with it. Every other bench runs at gmin 1e-15 S (`corners.GMIN_S`, in `corners.spice_header`).

**max_capacitance.** Each output pin's is the load at which one of its rise or fall transitions, at any
input slew, reaches the library's max_transition (1.5 ns), read linearly between table loads as a timer
reads them and cut to the written digits; the largest table load where none does. The lint checks that no
transition table passes max_transition at or below it (`liberty-max-capacitance`).

Units ns, pF, V, nW, pJ. pg_pins VDDH/VSS (and VDDL on the shifters) with voltage_map VDDH, VDDL, VSS;
isolation cells `is_isolation_cell` with their enable and data pins; tap and fill `dont_touch`,
`dont_use`, `is_physical_only`. Every deck's results are cached outside the repo and the build, in
~/.cache/udvolt/lib (or $UDVOLT_CACHE/lib), under the SHA-256 of the extracted netlist (its elements in
a canonical order: Magic writes its capacitors in a different order on every run) and the deck (an
`.include` counted by its file name, so the key holds in any clone or build directory), so an unchanged
cell is not re-simulated, in this clone or the next.

Level shifters (udvolt_lsdcvs_1/2/4, udvolt_lsdcvs_en_1/2): `is_level_shifter`, `level_shifter_type LH`,
`input_voltage_range` and `output_voltage_range` at the corner's VDDL and VDDH, `std_cell_main_rail` on
the VDDH pg_pin, A with `related_power_pin VDDL` and `level_shifter_data_pin` (EN of the enabled
shifters is a VDDH pin). **The stated VDDL (voltage_map VDDL, `corners.CORNERS[...].vddl`) is 0.4 V at
tt_025C_1v80 and ss_100C_1v60 and 0.45 V at ff_n40C_1v95**: at ff/-40 with VDDH 1.95 V, 0.4 V does not
convert within 4 us at the largest load (X reaches 0.98 V); 0.45 V, the lowest 50 mV step that does, is
stated there. Since issue 17 X switches in about a nanosecond (0.36 ns at tt into 0.5 fF, 1.6 ns into 169 fF) after a delay of 70-1000 ns; its self-adapting pull-ups draw current for microseconds after, so its window is 64 us or more, its steps at most 1 us (`SHIFTER_TMAX_S`: ngspice's smallest step is 1e-11 of the largest, and a 17 ps input ramp after a 10 us step needed less). Internal power of a shifter is both supplies' energy
(written under related_pg_pin VDDH).

`libcheck`: our Liberty lint (besides names, table sizes and pins: no cell or pin defined twice, which
OpenSTA passes in silence, and every input pin's capacitance, rise and fall, above 0.5 fF, the kit's
smallest gate, and under 20 fF, or 50 fF for a VDDL data input: a shifter's A is 21 fF), then OpenSTA
(read, link a netlist instancing every cell in one chain,
report_checks; any warning or error fails), then the independent re-simulation of every cell at every
corner (Independent Liberty check, below), which replaced a re-simulation of one arc per cell at one table
point. Reported in reports/liberty.md (`make report`): every arc of every cell at one table point at every corner.

Cost: reports/ci_cost.md gives the CPU seconds of ngspice per logic and per level-shifter cell and corner, before and after this characteriser, from runs named there; the characteriser's accuracy against its own halved steps is in reports/liberty.md ("Time step: every step halved").

### Liberty keys: only what changed is characterised

lib/udvolt.keys.json holds, per cell and corner, the SHA-256 of every input that decides the cell's entries
(`udvolt.characterise.libkeys`): the extracted netlist (canonical order), the decks that can be written
before any simulation (the first window trial's; every later deck is a function of its results, the code and these
inputs), the kit's model files of the corner's section by content, ngspice's version line, the
characterisation and Liberty-writer code (`libkeys.CODE_FILES`), and what the library says of the cell (kind,
pins, the inputs that swing to VDDL, its Verilog model, its area) with the corner's section, temperature and
supplies. `make lib` rebuilds every cell's extraction and recomputes the keys; a cell and corner whose key
equals the committed one keeps its committed group of lib/*.lib verbatim, every other one is characterised.
A key that cannot be computed, a keys file that is missing or garbled, or a committed group that cannot be
found means the entry is characterised: nothing is reused on a guess. udvolt_inv_1 and udvolt_lsdcvs_1
(`liberty.ALWAYS_CHARACTERISED`: a logic cell and a level shifter) are characterised in full at every corner
on every run, keys or not, every deck simulated (never read back from the deck cache). Every freshly
characterised group is compared with the committed one entry by entry (gate `liberty-committed`,
`libkeys.tolerance`): each value within the simulator's repeatability of the committed one, relative to the
larger or, near zero, to 1 % of its line's largest magnitude (leakage: to 1 pA x 1.8 V, ngspice's abstol),
and the text around the values identical. The repeatability is measured (reports/ci_cost.md, 'Repeatability'):
the same decks run again give every entry identical; the same decks with ngspice's other linear solver, a
rounding-only change such as another host's arithmetic may make, leave every logic, isolation and tie entry
identical to the written five digits and move level-shifter entries by up to 0.68 % and their VDDL input's
capacitance by up to 1.94 %; so 2e-4 for logic, isolation and tie cells, 1 % and 2.5 % for the shifters.
Within it, the committed text stays; past it, the fresh one is written and the step fails, as it does when the
keys file changed. In CI, whose lib/ is the commit's, this is the
check that the committed lib/ equals what its sources give: a change to a cell lands with its regenerated
Liberty and keys (`make lib` writes them; commit them). `python -m udvolt libdiff OLD NEW [TOL]` compares two
sets of Liberty files (folders or git revisions) entry by entry and prints the largest move per entry kind.

### Independent Liberty check (libcheck)

`python -m udvolt libcheck` (after lint and OpenSTA) runs src/udvolt/verify/libresim.py on every cell of
every Liberty file at its corner and fails on any finding (model, coverage, a missing entry), deck that does
not finish or figure it cannot decide, and on any entry beyond its tolerance that is not an UNMET.md row:
each entry the whole library's run finds beyond tolerance is a row `libresim <corner> <cell> <entry>
<group>` (tests/test_liberty.py holds the rows equal to build/results/libresim.json, both ways), and a row
whose entry agrees again fails too. reports/liberty.md gives, per corner and entry kind, the largest
deviation the last run found, with its command and commit. The history an edge starts from is the
Liberty's own statement: every cell with an input pin states `udvolt_history_ns` (T_H, a user attribute
declared once by `define (udvolt_history_ns, cell, float)`; the lint requires both, gate `liberty-history`),
and both the characteriser and this check run every edge after the opposite edge of the same input T_H
earlier: the input rests at DC at its low level, the other inputs held throughout, and toggles every T_H,
the measured fall its second edge and the measured rise its third.
A cell without the attribute is a finding and is not simulated (`simulate` has no default rule: its
`history_ns` is required, the swapped rule, every edge from DC, only a test's `from_dc=True`), and a
re-simulation under another rule than the file states is a finding. The rule decides the held inputs'
energies: udvolt_nor3_1's pin A fall with C high is 0.00183 pJ 10 ns after its rise and 0.00475 pJ from
DC, far past the 15 % tolerance either way (tests/test_libresim.py). Before this rule every characteriser
edge started from DC, as this check's did, and the run at bfd489a (reports/liberty.md) found every entry of
every cell at every corner within its tolerance; under the rule, `python -m udvolt libcheck` on c666ffe's
lib/ (8 cores) found every entry of every cell at every corner within its tolerance too (1712 entries a
corner; the largest input-pin power 12.2 %, udvolt_nor3_2 C at ss). Before that, at 4bb0836, 44 rows: the input-pin fall_power of the cells
whose blocked input charges a node between series pfets (nor2, nor3, or2, a21oi B1, isohi A, nand3 B)
30-70 % apart, because the characteriser's fall followed its own rise; the enabled shifters' input-pin
energies; delays of xnor2_1 and nor3_2 3-4 % apart, from the same cause; and udvolt_lsdcvs_en_1's EN to
X fall_transition 5.4 % apart, from 80 ps steps around a 0.09 ns edge. It is written apart from the characteriser (it does not import
characterise/liberty.py) and shares only the extracted netlist, the kit's models and the corner table
(`corners.spice_header`), the ngspice runner and the Verilog model evaluator; its decks, stimulus and
measurement are its own: ngspice writes the input, output, pin-source and per-instance supply-source
waveforms with `wrdata`, and Python finds the threshold crossings (linear between samples) and integrates
(trapezoid). Simulation (`simulate_all`) and comparison (`compare`) are apart: the damage tests compare
damaged copies with one simulation. Results: build/results/libresim.json (per cell, corner and entry: the
Liberty value, the simulated one, the deviation, and every simulation); `python -m udvolt.verify.libresim
section` prints the section of reports/liberty.md.

- Against the Verilog model alone: each output's `function`; each timing group's `when` is one state of every
  other input under which the output follows `related_pin`, its `timing_sense` the model's there
  (`non_unate` is an error: the states split it), and a pin's groups cover every such state once; one output
  `internal_power` per timing group; each input pin's `internal_power` `when` a state that holds every output;
  one `leakage_power` per input state; the required tables of every group; `related_power_pin` VDDL on the
  shifters' data input.
- Simulated, from the file's own indices, at the smallest slew with the smallest load and the largest with the
  largest; every edge its own instance, every state of the other inputs (so a damaged `when` is looked up,
  never re-simulated). Each instance's switching input rests at DC at the level its measured edge ends at,
  moves to the other level at 0.1 ns and back T_H (the cell's `udvolt_history_ns`) later, both ramps of the
  point's slew; everything below is measured on that measured edge alone, from its own start, with the
  window after it (an output not at its rail when the measured edge starts fails the instance): delay (50 % of the input swing, VDDL for a shifter's A, to 50 % of VDDH),
  transition (20-80 % of VDDH; the input ramp's 20-80 % time is the slew index), internal energy (sum over
  VDDH and VDDL of V x the integral of the instance's own supply current, from the input edge to the end of a
  window in which the supplies have settled, less the final state's DC leakage over that time, less
  C_load x VDDH^2 where the output rises), the same for an input edge under each state that holds the outputs
  (input-pin power), DC leakage per input state (and their mean), and pin capacitance.
- Pin capacitance, this check's method: the charge the ideal input source delivers into the pin from the start
  of its measured ramp until the pin current has settled, over the swing, for every edge above (both table slews, every
  state of the other inputs, outputs loaded as in the timing runs); the Liberty's rise_capacitance
  (fall_capacitance, capacitance) must lie within the tolerance of the range of the rising (falling, all)
  values.
- Steps: the deck's own truncation-error control sets them (`.option chgtol=1e-18 trtol=1 method=gear`:
  ngspice's default chgtol of 10 fC lets every step grow to the maximum step, two points on a 15 ps edge), max
  step 100 ps for logic cells (windows 3 ns and 20 ns), 1/1000 of the window for level shifters (20 us),
  every output edge to hold at least 4 points; a window doubles (at most 3 runs) until every output has
  switched and every edge's energy in the last fifth of its window is under 2 % of its pair's larger internal
  energy, or its mean excess power under 2 % of the final leakage or 100 pW. Against fixed 0.5 ps steps at
  tt, smallest slew and load (udvolt_inv_1, buf_4, nor3_1, xor2_1, mux2_1): delays within 0.15 %,
  transitions 0.8 %, energies 0.8 %, capacitance 0.2 %; level shifters at 4000 steps per window against 1000:
  delays and transitions identical, energies within 0.1 %.

Tolerances (`libresim.KINDS`, gate `libresim-entry`, boundary cases in tests/gates.py), each the largest
deviation accepted, relative to the simulated value unless said: delay 3 % (this bench within 0.15 % of
fixed 0.5 ps steps), transition 5 % (the smallest load's 8-30 ps edges move most with the time points),
internal power 10 % and input-pin power 15 %, each of the larger of the edge pair's energies at that
point (a falling output's energy is near zero or negative; where two benches stop integrating a slow
subthreshold tail differs), leakage 10 % with a floor of 2 pW (ngspice's 1 pA abstol x 1.8 V),
capacitance 15 % outside the simulated range (where the charge stops counting differs: a level shifter's
internal nodes pull Miller charge through A for ~200 ns after its ramp). Each damage case fails by far
(tests/test_libresim.py, the damage catalogue).

Measured against the new characteriser (`UDVOLT_JOBS=3 python -m udvolt lib udvolt_buf_1 udvolt_buf_4 udvolt_inv_4 udvolt_inv_1 udvolt_mux2_1 udvolt_lsdcvs_1`, then
`libcheck` on them, at 6e6ae20; of the other cells asked for, udvolt_a21oi_1, xor2_1, nand2_1, nor2_1,
and2_1, isolo_1, lsdcvs_en_1 and tiehi got no table from it: its settling and gmin checks refused an
entry), largest deviation at any of the three corners: delay 0.37 %, transition 1.34 %, internal power
2.46 %, input-pin power 4.70 %, leakage 0.00 % (equal to five digits), capacitance 6.91 % (udvolt_lsdcvs_1
A, fall, tt): 192 entries per corner, none past its tolerance, no finding. The committed lib/ of bfb200c (the
old format) fails at every corner: 290 findings each (124 groups without `when` where the other inputs have
2 or 4 states, 160 states without a group, 6 `non_unate` groups: xor2_1, xnor2_1, mux2_1/2 S) and
113-219 entries past tolerance: leakage (states set by gmin: udvolt_nand3_2 A&B&!C at ff 0.030 nW in the file, 8.3e-6 nW simulated), the smallest load's
transitions (up to 48 %, the 25 ps max step: udvolt_buf_1), energies at the largest load (up to 83 %:
udvolt_lsdcvs_1, cut short; udvolt_inv_1's rise_power 28 %), input-pin energies (up to 106 %), the
shifters' A capacitance (24-33 %). Cost of the whole check, every cell at three corners (`UDVOLT_JOBS=2
taskset -c 4,5 python -m udvolt libcheck`, the machine's other cores busy, load about 6): 335 ngspice decks,
321 s wall, 560 s of ngspice CPU on 2 cores (the five level shifters 41 % of the decks' wall time); reports/liberty.md has
the figures per corner.

## Notes for users

- LVS of a lone cell: the VDDH n-well and the substrate carry body labels (VDDH, VSS) and are tied by
  the tap cells beside the cell; the tapped DRC checks every well is tapped (Magic nwell.4). Only those
  two labels may name unconnected pieces; the VDDL island carries no label, so its tie is checked by LVS.
- A cell with a VDDL island raises its VDDH well (bottom at 2.84 um, where the tap cell's n+ tap needs
  its well) over the whole cell except 0.42 um (half the minimum well width) at each end, where the well
  keeps the row's height so that a one-site tap or filler between two such cells leaves a legal well; it keeps the
  island half a well spacing from the VSS row edge, so it abuts any neighbour in any row orientation
  (the abutment array checks this).
- ngspice here is built with OpenMP; benches set OMP_NUM_THREADS=1 and run side by side instead.
- Every package named in the issues is served by PyPI at the pinned version; none was replaced.
