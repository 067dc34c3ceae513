* An inverter whose output is named VDDL: no VDDL-domain pfet takes its supply from
* it, so it is a signal on the supply's name (the layout would put it on the VDDL
* met2 bar, the LEF would call it POWER). Line 5 is the first device using it.
.subckt bad_inv A VDDL VDDH VSS
XMN VDDL A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP VDDL A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
