# Udvolt

A layout synthesiser for dual-supply standard cells on SKY130. It reads a CDL
netlist whose devices carry a supply-domain tag (`$domain=VDDH` or
`$domain=VDDL`), folds each device to the row's diffusion height, orders the
fingers by Euler paths per domain and well, places them on laygo2 grids (or
plain gdstk rectangles when laygo2 is absent), routes in li1 and met1, and
writes GDS, a LEF abstract and a Magic layout. Every cell is checked with the
kit's own sign-off tools: Magic DRC (full style) and the KLayout deck
sky130A_mr.drc between tap cells and in an abutment array, netgen LVS against
the hand-written CDL, and ngspice on the Magic-extracted netlist at tt and ss.

## On a fresh machine

    make            # installs into .venv, builds every cell and view, runs every check, writes reports/
    make test       # the above, then the test suite (this is what CI runs: .ci/run)

Needs the tools this machine kind has where they lie: Magic, Netgen, KLayout,
ngspice and the sky130A kit at `$PDK_ROOT` (default `/opt/pdk`). Python 3.11;
the packages are pinned in pyproject.toml (laygo2 imports yaml without
declaring it, so PyYAML is listed).

## Targets

| target | what it rebuilds |
|---|---|
| `make cells` (= `lef`) | build/cells: GDS, per-cell LEF, Magic .mag, generator netlist; lef/udvolt.lef (committed); build/png; build/checks: each cell between two taps, and the abutment array |
| `make drc` | Magic `drc(full)` and KLayout sky130A_mr.drc (feol, beol, offgrid) on every tapped cell and the array |
| `make lvs` | Magic extraction and netgen (kit setup) against cells/*.cdl |
| `make sim` | Magic extraction with parasitic C, ngspice logic check at tt/25 C/1.8 V and ss/100 C/1.6 V, delay at 10 fF, and the same bench on the kit's hd cells |
| `make report` | reports/cells.md from build/results/*.json |

One cell from any CDL: `.venv/bin/python -m udvolt synth FILE.cdl CELL OUTDIR`.
`UDVOLT_BACKEND=gdstk` forces the plain gdstk placer path; `UDVOLT_JOBS=N` sets parallelism.

## Layout

- `src/udvolt/rules.py` reads the kit's rule table (Magic tech DRC section, KLayout deck) and layer map at run time;
  `template.py` holds the fixed 12-track template (4.08 um rows, 0.46 um site, 0.48 um met1 rails).
- Synthesiser, one module per step: `netlist.py` (CDL), `fold.py`, `euler.py`, `place.py`, `route.py`, `synth.py`;
  writers in `write/` (gds, lef, mag, png); checks in `verify/` (drc, klayout_drc, lvs, pex); benches in `characterise/sim.py`.
- `cells/`: hand-written CDL sources and Verilog models. `tests/cases/`: inputs the tests write themselves.
