* D latch, transparent while GATE is high (kit peer dlxtp_1). LVS reference written apart from the layout.
* GN = !GATE. Input transmission gate D -> M (n gate GATE, p gate GN); MB = !M; a small
* inverter MB -> FB and the feedback transmission gate FB -> M (n gate GN, p gate GATE)
* hold M while GATE is low; Q = !MB. The feedback gate opens as the input gate closes,
* so M is never left floating. Signal path n 0.65 / p 1.0 um, keeper n 0.42 / p 0.42 um.
.subckt udvolt_dlxtp_1 D GATE Q VDDH VSS
XMNG GN GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPG GN GATE VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMNT M GATE D VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPT M GN D VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMNM MB M VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPM MB M VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMNK FB MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPK FB MB VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNF M GN FB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPF M GATE FB VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNQ Q MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPQ Q MB VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
