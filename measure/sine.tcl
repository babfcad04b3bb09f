# Largest code error of a sine record: tclsh measure/sine.tcl CODES.TXT VDD FIRST_SAMPLE COUNT
source [file join [file dirname [info script]] adc.tcl]

namespace eval sine {}

# An unknown code counts as 16 LSB wrong
proc sine::max_error {conversions} {
    set worst 0
    foreach conversion $conversions {
        lassign $conversion vin code
        set error [expr {$code < 0 ? 16 : abs($code - [adc::ideal_code $vin])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        adc::fail "usage: sine.tcl CODES.TXT VDD FIRST_SAMPLE COUNT"
    }
    lassign $argv path vdd first count
    if {[catch {set conversions [adc::window $path $vdd $first $count]} message]} {
        adc::fail $message
    }
    foreach conversion $conversions {
        lassign $conversion vin code
        puts [format "vin %.4f V  code %2d  ideal %2d" $vin $code [adc::ideal_code $vin]]
    }
    puts "max_error_lsb = [sine::max_error $conversions]"
}
