package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure steps.tcl]

proc case {name} {
    file join $::cases $name
}

proc millivolts {levels} {
    lmap level $levels {format %.2f [expr {$level * 1000.0}]}
}

# Transitions from step records

test steps-known {levels, a shifted comparator and a non-monotonic step} -body {
    lassign [steps::transitions [steps::read_records [case steps_known.txt]]] levels nonmonotonic
    list {*}[millivolts [lmap k {0 4 6 14} {lindex $levels $k}]] $nonmonotonic
} -result {789.00 855.00 885.00 1013.00 1}

test steps-ideal {a monotonic ramp counts no step} -body {
    lindex [steps::transitions [steps::read_records [case steps_ideal.txt]]] 1
} -result 0

test steps-order-a {largest difference +4 mV first, then -6 mV} -body {
    set ideal [lindex [steps::transitions [steps::read_records [case steps_ideal.txt]]] 0]
    set moved [lindex [steps::transitions [steps::read_records [case steps_order_a.txt]]] 0]
    format %.4f [steps::max_error $moved $ideal 0.016]
} -result 0.3750

test steps-order-b {largest difference -6 mV first, then +4 mV} -body {
    set ideal [lindex [steps::transitions [steps::read_records [case steps_ideal.txt]]] 0]
    set moved [lindex [steps::transitions [steps::read_records [case steps_order_b.txt]]] 0]
    format %.4f [steps::max_error $ideal $moved 0.016]
} -result 0.3750

test steps-truncated {a ramp cut before a transition fails} -body {
    steps::transitions [steps::read_records [case steps_truncated.txt]]
} -returnCodes error -result {the ramp ends before transition 14}

test steps-unknown {an unknown decision fails} -body {
    steps::read_records [case steps_unknown.txt]
} -returnCodes error -match glob -result {*line 31: not a decision: x}

test steps-short {a record one decision short fails} -body {
    steps::read_records [case steps_short.txt]
} -returnCodes error -match glob -result {*line 31 has 15 fields, expected 16}

test steps-missing {a missing file fails} -body {
    steps::read_records [case no_such_steps.txt]
} -returnCodes error -match glob -result {no such file*}

test steps-starts-high {a ramp that starts above a transition fails} -body {
    steps::transitions [lrange [steps::read_records [case steps_ideal.txt]] 10 end]
} -returnCodes error -result {the ramp starts above transition 01}

test steps-falling {a ramp that does not rise fails} -body {
    steps::transitions [lreverse [steps::read_records [case steps_ideal.txt]]]
} -returnCodes error -match glob -result {ramp input does not rise*}

test steps-count {two lists of different length fail} -body {
    steps::max_error {0.8 0.9} {0.8} 0.016
} -returnCodes error -result {2 levels against 1}

# Step records from the transistor ramp's table

test steps-table {input at each edge, decisions read 1 ns before the next edge} -body {
    steps::from_table [adc::read_table [case steps_table.txt]] 1.8 0 3 1e-9
} -result {{0.8 {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}} {0.81 {1 0 0 0 0 0 0 0 0 0 0 0 0 0 0}} {0.82 {1 1 0 0 0 0 0 0 0 0 0 0 0 0 0}}}

test steps-table-between {an output between levels fails} -body {
    steps::from_table [adc::read_table [case steps_table.txt]] 1.8 0 4 1e-9
} -returnCodes error -match glob -result {Q03 is between levels at 88.* ns}

test steps-table-short {a record with too few edges fails} -body {
    steps::from_table [adc::read_table [case steps_table.txt]] 1.8 1 4 1e-9
} -returnCodes error -result {only 5 edges, expected 6}

test steps-table-no-output {a table without an output column fails} -body {
    steps::from_table [adc::read_table [case codes_func.txt]] 1.8 0 1 1e-9
} -returnCodes error -result {table has no column v(q01)}

cleanupTests
