# EBD_SRC=block/settings EBD_LEF=lef EBD_LIB=lib/ebbdelay_tt_3p3V_25C.lib EBD_CASE=tests/cases/hold \
#   EBD_OUT=build/hold openroad -no_init -exit block/hold.tcl

foreach name {EBD_SRC EBD_LEF EBD_LIB EBD_CASE EBD_OUT PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "block/hold.tcl: the environment variable $name is not set" }
}
set out $::env(EBD_OUT)
file mkdir $out
file delete -force $out/placed.odb $out/hold.odb $out/hold.txt
source $::env(EBD_SRC)/library.tcl

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach f [concat [list $::env(EBD_LEF)/$ebd_site.lef] [lmap c $ebd_cells {string cat $::env(EBD_LEF)/$c.lef}]] {
  read_lef $f
}
read_liberty $::env(EBD_LIB)
read_verilog $::env(EBD_CASE)/hold_case.v
link_design hold_case
read_sdc $::env(EBD_CASE)/hold_case.sdc

# placed core
initialize_floorplan -utilization 5 -aspect_ratio 1 -core_space $ebd_core_space -site $ebd_site
source $::env(EBD_SRC)/tracks.tcl
place_pins -hor_layers $ebd_pin_layers_horizontal -ver_layers $ebd_pin_layers_vertical
global_placement -skip_initial_place -density 0.3
detailed_placement

set_wire_rc -signal -layer Metal2
set_dont_use $ebd_dont_use
estimate_parasitics -placement

set report [open $out/hold.txt w]
proc endpoint_slacks {when} {
  global report
  foreach port [get_ports -filter "direction == output"] {
    puts $report "$when [get_name $port] [get_property $port slack_min]"
  }
}
write_db $out/placed.odb
endpoint_slacks before
repair_timing -hold
detailed_placement
estimate_parasitics -placement
endpoint_slacks after
close $report
write_db $out/hold.odb
