# Shared procedures for udvolt's Magic scripts (sourced by the generated wrapper).

# Read a GDS file and load its cell $top; fail if the file or the cell is absent.
# (Magic's search path holds the kit's .mag libraries: "load" of a name that the
# GDS lacks would silently open a kit cell or create an empty one.)
proc udvolt_read_gds {gds top} {
    if {![file readable $gds]} {
        error "cannot read GDS file $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "cell $top is not in $gds (cells: [cellname list allcells])"
    }
    load $top
    select top cell
}

# Does the loaded cell instantiate any subcell?
proc udvolt_has_subcells {top} {
    return [expr {[llength [cellname list children $top]] > 0}]
}
