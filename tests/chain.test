package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure chain.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-6}
}

set samples [lmap n {1 2 3} {chain::read_sample [case chain_sample_$n.txt]}]
lassign [chain::table $samples 16.0] rows codes

test chain-crossing-terms {mean and sigma of array offset, latch share and chain error, mean gain} -body {
    set row03 [lindex $rows 2]
    set row04 [lindex $rows 3]
    set row08 [lindex $rows 7]
    list [near [lindex $row03 1] 2.0] [near [lindex $row03 2] 1.0] \
        [near [lindex $row04 3] 0.0] [near [lindex $row04 4] 1.0] \
        [near [lindex $row08 5] 0.0] [near [lindex $row08 6] 2.0] [near [lindex [lindex $rows 0] 7] 11.0]
} -result {1 1 1 1 1 1 1}

test chain-code-widths {a crossing moved by +-2 mV moves the DNL of the codes either side} -body {
    set code08 [lindex $codes 6]
    set code09 [lindex $codes 7]
    list [lindex $code08 0] [near [lindex $code08 1] 0.0] [near [lindex $code08 2] 0.125] [near [lindex $code08 3] 0.125] \
        [lindex $code09 0] [near [lindex $code09 2] 0.125]
} -result {8 1 1 1 9 1}

test chain-three-sigma {mean plus three sigma of the worst DNL} -body {
    near [chain::three_sigma [lmap s $samples {dict get $s dnl}]] 0.383173
} -result 1

test chain-blocks-orders {blocks keep their own order and give each its own figure} -body {
    list [chain::blocks {0.1 0.3 0.2 0.2} 2] [chain::blocks {0.2 0.2 0.1 0.3} 2]
} -match glob -result {{0.6242* 0.2} {0.2 0.6242*}}

test chain-too-few-blocks {fewer samples than one block fail} -body {
    chain::blocks {0.1 0.2} 3
} -returnCodes error -match glob -result {fewer than 3*}

test chain-garbled {a garbled figure fails} -body {
    chain::read_sample [case chain_garbled.txt]
} -returnCodes error -match glob -result {*no chain05}

test chain-missing-dnl {a log without the worst DNL fails} -body {
    chain::read_sample [case chain_no_dnl.txt]
} -returnCodes error -match glob -result {*no chain_dnl_lsb}

test chain-missing-file {a missing log fails} -body {
    chain::read_sample [case chain_nothing.txt]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
