# Merge the routed DEF with the cells' GDS in Magic (sky130A.magicrc) and write one GDS.
# Inputs (set by the wrapper): udvolt_gds_list udvolt_tech_lef udvolt_def udvolt_top udvolt_out
# Cells are read from their GDS, read-only, so the merged GDS carries them as drawn;
# the tech LEF gives the vias the DEF routing names.
gds readonly true
gds rescale false
foreach g $udvolt_gds_list {
    if {![file readable $g]} { error "cannot read GDS file $g" }
    gds read $g
}
lef read $udvolt_tech_lef
def read $udvolt_def
if {[lsearch -exact [cellname list allcells] $udvolt_top] < 0} {
    error "def read made no cell $udvolt_top"
}
load $udvolt_top
select top cell
gds write $udvolt_out
if {![file exists $udvolt_out]} { error "gds write made no $udvolt_out" }
puts "udvolt: merged $udvolt_top into $udvolt_out"
