#!/usr/bin/env tclsh
# Plots PD, CLK, the output code and READY after the first release of the wake-up bench:
# tclsh scripts/plot_wakeup.tcl CODES.TXT VDD STOP_NS PNG
source [file join [file dirname [info script]] .. measure adc.tcl]

if {[llength $argv] != 4} {
    adc::fail "usage: plot_wakeup.tcl CODES.TXT VDD STOP_NS PNG"
}
lassign $argv path vdd stop png
if {[auto_execok gnuplot] eq ""} {
    adc::fail "gnuplot is not installed (Debian package gnuplot-nox)"
}
if {[catch {set table [adc::read_table $path]} message]} {
    adc::fail $message
}
set columns {}
foreach name {time v(clk) v(pd) v(ready) v(d3) v(d2) v(d1) v(d0)} {
    if {[catch {lappend columns [adc::column $table $name]} message]} {
        adc::fail $message
    }
}
lassign $columns times clock pd ready d3 d2 d1 d0

# The code is drawn as a level, each bit taken at half the supply.
set stem [file rootname $png]
set handle [open $stem.dat w]
foreach t $times c $clock p $pd r $ready b3 $d3 b2 $d2 b1 $d1 b0 $d0 {
    if {$t * 1e9 > $stop} {
        break
    }
    set half [expr {$vdd / 2.0}]
    set code [expr {8 * ($b3 > $half) + 4 * ($b2 > $half) + 2 * ($b1 > $half) + ($b0 > $half)}]
    puts $handle [format "%.3f %.4f %.4f %.4f %d" [expr {$t * 1e9}] [expr {$c / $vdd}] [expr {$p / $vdd}] \
        [expr {$r / $vdd}] $code]
}
close $handle

set handle [open $stem.gp w]
puts $handle "set terminal pngcairo size 640,420 font ',9'
set output '$png'
set xlabel 'time (ns)'
set ytics ('PD' 19, 'CLK' 17, 'READY' 15, 0, 4, 8, 12)
set yrange \[-0.5:20.5\]
set key off
set label 'code' at graph 0.01, first 13
plot '$stem.dat' using 1:(\$3 + 18.5) with lines lw 1 lc rgb '#c0504d', \\
     '' using 1:(\$2 + 16.5) with lines lw 1 lc rgb '#999999', \\
     '' using 1:(\$4 + 14.5) with lines lw 2 lc rgb '#2e7d32', \\
     '' using 1:5 with steps lw 2 lc rgb '#1f4e9a'"
close $handle
exec gnuplot $stem.gp
file delete $stem.dat $stem.gp
puts "wrote $png"
