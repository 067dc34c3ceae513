* Rising-edge D flip-flop (kit peer dfxtp_1), 22 devices. LVS reference written apart from the layout.
* CLKN = !CLK, CLKP = !CLKN. Master: transmission gate D -> M0 open while CLK is low
* (n gate CLKN, p gate CLKP); M1 = !M0; a clocked inverter M1 -> M0 (n CLKP, p CLKN)
* holds M0 while CLK is high. Slave: transmission gate M1 -> S0 open while CLK is high;
* S1 = !S0; a clocked inverter S1 -> S0 (n CLKN, p CLKP) holds S0 while CLK is low.
* Q = !S0 = D sampled at the rising edge. D drives the master gate directly (no input
* inverter: two devices fewer than the kit's 24).
.subckt udvolt_dfxtp_1 CLK D Q VDDH VSS
XMNC0 CLKN CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPC0 CLKN CLK VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMNC1 CLKP CLKN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPC1 CLKP CLKN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMNT0 M0 CLKN D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPT0 M0 CLKP D VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNM1 M1 M0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPM1 M1 M0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMNK1 M0 CLKP MN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNK0 MN M1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPK1 M0 CLKN MP VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPK0 MP M1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNT2 S0 CLKP M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPT2 S0 CLKN M1 VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNS1 S1 S0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPS1 S1 S0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNL1 S0 CLKN SN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNL0 SN S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPL1 S0 CLKP SP VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPL0 SP S1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNQ Q S0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPQ Q S0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
