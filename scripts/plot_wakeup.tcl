#!/usr/bin/env tclsh
# Plots PD, CLK, the registered output code and READY after the first release of the wake-up bench:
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
lassign $columns times clock pd ready

# The code is drawn as the encoder registers it: D read 10 ns after each CLK edge, held until the next
# read, as the benches read it. D's bits change a few hundred ps apart, so the raw bits show false codes
# at a change (15 between 7 and 8).
set stem [file rootname $png]
set handle [open $stem.dat w]
foreach t $times c $clock p $pd r $ready {
    if {$t * 1e9 > $stop} {
        break
    }
    puts $handle [format "%.3f %.4f %.4f %.4f" [expr {$t * 1e9}] [expr {$c / $vdd}] [expr {$p / $vdd}] \
        [expr {$r / $vdd}]]
}
close $handle

set read_delay 10e-9
set edges [adc::rising_edges $times $clock [expr {$vdd / 2.0}]]
if {[catch {set codes [adc::registered_codes $table $vdd $read_delay]} message]} {
    adc::fail $message
}
if {[llength $codes] == 0} {
    adc::fail "$path: no code registered"
}
set handle [open $stem.codes w]
foreach edge $edges code $codes {
    if {$code eq "" || ($edge + $read_delay) * 1e9 > $stop} {
        break
    }

    # an unknown code (a bit between 20 and 80 % of the supply) is drawn below zero
    puts $handle [format "%.3f %d" [expr {($edge + $read_delay) * 1e9}] [expr {$code < 0 ? -1 : $code}]]
}
close $handle

set handle [open $stem.gp w]
puts $handle "set terminal pngcairo size 640,420 font ',9'
set output '$png'
set xlabel 'time (ns)'
set ytics ('PD' 19, 'CLK' 17, 'READY' 15, 'x' -1, 0, 4, 8, 12)
set yrange \[-1.5:20.5\]
set key off
set label 'code' at graph 0.01, first 13
plot '$stem.dat' using 1:(\$3 + 18.5) with lines lw 1 lc rgb '#c0504d', \\
     '' using 1:(\$2 + 16.5) with lines lw 1 lc rgb '#999999', \\
     '' using 1:(\$4 + 14.5) with lines lw 2 lc rgb '#2e7d32', \\
     '$stem.codes' using 1:2 with steps lw 2 lc rgb '#1f4e9a'"
close $handle
exec gnuplot $stem.gp
file delete $stem.dat $stem.codes $stem.gp
puts "wrote $png"
