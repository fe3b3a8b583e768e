# ebd_block: place and route the delay-line block with OpenROAD. Run from the project's root (make block):
#
#   EBD_SRC=build/block/src EBD_LEF=build/lef EBD_OUT=build/block EBD_THREADS=8 EBD_COMMIT=<commit> \
#     openroad -no_init -exit block/flow.tcl
#
# EBD_SRC holds the generated netlist ebd_block.v and the settings library.tcl, tracks.tcl, tapcell.tcl,
# pdn.tcl and fills.tcl (python -m ebbdelay.block.netlist / ebbdelay.block.settings); EBD_LEF the site LEF
# and each cell's LEF. Writes EBD_OUT/ebd_block.odb, ebd_block.def, report.txt (key = value lines that
# python -m ebbdelay.block.report reads), drt.rpt (the detailed router's violations) and antenna.rpt.
# Every step that fails stops the flow with an error naming it; nothing is skipped. Limits are counts:
# the router's iterations are its own default count, its threads EBD_THREADS; nothing is timed out.

set ebd_start [clock milliseconds]
foreach name {EBD_SRC EBD_LEF EBD_OUT EBD_THREADS EBD_COMMIT PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "block/flow.tcl: the environment variable $name is not set" }
}
set src $::env(EBD_SRC)
set out $::env(EBD_OUT)
file mkdir $out
# A run that stops leaves no output of an earlier run behind.
file delete -force $out/ebd_block.odb $out/ebd_block.def $out/report.txt $out/drt.rpt $out/antenna.rpt
foreach f {library.tcl tracks.tcl tapcell.tcl pdn.tcl fills.tcl ebd_block.v} {
  if {![file readable $src/$f]} { error "block/flow.tcl: $src/$f is missing: run python -m ebbdelay.block.settings and .netlist" }
}
source $src/library.tcl
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach f [concat [list $tech_lef $::env(EBD_LEF)/$ebd_site.lef] [lmap c $ebd_cells {string cat $::env(EBD_LEF)/$c.lef}]] {
  if {![file readable $f]} { error "block/flow.tcl: $f is missing: run make views" }
  read_lef $f
}
read_verilog $src/ebd_block.v
link_design $ebd_top
set_thread_count $::env(EBD_THREADS)
# Every input of every cell on a net: a pin of the LEF that the netlist leaves open would pass LVS open in
# both netlists, so it stops the flow here, named.
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] in {POWER GROUND} || [$mterm getIoType] eq "OUTPUT"} continue
    if {[$iterm getNet] eq "NULL"} {
      error "block/flow.tcl: [$inst getName] ([[$inst getMaster] getName]) pin [$mterm getName] is on no net of $src/ebd_block.v"
    }
  }
}

# Floorplan: a core twice as wide as high (room for the tap ladder's steps in one row pair) at a fixed 62 % of
# the netlist's cell area (62 % since ebd_pdly2_1: at 60 % its larger cells left 64 % after placement, taps in),
# its corner on the two lowest layers' tracks.
set ebd_target_utilisation 62
initialize_floorplan -utilization $ebd_target_utilisation -aspect_ratio 0.5 -core_space $ebd_core_space -site $ebd_site
source $src/tracks.tcl

set db [ord::get_db]
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set site_w [expr {round($ebd_site_width * $dbu)}]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
set core_x [lindex [[lindex $rows 0] getOrigin] 0]
set row_sites [[lindex $rows 0] getSiteCount]
if {[llength $rows] < 4} { error "block/flow.tcl: the core has [llength $rows] rows; the block needs at least 4" }

# Each row's VDD edge: the top for R0, the bottom for MX (flipped).
proc vdd_on_top {row} {
  set o [$row getOrient]
  if {$o eq "R0"} { return 1 }
  if {$o eq "MX"} { return 0 }
  error "block/flow.tcl: row [$row getName] has orientation $o, neither R0 nor MX"
}

# {row index: [list {left right} ...]} in sites of every instance of the tap master.
proc taps_by_row {} {
  global block rows core_x site_w ebd_tap_master
  set found [dict create]
  set ys [lmap r $rows {lindex [$r getOrigin] 1}]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $ebd_tap_master} continue
    lassign [$inst getLocation] x y
    set r [lsearch -exact $ys $y]
    if {$r < 0} { error "block/flow.tcl: tap [$inst getName] at y = $y lies on no row" }
    set left [expr {($x - $core_x) / $site_w}]
    dict lappend found $r [list $left [expr {$left + [[$inst getMaster] getWidth] / $site_w}] [$inst getName]]
  }
  return $found
}

# The ladder: in one row pair that shares an NWell and in one that shares the substrate, a tap in the lower
# row and one in the upper row at each diagonal offset -4 .. +4 sites (upper minus lower). Each step keeps
# ebd_ladder_clear_sites clear of every other tap in its two rows and the rows beside them, and of the rows'
# ends, so the kit's DRC judges each step alone. Positions avoid the taps that tapcell puts down: a first
# tapcell run is read and ripped up, the ladder is placed FIRM (DEF FIXED), and tapcell runs again around it.
set ladder_offsets {-4 -3 -2 -1 0 1 2 3 4}
source $src/tapcell.tcl
set planned [taps_by_row]
tapcell_ripup -tap_prefix TAP_ -endcap_prefix PHY_
set tap_sites [expr {[[$db findMaster $ebd_tap_master] getWidth] / $site_w}]

proc clear_of {taps r0 left right skip} {
  global ebd_ladder_clear_sites
  foreach r [list [expr {$r0 - 1}] $r0 [expr {$r0 + 1}] [expr {$r0 + 2}]] {
    if {![dict exists $taps $r]} continue
    foreach t [dict get $taps $r] {
      lassign $t a b name
      if {[lsearch -exact $skip $name] >= 0} continue
      if {$a < $right + $ebd_ladder_clear_sites && $b > $left - $ebd_ladder_clear_sites} { return 0 }
    }
  }
  return 1
}

# Steps for the pair (r, r + 1) left to right, or {} where they don't all fit.
proc fit_ladder {taps r} {
  global ladder_offsets row_sites tap_sites ebd_ladder_clear_sites
  set steps {}
  set least $ebd_ladder_clear_sites
  foreach d $ladder_offsets {
    set placed 0
    for {set x [expr {$least - min(0, $d)}]} {$x + max(0, $d) + $tap_sites + $ebd_ladder_clear_sites <= $row_sites} {incr x} {
      set left [expr {$x + min(0, $d)}]
      set right [expr {$x + max(0, $d) + $tap_sites}]
      if {[clear_of $taps $r $left $right {}]} {
        lappend steps [list $d $x [expr {$x + $d}]]
        dict lappend taps $r [list $x [expr {$x + $tap_sites}] ladder]
        dict lappend taps [expr {$r + 1}] [list [expr {$x + $d}] [expr {$x + $d + $tap_sites}] ladder]
        set least [expr {$right + $ebd_ladder_clear_sites}]
        set placed 1
        break
      }
    }
    if {!$placed} { return {} }
  }
  return $steps
}

set ladder {}
set pairs_used {}
foreach kind {NW SUB} {
  set candidates {}
  for {set r 0} {$r + 1 < [llength $rows]} {incr r} {
    set shares_nwell [vdd_on_top [lindex $rows $r]]
    if {($kind eq "NW") == $shares_nwell} { lappend candidates $r }
  }
  # Middle rows first: the first and last rows carry tapcell's denser boundary taps.
  set mid [expr {([llength $rows] - 2) / 2.0}]
  set candidates [lsort -command [list apply {{mid a b} {expr {abs($a - $mid) < abs($b - $mid) ? -1 : (abs($a - $mid) > abs($b - $mid) ? 1 : $a - $b)}}} $mid] $candidates]
  set done 0
  foreach r $candidates {
    set steps [fit_ladder $planned $r]
    if {$steps eq {}} continue
    foreach step $steps {
      lassign $step d lo hi
      set tag [expr {$d < 0 ? "M[expr {-$d}]" : "P$d"}]
      foreach {which row_index x} [list LO $r $lo HI [expr {$r + 1}] $hi] {
        set row [lindex $rows $row_index]
        set inst [odb::dbInst_create $block [$db findMaster $ebd_tap_master] "LADDER_${kind}_${tag}_$which"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$core_x + $x * $site_w}] [lindex [$row getOrigin] 1]
        $inst setPlacementStatus FIRM
        dict lappend planned $row_index [list $x [expr {$x + $tap_sites}] [$inst getName]]
        lappend ladder [list $kind $d $row_index $x [$inst getName]]
      }
    }
    lappend pairs_used "$kind:$r"
    set done 1
    break
  }
  if {!$done} { error "block/flow.tcl: no row pair of kind $kind holds the ladder's [llength $ladder_offsets] steps $ebd_ladder_clear_sites sites apart" }
}
# The ladder as a step left it: every tap still FIRM where it was put, and clear of every other tap.
proc check_ladder {step} {
  global block ladder rows core_x site_w tap_sites ebd_ladder_clear_sites
  set taps [taps_by_row]
  foreach {lo hi} $ladder {
    lassign $lo kind d r x lo_name
    lassign $hi - - r_hi x_hi hi_name
    foreach name [list $lo_name $hi_name] row_index [list $r $r_hi] at [list $x $x_hi] {
      set inst [$block findInst $name]
      set want [list [expr {$core_x + $at * $site_w}] [lindex [[lindex $rows $row_index] getOrigin] 1]]
      if {$inst eq "NULL" || [$inst getPlacementStatus] ne "FIRM" || [$inst getLocation] ne $want} {
        error "block/flow.tcl: $step removed or moved the ladder tap $name"
      }
    }
    if {![clear_of $taps $r [expr {min($x, $x_hi)}] [expr {max($x, $x_hi) + $tap_sites}] [list $lo_name $hi_name]]} {
      error "block/flow.tcl: $step put a tap within $ebd_ladder_clear_sites sites of the ladder step $lo_name / $hi_name"
    }
  }
}
source $src/tapcell.tcl
check_ladder tapcell

source $src/pdn.tcl
place_pins -hor_layers $ebd_pin_layers_horizontal -ver_layers $ebd_pin_layers_vertical
# Global placement has no seed to fix in 26Q2 (its start is not random); its density is the utilisation plus room.
global_placement -density 0.85
detailed_placement
check_placement -verbose
check_ladder "placement"
set util_line ""
tee -variable util_line -quiet { report_design_area }
if {![regexp {Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization} $util_line -> design_area util_pct]} {
  error "block/flow.tcl: report_design_area printed '$util_line', which has no utilisation"
}
if {$util_pct < 65} { error "block/flow.tcl: utilisation $util_pct % after placement, under the block's least of 65 %" }
source $src/fills.tcl
check_placement -verbose
check_ladder "filler_placement"

set_routing_layers -signal Metal2-Metal5
global_route
# A fixed seed for the router's rip-up order; its threads are EBD_THREADS (set_thread_count above).
detailed_route -output_drc $out/drt.rpt -or_seed 1 -verbose 1
set drt_violations [drt::detailed_route_num_drvs]
write_db $out/ebd_block.odb.partial
file rename -force $out/ebd_block.odb.partial $out/ebd_block.odb
write_def $out/ebd_block.def.partial
file rename -force $out/ebd_block.def.partial $out/ebd_block.def

set ant_text ""
tee -variable ant_text -quiet { check_antennas -verbose }
set ant_nets [ant::antenna_violation_count]
set fh [open $out/antenna.rpt w]; puts $fh $ant_text; close $fh
# check_antennas -verbose on the nets most likely to reach a high metal: the two-pin nets (one output, one
# input) whose pins lie furthest apart, longest first, then by name.
set spans {}
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL" || [llength [$net getBTerms]] > 0} continue
  set iterms [$net getITerms]
  if {[llength $iterms] != 2} continue
  set xs {}; set ys {}
  foreach it $iterms {
    set box [$it getBBox]
    lappend xs [expr {([$box xMin] + [$box xMax]) / 2}]
    lappend ys [expr {([$box yMin] + [$box yMax]) / 2}]
  }
  lappend spans [list [expr {abs([lindex $xs 0] - [lindex $xs 1]) + abs([lindex $ys 0] - [lindex $ys 1])}] [$net getName]]
}
set antenna_nets [lrange [lmap s [lsort -index 0 -integer -decreasing [lsort -index 1 $spans]] {lindex $s 1}] 0 $ebd_antenna_nets-1]
if {$antenna_nets eq {}} { error "block/flow.tcl: no two-pin signal net for check_antennas -verbose" }
set ant_net_lines {}
foreach net $antenna_nets {
  set text ""
  tee -variable text -quiet [list check_antennas -verbose -net $net]
  foreach line [split $text "\n"] { if {[string trim $line] ne ""} { lappend ant_net_lines "antenna_net_line = $net: [string trim $line]" } }
}


# The report: key = value, one a line.
set counts [dict create]
foreach inst [$block getInsts] { dict incr counts [[$inst getMaster] getName] }
set wl_text ""
tee -variable wl_text -quiet { report_wire_length -net * -detailed_route -summary }
set wire 0.0
set wire_layers {}
foreach {- layer um} [regexp -all -inline -line {^(\S+)\s+([0-9.]+)um\s+[0-9]+%$} $wl_text] {
  set wire [expr {$wire + $um}]
  lappend wire_layers "wire_length_um.$layer = $um"
}
if {$wire_layers eq {}} { error "block/flow.tcl: report_wire_length printed no layer's length:\n$wl_text" }
set core [$block getCoreArea]
set lines [list "date = [clock format [clock seconds] -format %Y-%m-%d]" "commit = $::env(EBD_COMMIT)" \
  "rows = [llength $rows]" "row_sites = $row_sites" \
  "core_um = [expr {[$core dx] / double($dbu)}] x [expr {[$core dy] / double($dbu)}]" \
  "target_utilisation_pct = $ebd_target_utilisation" \
  "design_area_um2 = $design_area" "utilisation_pct = $util_pct" \
  "wire_length_um = [format %.2f $wire]" {*}$wire_layers "drt_violations = $drt_violations" \
  "antenna_violating_nets = $ant_nets" "antenna_nets = $antenna_nets" \
  "ladder_pairs = $pairs_used" "ladder_clear_sites = $ebd_ladder_clear_sites"]
dict for {master n} $counts { lappend lines "instances.$master = $n" }
lappend lines {*}$ant_net_lines
lappend lines "threads = $::env(EBD_THREADS)" "nproc = [exec nproc]" \
  "wall_s = [expr {([clock milliseconds] - $ebd_start) / 1000.0}]"
set fh [open $out/report.txt.partial w]
puts $fh "# ebd_block: written by block/flow.tcl (OpenROAD [ord::openroad_version]); do not edit"
puts $fh [join $lines "\n"]
close $fh
file rename -force $out/report.txt.partial $out/report.txt
