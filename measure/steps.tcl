# Step records of a ramp: the input at each sampling edge and the fifteen comparator decisions
source [file join [file dirname [info script]] adc.tcl]

namespace eval steps {}

# One record for each of COUNT samples from edge FIRST on: {vin {q01 .. q15}}. Sample n is read at
# edge n + 1 less EARLY seconds, after its strobe and before the next one.
proc steps::from_table {table vdd first count early} {
    set times [adc::column $table time]
    set edges [adc::rising_edges $times [adc::column $table v(clk)] [expr {$vdd / 2.0}]]
    if {[llength $edges] < $first + $count + 1} {
        error "only [llength $edges] edges, expected [expr {$first + $count + 1}]"
    }
    set input [adc::column $table v(vin_src)]
    set outputs {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend outputs [adc::column $table [format v(q%02d) $k]]
    }

    set records {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set edge [lindex $edges $n]
        set read_time [expr {[lindex $edges [expr {$n + 1}]] - $early}]
        set bits {}
        set k 1
        foreach output $outputs {
            set bit [adc::bit [adc::value_at $times $output $read_time] $vdd]
            if {$bit eq "x"} {
                error [format "Q%02d is between levels at %.3f ns" $k [expr {$read_time * 1e9}]]
            }
            lappend bits $bit
            incr k
        }
        lappend records [list [adc::value_at $times $input $edge] $bits]
    }
    return $records
}

# Records as lines of "VIN B01 .. B15", the form that the model's testbench prints
proc steps::format_records {records} {
    set text ""
    foreach record $records {
        lassign $record vin bits
        append text [format "%.6f %s\n" $vin [join $bits " "]]
    }
    return $text
}

proc steps::read_records {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set records {}
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 16} {
            error "$path: line $row has [llength $fields] fields, expected 16"
        }
        set vin [lindex $fields 0]
        if {![string is double -strict $vin]} {
            error "$path: line $row: not a voltage: $vin"
        }
        set bits [lrange $fields 1 end]
        foreach bit $bits {
            if {$bit ne "0" && $bit ne "1"} {
                error "$path: line $row: not a decision: $bit"
            }
        }
        lappend records [list $vin $bits]
    }
    return $records
}

# Transition k is the midpoint of the first step with comparator k high and the step before it.
# A low decision on a later step is non-monotonic. Each is counted and returned beside the levels,
# and none moves a level. Returns {levels nonmonotonic}.
proc steps::transitions {records} {
    if {[llength $records] < 2} {
        error "no ramp data"
    }
    set previous -Inf
    foreach record $records {
        set vin [lindex $record 0]
        if {$vin <= $previous} {
            error "ramp input does not rise at $vin V"
        }
        set previous $vin
    }

    set levels {}
    set nonmonotonic 0
    for {set k 0} {$k < 15} {incr k} {
        set first -1
        set i 0
        foreach record $records {
            set bit [lindex $record 1 $k]
            if {$first < 0 && $bit == 1} {
                set first $i
            } elseif {$first >= 0 && $bit == 0} {
                incr nonmonotonic
            }
            incr i
        }
        set name [format %02d [expr {$k + 1}]]
        if {$first < 0} {
            error "the ramp ends before transition $name"
        }
        if {$first == 0} {
            error "the ramp starts above transition $name"
        }
        set below [lindex $records [expr {$first - 1}] 0]
        set above [lindex $records $first 0]
        lappend levels [expr {($below + $above) / 2.0}]
    }
    return [list $levels $nonmonotonic]
}

# Largest difference of two lists of levels, in units of lsb
proc steps::max_error {levels reference lsb} {
    if {[llength $levels] != [llength $reference]} {
        error "[llength $levels] levels against [llength $reference]"
    }
    set worst 0.0
    foreach level $levels other $reference {
        set worst [expr {max($worst, abs($level - $other) / $lsb)}]
    }
    return $worst
}
