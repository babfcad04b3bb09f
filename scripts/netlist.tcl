#!/usr/bin/env tclsh
# Netlists each xschem leaf cell to build/xschem/CELL.spice as a plain .subckt.
# Usage: tclsh scripts/netlist.tcl OUTDIR CELL.sch ...

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: netlist.tcl OUTDIR CELL.sch ..."
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

# xschem runs without a ~/.xschem folder can exit 1 with no netlist
file mkdir [file join $::env(HOME) .xschem]

# run-time copy of the kit's xschemrc, outside the repository
set rc [file join $outdir xschemrc]
file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] $rc

foreach schematic [lrange $argv 1 end] {
    set cell [file rootname [file tail $schematic]]
    set target [file join $outdir $cell.spice]
    file delete -force $target
    if {[catch {exec xschem -n -s -q -x --rcfile $rc \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $outdir [file normalize $schematic] 2>@1} output]} {
        fail "xschem failed on $schematic: $output"
    }
    if {![file exists $target] || [file size $target] == 0} {
        fail "xschem wrote no netlist for $schematic"
    }
    set handle [open $target]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        fail "$target has no .subckt $cell"
    }
}
