package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

test encoder-icarus {the encoder bench passes on the RTL and on the synthesised gates} -body {
    set status [catch {exec tclsh [file join $root tests encoder_tb.tcl] 2>@1} output]
    list $status [regexp -all {failures = 0, unknown_outputs = 0} $output]
} -result {0 2}

# Every SR output sees one buf_2 input, so the latch drives one gate.
test encoder-thermometer-fanout {each thermometer input drives exactly one pin, the A of a buf_2} -body {
    set channel [open [file join $root build encoder tyrwin_encoder.v]]
    set text [read $channel]
    close $channel
    set loads {}
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set pins [regexp -all -inline "(\\w+)\\s+\\S+\\s*\\(\[^;\]*?\\.(\\w+)\\(T$k\\)" $text]
        set drives {}
        foreach {- cell pin} $pins {
            lappend drives $cell.$pin
        }
        lappend loads $drives
    }
    lsort -unique $loads
} -result {sky130_fd_sc_hd__buf_2.A}

cleanupTests
