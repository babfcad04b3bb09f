# Conversions inside the window after an input outside it: tclsh measure/overrange.tcl CODES.TXT VDD FIRST_SAMPLE PAIRS
source [file join [file dirname [info script]] adc.tcl]

namespace eval overrange {}

# Pairs {outside inside} of conversions, each {vin code}. An outside input must give the end code on its
# side, and the next conversion its ideal code. An outside level may start several pairs, and counts as
# reached only when all of them are right. Returns the furthest outside input below and above the window up
# to which, going outwards, every level was reached, as {low high errors}; a side with no reached level gives
# the window's own end.
proc overrange::limits {pairs} {
    set low $adc::refl
    set high [expr {$adc::refl + 16 * $adc::lsb}]
    set errors 0
    set reached [dict create]
    foreach pair $pairs {
        lassign $pair outside inside
        lassign $outside vout code_out
        lassign $inside vin code_in
        set right [expr {$code_out == [adc::ideal_code $vout] && $code_in == [adc::ideal_code $vin]}]
        if {!$right} {
            incr errors
        }
        set key [format %.6f $vout]
        if {![dict exists $reached $key]} {
            dict set reached $key 1
        }
        if {!$right} {
            dict set reached $key 0
        }
    }

    # each side from the window outwards, stopping at its first broken level
    foreach key [lsort -real [dict keys $reached]] {
        if {$key > $high} {
            if {![dict get $reached $key]} {
                break
            }
            set high_reached $key
        }
    }
    foreach key [lsort -real -decreasing [dict keys $reached]] {
        if {$key < $low} {
            if {![dict get $reached $key]} {
                break
            }
            set low_reached $key
        }
    }
    if {[info exists low_reached]} {
        set low $low_reached
    }
    if {[info exists high_reached]} {
        set high $high_reached
    }
    return [list [expr {double($low)}] [expr {double($high)}] $errors]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        adc::fail "usage: overrange.tcl CODES.TXT VDD FIRST_SAMPLE PAIRS"
    }
    lassign $argv path vdd first count
    if {[catch {set conversions [adc::window $path $vdd $first [expr {2 * $count}]]} message]} {
        adc::fail $message
    }
    set pairs {}
    foreach {outside inside} $conversions {
        lappend pairs [list $outside $inside]
        puts [format "outside %7.3f V code %2d, next %.3f V code %2d (ideal %2d)" {*}$outside {*}$inside \
            [adc::ideal_code [lindex $inside 0]]]
    }
    lassign [overrange::limits $pairs] low high errors
    puts [format "low_limit_v = %.3f" $low]
    puts [format "high_limit_v = %.3f" $high]
    puts "pair_errors = $errors"
}
