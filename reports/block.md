# Two-domain block: placed, routed and signed off

Written by `make block` (`python -m udvolt block`).

**Result: FAIL (place and route stopped)**

The tools said:

    [ERROR DRT-0073] No access point for iso0/A (udvolt_isolo_1).
    [ERROR DRT-0073] No access point for iso1/A (udvolt_isolo_2).
    [ERROR DRT-0073] No access point for iso4/A (udvolt_isolo_1).
    [ERROR DRT-0073] No access point for iso5/A (udvolt_isolo_2).
    [ERROR DRT-0073] No access point for tc11/A0 (udvolt_mux2_2).
    Error: flow.tcl, 264 DRT-0073

Pins with fewer than 2 on-grid met1 access points (udvolt.verify.pin_access):

- udvolt_isohi_1.SLEEP: 1 on-grid met1 access point(s), need 2
- udvolt_isolo_1.A: 0 on-grid met1 access point(s), need 2
- udvolt_isolo_1.SLEEP: 1 on-grid met1 access point(s), need 2
- udvolt_isolo_2.A: 0 on-grid met1 access point(s), need 2
- udvolt_mux2_2.A0: 0 on-grid met1 access point(s), need 2
- udvolt_nand2_2.A: 1 on-grid met1 access point(s), need 2
- udvolt_nor2_2.A: 1 on-grid met1 access point(s), need 2

Run time: views 0.9 s, floorplan 0.5 s, place_route 8.2 s
