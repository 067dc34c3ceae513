* Trial (new-user) cell: gates tied to the supplies. A starved inverter, Y = !A: the pull-down
* runs through an nfet whose gate is tied to VDDH and the pull-up through a pfet whose gate is
* tied to VSS (both always on). The tied gates must be routed to their rails: left floating the
* cell is DRC-clean and fails LVS.
.subckt udvolt_trial_tied_1 A Y VDDH VSS
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB N1 VDDH VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA Y A P1 VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB P1 VSS VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
