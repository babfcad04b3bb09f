#!/usr/bin/env tclsh
# Plots the codes of a sine run against the sampled input: tclsh scripts/plot_codes.tcl CODES.TXT VDD FIRST COUNT PNG
source [file join [file dirname [info script]] .. measure adc.tcl]

if {[llength $argv] != 5} {
    adc::fail "usage: plot_codes.tcl CODES.TXT VDD FIRST COUNT PNG"
}
lassign $argv path vdd first count png
if {[auto_execok gnuplot] eq ""} {
    adc::fail "gnuplot is not installed (Debian package gnuplot-nox)"
}

if {[catch {set conversions [adc::window $path $vdd $first $count]} message]} {
    adc::fail $message
}

set data [file rootname $png].dat
set handle [open $data w]
set sample 0
foreach conversion $conversions {
    lassign $conversion vin code
    set ideal [adc::ideal_code $vin]
    puts [format "%3d  vin %.4f V  code %2d  ideal %2d" $sample $vin $code $ideal]
    puts $handle [format "%d %.6f %d %d" $sample [expr {($vin - $adc::refl) / $adc::lsb}] $code $ideal]
    incr sample
}
close $handle

# gnuplot script beside the data
set script [file rootname $png].gp
set handle [open $script w]
puts $handle "set terminal pngcairo size 640,380 font ',9'
set output '$png'
set xlabel 'sample'
set ylabel 'code (LSB)'
set yrange \[-0.5:16\]
set key outside top center horizontal
plot '$data' using 1:2 with lines lw 1 lc rgb '#999999' title 'input (V - REFL) / 16 mV', \\
     '' using 1:3 with steps lw 2 lc rgb '#1f4e9a' title 'output code'"
close $handle
exec gnuplot $script
file delete $data $script
puts "wrote $png"
