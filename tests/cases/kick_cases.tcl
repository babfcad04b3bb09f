# Generator of the kick bench's test tables, kick_*.tab in this folder.
# Regenerate with: tclsh tests/cases/kick_cases.tcl

set here [file dirname [file normalize [info script]]]
set vdd 1.8

# Times in ps. Four sampling edges 20 ns apart from 10 ns, and a fifth that ends the last slot. Slot i is the sample
# of edge i + 1 and carries transition i + 1. VH tracks VIN while CLK is low, holds VIN plus the slot's
# pedestal from the edge, and dips by the slot's dip from 3.38 ns, between the strobe's 10 % and 50 %
# points, so a reading at the strobe's middle or later is wrong. From 4.4 ns, past the 0.3 ns window
# that follows the strobe's 10 % point at 3.36 ns, it dips 20 mV more, so a longer window is wrong too. Q of a slot's transition shows its decision from
# 4.5 ns after the edge until 4.5 ns after the next edge and the opposite at every other time, so a
# reading at the wrong edge or from the wrong Q is wrong too.
proc table {slots {options {}}} {
    global vdd
    set count [llength $slots]
    set edges {}
    for {set n 0} {$n <= $count + 1} {incr n} {
        lappend edges [expr {10000 + 20000 * $n}]
    }
    set stop [expr {[lindex $edges end] + 2000}]

    # levels: the first slot's level also before it
    set levels [lmap slot $slots {lindex $slot 0}]
    set levels [linsert $levels 0 [lindex $levels 0]]

    set times {}
    foreach edge $edges {
        foreach offset {-50 50 3350 3380 3420 3450 3700 4400 4500 5000 8000 8100 9950 10050 11000} {
            lappend times [expr {$edge + $offset}]
        }
    }
    lappend times 0 $stop
    set times [lsort -integer -unique [lmap t $times {expr {min($t, $stop)}}]]

    set names {time v(clk) v(vin_src) v(xdut.vh) v(xdut.stb)}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names [format v(q%02d) $k]
    }
    set text " [join $names { }]\n"
    foreach t $times {
        # index of the last edge at or before t
        set n -1
        foreach edge $edges {
            if {$edge <= $t} {
                incr n
            }
        }
        set phase [expr {$n < 0 ? 100000 : $t - [lindex $edges $n]}]

        set clk [expr {($phase >= 50 && $phase <= 9950) ? $vdd : 0.0}]
        set stb [expr {$vdd * max(0.0, min(1.0, ($phase - 3350) / 100.0, (10050 - $phase) / 100.0))}]
        if {[dict exists $options no_strobe] && $n == [dict get $options no_strobe]} {
            set stb 0.0
        }

        # slot m is sampled at edge m + 1; its level stands from 8.1 ns after edge m
        set vin [lindex $levels 0]
        for {set m 0} {$m < $count} {incr m} {
            if {$t >= [lindex $edges $m] + 8100} {
                set vin [lindex $levels [expr {$m + 1}]]
            }
        }
        set slot [expr {$n - 1}]
        if {$slot >= 0 && $slot < $count && $phase < 10050} {
            lassign [lindex $slots $slot] level pedestal decision dip
            set vh [expr {$level + $pedestal * 1e-3}]
            if {$phase >= 3420 && $phase < 5000} {
                set vh [expr {$vh - $dip * 1e-3}]
            }
            if {$phase >= 4400 && $phase < 5000} {
                set vh [expr {$vh - 20e-3}]
            }
        } else {
            set vh $vin
        }

        set row [list [format %.6e [expr {$t * 1e-12}]] $clk [format %.6f $vin] [format %.6f $vh] [format %.4f $stb]]
        for {set k 1} {$k <= $count} {incr k} {
            set decision [lindex $slots [expr {$k - 1}] 2]
            set start [expr {[lindex $edges $k] + 4500}]
            set end [expr {[lindex $edges [expr {$k + 1}]] + 4500}]
            set bit [expr {($t >= $start && $t < $end) ? $decision : 1 - $decision}]
            set q [expr {$bit * $vdd}]
            if {[dict exists $options between] && [dict get $options between] == $k && $t >= $start} {
                set q [expr {$vdd / 2.0}]
            }
            lappend row $q
        }
        append text " [join $row { }]\n"
    }
    return $text
}

proc write_file {name text} {
    set handle [open [file join $::here $name] w]
    puts -nonewline $handle $text
    close $handle
}

# slots: {vin pedestal_mv decision dip_mv}
set known {{0.800 0.5 1 9} {0.820 -0.3 1 4} {0.840 0.1 0 6.5}}
write_file kick_known.tab [table $known]
write_file kick_no_strobe.tab [table $known {no_strobe 2}]
write_file kick_between.tab [table $known {between 3}]

set lines [split [table $known] \n]
write_file kick_garbled.tab "[join [lrange $lines 0 30] \n]\n[regsub {(\S+)$} [lindex $lines 31] n/a]\n[join [lrange $lines 32 end] \n]"
