* udvolt_lsdcvs_1 as it was before issue 17 (commit a4c9f86): the split buffer MP9/MN3 drives X itself.
* A bench fixture (tests/test_fanout.py): the slow output whose fan-out burns.
* split-input output buffer (An Ultra-Low Voltage Energy Efficient Level Shifter, Sec. II.A, Fig. 1, Table I),
* re-sized for SKY130. X = A; A swings 0..VDDL, X swings 0..VDDH.
* LVS reference written apart from the layout. Sizes: make sweep, the
* corner-aware search (reports/level_shifter_sizing.md) on this schematic with every device
* folded as drawn, each candidate judged at tt/27, sf/-25, fs/-25 and sf/125 at once
* (0.4 V, 54 fF, 100 kHz and a 50 us held step). No candidate of the 78 settles within 5 us
* at fs/-25 (best 31 us) or at sf/-25 together with tt/27; this one is the search's best
* (fails 2 of 4: sf/-25 and fs/-25, the closest worst corner) and meets tt/27 (X1: 4.4 us,
* 244 fJ, 0.25 nW on the schematic). Choices: lvt input pair 6 x 0.85 um (MN1 must discharge
* NH at fs/-25 with Vgs = VDDL); plain-Vt limiter diodes (hvt ones pass sf/-25 but not tt);
* plain-Vt boost switches (MP8 mirrors MP1's drop: an hvt MP8 barely turns on); the VDDL
* inverter with an lvt nfet 2 x 0.85 and a pfet 3.4 um (AN must fall at fs/-25 and rise
* at sf/-25; at sf/-25 its pfet still needs ~9 us, the blocked corner's evidence).
.subckt lsdcvs_split_x A X VDDL VDDH VSS
* "an input inverter to provide differential low-voltage signals": AN = !A in VDDL;
* lvt nfet (a plain one sinks 0.6 pA at fs/-25: AN would take ~1 ms to fall), pfet 3.4 um
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 $domain=VDDL
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15 $domain=VDDL
* "A low-to-high (high-to-low) input signal A (AN) transition causes MN1 (MN2) to be switched ON (OFF) and ... the NH node starts to be discharged"
XMN1 NH A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
XMN2 NL AN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
* "Two p-MOS diodes (i.e. MP1 and MP2), acting as current limiters"; "NH and NHH nodes, whose voltage values differ from the voltage drop (VD) on MP1"
XMP1 NH NH NHH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "MP2 which forms a voltage divider to keep the node NLL at a voltage higher than GND"
XMP2 NL NL NLL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "the pull-up devices (i.e. MP3 and MP4) of the conventional DCVS structure"; "|VGS| of MP3 is reduced" as NLL stays above GND: MP3 gate on NLL
XMP3 NHH NLL VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
* cross-coupled partner: "causing MP3 to be completely turned OFF"; "the pull-up of the right branch is now weakened due to the reduced |VGS| of MP4": MP4 gate on NHH
XMP4 NLL NHH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
* "two pull-up boost circuits were introduced in parallel to the pull-up devices": left boost, diode MP5 into NHH
XMP5 NHH NHH BL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* left boost switch MP6, turned on as NL discharges (mirror of the right branch)
XMP6 BL NL VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "the pull-up boost of the right branch turns OFF (i.e. the MP7 diode becomes OFF)": diode MP7 into NLL, "NLL ... charged towards the VDDH-VD,MP7"
XMP7 NLL NLL BR VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "As NH discharges through MN1, the pull-up boost of right branch turns ON": switch MP8 gated by NH
* (the text names NH; NHH would not turn it on before MP3 is beaten: searched, sw_gate nn);
* plain Vt, so that MP1's drop turns it on (MP1/MP8 act as a mirror)
XMP8 BR NH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "The output buffer is driven in a split way by NH and NHH nodes": pull-up MP9 on NHH, pull-down MN3 on NH
XMP9 X NHH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 $domain=VDDH
XMN3 X NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
