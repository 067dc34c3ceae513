# Convert one GDS cell (and its subcells) to Magic .mag files.
# Inputs: udvolt_gds, udvolt_top, udvolt_out (directory for the .mag files).
udvolt_read_gds $udvolt_gds $udvolt_top
# every cell below the top, however deep
set todo [cellname list children $udvolt_top]
set all [list $udvolt_top]
while {[llength $todo]} {
    set c [lindex $todo 0]
    set todo [lrange $todo 1 end]
    if {[lsearch -exact $all $c] >= 0} continue
    lappend all $c
    foreach k [cellname list children $c] { lappend todo $k }
}
foreach c $all {
    load $c
    save [file join $udvolt_out $c]
}
load $udvolt_top
puts "udvolt wrote: $all"
