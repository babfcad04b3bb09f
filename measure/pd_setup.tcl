# READY's edge and the codes after PD releases around a clock edge: tclsh measure/pd_setup.tcl CODES.TXT VDD
source [file join [file dirname [info script]] adc.tcl]
source [file join [file dirname [info script]] wakeup.tcl]

namespace eval pd_setup {
    variable ready_edge 10
    # 0.908 V is the middle of code 8
    variable code 8
}

# Setup of each release of PD to the next CLK edge and its delay from the edge before, both at half supply
proc pd_setup::timing {table vdd} {
    set times [adc::column $table time]
    set threshold [expr {$vdd / 2.0}]
    set edges [adc::rising_edges $times [adc::column $table v(clk)] $threshold]
    set falls [adc::rising_edges $times [lmap value [adc::column $table v(pd)] {expr {-$value}}] [expr {-$threshold}]]
    set result {}
    foreach fall $falls {
        set before ""
        set after ""
        foreach edge $edges {
            if {$edge <= $fall} {
                set before $edge
            } elseif {$after eq ""} {
                set after $edge
            }
        }
        if {$after eq ""} {
            error [format "no clock edge after the release at %.3f ns" [expr {$fall * 1e9}]]
        }
        lappend result [list [expr {$after - $fall}] [expr {$before eq "" ? "" : $fall - $before}]]
    }
    return $result
}

# A release is right when READY rises on the tenth edge after it and every code from that edge on is the
# input's code. Returns {ready_edge first_valid right}, where first_valid is the edge from which every code
# read up to the end of the release is right (0 for none).
proc pd_setup::judge {codes levels} {
    variable ready_edge
    variable code
    set ready [wakeup::ready_edge $levels]
    if {[llength $codes] < $ready_edge + 2} {
        error "only [llength $codes] codes after the release"
    }
    set first_valid 0
    for {set i [expr {[llength $codes] - 1}]} {$i >= 0 && [lindex $codes $i] == $code} {incr i -1} {
        set first_valid [expr {$i + 1}]
    }
    set right [expr {$ready == $ready_edge && $first_valid > 0 && $first_valid <= $ready}]
    return [list $ready $first_valid $right]
}

# Smallest tested setup from which every larger one is right, and the largest wrong setup below it, from
# pairs {setup right}; "" where there is none
proc pd_setup::limits {cases} {
    set smallest ""
    set failing ""
    foreach case [lsort -real -decreasing -index 0 $cases] {
        lassign $case setup right
        if {!$right} {
            set failing $setup
            break
        }
        set smallest $setup
    }
    return [list $smallest $failing]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        adc::fail "usage: pd_setup.tcl CODES.TXT VDD"
    }
    lassign $argv path vdd
    if {[catch {
        set table [adc::read_table $path]
        set releases [wakeup::releases $table $vdd]
        set timing [pd_setup::timing $table $vdd]
        if {[llength $releases] < 2 || [llength $releases] != [llength $timing]} {
            error "[llength $releases] releases against [llength $timing] timings"
        }
        set cases {}
        set lines {}
        set wrong 0
        foreach release $releases times $timing {
            lassign $times setup delay
            set codes [dict get $release codes]
            lassign [pd_setup::judge $codes [dict get $release ready]] ready first_valid right
            if {!$right} {
                incr wrong
            }
            lappend cases [list $setup $right]
            lappend lines [format "setup %6.3f ns (%s after the edge before): READY on edge %2d, codes right from edge %2d, %s; codes %s" \
                [expr {$setup * 1e9}] [expr {$delay eq "" ? "none" : [format "%.3f ns" [expr {$delay * 1e9}]]}] \
                $ready $first_valid [expr {$right ? "right" : "WRONG"}] [join $codes { }]]
        }
    } message]} {
        adc::fail $message
    }
    puts [join $lines "\n"]
    lassign [pd_setup::limits $cases] smallest failing
    puts "releases = [llength $cases]"
    puts "wrong_releases = $wrong"
    if {$smallest ne ""} {
        puts [format "setup_min_ns = %.3f" [expr {$smallest * 1e9}]]
    }
    if {$failing ne ""} {
        puts [format "setup_failing_ns = %.3f" [expr {$failing * 1e9}]]
    }
}
