* Fill, 1 site(s): rails, well and implants only. No devices.
.subckt udvolt_fill_1 VDDH VSS
.ends
