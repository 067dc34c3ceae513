* A logic cell with no devices: synthesis refuses it at the .subckt line (2).
.subckt bad_inv A Y VDDH VSS
.ends
