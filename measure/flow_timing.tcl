# Routed encoder at one corner, run by measure/flow.tcl in openroad

foreach name {TYRWIN_ODB TYRWIN_SPEF TYRWIN_LIBERTY TYRWIN_SDC TYRWIN_CORNER TYRWIN_FIGURES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow_timing: $name is not set"
        exit 1
    }
}
foreach name {TYRWIN_ODB TYRWIN_SPEF TYRWIN_LIBERTY TYRWIN_SDC} {
    if {![file exists $::env($name)]} {
        puts stderr "flow_timing: no such file: $::env($name)"
        exit 1
    }
}

# design, one corner and the tree as built
read_db $::env(TYRWIN_ODB)
read_liberty $::env(TYRWIN_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(TYRWIN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TYRWIN_SPEF)

# paths for the record
set folder [file dirname $::env(TYRWIN_FIGURES)]
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 \
    > [file join $folder paths_setup.txt]
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 \
    > [file join $folder paths_hold.txt]
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > [file join $folder electrical.txt]

# figures
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} {
        incr cells
    }
}
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
set area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set antennas [check_antennas]

set handle [open $::env(TYRWIN_FIGURES) w]
puts $handle "corner $::env(TYRWIN_CORNER)"
puts $handle "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $handle "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts $handle "slew_violations [sta::max_slew_violation_count]"
puts $handle "capacitance_violations [sta::max_capacitance_violation_count]"
puts $handle "fanout_violations [sta::max_fanout_violation_count]"
puts $handle "antenna_violations $antennas"
puts $handle "cells $cells"
puts $handle "die_area_um2 $area"
close $handle
