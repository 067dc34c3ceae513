* udvolt_lsdiode_1: the DCVS level shifter with the pMOS diode current limiters only, a RIVAL
* of udvolt_lsdcvs_1 (issue 9): cells/udvolt_lsdcvs_1.cdl without its pull-up boost circuits
* (MP5-MP8) and with a plain output inverter instead of the split-input buffer
* (An Ultra-Low Voltage Energy Efficient Level Shifter, Sec. II.A, Fig. 1). X = A; A swings 0..VDDL, X swings 0..VDDH.
* LVS reference written apart from the layout.
* Sized for a fair comparison: every device it keeps is lsdcvs_1's, same width, length and Vt
* (input inverter lvt n 1.7 / p 3.4, lvt input pair 5.1, limiter diodes 0.42, hvt latch pfets
* 0.42 / L = 1, output p 0.84 / n 0.42), so any difference in delay, energy or conversion range
* is the boost circuits' and the split buffer's.
* The output inverter sits on NH, not NHH: NH falls to VSS (MN1) and rises to near NHH, so the
* inverter sees nearly full swing; NHH only falls to NH + |Vt,MP1| and would leave the
* output pfet partly on (static current) while X is high. NH high is still about |Vtp| below
* VDDH, so the inverter draws static current while X is low.
* Measured at 4ec9e93 (make shifter-accept, extracted, 51.84 fF): without the boost nothing
* raises NLL as NH falls, MN1 at Vgs = 0.4 V cannot beat MP3, and 0.4 V converts at NO required
* corner (tt 280 nW, sf/-25 1.99 uW, fs/-25 5.6 nW, sf/125 21.3 uW drawn); 0.8 V converts at all
* four (tt rise 0.8 ns, fall 851 ns, 4.7 pJ). The acceptance reports it at 0.4 V and gates it at
* flow.RIVAL_VDDL = 0.8 V (README, Level shifter status).
* Lowest VDDL that converts (python -m udvolt shifter, extracted, 10 mV): 0.54 V tt/27, 0.47 V
* sf/-25, 0.66 V fs/-25, 0.41 V sf/125.
.subckt udvolt_lsdiode_1 A X VDDL VDDH VSS
* "an input inverter to provide differential low-voltage signals": AN = !A in VDDL
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 $domain=VDDL
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15 $domain=VDDL
* "A low-to-high (high-to-low) input signal A (AN) transition causes MN1 (MN2) to be switched ON (OFF) and ... the NH node starts to be discharged"
XMN1 NH A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
XMN2 NL AN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
* "Two p-MOS diodes (i.e. MP1 and MP2), acting as current limiters"
XMP1 NH NH NHH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP2 NL NL NLL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "the pull-up devices (i.e. MP3 and MP4) of the conventional DCVS structure", cross-coupled on NLL/NHH
XMP3 NHH NLL VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
XMP4 NLL NHH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
* plain output inverter on NH (NH = !A), lsdcvs_1's output devices
XMP9 X NH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 $domain=VDDH
XMN3 X NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
