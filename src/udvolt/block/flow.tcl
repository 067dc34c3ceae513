# udvolt block: two voltage domains placed and routed with plain OpenROAD.
#   openroad -exit flow.tcl      (in a work dir holding params.tcl, written by udvolt.block.run)
# params.tcl sets: tech_lef cells_lef verilog upf top tracks die core low_area gap
#   ls_places slot_taps ls_x tap_master tap_distance fill_masters rail_w density m4 m5 strap stop_after threads
#   drt_end_iter gpl_initial_iter (the counts that bound routing and placement: run.DRT_END_ITER, GPL_INITIAL_ITER)
# Facts this script leans on: ../shared/notes/openroad-two-domains.md (OpenROAD 26Q2).
source params.tcl
set_thread_count $threads
proc stamp {what} { puts "UDVOLT_STEP $what [clock milliseconds]" }
stamp start

read_lef $tech_lef
read_lef $cells_lef
read_verilog $verilog
link_design -hier $top
read_upf -file $upf
set_domain_area PD_LOW -area $low_area
initialize_floorplan -site $site -die_area $die -core_area $core -gap $gap
source $tracks
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]
proc um {v} { global dbu; return [expr {round($v * $dbu)}] }

# ---- the level shifters (VDDL cells) in their slots at the top domain's edge
# (x, y from udvolt.block.run: abutted pairs, so one met2 strap over the first
# slot crosses every VDDL bar), in the orientation of their row
proc row_at {y} {
  global block
  foreach row [$block getRows] {
    set o [$row getOrigin]
    if {[lindex $o 1] == $y && [string match "*PD_LOW*" [$row getName]] == 0} { return $row }
  }
  error "no top-domain row at y=$y"
}
foreach {inst x y} $ls_places {
  set row [row_at [um $y]]
  set i [$block findInst $inst]
  $i setOrient [$row getOrient]
  $i setLocation [um $x] [um $y]
  $i setPlacementStatus FIRM
}
stamp floorplan

# end caps (taps) at both ends of every row: at a domain edge no cell has a neighbour
tapcell -distance $tap_distance -tapcell_master $tap_master -endcap_master $tap_master
# the taps beside the shifters (after tapcell, which removes taps it finds);
# where tapcell already put a tap on that spot, it serves
set m_tap [[ord::get_db] findMaster $tap_master]
set k 0
foreach {x y} $slot_taps {
  set row [row_at [um $y]]
  set taken 0
  foreach inst [$block getInsts] {
    set bb [$inst getBBox]
    if {[$inst getPlacementStatus] ne "UNPLACED" && [$inst getPlacementStatus] ne "NONE"
        && [$bb yMin] == [um $y] && [$bb xMin] < [um $x] + [$m_tap getWidth] && [$bb xMax] > [um $x]} {
      set taken 1
    }
  }
  if {$taken} continue
  set i [odb::dbInst_create $block $m_tap "TAP_SLOT_[incr k]"]
  $i setOrient [$row getOrient]
  $i setLocation [um $x] [um $y]
  $i setPlacementStatus FIRM
}
puts "UDVOLT_SLOT_TAPS $k"
# tapcell leaves the region's rows (PD_LOW) empty: tap them the same way, at the
# row's start and then every tap_distance (alternate rows offset by half of it)
proc region_row_taps {row} {
  global block tap_master
  set bb [$row getBBox]
  set out {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $tap_master} continue
    set l [$inst getLocation]
    if {[lindex $l 1] == [$bb yMin] && [lindex $l 0] >= [$bb xMin] && [lindex $l 0] < [$bb xMax]} { lappend out $inst }
  }
  return $out
}
proc region_taps {} {
  global block tap_master tap_distance
  set m [[ord::get_db] findMaster $tap_master]
  set w [$m getWidth]
  set n 0
  foreach row [$block getRows] {
    if {![string match "*PD_LOW*" [$row getName]]} continue
    # a row that already holds a tap (should tapcell learn regions) is left alone
    if {[llength [region_row_taps $row]] > 0} continue
    set site [[$row getSite] getWidth]
    set bb [$row getBBox]
    set k [regexp -inline {ROW_(\d+)_} [$row getName]]
    set odd [expr {[lindex $k 1] % 2}]
    set step [expr {round($tap_distance * 1000 / $site) * $site}]
    # the row's two ends (end caps) and taps in between
    set xs [list [$bb xMin] [expr {[$bb xMax] - $w}]]
    set x [expr {[$bb xMin] + ($odd ? ($step / 2 / $site) * $site : $step)}]
    for {} {$x + 2 * $w <= [$bb xMax]} {incr x $step} { lappend xs $x }
    foreach x [lsort -unique -integer $xs] {
      set i [odb::dbInst_create $block $m "TAP_LOW_[incr n]"]
      $i setOrient [$row getOrient]
      $i setLocation $x [$bb yMin]
      $i setPlacementStatus FIRM
    }
  }
  return $n
}
puts "UDVOLT_REGION_TAPS [region_taps]"

# ---- supplies: pins to nets, then the low domain's VDDH pins onto VDDL.
# add_global_connection -region does nothing here (the UPF group does not fill
# the region), and global_connect never overrides a connection: gconn moves them.
foreach n {VDDH VDDL VSS} {
  if {[$block findNet $n] eq "NULL"} {
    set net [odb::dbNet_create $block $n]
    $net setSpecial
    $net setSigType [expr {$n eq "VSS" ? "GROUND" : "POWER"}]
  }
}
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set low_box [list [um [lindex $low_area 0]] [um [lindex $low_area 1]] [um [lindex $low_area 2]] [um [lindex $low_area 3]]]
proc gconn {} {
  global block low_box
  set vddl [$block findNet VDDL]
  set n 0
  foreach inst [$block getInsts] {
    set bb [$inst getBBox]
    if {[$bb xMin] < [lindex $low_box 0] || [$bb xMax] > [lindex $low_box 2]} continue
    if {[$inst getPlacementStatus] eq "NONE" || [$inst getPlacementStatus] eq "UNPLACED"} continue
    set it [$inst findITerm VDDH]
    if {$it eq "NULL"} continue
    if {[$it getNet] ne "NULL" && [[$it getNet] getName] eq "VDDL"} continue
    $it disconnect
    $it connect $vddl
    incr n
  }
  return $n
}
proc inst_area {} {
  global block
  set a 0.0
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m getType] eq "CORE_SPACER"} continue
    set a [expr {$a + double([$m getWidth]) * [$m getHeight]}]
  }
  return $a
}
set core_a [expr {double([um [lindex $core 2]] - [um [lindex $core 0]]) * ([um [lindex $core 3]] - [um [lindex $core 1]])}]
puts "UDVOLT_UTIL [format %.4f [expr {[inst_area] / $core_a}]] taps [llength [lsearch -all -inline [lmap i [$block getInsts] {[$i getMaster] getName}] $tap_master]]"
stamp tapcell
if {$stop_after eq "tapcell"} { exit }

# ---- power grid: one grid per domain (met1 rails, met4, met5); VDDL reaches the
# shifters through a met2 strap on a met4 VDDL stripe of the top grid
set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL
set_voltage_domain -name LOW -region PD_LOW -power VDDL -ground VSS
proc m4 {grid nets off} {
  global m4
  add_pdn_stripe -grid $grid -layer met4 -width [dict get $m4 width] -pitch [dict get $m4 pitch] \
    -spacing [dict get $m4 spacing] -offset $off -nets $nets
}
proc m5 {grid nets} {
  global m5
  add_pdn_stripe -grid $grid -layer met5 -width [dict get $m5 width] -pitch [dict get $m5 pitch] \
    -spacing [dict get $m5 spacing] -offset [dict get $m5 offset] -nets $nets
}
define_pdn_grid -name top -voltage_domains CORE -pins {met5}
add_pdn_stripe -grid top -layer met1 -width $rail_w -followpins -nets {VDDH VSS}
m4 top {VDDL VDDH VSS} [dict get $m4 top_offset]
m5 top {VSS VDDL VDDH}
add_pdn_connect -grid top -layers {met1 met4}
add_pdn_connect -grid top -layers {met4 met5}
define_pdn_grid -name low -voltage_domains LOW -pins {met5}
add_pdn_stripe -grid low -layer met1 -width $rail_w -followpins -nets {VDDL VSS}
m4 low {VDDL VSS} [dict get $m4 low_offset]
m5 low {VSS VDDL}
add_pdn_connect -grid low -layers {met1 met4}
add_pdn_connect -grid low -layers {met4 met5}
pdngen

# each grid is clipped to its domain: join same-net, same-y met5 straps across the gap
proc bridge_met5 {} {
  global block tech
  set m5l [$tech findLayer met5]
  set n 0
  foreach name {VSS VDDL VDDH} {
    set net [$block findNet $name]
    set boxes {}
    foreach sw [$net getSWires] {
      foreach b [$sw getWires] {
        if {[$b isVia] || [$b getTechLayer] ne $m5l} continue
        lappend boxes [list [$b yMin] [$b yMax] [$b xMin] [$b xMax]]
      }
    }
    set boxes [lsort -integer -index 2 $boxes]
    set sw [lindex [$net getSWires] 0]
    foreach a $boxes {
      foreach b $boxes {
        if {[lrange $a 0 1] ne [lrange $b 0 1] || [lindex $b 2] <= [lindex $a 3]} continue
        # b is right of a on the same y: join when nothing of this net lies between
        set between 0
        foreach c $boxes {
          if {[lrange $c 0 1] eq [lrange $a 0 1] && [lindex $c 2] > [lindex $a 2] && [lindex $c 2] < [lindex $b 2]} { set between 1 }
        }
        if {$between} continue
        odb::dbSBox_create $sw $m5l [lindex $a 3] [lindex $a 0] [lindex $b 2] [lindex $a 1] STRIPE
        incr n
      }
    }
  }
  return $n
}
puts "UDVOLT_BRIDGES [bridge_met5]"

# the VDDL strap: pdngen does not draw a met2 stripe across the shifters' met2
# pins (26Q2), so it is drawn here: met2 over the slot column, through every
# shifter's VDDL bar, joined to the top grid's met4 VDDL stripe above it by
# via2 + via3 stacks (kit vias M2M3_PR, M3M4_PR) on a met3 pad, one per row
proc vddl_strap {} {
  global strap
  set n 0
  foreach x [dict get $strap xs] { incr n [vddl_strap_at [um $x]] }
  return $n
}
proc vddl_strap_at {xc} {
  global block tech strap ls_places row_h
  set net [$block findNet VDDL]
  set sw [lindex [$net getSWires] 0]
  set hw [expr {[um [dict get $strap width]] / 2}]
  set ys {}
  foreach {inst x y} $ls_places { lappend ys [um $y] }
  set y0 [tcl::mathfunc::min {*}$ys]
  set y1 [expr {[tcl::mathfunc::max {*}$ys] + [um $row_h]}]
  set m2 [$tech findLayer met2]
  set m3 [$tech findLayer met3]
  set m4 [$tech findLayer met4]
  odb::dbSBox_create $sw $m2 [expr {$xc - $hw}] $y0 [expr {$xc + $hw}] $y1 STRIPE
  # the met4 VDDL stripe above (pdngen trims it to its met5 vias)
  set s4 {}
  foreach s [$net getSWires] {
    foreach w [$s getWires] {
      if {![$w isVia] && [$w getTechLayer] eq $m4 && [$w xMin] <= $xc - $hw && [$w xMax] >= $xc + $hw} {
        set s4 [list [$w yMin] [$w yMax]]
      }
    }
  }
  if {$s4 eq {}} { error "no met4 VDDL stripe over the VDDL strap at x=$xc" }
  set v2 [$tech findVia M2M3_PR]
  set v3 [$tech findVia M3M4_PR]
  # the met3 pad covers both vias' met3 and meets met3's minimum area
  set half 0
  foreach v [list $v2 $v3] {
    foreach b [$v getBoxes] {
      if {[$b getTechLayer] eq $m3} { set half [expr {max($half, -[$b yMin], [$b yMax])}] }
    }
  }
  set pitch [um [dict get $strap cut_pitch]]
  set pad [expr {max(2 * $half, [um [dict get $strap pad]])}]
  set n 0
  for {set yc [expr {$y0 + [um $row_h] / 2}]} {$yc < $y1} {incr yc [um $row_h]} {
    # the middle of each row (clear of the rails), where the met4 stripe lies over the strap
    if {$yc - $pad < [lindex $s4 0] || $yc + $pad > [lindex $s4 1]} continue
    odb::dbSBox_create $sw $m3 [expr {$xc - $hw}] [expr {$yc - $pad / 2}] [expr {$xc + $hw}] [expr {$yc + $pad / 2}] STRIPE
    foreach dx [list [expr {-$pitch / 2}] [expr {$pitch / 2}]] {
      odb::dbSBox_create $sw $v2 [expr {$xc + $dx}] $yc STRIPE
      odb::dbSBox_create $sw $v3 [expr {$xc + $dx}] $yc STRIPE
      incr n
    }
  }
  if {$n == 0} { error "the VDDL strap found no place for a via stack" }
  return $n
}
stamp pdn

# ---- placement
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density $density -initial_place_max_iter $gpl_initial_iter
detailed_placement
check_placement -verbose
filler_placement $fill_masters
puts "UDVOLT_GCONN [gconn]"
# after check_placement, which counts a same-net strap over a pin as a blocked layer
puts "UDVOLT_STRAP [vddl_strap]"
stamp place

# ---- routing
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc drc.rpt -droute_end_iter $drt_end_iter
stamp route

foreach n {VDDH VDDL VSS} {
  if {[catch {check_power_grid -net $n} err]} {
    puts "UDVOLT_PG $n FAIL $err"
  } else {
    puts "UDVOLT_PG $n PASS"
  }
}
# one pin shape per supply in the sign-off DEF: pdngen pins every met5 strap, and
# Magic would join same-named labels, hiding a supply split in two; with one
# label, a piece not connected by metal becomes a net of its own and LVS sees it
foreach n {VDDH VDDL VSS} {
  foreach bt [[$block findNet $n] getBTerms] {
    set pins [$bt getBPins]
    foreach bp [lrange $pins 1 end] { odb::dbBPin_destroy $bp }
  }
}
write_def $top.def
write_db $top.odb
stamp done
puts UDVOLT_FLOW_DONE
