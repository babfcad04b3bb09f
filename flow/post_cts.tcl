# Timing repair after the tree, with the port constraints read again against the built clock
set ::clock_tree_built 1
source $::env(TYRWIN_SDC)
source [file join [file dirname [info script]] padding.tcl]

repair_timing_helper

if {[catch {detailed_placement} message]} {
    error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
