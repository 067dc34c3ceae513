# Two-domain block: placed, routed and signed off

Written by `make block` (`python -m udvolt block`); every figure below comes from that run.
The design (tests/cases/block/mvtop.v, .upf) is generated from library.py: 12 chains from the low domain (VDDL) through a level shifter and an isolation clamp into the 1.8 V domain, with tie, tap and fill cells. Flow: src/udvolt/block/flow.tcl (plain OpenROAD).

**Result: PASS**

| what | value |
|---|---|
| core | 48.30 x 40.80 um, 10 rows; low domain 18 sites, gap 3 sites, top 84 sites |
| utilisation (cells incl. taps / core area, fillers excluded) | 70.19 % |
| detailed-route violations | 0 |
| wire length | 1985 um |
| check_power_grid | VDDH PASS, VDDL PASS, VSS PASS |
| Magic drc(full) on the merged GDS | 0 (-) |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 (-) |
| netgen LVS (VDDH, VDDL, VSS as pins) | match: Final result: Circuits match uniquely. . |
| detailed-route iterations (-droute_end_iter 20) | 4 |
| global placement: Nesterov iterations (initial place capped at 20) | 323 |
| floorplan probes (at most 40) | 3 |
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
| tt_025C_1v80 | udvolt__tt_025C_1v80.lib | sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre | 4.5934 | 4.1382 | max-transition iso11/X 2.369 > 1.5; max-transition iso3/X 1.672 > 1.5; max-transition iso6/X 1.7177 > 1.5; max-transition iso7/X 1.858 > 1.5; max-transition ls0/X 81.7499 > 1.5; max-transition ls1/X 107.009 > 1.5; max-transition ls10/X 84.2691 > 1.5; max-transition ls11/X 104.6 > 1.5; max-transition ls2/X 79.7986 > 1.5; max-transition ls3/X 72.2361 > 1.5; max-transition ls4/X 92.9993 > 1.5; max-transition ls5/X 82.5525 > 1.5; max-transition ls6/X 105.412 > 1.5; max-transition ls7/X 79.7718 > 1.5; max-transition ls8/X 75.477 > 1.5; max-transition ls9/X 92.6354 > 1.5 | 0 |
| ss_100C_1v60 | udvolt__ss_100C_1v60.lib | sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre | 4.3672 | not signed off here | max-transition ls0/X 30.6947 > 1.5; max-transition ls1/X 40.0156 > 1.5; max-transition ls10/X 32.2047 > 1.5; max-transition ls11/X 39.7842 > 1.5; max-transition ls2/X 32.5361 > 1.5; max-transition ls3/X 29.6728 > 1.5; max-transition ls4/X 41.48 > 1.5; max-transition ls5/X 31.1909 > 1.5; max-transition ls6/X 39.8609 > 1.5; max-transition ls7/X 32.5199 > 1.5; max-transition ls8/X 30.0438 > 1.5; max-transition ls9/X 41.4427 > 1.5 | 0 |
| ff_n40C_1v95 | udvolt__ff_n40C_1v95.lib | sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre | not signed off here | 4.0954 | max-transition iso1/X 1.6614 > 1.5; max-transition iso11/X 1.9675 > 1.5; max-transition iso3/X 1.5358 > 1.5; max-transition iso6/X 1.502 > 1.5; max-transition iso9/X 1.7127 > 1.5; max-transition ls0/X 38.5909 > 1.5; max-transition ls1/X 77.2513 > 1.5; max-transition ls10/X 38.8055 > 1.5; max-transition ls11/X 77.2739 > 1.5; max-transition ls2/X 45.3454 > 1.5; max-transition ls3/X 58.7723 > 1.5; max-transition ls4/X 79.9199 > 1.5; max-transition ls5/X 38.6885 > 1.5; max-transition ls6/X 77.2627 > 1.5; max-transition ls7/X 45.3669 > 1.5; max-transition ls8/X 58.8023 > 1.5; max-transition ls9/X 79.9292 > 1.5 | 0 |

Gates: block-utilisation pass, block-drt pass, block-drc pass, block-lvs pass, block-power-grid pass, block-every-cell pass, block-setup-slack pass, block-hold-slack pass, block-sta-clean pass, block-design-limits pass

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
| udvolt_fill_1 | 31 |
| udvolt_fill_2 | 22 |
| udvolt_fill_4 | 52 |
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
| udvolt_tap | 62 |
| udvolt_tiehi | 2 |
| udvolt_tielo | 2 |
| udvolt_xnor2_1 | 1 |
| udvolt_xor2_1 | 1 |

## Run time

| step | s |
|---|---|
| views | 0.8 |
| floorplan | 0.6 |
| place_route | 26.0 |
| merge | 1.0 |
| magic_drc | 4.0 |
| klayout_drc | 7.3 |
| lvs | 3.0 |
| sta | 1.4 |
| png | 3.2 |
| total | 47.2 |

OpenROAD steps inside place_route: floorplan 0.02 s, tapcell 0.01 s, pdn 0.02 s, place 0.04 s, route 25.69 s, done 0.02 s

PNG of the routed block: mvtop.png in build/png/ (not committed).
