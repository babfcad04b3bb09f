# Generator of the measurement test cases in this folder; every *.txt here is its output.
# Regenerate with: tclsh tests/cases/make_cases.tcl

set here [file dirname [file normalize [info script]]]
set vdd 1.8
set period 20e-9
set first_edge 10e-9

proc write_file {name text} {
    set handle [open [file join $::here $name] w]
    puts -nonewline $handle $text
    close $handle
}

proc ideal {vin} {
    expr {min(15, max(0, int(floor(($vin - 0.772) / 0.016))))}
}

# Ramp tables: "vin code", 2 mV steps from 0.760 V, transitions from code widths in mV
proc ramp_text {widths {steps 140} {shift_pair {}}} {
    set levels [list 0.787]
    foreach width $widths {
        lappend levels [expr {[lindex $levels end] + $width * 1e-3}]
    }
    set text ""
    for {set i 0} {$i < $steps} {incr i} {
        set vin [expr {0.760 + 0.002 * $i}]
        set code 0
        foreach level $levels {
            if {$vin > $level + 1e-9} {
                incr code
            }
        }
        append text [format "%.4f %d\n" $vin $code]
    }
    return $text
}

set flat [lrepeat 14 16]

# codes 4 and 10 moved: T5 +4 mV, T10 -6 mV
set known $flat
lset known 3 20
lset known 4 12
lset known 8 10
lset known 9 22
write_file ramp_known.txt [ramp_text $known]

# worst steps of +6 and -8 mV, in both orders
set order_a $flat
lset order_a 2 22
lset order_a 10 8
set order_b $flat
lset order_b 2 8
lset order_b 10 22
write_file ramp_order_a.txt [ramp_text $order_a]
write_file ramp_order_b.txt [ramp_text $order_b]

# ramp cut off at 0.960 V, before transition 12
write_file ramp_truncated.txt [ramp_text $flat 101]

# transitions 6 and 7 swapped: 5, then 7, then 6, then 7
set swapped ""
foreach line [split [string trim [ramp_text $flat]] \n] {
    lassign $line vin code
    if {$vin > 0.8670 && $vin < 0.8830} {
        set code [expr {$vin < 0.8750 ? 7 : 6}]
    }
    append swapped [format "%.4f %d\n" $vin $code]
}
write_file ramp_swapped.txt $swapped

# Converter tables as the benches write them: time v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src)
# codes: the code registered at each edge (edge 1 first); inputs: VIN sampled at each edge, changed 2 ns after it
proc converter_text {codes inputs {unknown_edge -99}} {
    set text " time v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src)\n"
    set edges [llength $codes]
    set stop [expr {$::first_edge + $edges * $::period + 12e-9}]
    for {set step 0} {$step * 1e-9 <= $stop + 1e-12} {incr step} {
        set t [expr {$step * 1e-9}]
        set phase [expr {fmod($t - $::first_edge + 10 * $::period, $::period)}]
        set clock [expr {$phase < 0.5 * $::period - 1e-12 ? $::vdd : 0.0}]
        if {$t < $::first_edge - 1e-12} {
            set clock [expr {$t < $::first_edge - 0.5 * $::period - 1e-12 ? $::vdd : 0.0}]
        }
        set index [expr {int(floor(($t - $::first_edge) / $::period + 1e-9))}]
        set code 0
        if {$index >= 0} {
            set code [lindex $codes [expr {min($index, $edges - 1)}]]
        }
        set held [expr {int(floor(($t - $::first_edge - 2e-9) / $::period + 1e-9)) + 1}]
        set vin [lindex $inputs [expr {max(0, min($held, [llength $inputs] - 1))}]]
        set bits {}
        foreach weight {8 4 2 1} {
            lappend bits [expr {($code & $weight) ? $::vdd : 0.0}]
        }
        if {$index == $unknown_edge} {
            lset bits 3 [expr {0.5 * $::vdd}]
        }
        append text [format " %.6e %g %g %g %g %g %.6f\n" $t $clock {*}$bits $vin]
    }
    return $text
}

# func: 10 idle samples, then 16 mid-code levels interleaved (0 15 1 14 ...), 2 conversions each;
# the second conversion of level 14 reads 15
set order {}
for {set i 0} {$i < 8} {incr i} {
    lappend order $i [expr {15 - $i}]
}
set inputs [lrepeat 10 0.908]
foreach level $order {
    lappend inputs [expr {0.780 + 0.016 * $level}] [expr {0.780 + 0.016 * $level}]
}
set codes [list 0]
foreach vin $inputs {
    lappend codes [ideal $vin]
}
set wrong [expr {10 + 2 * [lsearch $order 14] + 1}]
lset codes [expr {$wrong + 1}] 15
write_file codes_func.txt [converter_text $codes $inputs]

# wakeup: an early code 8 at edge 3, unknown at edge 4, settled from edge 9
set codes {0 0 8 0 5 6 7 7}
for {set i 0} {$i < 25} {incr i} {
    lappend codes 8
}
write_file codes_wakeup.txt [converter_text $codes [lrepeat [llength $codes] 0.908] 3]

# wakeup that never settles for 20 codes
write_file codes_unsettled.txt [converter_text [concat [lrepeat 15 8] {7} [lrepeat 10 8]] [lrepeat 26 0.908]]

# sine: errors of +1 and -2 LSB, in both orders
set inputs {0.780 0.812 0.844 0.876 0.908 0.940 0.972 1.004}
set ideal_codes {0 2 4 6 8 10 12 14}
set codes_a [concat 0 $ideal_codes]
lset codes_a 3 5
lset codes_a 7 10
set codes_b [concat 0 $ideal_codes]
lset codes_b 3 2
lset codes_b 7 13
write_file sine_order_a.txt [converter_text $codes_a $inputs]
write_file sine_order_b.txt [converter_text $codes_b $inputs]

# broken tables
set good [split [converter_text $codes_a $inputs] \n]
write_file table_garbled.txt "[join [lrange $good 0 20] \n]\n 2.1e-08 1.8 0 0 n/a 0 0.9\n[join [lrange $good 21 end] \n]"
write_file table_cut.txt "[join [lrange $good 0 40] \n]\n 4.1e-08 1.8 0"
write_file table_header.txt "[join [lrange $good 1 end] \n]"

# supplies: source, average voltage, average current into the source's positive pin
write_file supplies_known.txt "vdd 1.8 -5.0e-4\nrefh 1.028 -6.4e-5\nrefl 0.772 6.4e-5\n"
write_file supplies_missing.txt "vdd 1.8 -5.0e-4\nrefh 1.028 -6.4e-5\n"
write_file supplies_garbled.txt "vdd 1.8 -5.0e-4\nrefh 1.028 -6.4e-5\nrefl 0.772 6.4e-5 mA\n"
