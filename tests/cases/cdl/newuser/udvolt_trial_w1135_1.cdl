* Trial (new-user) cell: an inverter whose pfet is W = 1.135 um, an odd number of 5 nm grid
* steps: its contacts' centre falls half a grid step off, and each contact must still keep
* licon.2 from the next.
.subckt udvolt_trial_w1135_1 A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.135 L=0.15 $domain=VDDH
.ends
