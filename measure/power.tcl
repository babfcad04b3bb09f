# Power from VDD, REFH and REFL: tclsh measure/power.tcl SUPPLIES.TXT
source [file join [file dirname [info script]] adc.tcl]

namespace eval power {
    variable sources {vdd refh refl}
}

# Each line: source, average voltage (V), average current into its positive pin (A).
# A source delivers -V x I, so REFL, which sinks the ladder current, counts negative.
proc power::read_supplies {path} {
    variable sources
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set supplies [dict create]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path: bad line: $line"
        }
        lassign $fields name voltage current
        if {![regexp $number $voltage] || ![regexp $number $current]} {
            error "$path: bad number in: $line"
        }
        if {$name ni $sources || [dict exists $supplies $name]} {
            error "$path: unexpected source $name"
        }
        dict set supplies $name [list $voltage $current]
    }
    foreach name $sources {
        if {![dict exists $supplies $name]} {
            error "$path: no line for $name"
        }
    }
    return $supplies
}

proc power::terms_mw {supplies} {
    set terms [dict create]
    dict for {name pair} $supplies {
        lassign $pair voltage current
        dict set terms $name [expr {-1e3 * $voltage * $current}]
    }
    return $terms
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        adc::fail "usage: power.tcl SUPPLIES.TXT"
    }
    if {[catch {set terms [power::terms_mw [power::read_supplies [lindex $argv 0]]]} message]} {
        adc::fail $message
    }
    set total 0.0
    dict for {name value} $terms {
        puts [format "p%s_mw = %.4f" $name $value]
        set total [expr {$total + $value}]
    }
    puts [format "power_mw = %.4f" $total]
}
