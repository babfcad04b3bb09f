package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts crossings_table.tcl]

proc run_table {values table} {
    removeDirectory crossings_spec
    set folder [makeDirectory crossings_spec]
    if {$values ne ""} {
        makeFile $values values.csv $folder
    }
    if {$table ne ""} {
        makeFile $table table.md $folder
    }
    set output [file join $folder crossings.md]
    file delete $output
    exec [info nameofexecutable] $::script $folder $output 2>@1
    set handle [open $output]
    set text [read $handle]
    close $handle
    removeDirectory crossings_spec
    return $text
}

set values "row,where,value,unit,netlist
sampler_tau,ss_cold,0.7259,ns,schematic
sampler_tau,ff_hot_low,0.6593,ns,schematic
latch_energy,ss_cold,51.67,fJ,schematic
latch_energy,ff_hot_low,59.03,fJ,schematic"

set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Track time constant | at most 0.8 | 0.7259 | ns | ss_cold | 0.6593 | 0.7259 | met on the schematic |
| Energy of one latch conversion | at most 100 | 59.03 | fJ | ff_hot_low | 51.67 | 59.03 | met on the schematic |"

test crossings-known {a column for each corner, the limit and the worst corner of each row} -body {
    join [lrange [split [string trim [run_table $values $table]] \n] 2 end] \n
} -result {| Row | Limit | Unit | ss_cold | ff_hot_low | Status |
|---|---|---|---|---|---|
| sampler_tau | at most 0.8 | ns | 0.7259 | 0.6593 | met on the schematic, worst at ss_cold |
| latch_energy | at most 100 | fJ | 51.67 | 59.03 | met on the schematic, worst at ff_hot_low |}

test crossings-unpaired {a table whose worst value belongs to another row fails} -body {
    run_table $values [string map {"| 59.03 | fJ | ff_hot_low" "| 51.67 | fJ | ff_hot_low"} $table]
} -returnCodes error -match glob -result {*does not pair with latch_energy*}

test crossings-garbled {a value that is no number fails} -body {
    run_table [string map {0.6593 n/a} $values] $table
} -returnCodes error -match glob -result {*value 'n/a' of sampler_tau at ff_hot_low is not a number*}

test crossings-missing {a run without values.csv fails} -body {
    run_table "" $table
} -returnCodes error -match glob -result {*cannot read*values.csv*}

cleanupTests
