* VDDL-domain pfets against the island's height (tests/test_place_compact.py).
* udvolt_t_vddl_inv: the common 0.64 um inverter pfet, taller than the usual
* island finger and too narrow to fold: the island must grow. A VDDH inverter
* after it gives the cell its VDDH pin.
.subckt udvolt_t_vddl_inv A X VDDL VDDH VSS
XMP AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDL
XMN AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMP2 X AN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMN2 X AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
* udvolt_t_vddl_wide: 1.28 um folds into two 0.64 um fingers.
.subckt udvolt_t_vddl_wide A X VDDL VDDH VSS
XMP AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 $domain=VDDL
XMN AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMP2 X AN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMN2 X AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
* udvolt_t_vddl_odd: 0.8 um fits no island: one finger is too tall, two are too narrow.
.subckt udvolt_t_vddl_odd A X VDDL VDDH VSS
XMP AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.8 L=0.15 $domain=VDDL
XMN AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMP2 X AN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMN2 X AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
