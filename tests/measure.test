package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach script {linearity func wakeup power sine overrange} {
    source [file join $root measure $script.tcl]
}

proc case {name} {
    file join $::cases $name
}

proc ramp {name} {
    set conversions {}
    set handle [open [case $name]]
    foreach line [split [string trim [read $handle]] \n] {
        lappend conversions $line
    }
    close $handle
    return $conversions
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        if {$a eq "" || $e eq "" || abs($a - $e) > 1e-9} {
            return 0
        }
    }
    return 1
}}}

# DNL and INL extractor

test linearity-known-transitions {a ramp with known transitions} -body {
    set levels [linearity::transitions [ramp ramp_known.txt]]
    list [lindex $levels 0] [lindex $levels 4] [lindex $levels 9] [lindex $levels 14]
} -match near -result {0.787 0.855 0.925 1.011}

test linearity-known-dnl {DNL of the known ramp, code by code} -body {
    set dnl [linearity::dnl [linearity::transitions [ramp ramp_known.txt]]]
    list [lindex $dnl 3] [lindex $dnl 4] [lindex $dnl 8] [lindex $dnl 9] [lindex $dnl 0] [linearity::worst $dnl]
} -match near -result {0.25 -0.25 -0.375 0.375 0.0 0.375}

test linearity-known-inl {INL of the known ramp against the ideal transitions} -body {
    set inl [linearity::inl [linearity::transitions [ramp ramp_known.txt]]]
    list [lindex $inl 0] [lindex $inl 4] [lindex $inl 9] [linearity::worst $inl]
} -match near -result {-0.0625 0.1875 -0.4375 0.4375}

test linearity-swapped {a swapped transition shows as a missing code} -body {
    set dnl [linearity::dnl [linearity::transitions [ramp ramp_swapped.txt]]]
    list [lindex $dnl 5] [expr {[linearity::worst $dnl] > 0.5}]
} -match near -result {-1.0 1}

test linearity-order-a {worst step first +6 mV, then -8 mV} -body {
    linearity::worst [linearity::dnl [linearity::transitions [ramp ramp_order_a.txt]]]
} -match near -result 0.5

test linearity-order-b {worst step first -8 mV, then +6 mV} -body {
    linearity::worst [linearity::dnl [linearity::transitions [ramp ramp_order_b.txt]]]
} -match near -result 0.5

test linearity-truncated {a ramp cut before the last transition fails} -body {
    linearity::transitions [ramp ramp_truncated.txt]
} -returnCodes error -match glob -result {*ends before transition 12*}

test linearity-empty {no data fails} -body {
    linearity::transitions {}
} -returnCodes error -result {no ramp data}

test linearity-falling {a ramp that does not rise fails} -body {
    linearity::transitions [lreverse [ramp ramp_known.txt]]
} -returnCodes error -match glob -result {ramp input does not rise*}

# Table reader and code readout

test table-missing {a missing table fails} -body {
    adc::read_table [case no_such_table.txt]
} -returnCodes error -match glob -result {no such table*}

test table-garbled {a non-numeric field fails} -body {
    adc::read_table [case table_garbled.txt]
} -returnCodes error -match glob -result {*line 22: not a number: n/a}

test table-cut {a row cut short fails} -body {
    adc::read_table [case table_cut.txt]
} -returnCodes error -match glob -result {*has 3 fields, expected 7}

test table-header {a table without its header fails} -body {
    adc::read_table [case table_header.txt]
} -returnCodes error -match glob -result {*header does not start with time}

test codes-registered {codes read after each edge, bit order and unknown bit} -body {
    lrange [adc::registered_codes [adc::read_table [case codes_wakeup.txt]] 1.8] 0 8
} -result {0 0 8 -1 5 6 7 7 8}

test codes-ideal {ideal codes at the window's ends and middle} -body {
    list [adc::ideal_code 0.700] [adc::ideal_code 0.780] [adc::ideal_code 0.908] [adc::ideal_code 1.020] [adc::ideal_code 1.100]
} -result {0 0 8 15 15}

test codes-window {the conversions from a first sample on, cut to a count} -body {
    set window [adc::window [case codes_func.txt] 1.8 10 2]
    list [llength $window] [lindex $window 0 1] [lindex $window 1 1]
} -result {2 0 0}

test codes-window-short {a record shorter than the count fails} -body {
    adc::window [case codes_func.txt] 1.8 10 40
} -returnCodes error -match glob -result {only 33 conversions after sample 10, expected 40}

# Function bench

test func-known {fifteen of sixteen levels, level 14 read as 15 once} -body {
    func::levels_correct [lrange [adc::conversions [adc::read_table [case codes_func.txt]] 1.8] 10 end]
} -result 15

test func-one-conversion {a level converted only once does not count} -body {
    func::levels_correct {{0.780 0} {0.796 1} {0.796 1}}
} -result 1

# Wake-up

test wakeup-known {an early code equal to the settled one does not count} -body {
    wakeup::cycles [adc::registered_codes [adc::read_table [case codes_wakeup.txt]] 1.8]
} -result 9

test wakeup-unsettled {a record without 20 settled codes fails} -body {
    wakeup::cycles [adc::registered_codes [adc::read_table [case codes_unsettled.txt]] 1.8]
} -returnCodes error -match glob -result {*holds for only 11 codes*}

test wakeup-short {fewer than 20 codes fail} -body {
    wakeup::cycles {8 8 8}
} -returnCodes error -match glob -result {only 3 codes*}

test wakeup-pulse-known {cycles and READY edge of the power-up and of a PD pulse, each counted from its release} -body {
    set figures {}
    foreach release [wakeup::releases [adc::read_table [case codes_pulse.txt]] 1.8] {
        set codes [dict get $release codes]
        lappend figures [llength $codes] [wakeup::cycles $codes] [wakeup::ready_edge [dict get $release ready]]
    }
    set figures
} -result {28 4 10 30 7 9}

test wakeup-pulse-ready-drop {READY that falls again after rising fails} -body {
    set releases [wakeup::releases [adc::read_table [case codes_pulse_ready_drop.txt]] 1.8]
    wakeup::ready_edge [dict get [lindex $releases 1] ready]
} -returnCodes error -result {READY falls again at edge 14 after rising at edge 9}

test wakeup-ready-never {READY that never rises fails} -body {
    wakeup::ready_edge {0 0 0 0}
} -returnCodes error -result {READY never rises}

test wakeup-ready-unknown {an unknown READY level fails} -body {
    wakeup::ready_edge {0 0 x 1}
} -returnCodes error -result {READY is unknown at edge 3}

test wakeup-no-pd {a table without the PD column fails} -body {
    wakeup::releases [adc::read_table [case codes_wakeup.txt]] 1.8
} -returnCodes error -result {table has no column v(pd)}

# Sine

test sine-order-a {errors +1 then -2} -body {
    sine::max_error [adc::conversions [adc::read_table [case sine_order_a.txt]] 1.8]
} -result 2

test sine-order-b {errors -2 then +1} -body {
    sine::max_error [adc::conversions [adc::read_table [case sine_order_b.txt]] 1.8]
} -result 2

test sine-unknown {an unknown code is a full-scale error} -body {
    sine::max_error {{0.908 8} {0.908 -1}}
} -result 16

test sine-held-known {held value at each strobe less the input at its edge, from a first sample on} -body {
    lmap error [sine::held_errors [adc::read_table [case held_order_a.txt]] 1.8 2 3] {format %.3f $error}
} -result {0.500 -5.000 2.000}

test sine-held-order-a {held errors +3 mV then -5 mV} -body {
    linearity::worst [sine::held_errors [adc::read_table [case held_order_a.txt]] 1.8 0 6]
} -match near -result 5.0

test sine-held-order-b {held errors -5 mV then +3 mV} -body {
    format %.3f [linearity::worst [sine::held_errors [adc::read_table [case held_order_b.txt]] 1.8 0 6]]
} -result 5.000

test sine-held-no-strobe {a record whose strobe never rises fails} -body {
    sine::held_errors [adc::read_table [case held_no_strobe.txt]] 1.8 0 6
} -returnCodes error -result {no strobe between edge 1 and the next edge}

test sine-held-short {a record with too few edges fails} -body {
    sine::held_errors [adc::read_table [case held_order_a.txt]] 1.8 2 6
} -returnCodes error -result {only 7 edges, expected 9}

test sine-held-no-vh {a code table without VH fails} -body {
    sine::held_errors [adc::read_table [case sine_order_a.txt]] 1.8 0 4
} -returnCodes error -result {table has no column v(xdut.stb)}

# Power

test power-known {three sources, REFL negative} -body {
    set terms [power::terms_mw [power::read_supplies [case supplies_known.txt]]]
    list [dict get $terms vdd] [dict get $terms refh] [dict get $terms refl]
} -match near -result {0.9 0.065792 -0.049408}

test power-missing {a missing source fails} -body {
    power::read_supplies [case supplies_missing.txt]
} -returnCodes error -match glob -result {*no line for refl}

test power-garbled {a garbled line fails} -body {
    power::read_supplies [case supplies_garbled.txt]
} -returnCodes error -match glob -result {*bad line*}

test power-absent {a missing file fails} -body {
    power::read_supplies [case no_such_file.txt]
} -returnCodes error -match glob -result {no such file*}

test overrange-all-right {every pair right: the furthest inputs on both sides} -body {
    overrange::limits {{{1.2 15} {0.796 1}} {{0.5 0} {1.004 14}} {{2.2 15} {0.796 1}} {{-0.4 0} {1.004 14}}}
} -match near -result {-0.4 2.2 0}

test overrange-high-broken {a wrong conversion after 2.0 V stops the high side there, whatever lies beyond} -body {
    overrange::limits {{{1.2 15} {0.796 1}} {{2.0 15} {0.796 2}} {{2.2 15} {0.796 1}} {{0.5 0} {1.004 14}}}
} -match near -result {0.5 1.2 1}

test overrange-low-broken-order {pairs given from the outside in read the same} -body {
    overrange::limits {{{-0.4 0} {1.004 14}} {{0.0 3} {1.004 14}} {{0.5 0} {1.004 14}} {{1.2 15} {0.796 1}}}
} -match near -result {0.5 1.2 1}

test overrange-none-right {no right pair on a side gives the window's end} -body {
    overrange::limits {{{1.2 15} {0.796 0}} {{0.5 0} {1.004 13}}}
} -match near -result {0.772 1.028 2}

test overrange-shared-level {one wrong pair of three from the same level breaks that level, in either order} -body {
    concat [overrange::limits {{{1.2 15} {0.796 1}} {{1.98 15} {0.796 1}} {{1.98 15} {0.908 8}} {{1.98 15} {1.004 13}}
        {{2.38 15} {0.908 8}} {{0.5 0} {1.004 14}}}] \
        [overrange::limits {{{1.98 15} {1.004 13}} {{1.98 15} {0.908 8}} {{1.98 15} {0.796 1}} {{1.2 15} {0.796 1}}
        {{2.38 15} {0.908 8}} {{0.5 0} {1.004 14}}}]
} -match near -result {0.5 1.2 1 0.5 1.2 1}

test overrange-shared-level-right {three right pairs from the same level reach it} -body {
    overrange::limits {{{-0.2 0} {0.796 1}} {{-0.2 0} {0.908 8}} {{-0.2 0} {1.004 14}} {{1.2 15} {0.908 8}}}
} -match near -result {-0.2 1.2 0}

cleanupTests
