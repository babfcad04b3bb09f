package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure noise.tcl]
source [file join $root measure pd_setup.tcl]

proc case {name} {
    file join $::cases $name
}

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-12 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}}}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# log grid from 1 kHz to 100 GHz
proc grid {} {
    set frequencies {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend frequencies [expr {1e3 * pow(10, $i / 20.0)}]
    }
    return $frequencies
}

# Integration window on a white density: S / (2 T)
test noise-white-window {a white density through a 100 ps window gives S / 2T} -body {
    set frequencies [grid]
    set variance [noise::windowed_variance $frequencies [lrepeat [llength $frequencies] 1e-16] 100e-12]
    within $variance 5e-7 0.02
} -result 1

test noise-window-halves {twice the window halves the variance} -body {
    set frequencies [grid]
    set densities [lrepeat [llength $frequencies] 1e-16]
    set short [noise::windowed_variance $frequencies $densities 100e-12]
    set long [noise::windowed_variance $frequencies $densities 200e-12]
    within [expr {$short / $long}] 2.0 0.02
} -result 1

test noise-window-band {a density flat to 100 MHz and far below it above, through a 100 ps window} -body {
    set frequencies {1e3 1e6 1e8 1.001e8 1e10 1e11}
    set densities {1e-16 1e-16 1e-16 1e-30 1e-30 1e-30}
    within [noise::windowed_variance $frequencies $densities 100e-12] 1e-8 0.01
} -result 1

test noise-window-narrow {a spectrum that ends inside the window's band fails} -body {
    noise::windowed_variance {1e3 1e6} {1e-16 1e-16} 1e-9
} -returnCodes error -match glob -result {*does not reach*}

test noise-window-garbled {falling frequencies fail} -body {
    noise::windowed_variance {1e3 1e2 1e4} {1e-16 1e-16 1e-16} 1e-10
} -returnCodes error -match glob -result {frequencies must rise*}

test noise-window-short {one point fails} -body {
    noise::windowed_variance {1e3} {1e-16} 1e-10
} -returnCodes error -match glob -result {need at least two*}

# Array share: the output carries VH's density at ten times and its own flat 1e-14 V^2/Hz
test noise-array-share {the output's own noise, VH's part taken out} -body {
    set frequencies {1e3 1e6 1e9}
    set vh_noise {1e-8 1e-8 1e-8}
    set vh_input {1e-8 1e-8 1e-8}
    set out_noise [lmap v $vh_noise {expr {sqrt(100 * $v * $v + 1e-14)}}]
    set out_input [lmap v $out_noise {expr {$v / 10.0}}]
    set own [noise::array_share [list $frequencies $out_noise $out_input] [list $frequencies $vh_noise $vh_input]]
    within $own [expr {sqrt(1e-14 * (1e9 - 1e3))}] 1e-6
} -result 1

test noise-array-share-swapped {VH and the output given the other way round fail} -body {
    set frequencies {1e3 1e6 1e9}
    set vh_noise {1e-8 1e-8 1e-8}
    set out_noise [lmap v $vh_noise {expr {sqrt(100 * $v * $v + 1e-14)}}]
    set out_input [lmap v $out_noise {expr {$v / 10.0}}]
    noise::array_share [list $frequencies $vh_noise $vh_noise] [list $frequencies $out_noise $out_input]
} -returnCodes error -match glob -result {VH carries more*}

test noise-array-share-grids {spectra on two grids fail} -body {
    noise::array_share {{1e3 1e6} {1e-7 1e-7} {1e-8 1e-8}} {{1e3 1e7} {1e-8 1e-8} {1e-8 1e-8}}
} -returnCodes error -match glob -result {*one frequency grid}

test noise-read-spectra {columns by name} -body {
    noise::read_spectra [case noise_spectrum.txt] {inoise_spectrum onoise_spectrum}
} -result {{1.0e+03 1.0e+06 1.0e+09} {1.0e-08 1.0e-08 1.0e-08} {2.0e-08 2.0e-08 2.0e-08}}

test noise-read-garbled {a short line fails} -body {
    noise::read_spectra [case noise_garbled.txt] {onoise_spectrum}
} -returnCodes error -match glob -result {*bad line*}

test noise-read-missing {a missing file fails} -body {
    noise::read_spectra [case no_such_spectrum.txt] {onoise_spectrum}
} -returnCodes error -match glob -result {couldn't open*}

test noise-read-column {a missing column fails} -body {
    noise::read_spectra [case noise_spectrum.txt] {onoise_total}
} -returnCodes error -match glob -result {*no column onoise_total}

# Strobe at 33.05 ns after the second edge at 30.05 ns; SETB falls 0.1 V/ns and RSTB 0.3 V/ns from 1.8 V at
# 33.1 ns, so their mean falls 0.2 V/ns and reaches 1.8 - 0.7 V at 36.6 ns
proc strobe_table {} {
    set table [dict create time {} v(clk) {} v(xdut.stb) {} v(xdut.xlatch08.setb) {} v(xdut.xlatch08.rstb) {}]
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set clock [expr {($i > 100 && $i < 200) || $i > 300 ? 1.8 : 0.0}]
        set strobe [expr {$i > 330 ? 1.8 : 0.0}]
        set fall [expr {max(0, $i - 331) * 0.1}]
        dict lappend table time $t
        dict lappend table v(clk) $clock
        dict lappend table v(xdut.stb) $strobe
        dict lappend table v(xdut.xlatch08.setb) [expr {1.8 - 0.1 * $fall}]
        dict lappend table v(xdut.xlatch08.rstb) [expr {1.8 - 0.3 * $fall}]
    }
    return $table
}

test noise-integration-time {from the strobe to one threshold of fall} -body {
    set time [noise::integration_time [strobe_table] 1.8 0.7]
    within $time 3.55e-9 0.005
} -result 1

test noise-integration-lowest {a mean that turns back up before the threshold ends at its lowest point} -body {
    set table [strobe_table]
    set mean_setb {}
    set mean_rstb {}
    foreach t [dict get $table time] {
        set fall [expr {min(0.6, max(0.0, $t - 33.1e-9) * 0.2e9)}]
        set rise [expr {max(0.0, $t - 36.1e-9) * 0.2e9}]
        lappend mean_setb [expr {1.8 - $fall + $rise}]
        lappend mean_rstb [expr {1.8 - $fall + $rise}]
    }
    dict set table v(xdut.xlatch08.setb) $mean_setb
    dict set table v(xdut.xlatch08.rstb) $mean_rstb
    within [noise::integration_time $table 1.8 0.9] 3.05e-9 0.02
} -result 1

test noise-integration-none {a mean that never falls far nor turns back fails} -body {
    set table [strobe_table]
    dict set table v(xdut.xlatch08.setb) [lrepeat [llength [dict get $table time]] 1.8]
    dict set table v(xdut.xlatch08.rstb) [lrepeat [llength [dict get $table time]] 1.8]
    noise::integration_time $table 1.8 0.7
} -returnCodes error -match glob -result {*never fall*}

# PD release judged on its READY edge and codes
test pd-judge-right {READY on edge 10, codes right from edge 4} -body {
    pd_setup::judge {0 0 0 8 8 8 8 8 8 8 8 8} {0 0 0 0 0 0 0 0 0 1 1 1}
} -result {10 4 1}

test pd-judge-late {READY on edge 11 is wrong} -body {
    pd_setup::judge {0 0 0 8 8 8 8 8 8 8 8 8} {0 0 0 0 0 0 0 0 0 0 1 1}
} -result {11 4 0}

test pd-judge-early {READY on edge 9 is wrong} -body {
    pd_setup::judge {0 0 0 8 8 8 8 8 8 8 8 8} {0 0 0 0 0 0 0 0 1 1 1 1}
} -result {9 4 0}

test pd-judge-codes {a wrong code after READY is wrong} -body {
    pd_setup::judge {0 0 0 8 8 8 8 8 8 8 7 8} {0 0 0 0 0 0 0 0 0 1 1 1}
} -result {10 12 0}

test pd-judge-short {too few codes fail} -body {
    pd_setup::judge {0 8 8} {0 0 1}
} -returnCodes error -match glob -result {only 3 codes*}

test pd-limits {the smallest setup above the largest failing one, given in either order} -body {
    concat [pd_setup::limits {{10e-9 1} {5e-9 1} {1e-9 1} {0.5e-9 0} {0.2e-9 1}}] \
        [pd_setup::limits {{0.2e-9 1} {0.5e-9 0} {1e-9 1} {5e-9 1} {10e-9 1}}]
} -match near -result {1e-9 0.5e-9 1e-9 0.5e-9}

test pd-limits-none {every setup right} -body {
    pd_setup::limits {{10e-9 1} {0.2e-9 1}}
} -result {0.2e-9 {}}

# edges at 9.95 ns and every 20 ns; releases at 25.95 and 69.45 ns, 4 and 0.5 ns before an edge
test pd-timing {setup to the next edge and delay from the one before} -body {
    set table [dict create time {} v(clk) {} v(pd) {}]
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set phase [expr {($i + 100) % 200}]
        dict lappend table time $t
        dict lappend table v(clk) [expr {$phase < 100 ? 1.8 : 0.0}]
        dict lappend table v(pd) [expr {$i < 260 || ($i > 500 && $i < 695) ? 1.8 : 0.0}]
    }
    lmap pair [pd_setup::timing $table 1.8] {lmap value $pair {format %.2f [expr {$value * 1e9}]}}
} -result {{4.00 16.00} {0.50 19.50}}

cleanupTests
