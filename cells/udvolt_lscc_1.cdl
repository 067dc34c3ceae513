* udvolt_lscc_1: the conventional cross-coupled level shifter, a RIVAL of udvolt_lsdcvs_1
* (issue 9), as Conventional CMOS Level Shifter (Sec. IV.A, Fig. 1/2) describes it. X = A; A swings
* 0..VDDL, X swings 0..VDDH. LVS reference written apart from the layout.
* Sized for a fair comparison with udvolt_lsdcvs_1 on SKY130: every device it shares with
* lsdcvs_1 is that cell's device, so only the topology differs:
*  - the VDDL input inverter (lvt nfet 1.7, pfet 3.4 um) and the lvt input pair 5.1 um are
*    lsdcvs_1's (same input capacitance on A and the same pull-down strength at 0.4 V);
*  - the cross-coupled loads are lsdcvs_1's latch pfets MP3/MP4 (hvt, 0.42 / L = 1): the paper
*    asks for pull-downs "much larger than MP11, MP12", and at VDDL = 0.4 V a weak, long hvt
*    load is the only way a sub-threshold nfet can beat it;
*  - the output inverter has lsdcvs_1's output devices (p 0.84, n 0.42), so the same load sees
*    the same drive.
* What it lacks against lsdcvs_1 is the diode current limiters: the nfet at Vgs = VDDL fights the
* full-|Vgs| pfet latch. Measured at 4ec9e93 (make shifter-accept, extracted, 51.84 fF): 0.4 V
* converts at NO required corner (NH stays high: tt 579 nW of contention, sf/-25 982 nW, fs/-25
* 9.6 nW, sf/125 10.7 uW), nor on the schematic at tt (tests/test_rivals.py); 0.8 V converts at
* all four (tt 0.8/3.5 ns, 145 fJ). So the acceptance reports it at 0.4 V and gates it at
* flow.RIVAL_VDDL = 0.8 V (README, Level shifter status).
* Lowest VDDL that converts (python -m udvolt shifter, extracted, 10 mV): 0.60 V tt/27, 0.57 V
* sf/-25, 0.73 V fs/-25, 0.43 V sf/125.
.subckt udvolt_lscc_1 A X VDDL VDDH VSS
* "An inverted output of MN1 is provided to MN2": AN = !A in the VDDL domain (lsdcvs_1's inverter)
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 $domain=VDDL
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15 $domain=VDDL
* "Two NMOS transistors, MN1 and MN2": pull-downs driven by the input and its inverse
XMN1 NH A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
XMN2 NL AN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
* "employs cross-coupled PMOS loads": "positive feedback mechanism involving cross-coupled MP11 and MP12"
XMP1 NH NL VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
XMP2 NL NH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
* output inverter in VDDH on NH (NH = !A): lsdcvs_1's output devices
XMP9 X NH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 $domain=VDDH
XMN3 X NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
