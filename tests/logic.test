package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure logic.tcl]

set known {VCD info: dumpfile closed
checks = 1100
failures = 3
unknown_outputs = 0
tests/logic_tb.sv:217: $finish called at 21902000 (1ps)}

# Figures of a bench's output

test logic-figures-known {the three figures of a known output} -body {
    logic::figures $known $logic::names
} -result {checks 1100 failures 3 unknown_outputs 0}

test logic-figures-missing {an output without unknown_outputs fails} -body {
    logic::figures [string map {"unknown_outputs = 0" ""} $known] $logic::names
} -returnCodes error -result {no unknown_outputs in the output}

test logic-figures-garbled {a figure that is not a whole number fails} -body {
    logic::figures [string map {"failures = 3" "failures = 3.5"} $known] $logic::names
} -returnCodes error -result {garbled line: failures = 3.5}

test logic-figures-negative {a negative count fails} -body {
    logic::figures [string map {"failures = 3" "failures = -3"} $known] $logic::names
} -returnCodes error -result {garbled line: failures = -3}

test logic-figures-twice {a figure printed twice fails} -body {
    logic::figures "$known\nfailures = 0" $logic::names
} -returnCodes error -result {failures printed 2 times}

test logic-figures-empty {no output fails} -body {
    logic::figures {} $logic::names
} -returnCodes error -result {no checks in the output}

# Nominal parameter file

test logic-params {ideal transitions, five zero pedestals and a 100 ns wake-up} -body {
    set text [logic::nominal_params]
    list [regexp -all -line {^transition } $text] [regexp -all -line {^pedestal \S+ 0\.0$} $text] \
        [regexp -inline -line {^transition 1 .*$} $text] [regexp -inline -line {^transition 8 .*$} $text] \
        [regexp -inline -line {^transition 15 .*$} $text] [regexp -inline -line {^wakeup_ns .*$} $text]
} -result {15 5 {{transition 1 0.788}} {{transition 8 0.900}} {{transition 15 1.012}} {{wakeup_ns 100}}}

# Runs

test logic-command {the command passes on the RTL and prints every figure} -body {
    set work [makeDirectory logic_run]
    set status [catch {exec tclsh [file join $root measure logic.tcl] $work 2>@1} output]
    list $status [regexp -all -line {^(bench_|reset_)?(checks|failures|unknown_outputs) = \d+$} $output] \
        [regexp -line {^failures = 0$} $output] [regexp -line {^unknown_outputs = 0$} $output]
} -cleanup {
    removeDirectory logic_run
} -result {0 9 1 1}

test logic-compile-error {a bench that does not compile fails} -body {
    set work [makeDirectory logic_broken]
    logic::simulate $work broken no_such_tb.sv [file join $work none.params] {}
} -cleanup {
    removeDirectory logic_broken
} -returnCodes error -match glob -result {iverilog failed on no_such_tb.sv*}

test logic-missing-params {a run without its parameter file fails} -body {
    set work [makeDirectory logic_noparams]
    logic::figures [logic::simulate $work reset reset_tb.sv [file join $work none.params] {}] $logic::names
} -cleanup {
    removeDirectory logic_noparams
} -returnCodes error -match glob -result {*cannot open*}

cleanupTests
