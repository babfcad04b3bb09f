package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure kick.tcl]

proc case {name} {
    file join $::cases $name
}

# Search with the bench's half-window settings (2.4 mV span, 0.1 mV resolution, 16 mV limit) unless
# told, against an ideal comparator at TRANSITION, until the bracket is within the resolution:
# {trials bracket}
proc search {crossing transition {settings {2.4e-3 0.1e-3 16e-3}}} {
    set bracket {{} {}}
    set trials 0
    while {[kick::width $bracket] > [lindex $settings 1]} {
        set vh [kick::target $crossing $bracket {*}$settings]
        set bracket [kick::update $bracket $vh [expr {$vh > $transition ? 1 : 0}]]
        incr trials
    }
    return [list $trials $bracket]
}

proc microvolts {values} {
    lmap value $values {format %.1f [expr {$value * 1e6}]}
}

proc millivolts {values} {
    lmap value $values {format %.5f [expr {$value * 1e3}]}
}

# Trials from a transient's table

test kick-trials-known {held VH before the strobe, VIN at the edge, each slot's own Q and VH's fall} -body {
    lmap trial [kick::trials [adc::read_table [case kick_known.tab]] 1.8 1 {01 02 03}] {
        lassign $trial vin vh decision fall
        list $vin $vh $decision [format %.4f [expr {$fall * 1e3}]]
    }
} -result {{0.8 0.8005 1 9.0000} {0.82 0.8197 1 4.0000} {0.84 0.8401 0 6.5000}}

test kick-trials-unread {a slot marked - is read for VIN, VH and the fall, and gives no decision} -body {
    lmap trial [kick::trials [adc::read_table [case kick_known.tab]] 1.8 1 {01 - 03}] {
        lassign $trial vin vh decision fall
        list $vin $vh $decision [format %.4f [expr {$fall * 1e3}]]
    }
} -result {{0.8 0.8005 1 9.0000} {0.82 0.8197 {} 4.0000} {0.84 0.8401 0 6.5000}}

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

# Fall of VH after the strobe

test kick-fall-known {the largest drop below the starting value within the window} -body {
    microvolts [kick::fall {0 1 2 3 4 5} {0.9 0.9 0.897 0.898 0.890 0.890} 1 1.5]
} -result 3000.0

test kick-fall-window-end {the window's end is interpolated, so a later drop counts only in part} -body {
    microvolts [kick::fall {0 1 2 3 4 5} {0.9 0.9 0.897 0.898 0.890 0.890} 1 2.5]
} -result 6000.0

test kick-fall-rise {a signal that only rises has no fall} -body {
    kick::fall {0 1 2 3} {0.9 0.9 0.91 0.92} 1 1.5
} -result 0.0

test kick-fall-outside {a window past the record's end fails} -body {
    kick::fall {0 1 2 3} {0.9 0.9 0.91 0.92} 2 1.5
} -returnCodes error -match glob -result {time 3.5 is outside the record*}

# Search

test kick-search-known {transition 0.32 mV above the crossing, found in six trials} -body {
    lassign [search 0.9 0.90032] trials bracket
    list $trials {*}[microvolts [lmap value $bracket {expr {$value - 0.9}}]] \
        [format %.5f [expr {([kick::transition $bracket] - 0.9) * 1e3}]]
} -result {6 300.0 375.0 0.33750}

test kick-search-below {transition 0.32 mV below the crossing gives the opposite sign} -body {
    lassign [search 0.9 0.89968] trials bracket
    list $trials {*}[microvolts [lmap value $bracket {expr {$value - 0.9}}]] \
        [format %.5f [expr {([kick::transition $bracket] - 0.9) * 1e3}]]
} -result {6 -375.0 -300.0 -0.33750}

test kick-search-outer {a transition in the cell next to the span's bound takes the bound as a seventh trial} -body {
    lassign [search 0.9 0.90235] trials bracket
    list $trials {*}[microvolts [lmap value $bracket {expr {$value - 0.9}}]]
} -result {7 2325.0 2400.0}

test kick-search-beyond {a transition 4 mV below, past the span, is chased to twice the span and halved} -body {
    lassign [search 0.9 0.896] trials bracket
    list $trials {*}[microvolts [lmap value $bracket {expr {$value - 0.9}}]]
} -result {13 -4050.0 -3975.0}

test kick-search-far {a transition 6 mV above is chased to 4 times the span and found within the limit} -body {
    lassign [search 0.9 0.90602] trials bracket
    list $trials {*}[microvolts [lmap value $bracket {expr {$value - 0.9}}]]
} -result {15 6000.0 6075.0}

test kick-search-limit {a transition past the limit fails} -body {
    search 0.9 0.920
} -returnCodes error -result {transition more than 16.000 mV from the first trial}

test kick-search-full-scale {the full-scale settings find a transition 6.3 mV below in six trials} -body {
    lassign [search 0.9 0.8937 {24e-3 1e-3 48e-3}] trials bracket
    list $trials {*}[microvolts [lmap value $bracket {expr {$value - 0.9}}]]
} -result {6 -6750.0 -6000.0}

test kick-target-order {the crossing, the middle of the span on the open side, then the middle of the bracket} -body {
    microvolts [list \
        [expr {[kick::target 0.9 {{} {}} 2.4e-3 0.1e-3 16e-3] - 0.9}] \
        [expr {[kick::target 0.9 {0.9 {}} 2.4e-3 0.1e-3 16e-3] - 0.9}] \
        [expr {[kick::target 0.9 {{} 0.9} 2.4e-3 0.1e-3 16e-3] - 0.9}] \
        [expr {[kick::target 0.9 {0.8995 0.9007} 2.4e-3 0.1e-3 16e-3] - 0.9}]]
} -result {0.0 1200.0 -1200.0 100.0}

test kick-target-bound {the bound is tried once the gap to it is within the resolution, then twice the span} -body {
    microvolts [list \
        [expr {[kick::target 0.9 {0.90225 {}} 2.4e-3 0.1e-3 16e-3] - 0.9}] \
        [expr {[kick::target 0.9 {0.90231 {}} 2.4e-3 0.1e-3 16e-3] - 0.9}] \
        [expr {[kick::target 0.9 {{} 0.89761} 2.4e-3 0.1e-3 16e-3] - 0.9}]]
} -result {2325.0 2400.0 -4800.0}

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

test kick-transition-open {an open bracket gives no transition} -body {
    kick::transition {0.9 {}}
} -returnCodes error -result {every trial decided 0, so the transition lies above the bracket}

test kick-transition-open-below {a bracket open below gives no transition} -body {
    kick::transition {{} 0.9}
} -returnCodes error -result {every trial decided 1, so the transition lies below the bracket}

test kick-width-open {an open bracket is infinitely wide} -body {
    kick::width {{} 0.9}
} -result Inf

# Split of a transition reached from both sides

test kick-split-lag {high after a step up and low after a step down is a positive memory} -body {
    kick::split 0.9 -1.3
} -result {1.1 -0.2}

test kick-split-swapped {the sides swapped give the opposite memory and the same fixed part} -body {
    kick::split -1.3 0.9
} -result {-1.1 -0.2}

test kick-split-garbled {a garbled or missing side fails} -body {
    list [catch {kick::split 0.9 n/a} one] $one [catch {kick::split {} 0.9} two] $two
} -result {1 {not a number: n/a} 1 {not a number: }}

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
} -returnCodes error -result {no values}

test kick-worst-garbled {a garbled difference fails} -body {
    kick::worst {0.2 nan 0.1}
} -returnCodes error -result {not a number: nan}

# Mean

test kick-mean-known {the mean of unequal values, in either order} -body {
    list [kick::mean {2.0 5.0 11.0}] [kick::mean {11.0 5.0 2.0}]
} -result {6.0 6.0}

test kick-mean-garbled {no values or a garbled value fail} -body {
    list [catch {kick::mean {}} one] $one [catch {kick::mean {1.0 x 2.0}} two] $two
} -result {1 {no values} 1 {not a number: x}}

# Input source and the command

test kick-input-source {the warm-up level first, each level from 10.5 ns after the edge before its own} -body {
    kick::input_source 0.7 {0.8 0.81 0.82} 6
} -result "vin vin_src 0 pwl(\n+ 0 0.7000000\n+ {tedge+5*tclk+10.5n} 0.7000000\n+ {tedge+5*tclk+10.5n+100p} 0.8000000\n+ {tedge+6*tclk+10.5n} 0.8000000\n+ {tedge+6*tclk+10.5n+100p} 0.8100000\n+ {tedge+7*tclk+10.5n} 0.8100000\n+ {tedge+7*tclk+10.5n+100p} 0.8200000)"

test kick-input-source-late {a late slot's level changes 5 ns before its own edge} -body {
    kick::input_source 0.7 {0.0 0.9 1.8} 6 {1}
} -result "vin vin_src 0 pwl(\n+ 0 0.7000000\n+ {tedge+5*tclk+10.5n} 0.7000000\n+ {tedge+5*tclk+10.5n+100p} 0.0000000\n+ {tedge+7*tclk-5n} 0.0000000\n+ {tedge+7*tclk-5n+100p} 0.9000000\n+ {tedge+7*tclk+10.5n} 0.9000000\n+ {tedge+7*tclk+10.5n+100p} 1.8000000)"

test kick-slots {every transition once in the present order, both sides of 1, 8 and 15, two full-scale slots} -body {
    set read [lmap slot $kick::slots {lindex $slot 1}]
    list [llength $kick::slots] [lsort [lsearch -all -inline -not $read -]] \
        [lmap slot [lrange $kick::slots 2 16] {lindex $slot 0}] [lsearch -all $read -]
} -result {23 {01 01 02 03 04 05 06 07 08 08 08 08 09 10 11 12 13 14 15 15} {01 09 02 10 03 11 04 12 05 13 06 14 07 15 08} {17 19 21}}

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
