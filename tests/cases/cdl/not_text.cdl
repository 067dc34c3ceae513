* Not text: a Latin-1 byte on line 2.
.subckt bad_inv A Y VDDH VSS µ
.ends
