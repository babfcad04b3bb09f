#!/usr/bin/env tclsh
# Usage: tclsh scripts/chain_table.tcl RUNS CORNER [BLOCK]
# RUNS is a signoff sim output folder of the offset bench (each sample's command.log); BLOCK (default 30) sets the blocks of the spread.
source [file join [file dirname [file dirname [file normalize [info script]]]] measure chain.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: chain_table.tcl RUNS CORNER \[BLOCK\]"
    exit 1
}
lassign $argv runs corner block
if {$block eq ""} {
    set block 30
}
set folders [lsort -dictionary [glob -nocomplain -directory [file join $runs spec offset] ${corner}_sample_*]]
if {[llength $folders] < 2} {
    puts stderr "chain_table: fewer than two samples at $corner under $runs"
    exit 1
}
set samples [lmap folder $folders {chain::read_sample [file join $folder command.log]}]

# the window of the specification: 16 mV steps
lassign [chain::table $samples 16.0] rows codes
puts "Chain terms at $corner, [llength $samples] samples (mV, input-referred)\n"
puts "| Crossing | Array mean | Array sigma | Latch share mean | Latch share sigma | Chain mean | Chain sigma | Gain |"
puts "|---|---|---|---|---|---|---|---|"
foreach row $rows {
    puts "| [lindex $row 0] | [join [lmap v [lrange $row 1 end] {format %.3f $v}] { | }] |"
}
puts "\n| Code | DNL mean (LSB) | DNL sigma (LSB) | Sigma of independent crossings (LSB) |"
puts "|---|---|---|---|"
foreach code $codes {
    lassign $code k m s i
    puts [format "| %d | %.4f | %.4f | %.4f |" $k $m $s $i]
}
set dnls [lmap s $samples {dict get $s dnl}]
puts [format "\nchain_dnl_lsb: mean %.4f, sigma %.4f, mean plus three sigma %.4f" \
    [chain::mean $dnls] [chain::sigma $dnls] [chain::three_sigma $dnls]]
if {[llength $dnls] >= 2 * $block} {
    set figures [lsort -real [chain::blocks $dnls $block]]
    puts [format "blocks of %d: %d figures from %.4f to %.4f, median %.4f" $block [llength $figures] \
        [lindex $figures 0] [lindex $figures end] [lindex $figures [expr {[llength $figures] / 2}]]]
}
