# Conversions inside the window after an input outside it: tclsh measure/overrange.tcl CODES.TXT VDD FIRST_SAMPLE PAIRS
source [file join [file dirname [info script]] adc.tcl]

namespace eval overrange {}

# Pairs {outside inside} of conversions, each {vin code}. An outside input must give the end code on its
# side, and the next conversion its ideal code. Returns the furthest outside input below and above the
# window up to which, going outwards, every pair was right, as {low high errors}; a side with no right pair
# gives the window's own end.
proc overrange::limits {pairs} {
    set low $adc::refl
    set high [expr {$adc::refl + 16 * $adc::lsb}]
    set low_broken 0
    set high_broken 0
    set errors 0
    foreach pair [lsort -real -index {0 0} $pairs] {
        lassign $pair outside inside
        lassign $outside vout code_out
        lassign $inside vin code_in
        set right [expr {$code_out == [adc::ideal_code $vout] && $code_in == [adc::ideal_code $vin]}]
        if {!$right} {
            incr errors
        }
        if {$vout > $high} {
            if {!$right} {
                set high_broken 1
            } elseif {!$high_broken} {
                set high_reached $vout
            }
        }
    }
    foreach pair [lsort -real -decreasing -index {0 0} $pairs] {
        lassign $pair outside inside
        lassign $outside vout code_out
        lassign $inside vin code_in
        set right [expr {$code_out == [adc::ideal_code $vout] && $code_in == [adc::ideal_code $vin]}]
        if {$vout < $low} {
            if {!$right} {
                set low_broken 1
            } elseif {!$low_broken} {
                set low_reached $vout
            }
        }
    }
    if {[info exists low_reached]} {
        set low $low_reached
    }
    if {[info exists high_reached]} {
        set high $high_reached
    }
    return [list $low $high $errors]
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
