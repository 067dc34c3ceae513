* Fill, 2 site(s): rails, well and implants only. No devices.
.subckt udvolt_fill_2 VDDH VSS
.ends
