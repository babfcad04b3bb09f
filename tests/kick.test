package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure kick.tcl]

proc case {name} {
    file join $::cases $name
}

# Bisection against an ideal comparator at TRANSITION: {bracket trials}
proc search {crossing half transition count} {
    set bracket {{} {}}
    for {set trial 1} {$trial <= $count} {incr trial} {
        set vh [kick::target $crossing $half $bracket]
        set bracket [kick::update $bracket $vh [expr {$vh > $transition ? 1 : 0}]]
    }
    return $bracket
}

proc millivolts {values} {
    lmap value $values {format %.5f [expr {$value * 1e3}]}
}

# Trials from a transient's table

test kick-trials-known {held VH before the strobe, VIN at the edge and each slot's own Q} -body {
    kick::trials [adc::read_table [case kick_known.tab]] 1.8 1 {01 02 03}
} -result {{0.8 0.8005 1} {0.82 0.8197 1} {0.84 0.8401 0}}

test kick-trials-short {a table with too few edges fails} -body {
    kick::trials [adc::read_table [case kick_known.tab]] 1.8 2 {01 02 03}
} -returnCodes error -result {only 5 clock edges, expected 6}

test kick-trials-no-strobe {a slot without its strobe fails} -body {
    kick::trials [adc::read_table [case kick_no_strobe.tab]] 1.8 1 {01 02 03}
} -returnCodes error -result {no strobe after the edge at 50.000 ns}

test kick-trials-between {a Q between levels fails} -body {
    kick::trials [adc::read_table [case kick_between.tab]] 1.8 1 {01 02 03}
} -returnCodes error -result {Q03 is between levels at 89.000 ns}

test kick-trials-garbled {a garbled table fails} -body {
    kick::trials [adc::read_table [case kick_garbled.tab]] 1.8 1 {01 02 03}
} -returnCodes error -match glob -result {*line 32: not a number: n/a}

test kick-trials-missing {a missing table fails} -body {
    kick::trials [adc::read_table [case kick_no_such.tab]] 1.8 1 {01 02 03}
} -returnCodes error -match glob -result {no such table*}

test kick-trials-missing-q {a table without a slot's Q fails} -body {
    kick::trials [adc::read_table [case kick_known.tab]] 1.8 1 {01 02 04}
} -returnCodes error -result {table has no column v(q04)}

test kick-trials-wrong-q {a slot read from another transition's Q gives the opposite decision} -body {
    lmap trial [kick::trials [adc::read_table [case kick_known.tab]] 1.8 1 {02 01 03}] {lindex $trial 2}
} -result {0 0 0}

# Bisection

test kick-search-known {transition 0.3 mV above the crossing, found in five trials} -body {
    set bracket [search 0.9 1.5e-3 0.9003 5]
    list {*}[millivolts $bracket] [format %.5f [expr {[kick::width $bracket] * 1e3}]] \
        [format %.5f [expr {([kick::transition $bracket] - 0.9) * 1e3}]]
} -result {900.18750 900.37500 0.18750 0.28125}

test kick-search-below {transition 0.3 mV below the crossing gives the opposite sign} -body {
    set bracket [search 0.9 1.5e-3 0.8997 5]
    list {*}[millivolts $bracket] [format %.5f [expr {([kick::transition $bracket] - 0.9) * 1e3}]]
} -result {899.62500 899.81250 -0.28125}

test kick-target-order {the crossing, then the open side, then the middle} -body {
    millivolts [list [kick::target 0.9 1.5e-3 {{} {}}] [kick::target 0.9 1.5e-3 {0.9002 {}}] \
        [kick::target 0.9 1.5e-3 {{} 0.8998}] [kick::target 0.9 1.5e-3 {0.8995 0.9007}]]
} -result {900.00000 901.50000 898.50000 900.10000}

test kick-update-keeps-closest {a 0 lower than the bracket's 0 and a 1 higher than its 1 change nothing} -body {
    set bracket [kick::update {0.9001 0.9004} 0.9000 0]
    kick::update $bracket 0.9006 1
} -result {0.9001 0.9004}

test kick-update-takes-closer {a 0 above the bracket's 0 and a 1 below its 1 narrow it} -body {
    set bracket [kick::update {0.9001 0.9004} 0.9002 0]
    kick::update $bracket 0.9003 1
} -result {0.9002 0.9003}

test kick-update-zero-above-one {a 0 at or above a 1 fails} -body {
    kick::update {0.9001 0.9004} 0.9004 0
} -returnCodes error -result {decision 0 at 0.9004 V, at or above a decision 1 at 0.9004 V}

test kick-update-one-below-zero {a 1 below a 0 fails} -body {
    kick::update {0.9001 0.9004} 0.9000 1
} -returnCodes error -result {decision 1 at 0.9000 V, at or below a decision 0 at 0.9001 V}

test kick-update-garbled {an unknown decision or a garbled VH fails} -body {
    list [catch {kick::update {{} {}} 0.9 x} one] $one [catch {kick::update {{} {}} 0.9q 1} two] $two
} -result {1 {not a decision: x} 1 {not a voltage: 0.9q}}

# Bracket

test kick-bracket-above {a transition 2 mV above the crossing is outside the bracket} -body {
    set bracket [search 0.9 1.5e-3 0.902 2]
    kick::check_bracket $bracket
} -returnCodes error -result {every trial decided 0, so the transition lies above the bracket}

test kick-bracket-below {a transition 2 mV below the crossing is outside the bracket} -body {
    set bracket [search 0.9 1.5e-3 0.898 2]
    kick::check_bracket $bracket
} -returnCodes error -result {every trial decided 1, so the transition lies below the bracket}

test kick-bracket-holds {a transition 1.2 mV below the crossing is held} -body {
    set bracket [search 0.9 1.5e-3 0.8988 2]
    kick::check_bracket $bracket
    millivolts $bracket
} -result {898.50000 900.00000}

test kick-transition-open {an open bracket gives no transition} -body {
    kick::transition {0.9 {}}
} -returnCodes error -result {every trial decided 0, so the transition lies above the bracket}

test kick-width-open {an open bracket is infinitely wide} -body {
    kick::width {{} 0.9}
} -result Inf

# Worst difference

test kick-worst-negative-first {the larger magnitude is negative and comes first} -body {
    kick::worst {-0.7 0.4}
} -result 0.7

test kick-worst-negative-last {the larger magnitude is negative and comes last} -body {
    kick::worst {0.4 -0.7}
} -result 0.7

test kick-worst-positive-first {the larger magnitude is positive and comes first} -body {
    kick::worst {0.7 -0.4}
} -result 0.7

test kick-worst-positive-last {the larger magnitude is positive and comes last} -body {
    kick::worst {-0.4 0.7}
} -result 0.7

test kick-worst-empty {no differences fail} -body {
    kick::worst {}
} -returnCodes error -result {no differences}

test kick-worst-garbled {a garbled difference fails} -body {
    kick::worst {0.2 nan 0.1}
} -returnCodes error -result {not a number: nan}

# Input source and the command

test kick-input-source {the last level in the warm-up, each level from 10.5 ns after the edge before its own} -body {
    kick::input_source {0.8 0.81 0.82} 6
} -result "vin vin_src 0 pwl(\n+ 0 0.8200000\n+ {tedge+5*tclk+10.5n} 0.8200000\n+ {tedge+5*tclk+10.5n+100p} 0.8000000\n+ {tedge+6*tclk+10.5n} 0.8000000\n+ {tedge+6*tclk+10.5n+100p} 0.8100000\n+ {tedge+7*tclk+10.5n} 0.8100000\n+ {tedge+7*tclk+10.5n+100p} 0.8200000)"

test kick-command-usage {the command without its decks fails} -body {
    catch {exec tclsh [file join $root measure kick.tcl] 2>@1} message
    list [lindex $::errorCode 0] [lindex [split $message \n] 0]
} -result {CHILDSTATUS {kick.tcl: usage: kick.tcl SWEEP.SP TRANSIENT.SP}}

test kick-command-environment {the command outside a sign-off run fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    catch {exec tclsh [file join $root measure kick.tcl] benches/model_array.sp benches/kick.sp 2>@1} message
    array set ::env $saved
    list [lindex $::errorCode 0] [lindex [split $message \n] 0]
} -result {CHILDSTATUS {kick.tcl: SIGNOFF_DIR is not set}}

cleanupTests
