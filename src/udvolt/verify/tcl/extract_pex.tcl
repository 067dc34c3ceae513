# Magic extraction with parasitic capacitance (no resistance), for simulation.
# Inputs: udvolt_gds, udvolt_top, udvolt_out (SPICE netlist to write);
# optional udvolt_scale (on/off, default off: geometry in um, no .option scale).
udvolt_read_gds $udvolt_gds $udvolt_top
extract path [pwd]
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice default
if {![info exists udvolt_scale]} { set udvolt_scale off }
ext2spice scale $udvolt_scale
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o $udvolt_out
if {![file exists $udvolt_out]} {
    error "ext2spice wrote no netlist $udvolt_out"
}
