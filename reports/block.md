# Two-domain block: placed, routed and signed off

Written by `make block` (`python -m udvolt block`); every figure below comes from that run.
The design (tests/cases/block/mvtop.v, .upf) is generated from library.py: 12 chains from the low domain (VDDL) through a level shifter and an isolation clamp into the 1.8 V domain, with tie, tap and fill cells. Flow: src/udvolt/block/flow.tcl (plain OpenROAD).

**Result: PASS**

| what | value |
|---|---|
| core | 52.44 x 44.88 um, 11 rows; low domain 17 sites, gap 3 sites, top 94 sites |
| utilisation (cells incl. taps / core area, fillers excluded) | 70.18 % |
| detailed-route violations | 0 |
| wire length | 2260 um |
| check_power_grid | VDDH PASS, VDDL PASS, VSS PASS |
| Magic drc(full) on the merged GDS | 0 (-) |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 (-) |
| netgen LVS (VDDH, VDDL, VSS as pins) | match: Final result: Circuits match uniquely. . |
| detailed-route iterations (-droute_end_iter 20) | 4 |
| global placement: Nesterov iterations (initial place capped at 20) | 306 |
| floorplan probes (at most 40) | 1 |
| library cells not used | none |

## What the floorplan does about the real cells' FEOL

- The domains sit side by side (low on the left), with a gap of nwell.2a rounded up to sites, so the VDDL and VDDH n-wells never meet; nothing is placed in the gap.
- Every row ends in an end cap tap on both sides (tapcell -endcap_master; flow.tcl for any PD_LOW row tapcell leaves empty): cells whose diffusion or narrow n-well reach their edge had no neighbour at a domain edge (Magic diff/tap.8, nwell.1, nwell.4, LU.2/LU.3).
- Every shifter has a tap abutting it on both sides: a shifter beside a filler or another shifter had diffusions beyond a tap's latch-up reach (Magic LU.2/LU.3). Each slot column has its own VDDL strap.
- Two shifters facing each other across a shared VSS rail put their lvt implants closer than lvtn.2 (KLayout lvtn.1a/lvtn.2): the slots are in rows r with r % 4 in {0, 1} only (pairs share VDDH), two slots per row.
- pdngen does not draw a met2 stripe across the shifters' met2 VDDL pins; flow.tcl draws the straps and their via2/via3 stacks (met3 pad sized for met3.6) where a met4 VDDL stripe lies above.

## Timing against the spec

Spec: /work/shared/spec/signoff.toml (read by udvolt.spec); SDC written from it: mvtop.sdc (virtual clock; paths from en, in10, in11, in2, in3, in4, in5, in6, in7, in8, in9 at most the spec's crossing max_delay). OpenRCX with each corner's rules from the kit, one SPEF per corner; OpenSTA with the corner's Liberty, that SPEF and the SDC. Setup is signed off where the corner's checks hold setup, hold where they hold hold (minimum slack 0 / 0 ns).

| corner | Liberty | RC rules ($PDK_ROOT/...) | setup WNS (ns) | hold WNS (ns) | limits violated | OpenSTA/OpenRCX warnings, errors |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | udvolt__tt_025C_1v80.lib | sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre | 4.9238 | 4.1655 | none | 0 |
| ss_100C_1v60 | udvolt__ss_100C_1v60.lib | sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre | 4.5687 | not signed off here | none | 0 |
| ff_n40C_1v95 | udvolt__ff_n40C_1v95.lib | sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre | not signed off here | 4.1055 | none | 0 |

Gates: block-utilisation pass, block-drt pass, block-drc pass, block-lvs pass, block-power-grid pass, block-every-cell pass, block-setup-slack pass, block-hold-slack pass, block-sta-clean pass, block-design-limits pass

UNMET.md block- rows not violated in this run: block-max-transition iso1/X ff_n40C_1v95; block-max-transition iso11/X ff_n40C_1v95; block-max-transition iso11/X tt_025C_1v80; block-max-transition iso3/X ff_n40C_1v95; block-max-transition iso3/X tt_025C_1v80; block-max-transition iso6/X ff_n40C_1v95; block-max-transition iso6/X tt_025C_1v80; block-max-transition iso7/X tt_025C_1v80; block-max-transition iso9/X ff_n40C_1v95; block-max-transition ls0/X ff_n40C_1v95; block-max-transition ls0/X ss_100C_1v60; block-max-transition ls0/X tt_025C_1v80; block-max-transition ls1/X ff_n40C_1v95; block-max-transition ls1/X ss_100C_1v60; block-max-transition ls1/X tt_025C_1v80; block-max-transition ls10/X ff_n40C_1v95; block-max-transition ls10/X ss_100C_1v60; block-max-transition ls10/X tt_025C_1v80; block-max-transition ls11/X ff_n40C_1v95; block-max-transition ls11/X ss_100C_1v60; block-max-transition ls11/X tt_025C_1v80; block-max-transition ls2/X ff_n40C_1v95; block-max-transition ls2/X ss_100C_1v60; block-max-transition ls2/X tt_025C_1v80; block-max-transition ls3/X ff_n40C_1v95; block-max-transition ls3/X ss_100C_1v60; block-max-transition ls3/X tt_025C_1v80; block-max-transition ls4/X ff_n40C_1v95; block-max-transition ls4/X ss_100C_1v60; block-max-transition ls4/X tt_025C_1v80; block-max-transition ls5/X ff_n40C_1v95; block-max-transition ls5/X ss_100C_1v60; block-max-transition ls5/X tt_025C_1v80; block-max-transition ls6/X ff_n40C_1v95; block-max-transition ls6/X ss_100C_1v60; block-max-transition ls6/X tt_025C_1v80; block-max-transition ls7/X ff_n40C_1v95; block-max-transition ls7/X ss_100C_1v60; block-max-transition ls7/X tt_025C_1v80; block-max-transition ls8/X ff_n40C_1v95; block-max-transition ls8/X ss_100C_1v60; block-max-transition ls8/X tt_025C_1v80; block-max-transition ls9/X ff_n40C_1v95; block-max-transition ls9/X ss_100C_1v60; block-max-transition ls9/X tt_025C_1v80

## Cells

| cell | count |
|---|---|
| udvolt_a21oi_1 | 1 |
| udvolt_a21oi_2 | 1 |
| udvolt_and2_1 | 1 |
| udvolt_and2_2 | 1 |
| udvolt_buf_1 | 5 |
| udvolt_buf_2 | 5 |
| udvolt_buf_4 | 5 |
| udvolt_fill_1 | 27 |
| udvolt_fill_2 | 17 |
| udvolt_fill_4 | 70 |
| udvolt_inv_1 | 5 |
| udvolt_inv_2 | 5 |
| udvolt_inv_4 | 5 |
| udvolt_isohi_1 | 3 |
| udvolt_isohi_2 | 3 |
| udvolt_isolo_1 | 3 |
| udvolt_isolo_2 | 3 |
| udvolt_lsdcvs_1 | 2 |
| udvolt_lsdcvs_2 | 2 |
| udvolt_lsdcvs_4 | 2 |
| udvolt_lsdcvs_en_1 | 3 |
| udvolt_lsdcvs_en_2 | 3 |
| udvolt_mux2_1 | 1 |
| udvolt_mux2_2 | 1 |
| udvolt_nand2_1 | 1 |
| udvolt_nand2_2 | 1 |
| udvolt_nand3_1 | 1 |
| udvolt_nand3_2 | 1 |
| udvolt_nor2_1 | 1 |
| udvolt_nor2_2 | 1 |
| udvolt_nor3_1 | 1 |
| udvolt_nor3_2 | 1 |
| udvolt_o21ai_1 | 1 |
| udvolt_o21ai_2 | 1 |
| udvolt_or2_1 | 1 |
| udvolt_or2_2 | 1 |
| udvolt_tap | 72 |
| udvolt_tiehi | 2 |
| udvolt_tielo | 2 |
| udvolt_xnor2_1 | 1 |
| udvolt_xor2_1 | 1 |

## Run time

| step | s |
|---|---|
| views | 1.0 |
| floorplan | 0.6 |
| place_route | 36.3 |
| merge | 1.1 |
| magic_drc | 3.6 |
| klayout_drc | 6.0 |
| lvs | 2.5 |
| sta | 1.2 |
| png | 2.1 |
| total | 54.7 |

OpenROAD steps inside place_route: floorplan 0.03 s, tapcell 0.02 s, pdn 0.05 s, place 9.73 s, route 26.24 s, done 0.02 s

PNG of the routed block: mvtop.png in build/png/ (not committed).
