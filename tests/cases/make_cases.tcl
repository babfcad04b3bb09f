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

# Wake-up with a one-period PD pulse: time v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(pd).
# PD falls at 5 ns; edges 1 to N register the first codes and READY levels; PD rises 7 ns after edge N+1
# and falls 7 ns after edge N+2; the edges after that register the second lists. D and READY are 0 while PD is high.
proc pulse_text {codes1 ready1 codes2 ready2} {
    set count1 [llength $codes1]
    set pulse_rise [expr {$::first_edge + $count1 * $::period + 7e-9}]
    set pulse_fall [expr {$pulse_rise + $::period}]
    set registered [concat $codes1 [lindex $codes1 end] 0 $codes2]
    set levels [concat $ready1 [lindex $ready1 end] 0 $ready2]
    set edges [llength $registered]
    set stop [expr {$::first_edge + $edges * $::period + 2e-9}]
    set text " time v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(pd)\n"
    for {set step 0} {$step * 0.5e-9 <= $stop + 1e-12} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set phase [expr {fmod($t - $::first_edge + 10 * $::period, $::period)}]
        set clock [expr {$phase < 0.5 * $::period - 1e-12 ? $::vdd : 0.0}]
        if {$t < $::first_edge - 1e-12} {
            set clock [expr {$t < $::first_edge - 0.5 * $::period - 1e-12 ? $::vdd : 0.0}]
        }
        set pd [expr {$t < 5e-9 || ($t >= $pulse_rise && $t < $pulse_fall) ? $::vdd : 0.0}]
        set index [expr {int(floor(($t - $::first_edge) / $::period + 1e-9))}]
        set code 0
        set ready 0
        if {$index >= 0 && $pd == 0.0} {
            set code [lindex $registered [expr {min($index, $edges - 1)}]]
            set ready [lindex $levels [expr {min($index, $edges - 1)}]]
        }
        set bits {}
        foreach weight {8 4 2 1} {
            lappend bits [expr {($code & $weight) ? $::vdd : 0.0}]
        }
        append text [format " %.6e %g %g %g %g %g %.6f %g %g\n" $t $clock {*}$bits 0.908 \
            [expr {$ready * $::vdd}] $pd]
    }
    return $text
}

# first release settles from edge 4 with READY from edge 10; after the pulse, from edge 7 with READY from edge 9
set codes1 [concat {0 15 9} [lrepeat 25 8]]
set ready1 [concat [lrepeat 9 0] [lrepeat 19 1]]
set codes2 [concat {0 0 3 8 9 9} [lrepeat 24 8]]
set ready2 [concat [lrepeat 8 0] [lrepeat 22 1]]
write_file codes_pulse.txt [pulse_text $codes1 $ready1 $codes2 $ready2]

# READY drops at edge 14 after the pulse
set dropped $ready2
lset dropped 13 0
write_file codes_pulse_ready_drop.txt [pulse_text $codes1 $ready1 $codes2 $dropped]

# Held input at the strobe: time v(clk) v(vin_src) v(xdut.vh) v(xdut.stb).
# VIN steps 8 mV 2 ns after each edge; VH takes the sampled value plus an error 1 ns after the edge,
# and the strobe rises 3.4 ns after the edge. A wrong sample (an edge off) reads 8 mV more.
proc held_text {errors {strobes 1}} {
    set edges [llength $errors]
    set stop [expr {$::first_edge + $edges * $::period}]
    set text " time v(clk) v(vin_src) v(xdut.vh) v(xdut.stb)\n"
    for {set step 0} {$step * 0.2e-9 <= $stop + 1e-12} {incr step} {
        set t [expr {$step * 0.2e-9}]
        set phase [expr {fmod($t - $::first_edge + 10 * $::period, $::period)}]
        set clock [expr {$phase < 0.5 * $::period - 1e-12 ? $::vdd : 0.0}]
        if {$t < $::first_edge - 1e-12} {
            set clock [expr {$t < $::first_edge - 0.5 * $::period - 1e-12 ? $::vdd : 0.0}]
        }
        set held_index [expr {int(floor(($t - $::first_edge - 2e-9) / $::period + 1e-9)) + 1}]
        set vin [expr {0.800 + 0.008 * max(0, $held_index)}]
        set index [expr {int(floor(($t - $::first_edge - 1e-9) / $::period + 1e-9))}]
        set vh 0.9
        if {$index >= 0 && $index < $edges} {
            set vh [expr {0.800 + 0.008 * $index + 1e-3 * [lindex $errors $index]}]
        }
        set strobe 0.0
        if {$strobes && $index >= 0 && $phase >= 3.4e-9 - 1e-12 && $phase < 0.5 * $::period - 1e-12} {
            set strobe $::vdd
        }
        append text [format " %.6e %g %.6f %.6f %g\n" $t $clock $vin $vh $strobe]
    }
    return $text
}

write_file held_order_a.txt [held_text {1.0 3.0 0.5 -5.0 2.0 0.0}]
write_file held_order_b.txt [held_text {1.0 -5.0 0.5 3.0 2.0 0.0}]
write_file held_no_strobe.txt [held_text {1.0 3.0 0.5 -5.0 2.0 0.0} 0]

# broken tables
set good [split [converter_text $codes_a $inputs] \n]
write_file table_garbled.txt "[join [lrange $good 0 20] \n]\n 2.1e-08 1.8 0 0 n/a 0 0.9\n[join [lrange $good 21 end] \n]"
write_file table_cut.txt "[join [lrange $good 0 40] \n]\n 4.1e-08 1.8 0"
write_file table_header.txt "[join [lrange $good 1 end] \n]"

# supplies: source, average voltage, average current into the source's positive pin
write_file supplies_known.txt "vdd 1.8 -5.0e-4\nrefh 1.028 -6.4e-5\nrefl 0.772 6.4e-5\n"
write_file supplies_missing.txt "vdd 1.8 -5.0e-4\nrefh 1.028 -6.4e-5\n"
write_file supplies_garbled.txt "vdd 1.8 -5.0e-4\nrefh 1.028 -6.4e-5\nrefl 0.772 6.4e-5 mA\n"

# Step records of the model bench: "VIN B01 .. B15", 2 mV steps from 0.780 V. Comparator k is high above
# 0.772 V + k LSB + 0.1 mV plus its shift in mV; flips are {comparator step} decisions turned over.
proc steps_text {shifts {steps 120} {flips {}}} {
    set text ""
    for {set i 0} {$i < $steps} {incr i} {
        set vin [expr {0.780 + 0.002 * $i}]
        set line [format %.6f $vin]
        for {set k 1} {$k <= 15} {incr k} {
            set level [expr {0.772 + 0.016 * $k + 1e-4 + 1e-3 * [lindex $shifts [expr {$k - 1}]]}]
            set bit [expr {$vin > $level}]
            if {[list $k $i] in $flips} {
                set bit [expr {!$bit}]
            }
            append line " $bit"
        }
        append text "$line\n"
    }
    return $text
}

set still [lrepeat 15 0]
write_file steps_ideal.txt [steps_text $still]

# comparator 5 3 mV high, comparator 7 low again on the step after its first high one (step 53)
set shifted $still
lset shifted 4 3
write_file steps_known.txt [steps_text $shifted 120 {{7 54}}]

# largest differences of +4 and -6 mV, in both orders
set order_a $still
lset order_a 1 4
lset order_a 11 -6
set order_b $still
lset order_b 1 -6
lset order_b 11 4
write_file steps_order_a.txt [steps_text $order_a]
write_file steps_order_b.txt [steps_text $order_b]

# ramp cut off at 0.990 V, before transition 14; an unknown decision; a record one decision short
write_file steps_truncated.txt [steps_text $still 106]
set good [split [string trim [steps_text $still]] \n]
write_file steps_unknown.txt "[join [lrange $good 0 29] \n]\n0.840000 1 1 1 x 0 0 0 0 0 0 0 0 0 0 0\n[join [lrange $good 31 end] \n]\n"
write_file steps_short.txt "[join [lrange $good 0 29] \n]\n0.840000 1 1 1 0 0 0 0 0 0 0 0 0 0 0\n[join [lrange $good 31 end] \n]\n"

# Ramp table of the transistor bench: edges at 10, 30, 50, 70 and 90 ns, the input stepping 8 ns after
# each edge, Q01 and Q02 rising 3.4 ns after edges 1 and 2, Q03 stuck between levels after edge 3
proc steps_table_text {} {
    set text " time v(clk) v(vin_src)"
    for {set k 1} {$k <= 15} {incr k} {
        append text [format " v(q%02d)" $k]
    }
    append text "\n"
    for {set step 0} {$step <= 200} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set phase [expr {fmod($t + 10e-9, $::period)}]
        set clock [expr {$phase < 0.5 * $::period - 1e-12 ? $::vdd : 0.0}]
        set held [expr {int(floor(($t - $::first_edge - 8e-9) / $::period + 1e-9)) + 1}]
        set vin [expr {0.800 + 0.010 * max(0, $held)}]
        set line [format " %.6e %g %.6f" $t $clock $vin]
        for {set k 1} {$k <= 15} {incr k} {
            set q 0.0
            if {$k <= 2 && $t >= $::first_edge + $k * $::period + 3.4e-9 - 1e-12} {
                set q $::vdd
            }
            if {$k == 3 && $t >= $::first_edge + 3 * $::period + 3.4e-9 - 1e-12} {
                set q 0.9
            }
            append line " $q"
        }
        append text "$line\n"
    }
    return $text
}

write_file steps_table.txt [steps_table_text]

# Offset bench logs of three samples for the chain table: chain08 +2, -2 and 0 mV, chain15 +4 mV in the
# third, os03 1, 2, 3 mV, share04 -1, 0, +1 mV, gain01 10, 11, 12; everything else 0 (gains 10)
proc chain_text {chain08 chain15 os03 share04 gain01 dnl {garble {}}} {
    set text ""
    foreach k {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15} {
        set os [expr {$k eq "03" ? $os03 : 0.0}]
        set share [expr {$k eq "04" ? $share04 : 0.0}]
        set gain [expr {$k eq "01" ? $gain01 : 10.0}]
        set chain [expr {$k eq "08" ? $chain08 : ($k eq "15" ? $chain15 : 0.0)}]
        append text "x$k = 0.8\nos$k = $os\nlatch$k = 0.0\ngain$k = $gain\nshare$k = $share\nchain$k = $chain\n"
    }
    if {$dnl ne ""} {
        append text "chain_dnl_lsb = $dnl\n"
    }
    if {$garble ne ""} {
        set text [string map $garble $text]
    }
    return $text
}
write_file chain_sample_1.txt [chain_text 2.0 0.0 1.0 -1.0 10.0 0.125]
write_file chain_sample_2.txt [chain_text -2.0 0.0 2.0 0.0 11.0 0.125]
write_file chain_sample_3.txt [chain_text 0.0 4.0 3.0 1.0 12.0 0.25]
write_file chain_garbled.txt [chain_text 0.0 0.0 0.0 0.0 10.0 0.0 {"chain05 = 0.0" "chain05 = O.0"}]
write_file chain_no_dnl.txt [chain_text 0.0 0.0 0.0 0.0 10.0 ""]
