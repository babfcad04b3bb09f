package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts array_wiring.tcl]

# An extracted netlist with every output on 10 fF to VSS and 2 fF to its partner, and EXTRA lines;
# every capacitor on SKIP is left out
proc netlist {{extra ""} {skip ""}} {
    set lines [list "* test array" ".subckt tyrwin_array O01P O01N VDD VSS" "X0 O01P O02P VSS sky130_fd_pr__res_high_po_0p69 l=30"]
    for {set k 1} {$k <= 15} {incr k} {
        set code [format %02d $k]
        foreach node [list O${code}P O${code}N] {
            lappend lines "Cg$node $node VSS 1e-14"
        }
        lappend lines "Cpn$code O${code}N O${code}P 2e-15"
    }
    lappend lines {*}$extra ".ends"
    if {$skip ne ""} {
        set lines [lsearch -all -inline -not $lines "* $skip *"]
    }
    removeFile wiring.spice
    return [makeFile [join $lines \n] wiring.spice]
}

proc row {text code} {
    foreach line [split $text \n] {
        if {[string match "| $code |*" $line]} {
            return $line
        }
    }
    return ""
}

test wiring-values {SPICE scale suffixes and exponents} -body {
    lmap value {3.6f 0.22p 450a 2.5e-16 1E-15 7} {format %.3g [wiring::farads $value]}
} -result {3.6e-15 2.2e-13 4.5e-16 2.5e-16 1e-15 7}

test wiring-garbled {a value that is no capacitance fails} -body {
    wiring::farads 3.6ff
} -returnCodes error -result {not a capacitance: 3.6ff}

test wiring-known {ground, total and coupling of one crossing} -body {
    set path [netlist {"C1 O03P VDD 0.5f" "C2 O03N VSS 0.25f \$ **FLOATING" "C3 O03P" "+ T2 1e-16"}]
    row [wiring::table $path [wiring::capacitors $path]] 03
} -result {| 03 | 10.00 | 10.25 | 12.60 | 12.25 | 2.00 | +0.35 | +2.9 |}

test wiring-both-orders {a coupling written N first or P first counts once either way} -body {
    set path [netlist {"C1 O05P O05N 1f"}]
    row [wiring::table $path [wiring::capacitors $path]] 05
} -result {| 05 | 10.00 | 10.00 | 13.00 | 13.00 | 3.00 | +0.00 | +0.0 |}

test wiring-total {the whole wiring is summed} -body {
    set path [netlist]
    wiring::sum [wiring::capacitors $path]
} -result 330.0

test wiring-missing-output {an output without capacitance fails} -body {
    wiring::outputs [wiring::capacitors [netlist {} O07N]]
} -returnCodes error -result {no capacitance on O07N}

test wiring-no-capacitors {a netlist without capacitors fails} -body {
    wiring::capacitors [makeFile "* empty\n.subckt tyrwin_array A B\n.ends" empty.spice]
} -returnCodes error -match glob -result {no capacitors in *empty.spice}

test wiring-missing {a missing netlist fails} -body {
    wiring::capacitors [file join [temporaryDirectory] no_such.spice]
} -returnCodes error -match glob -result {cannot read *no_such.spice}

cleanupTests
