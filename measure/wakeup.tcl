# Wake-up cycles: tclsh measure/wakeup.tcl CODES.TXT VDD
source [file join [file dirname [info script]] adc.tcl]

namespace eval wakeup {
    variable run 20
}

# 1-based edge that registered the first of 20 consecutive codes equal to the settled (last) code
proc wakeup::cycles {codes} {
    variable run
    set count [llength $codes]
    if {$count < $run} {
        error "only $count codes, fewer than $run"
    }
    set settled [lindex $codes end]
    if {$settled < 0} {
        error "the last code is unknown"
    }
    set start $count
    for {set i [expr {$count - 1}]} {$i >= 0 && [lindex $codes $i] == $settled} {incr i -1} {
        set start $i
    }
    if {$count - $start < $run} {
        error "the settled code $settled holds for only [expr {$count - $start}] codes at the end"
    }
    return [expr {$start + 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        adc::fail "usage: wakeup.tcl CODES.TXT VDD"
    }
    lassign $argv path vdd
    if {[catch {
        set codes [adc::registered_codes [adc::read_table $path] $vdd]
        set cycles [wakeup::cycles $codes]
    } message]} {
        adc::fail $message
    }
    puts "codes [join $codes { }]"
    puts "settled_code = [lindex $codes end]"
    puts "cycles = $cycles"
}
