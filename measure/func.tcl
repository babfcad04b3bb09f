# Mid-code levels converted right: tclsh measure/func.tcl CODES.TXT VDD FIRST_SAMPLE
source [file join [file dirname [info script]] adc.tcl]

namespace eval func {}

# A level counts when it was converted at least twice and every conversion gave its ideal code
proc func::levels_correct {conversions} {
    set seen [dict create]
    set right [dict create]
    foreach conversion $conversions {
        lassign $conversion vin code
        set ideal [adc::ideal_code $vin]
        dict incr seen $ideal
        if {$code == $ideal} {
            dict incr right $ideal
        }
    }
    set count 0
    dict for {level times} $seen {
        if {$times >= 2 && [dict exists $right $level] && [dict get $right $level] == $times} {
            incr count
        }
    }
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        adc::fail "usage: func.tcl CODES.TXT VDD FIRST_SAMPLE"
    }
    lassign $argv path vdd first
    if {[catch {set conversions [adc::window $path $vdd $first 32]} message]} {
        adc::fail $message
    }
    foreach conversion $conversions {
        lassign $conversion vin code
        puts [format "vin %.4f V  code %2d  ideal %2d" $vin $code [adc::ideal_code $vin]]
    }
    puts "levels_correct = [func::levels_correct $conversions]"
}
