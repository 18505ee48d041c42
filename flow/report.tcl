# Slack by corner, antennas and area of the routed sequencer
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack of each check at each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slacks {}
    foreach path [find_timing_paths -scenes $corner -path_delay $delay] {
      lappend slacks [get_property $path slack]
    }
    if { [llength $slacks] == 0 } {
      error "no $check paths at corner $corner"
    }
    puts [format "eldtick slack %s %s %.4f" $corner $check [tcl::mathfunc::min {*}$slacks]]
  }
}

# antennas
puts "eldtick antenna_nets [check_antennas]"

# die and cell area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { ![$master isFiller] } {
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
}
puts [format "eldtick die_area %.3f" $die_area]
puts [format "eldtick cell_area %.3f" $cell_area]
