# Magic extraction for LVS: devices and connectivity, no parasitics.
# Inputs: udvolt_gds, udvolt_top, udvolt_out (SPICE netlist to write).
# Run with the workdir as current directory: the .ext files are written there.
udvolt_read_gds $udvolt_gds $udvolt_top
extract path [pwd]
extract no capacitance
extract no coupling
extract no resistance
extract all
# Extraction warnings (Magic's feedback) into the log, one "udvolt feedback:" line each
set nfb [feedback count]
puts "udvolt feedback count: $nfb"
for {set i 1} {$i <= $nfb} {incr i} {
    puts -nonewline "udvolt feedback: "
    feedback find $i
}
ext2spice lvs
ext2spice -o $udvolt_out
if {![file exists $udvolt_out]} {
    error "ext2spice wrote no netlist $udvolt_out"
}
