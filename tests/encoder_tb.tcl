#!/usr/bin/env tclsh
# Runs tests/encoder_tb.sv in Icarus on the RTL and on the synthesised gates (make encoder first).
# Usage: tclsh tests/encoder_tb.tcl [WORKDIR]

proc fail {message} {
    puts stderr "encoder_tb: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build encoder_tb]}]]
file mkdir $work

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set bench [file join $root tests encoder_tb.sv]
set gates [file join $root build encoder tyrwin_encoder.v]
if {![file exists $gates]} {
    fail "$gates is missing, run make encoder first"
}

set runs [list \
    rtl [list [file join $root rtl tyrwin_encoder.sv]] \
    gates [list -DFUNCTIONAL -DUNIT_DELAY=#1 $gates \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]]

set status 0
foreach {name sources} $runs {
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -grelative-include -o $image $bench {*}$sources 2>@1} output]} {
        fail "iverilog failed on the $name run\n$output"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "vvp failed on the $name run\n$output"
    }
    set figures {}
    foreach figure {checks failures unknown_outputs} {
        if {![regexp -line "^$figure = (\\d+)$" $output -> value]} {
            fail "the $name run printed no $figure\n$output"
        }
        dict set figures $figure $value
    }
    puts "$name: [join [lmap {key value} $figures {string cat "$key = $value"}] {, }]"
    if {[dict get $figures failures] != 0 || [dict get $figures unknown_outputs] != 0
            || [dict get $figures checks] == 0} {
        puts $output
        set status 1
    }
}
exit $status
