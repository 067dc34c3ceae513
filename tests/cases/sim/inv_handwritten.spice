* An inverter netlist written in the style of a Magic extraction (um, no scale),
* written for the udvolt characterisation tests.  Port order deliberately
* not A Y VDDH VSS.
.subckt udvolt_inv_hw VSS A VDDH Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VDDH VDDH sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VSS 0.35f **FLOATING
C1 A VSS 0.2f
.ends

* Tie cell: gate-tied devices hold HI at VDDH and LO at VSS.
.subckt udvolt_tie_hw HI LO VDDH VSS
X0 LO nh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 nh nl VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 HI nl VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 nl nh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* Tap cell: only well/substrate ties, no devices.
.subckt udvolt_tap_hw VDDH VSS
.ends
