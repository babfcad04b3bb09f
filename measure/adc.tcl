# Shared readers for the converter benches: wrdata tables, clock edges, output codes

namespace eval adc {
    variable refl 0.772
    variable lsb 0.016
}

# Reads an ngspice wrdata table (wr_singlescale, wr_vecnames) into a dict of column name -> list.
# Any short, non-numeric or time-reversed row is an error, so a cut-off run never passes as data.
proc adc::read_table {path} {
    if {![file exists $path]} {
        error "no such table: $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "$path: too few lines for a table"
    }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "$path: header does not start with time"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: line $row has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: line $row: not a number: $field"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "$path: line $row: time goes backwards"
        }
        set previous $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc adc::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "table has no column $name"
    }
    return [dict get $table $name]
}

# Times where a signal rises through a threshold, interpolated between points
proc adc::rising_edges {times values threshold} {
    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$last_value < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $last_value) / double($value - $last_value)}]
            lappend edges [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

# Linear interpolation of a signal at time t; t outside the record is an error
proc adc::value_at {times values t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "time $t is outside the record ($first to $last)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# A bit between 20 % and 80 % of the supply is unknown, and so is the code that holds it
proc adc::bit {value vdd} {
    if {$value >= 0.8 * $vdd} {
        return 1
    }
    if {$value <= 0.2 * $vdd} {
        return 0
    }
    return x
}

proc adc::code_at {table t vdd} {
    set times [column $table time]
    set code 0
    foreach name {v(d3) v(d2) v(d1) v(d0)} {
        set bit [bit [value_at $times [column $table $name] $t] $vdd]
        if {$bit eq "x"} {
            return -1
        }
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

proc adc::ideal_code {vin} {
    variable refl
    variable lsb
    set code [expr {int(floor(($vin - $refl) / $lsb))}]
    return [expr {min(15, max(0, $code))}]
}

# One entry for each sampling edge whose result is on D: {vin code}.
# The sample taken at edge n is read from D 10 ns after edge n+1.
proc adc::conversions {table vdd {read_delay 10e-9}} {
    set times [column $table time]
    set clock [column $table v(clk)]
    set input [column $table v(vin_src)]
    set edges [rising_edges $times $clock [expr {$vdd / 2.0}]]
    set end [lindex $times end]

    set result {}
    for {set n 0} {$n + 1 < [llength $edges]} {incr n} {
        set read_time [expr {[lindex $edges [expr {$n + 1}]] + $read_delay}]
        if {$read_time > $end} {
            break
        }
        set edge [lindex $edges $n]
        lappend result [list [value_at $times $input $edge] [code_at $table $read_time $vdd]]
    }
    return $result
}

# The COUNT conversions from sample FIRST on, read from a bench's table; a short record is an error
proc adc::window {path vdd first count} {
    set conversions [lrange [conversions [read_table $path] $vdd] $first end]
    if {[llength $conversions] < $count} {
        error "only [llength $conversions] conversions after sample $first, expected $count"
    }
    return [lrange $conversions 0 [expr {$count - 1}]]
}

# Codes registered at each edge, edge 1 first: D read 10 ns after the edge
proc adc::registered_codes {table vdd {read_delay 10e-9}} {
    set times [column $table time]
    set edges [rising_edges $times [column $table v(clk)] [expr {$vdd / 2.0}]]
    set end [lindex $times end]
    set codes {}
    foreach edge $edges {
        set read_time [expr {$edge + $read_delay}]
        if {$read_time > $end} {
            break
        }
        lappend codes [code_at $table $read_time $vdd]
    }
    return $codes
}

proc adc::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# first strobe after an edge and before the next one, or "" where there is none
proc adc::strobe_after {strobes edge next} {
    foreach candidate $strobes {
        if {$candidate > $edge} {
            return [expr {$candidate < $next ? $candidate : ""}]
        }
    }
    return ""
}
