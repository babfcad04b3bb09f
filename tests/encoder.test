package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

test encoder-icarus {the encoder bench passes on the RTL and on the synthesised gates} -body {
    set status [catch {exec tclsh [file join $root tests encoder_tb.tcl] 2>@1} output]
    list $status [regexp -all {failures = 0, unknown_outputs = 0} $output]
} -result {0 2}

cleanupTests
