# Wake-up cycles and READY: tclsh measure/wakeup.tcl CODES.TXT VDD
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

# 1-based edge from which READY reads high; READY low again or unknown later is an error
proc wakeup::ready_edge {levels} {
    set first -1
    set edge 0
    foreach level $levels {
        incr edge
        if {$level eq "x"} {
            error "READY is unknown at edge $edge"
        }
        if {$level == 1 && $first < 0} {
            set first $edge
        } elseif {$level == 0 && $first >= 0} {
            error "READY falls again at edge $edge after rising at edge $first"
        }
    }
    if {$first < 0} {
        error "READY never rises"
    }
    return $first
}

# One dict for each release of PD: the codes and READY levels registered at the edges
# between that release and the next rise of PD (or the end of the record)
proc wakeup::releases {table vdd {read_delay 10e-9}} {
    set times [adc::column $table time]
    set pd [adc::column $table v(pd)]
    set ready [adc::column $table v(ready)]
    set threshold [expr {$vdd / 2.0}]
    set edges [adc::rising_edges $times [adc::column $table v(clk)] $threshold]
    set rises [adc::rising_edges $times $pd $threshold]
    set falls [adc::rising_edges $times [lmap value $pd {expr {-$value}}] [expr {-$threshold}]]
    set end [lindex $times end]

    set result {}
    foreach fall $falls {
        set stop $end
        foreach rise $rises {
            if {$rise > $fall} {
                set stop $rise
                break
            }
        }
        set codes {}
        set levels {}
        foreach edge $edges {
            set read_time [expr {$edge + $read_delay}]
            if {$edge <= $fall || $read_time > $stop} {
                continue
            }
            lappend codes [adc::code_at $table $read_time $vdd]
            lappend levels [adc::bit [adc::value_at $times $ready $read_time] $vdd]
        }
        lappend result [dict create codes $codes ready $levels]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        adc::fail "usage: wakeup.tcl CODES.TXT VDD"
    }
    lassign $argv path vdd
    if {[catch {
        set releases [wakeup::releases [adc::read_table $path] $vdd]
        if {[llength $releases] != 2} {
            error "expected two releases of PD, found [llength $releases]"
        }
        set figures {}
        foreach release $releases {
            set codes [dict get $release codes]
            lappend figures $codes [lindex $codes end] [wakeup::cycles $codes] \
                [wakeup::ready_edge [dict get $release ready]]
        }
    } message]} {
        adc::fail $message
    }

    # first release: the power-up; second: a one-period pulse in conversion
    lassign $figures codes settled cycles ready pulse_codes pulse_settled pulse_cycles pulse_ready
    puts "codes [join $codes { }]"
    puts "settled_code = $settled"
    puts "cycles = $cycles"
    puts "ready_edge = $ready"
    puts "pulse codes [join $pulse_codes { }]"
    puts "pulse_settled_code = $pulse_settled"
    puts "pulse_cycles = $pulse_cycles"
    puts "pulse_ready_edge = $pulse_ready"
}
