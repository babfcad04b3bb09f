#!/usr/bin/env tclsh
# CPU seconds of every bench run of a sign-off: tclsh scripts/cpu_times.tcl [RUN_FOLDER]
# ngspice prints 'Total analysis time' for the decks that end with `rusage time`.

set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/tyrwin"}]
set logs [lsort [glob -nocomplain -directory $folder -type f */*/*/run.log */*/*/*/run.log]]
if {![llength $logs]} {
    puts stderr "cpu_times: no run logs under $folder"
    exit 1
}
foreach log $logs {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set run [file dirname [string range $log [string length $folder] end]]
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        puts [format "%-40s %8.1f s" $run $seconds]
    } else {
        puts [format "%-40s %8s" $run "not timed"]
    }
}
