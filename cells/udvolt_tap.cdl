* Well tap: n+ tap ties the n-well to VDDH, p+ tap ties the substrate to VSS. No devices.
.subckt udvolt_tap VDDH VSS
.ends
