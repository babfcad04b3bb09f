#!/usr/bin/env tclsh
# Markdown table of a signoff sim run, a column per corner: tclsh scripts/crossings_table.tcl SPEC_FOLDER OUTPUT

package require csv

proc fail {message} {
    puts stderr "crossings_table: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[llength $argv] != 2} {
    fail "usage: crossings_table.tcl SPEC_FOLDER OUTPUT"
}
lassign $argv folder output

# values.csv: row, where, value, unit, netlist
set rows {}
set corners {}
set header 1
foreach line [split [slurp [file join $folder values.csv]] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    set fields [csv::split $line]
    if {$header} {
        if {[lrange $fields 0 3] ne {row where value unit}} {
            fail "values.csv starts with '$line'"
        }
        set header 0
        continue
    }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} {
        fail "value '$value' of $row at $where is not a number"
    }
    if {$row ni $rows} {
        lappend rows $row
        set units($row) $unit
    }
    if {$where ni $corners} {
        lappend corners $where
    }
    set values($row,$where) $value
    set netlists($netlist) 1
}
if {![llength $rows]} {
    fail "no figures in [file join $folder values.csv]"
}

# table.md lists the same rows in the same order, with their limit and status
set lines {}
foreach line [split [slurp [file join $folder table.md]] \n] {
    if {[string match "| *" $line] && ![string match "| Row |*" $line] && ![string match "|---*" $line]} {
        lappend lines $line
    }
}
if {[llength $lines] != [llength $rows]} {
    fail "table.md has [llength $lines] rows and values.csv [llength $rows]"
}

# Check the pairing: each row's worst value must be one of its own figures.
foreach row $rows line $lines {
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    lassign $cells about limit worst unit where least greatest status
    if {![info exists values($row,$where)] || ![string is double -strict $worst]
            || abs($values($row,$where) - $worst) > 1e-3 * max(abs($worst), 1e-9)} {
        fail "table.md row '$about' does not pair with $row"
    }
    set limits($row) $limit
    set verdicts($row) "$status, worst at $where"
}

set out [open $output w]
puts $out "<!-- Made by scripts/crossings_table.tcl from [file join $folder values.csv] and table.md -->"
puts $out ""
puts $out "| Row | Limit | Unit | [join $corners { | }] | Status |"
puts $out "|---|---|---|[string repeat ---| [llength $corners]]---|"
foreach row $rows {
    set cells [list $row $limits($row) $units($row)]
    foreach corner $corners {
        if {[info exists values($row,$corner)]} {
            lappend cells [format %.4g $values($row,$corner)]
        } else {
            lappend cells ""
        }
    }
    lappend cells $verdicts($row)
    puts $out "| [join $cells { | }] |"
}
close $out
