# Two-domain block: placed, routed and signed off

Written by `make block` (`python -m udvolt block`); every figure below comes from that run.
The design (tests/cases/block/mvtop.v, .upf) is generated from library.py: 12 chains from the low domain (VDDL) through a level shifter and an isolation clamp into the 1.8 V domain, with tie, tap and fill cells. Flow: src/udvolt/block/flow.tcl (plain OpenROAD).

**Result: PASS**

| what | value |
|---|---|
| core | 47.84 x 40.80 um, 10 rows; low domain 18 sites, gap 3 sites, top 83 sites |
| utilisation (cells incl. taps / core area, fillers excluded) | 70.19 % |
| detailed-route violations | 0 |
| wire length | 1735 um |
| check_power_grid | VDDH PASS, VDDL PASS, VSS PASS |
| Magic drc(full) on the merged GDS | 0 (-) |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 (-) |
| netgen LVS (VDDH, VDDL, VSS as pins) | match: Final result: Circuits match uniquely. . |
| worst slack at tt (OpenSTA, udvolt__tt_025C_1v80.lib, parasitics from OpenRCX (mvtop.spef), 10 ns clock on I/O; paths from the low domain's inputs and the shifters' enable at most 5000 ns, half the shifter bench's 100 kHz period) | 9.2264 ns |
| cells not in that Liberty (black boxes: paths through them are not timed) | udvolt_lscc_1, udvolt_lscc_2, udvolt_lsdiode_1, udvolt_lsdiode_2 |
| library cells not used | none |

## What the floorplan does about the real cells' FEOL

- The domains sit side by side (low on the left), with a gap of nwell.2a rounded up to sites, so the VDDL and VDDH n-wells never meet; nothing is placed in the gap.
- Every row ends in an end cap tap on both sides (tapcell -endcap_master; flow.tcl for any PD_LOW row tapcell leaves empty): cells whose diffusion or narrow n-well reach their edge had no neighbour at a domain edge (Magic diff/tap.8, nwell.1, nwell.4, LU.2/LU.3).
- Every shifter has a tap abutting it on both sides: a shifter beside a filler or another shifter had diffusions beyond a tap's latch-up reach (Magic LU.2/LU.3). Each slot column has its own VDDL strap.
- Two shifters facing each other across a shared VSS rail put their lvt implants closer than lvtn.2 (KLayout lvtn.1a/lvtn.2): the slots are in rows r with r % 4 in {0, 1} only (pairs share VDDH), two slots per row.
- pdngen does not draw a met2 stripe across the shifters' met2 VDDL pins; flow.tcl draws the straps and their via2/via3 stacks (met3 pad sized for met3.6) where a met4 VDDL stripe lies above.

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
| udvolt_fill_1 | 28 |
| udvolt_fill_2 | 30 |
| udvolt_fill_4 | 48 |
| udvolt_inv_1 | 5 |
| udvolt_inv_2 | 5 |
| udvolt_inv_4 | 5 |
| udvolt_isohi_1 | 3 |
| udvolt_isohi_2 | 3 |
| udvolt_isolo_1 | 3 |
| udvolt_isolo_2 | 3 |
| udvolt_lscc_1 | 1 |
| udvolt_lscc_2 | 1 |
| udvolt_lsdcvs_1 | 2 |
| udvolt_lsdcvs_2 | 1 |
| udvolt_lsdcvs_4 | 1 |
| udvolt_lsdcvs_en_1 | 2 |
| udvolt_lsdcvs_en_2 | 2 |
| udvolt_lsdiode_1 | 1 |
| udvolt_lsdiode_2 | 1 |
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
| views | 0.5 |
| floorplan | 0.6 |
| place_route | 13.7 |
| merge | 0.6 |
| magic_drc | 2.3 |
| klayout_drc | 4.1 |
| lvs | 1.7 |
| sta | 0.3 |
| png | 1.6 |
| total | 25.4 |

OpenROAD steps inside place_route: floorplan 0.01 s, tapcell 0.01 s, pdn 0.02 s, place 0.17 s, route 13.27 s, done 0.02 s

PNG of the routed block: mvtop.png in build/png/ (not committed).
