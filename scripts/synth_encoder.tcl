#!/usr/bin/env tclsh
# Synthesises rtl/tyrwin_encoder.sv to sky130_fd_sc_hd and writes OUTDIR/tyrwin_encoder.{v,spice}.
# Usage: tclsh scripts/synth_encoder.tcl OUTDIR

proc fail {message} {
    puts stderr "synth_encoder: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: synth_encoder.tcl OUTDIR"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

set rtl [file join $root rtl tyrwin_encoder.sv]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set gates [file join $outdir tyrwin_encoder.v]
set spice [file join $outdir tyrwin_encoder.spice]
set log [file join $outdir yosys.log]
foreach path [list $rtl $liberty] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
file delete -force $gates $spice

# Each SR output drives one buf_2 (1.7 fF, the smallest input among the kit's plain buffers and inverters),
# which then drives the two to four gate inputs. iopadmap places it after abc, so the logic is mapped as
# before, and the thermometer ports are named one by one so that no later input gets a buffer by accident.
set input_buffer sky130_fd_sc_hd__buf_2
set thermometer_ports [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat w:T $k}]

# Yosys script
set script [join [list \
    "read_liberty -lib $liberty" \
    "read_verilog -sv $rtl" \
    "hierarchy -check -top tyrwin_encoder" \
    "synth -flatten -top tyrwin_encoder" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*" \
    "opt_clean -purge" \
    "setundef -zero" \
    "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "iopadmap -bits -inpad $input_buffer X:A $thermometer_ports" \
    "insbuf -buf sky130_fd_sc_hd__buf_2 A X" \
    "opt_clean -purge" \
    "check -assert" \
    "stat -liberty $liberty" \
    "write_verilog -noattr -noexpr $gates"] "; "]

# abc hangs with a long TMPDIR and no TERM
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)]} {
    set ::env(TERM) dumb
}
if {[catch {exec yosys -q -l $log -p $script 2>@1} output]} {
    fail "yosys failed, see $log\n$output"
}
if {![file exists $gates]} {
    fail "yosys wrote no $gates"
}

set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {exec tclsh [file join $root scripts gates_to_spice.tcl] $gates $cells $spice 2>@1} output]} {
    fail "gates_to_spice failed\n$output"
}
if {$output ne ""} {
    puts $output
}
