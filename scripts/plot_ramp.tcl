#!/usr/bin/env tclsh
# Plots the ramp's transfer curve and its DNL and INL: tclsh scripts/plot_ramp.tcl CODES.TXT VDD FIRST COUNT PNG
source [file join [file dirname [info script]] .. measure linearity.tcl]

if {[llength $argv] != 5} {
    adc::fail "usage: plot_ramp.tcl CODES.TXT VDD FIRST COUNT PNG"
}
lassign $argv path vdd first count png
if {[auto_execok gnuplot] eq ""} {
    adc::fail "gnuplot is not installed (Debian package gnuplot-nox)"
}
if {[catch {
    set conversions [adc::window $path $vdd $first $count]
    set levels [linearity::transitions $conversions]
} message]} {
    adc::fail $message
}

set stem [file rootname $png]
set handle [open $stem.curve w]
foreach conversion $conversions {
    lassign $conversion vin code
    puts $handle [format "%.2f %d %d" [expr {1e3 * $vin}] $code [adc::ideal_code $vin]]
}
close $handle
# DNL of the inner codes 1 to 14, INL at transitions 1 to 15
proc write_numbered {path values} {
    set handle [open $path w]
    set k 1
    foreach value $values {
        puts $handle [format "%d %.4f" $k $value]
        incr k
    }
    close $handle
}
write_numbered $stem.dnl [linearity::dnl $levels]
write_numbered $stem.inl [linearity::inl $levels]

# transfer curve above, DNL and INL below
set handle [open $stem.gp w]
puts $handle "set terminal pngcairo size 640,560 font ',9'
set output '$png'
set multiplot layout 2,1
set xlabel 'VIN (mV)'
set ylabel 'code'
set yrange \[-0.5:15.5\]
set key top left
plot '$stem.curve' using 1:3 with steps lw 1 lc rgb '#999999' title 'ideal', \\
     '' using 1:2 with steps lw 2 lc rgb '#1f4e9a' title 'ramp'
set xlabel 'code (DNL) or transition (INL)'
set ylabel 'LSB'
set yrange \[-0.6:0.6\]
set xrange \[0:16\]
set key top right
plot '$stem.dnl' using 1:2 with linespoints lw 2 lc rgb '#1f4e9a' title 'DNL', \\
     '$stem.inl' using 1:2 with linespoints lw 2 lc rgb '#c0504d' title 'INL'
unset multiplot"
close $handle
exec gnuplot $stem.gp
file delete $stem.curve $stem.dnl $stem.inl $stem.gp
puts "wrote $png"
