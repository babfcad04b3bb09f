# Crossing by crossing terms of the chain mismatch, from the offset bench's sample logs
source [file join [file dirname [info script]] deck.tcl]

namespace eval chain {}

# figures printed as "name = number" in one sample's log
proc chain::read_sample {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [deck::read_file $path]
    set sample {}
    foreach k {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15} {
        foreach name {os share gain chain} {
            if {![regexp -line "^$name$k\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
                error "$path: no $name$k"
            }
            dict set sample $name$k $value
        }
    }
    if {![regexp -line {^chain_dnl_lsb\s*=\s*(\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "$path: no chain_dnl_lsb"
    }
    dict set sample dnl $value
    return $sample
}

proc chain::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample standard deviation
proc chain::sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "need two values for a sigma"
    }
    set m [mean $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $m) ** 2}]
    }
    expr {sqrt($sum / ($n - 1))}
}

proc chain::three_sigma {values} {
    expr {[mean $values] + 3.0 * [sigma $values]}
}

# One row a crossing (mean and sigma of array offset, latch share and chain error, mean gain), then one a
# code boundary: the DNL sigma that independent crossings would give, against the one the samples show.
proc chain::table {samples lsb_mv} {
    set rows {}
    foreach k {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15} {
        set row [list $k]
        foreach name {os share chain} {
            set values [lmap s $samples {dict get $s $name$k}]
            lappend row [mean $values] [sigma $values]
        }
        lappend row [mean [lmap s $samples {dict get $s gain$k}]]
        lappend rows $row
    }
    set codes {}
    foreach low {01 02 03 04 05 06 07 08 09 10 11 12 13 14} high {02 03 04 05 06 07 08 09 10 11 12 13 14 15} {
        set lower [lmap s $samples {dict get $s chain$low}]
        set upper [lmap s $samples {dict get $s chain$high}]
        set widths [lmap a $lower b $upper {expr {($b - $a) / $lsb_mv}}]
        set independent [expr {sqrt([sigma $lower] ** 2 + [sigma $upper] ** 2) / $lsb_mv}]
        lappend codes [list [scan $high %d] [mean $widths] [sigma $widths] $independent]
    }
    list $rows $codes
}

# mean plus three sigma of the worst DNL over disjoint blocks of a given size, for the spread of a short run
proc chain::blocks {dnls size} {
    set figures {}
    for {set first 0} {$first + $size <= [llength $dnls]} {incr first $size} {
        lappend figures [three_sigma [lrange $dnls $first [expr {$first + $size - 1}]]]
    }
    if {[llength $figures] == 0} {
        error "fewer than $size samples"
    }
    return $figures
}
