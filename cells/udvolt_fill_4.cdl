* Fill, 4 site(s): rails, well and implants only. No devices.
.subckt udvolt_fill_4 VDDH VSS
.ends
