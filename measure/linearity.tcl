# Transitions, DNL and INL of a rising ramp of {vin code} conversions
source [file join [file dirname [info script]] adc.tcl]

namespace eval linearity {}

# Transition k is the midpoint of the last step below code k and the first step at or above it.
# A code that never appears gets zero width, so a swapped pair of transitions shows as DNL = -1.
proc linearity::transitions {conversions} {
    if {[llength $conversions] < 2} {
        error "no ramp data"
    }
    set previous -Inf
    foreach conversion $conversions {
        lassign $conversion vin code
        if {$vin <= $previous} {
            error "ramp input does not rise at $vin V"
        }
        if {$code < 0} {
            error "unknown code at $vin V"
        }
        set previous $vin
    }

    set levels {}
    for {set k 1} {$k <= 15} {incr k} {
        set found 0
        for {set i 0} {$i < [llength $conversions]} {incr i} {
            lassign [lindex $conversions $i] vin code
            if {$code >= $k} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "the ramp ends before transition $k"
        }
        if {$i == 0} {
            error "the ramp starts above transition $k"
        }
        set below [lindex $conversions [expr {$i - 1}] 0]
        lappend levels [expr {($below + $vin) / 2.0}]
    }
    return $levels
}

proc linearity::dnl {levels} {
    set result {}
    for {set k 0} {$k < 14} {incr k} {
        set width [expr {[lindex $levels [expr {$k + 1}]] - [lindex $levels $k]}]
        lappend result [expr {$width / $adc::lsb - 1.0}]
    }
    return $result
}

proc linearity::inl {levels} {
    set result {}
    set k 1
    foreach level $levels {
        lappend result [expr {($level - ($adc::refl + $k * $adc::lsb)) / $adc::lsb}]
        incr k
    }
    return $result
}

# Largest magnitude of a list; the order of the entries does not matter
proc linearity::worst {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}
