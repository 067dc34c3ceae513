# Full Magic DRC of one cell, subcells included.
# Inputs: udvolt_gds, udvolt_top, udvolt_out (result file).
# The cell is flattened into a scratch cell first, so that errors inside
# subcells and between subcells are reported with top-level coordinates.
udvolt_read_gds $udvolt_gds $udvolt_top
set flat "${udvolt_top}__udvolt_drcflat"
flatten $flat
load $flat
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
# micrometres per Magic internal unit
set um [cif scale out]
set fh [open $udvolt_out w]
puts $fh "# udvolt magic drc: rule message <TAB> x1 y1 x2 y2 (um, top-cell coordinates)"
puts $fh "style [drc list style]"
set n 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        set c {}
        foreach v $b { lappend c [format %.4f [expr {$v * $um}]] }
        puts $fh "$why\t[join $c { }]"
        incr n
    }
}
puts $fh "total $n"
close $fh
puts "udvolt: drc count total = [drc listall count total], listed boxes = $n"
