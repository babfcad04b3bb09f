# Model bench: tclsh measure/model.tcl ARRAY.SP SAMPLER.SP STARTUP.SP RAMP.SP
source [file join [file dirname [info script]] steps.tcl]

source [file join [file dirname [info script]] deck.tcl]
set deck::program model.tcl
namespace import deck::*

# a deck that must run to its end; its CPU time is kept for the report
proc run {path} {
    set text [simulate $path [file rootname $path].log]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        fail "[file rootname $path].log: no analysis time, so the run did not finish"
    }
    set ::cpu([file rootname [file tail $path]]) $seconds
    return $text
}

if {[llength $argv] != 4} {
    fail "usage: model.tcl ARRAY.SP SAMPLER.SP STARTUP.SP RAMP.SP"
}
lassign $argv array_template sampler_template startup_template ramp_template
require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREFL SIGNOFF_VREFH SIGNOFF_FCLK}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set lsb [expr {($env(SIGNOFF_VREFH) - $env(SIGNOFF_VREFL)) / 16.0}]
set period [expr {1.0 / $env(SIGNOFF_FCLK)}]
set codes {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15}
set levels {0.772 0.836 0.900 0.964 1.028}

# the ramp, the same for transistors and model
set first_v 0.760
set step_v 0.002
set count 140
set wake_cycles 5
set stop [expr {10e-9 + ($wake_cycles + $count + 1) * $period + 1e-9}]

# transitions from the array's DC sweep
assemble $array_template $dir/array.sp ""
set log [run $dir/array.sp]
foreach k $codes {
    set transition($k) [figure $log x$k]
}

# pedestal at the five levels
assemble $sampler_template $dir/sampler.sp ""
set log [run $dir/sampler.sp]
foreach n {1 2 3 4 5} {
    set pedestal($n) [expr {[figure $log "ped${n}_mv"] / 1000.0}]
}

# wake-up time
assemble $startup_template $dir/startup.sp ""
set wakeup [figure [run $dir/startup.sp] settle_ns]

# parameter file
set params "# TYRWIN model parameters, corner $env(SIGNOFF_CORNER)\n"
foreach k $codes {
    append params [format "transition %d %.6f\n" [scan $k %d] $transition($k)]
}
foreach n {1 2 3 4 5} level $levels {
    append params [format "pedestal %.3f %.6f\n" $level $pedestal($n)]
}
append params [format "wakeup_ns %.3f\n" $wakeup]
write_file $dir/tyrwin_model.params $params

# transistor ramp
set extra ".include [file normalize spice/tyrwin_front.spice]\n"
append extra ".param first_v=$first_v step_v=$step_v steps=$count wake_cycles=$wake_cycles\n"
append extra ".csparam stop=$stop"
assemble $ramp_template $dir/ramp.sp $extra
run $dir/ramp.sp
if {[catch {
    set records [steps::from_table [adc::read_table $dir/ramp.txt] $vdd [expr {$wake_cycles + 1}] $count 1e-9]
    write_file $dir/ramp_steps.txt [steps::format_records $records]
    lassign [steps::transitions $records] ramp_levels ramp_nonmonotonic
} message]} {
    fail "transistor ramp: $message"
}

# model ramp in Icarus
set sources [lmap path {model/model_ramp_tb.sv model/tyrwin_model.sv rtl/tyrwin_encoder.sv} {file normalize $path}]
if {[catch {exec iverilog -g2012 -o $dir/model_ramp.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
set plusargs [list +first_v=$first_v +step_v=$step_v +period_ns=[expr {$period * 1e9}] +steps=$count +wake_cycles=$wake_cycles]
if {[catch {exec sh -c "cd $dir && vvp -n model_ramp.vvp $plusargs" > $dir/model_steps.txt 2> $dir/model_ramp.log} message]} {
    fail "vvp: $message"
}
if {[catch {
    lassign [steps::transitions [steps::read_records $dir/model_steps.txt]] model_levels model_nonmonotonic
    set worst [steps::max_error $model_levels $ramp_levels $lsb]
} message]} {
    fail "model ramp: $message"
}

# figures
puts [format "max_error_lsb = %.4f" $worst]
foreach k $codes model $model_levels ramp $ramp_levels {
    puts [format "model%s_mv = %.2f" $k [expr {$model * 1000.0}]]
    puts [format "ramp%s_mv = %.2f" $k [expr {$ramp * 1000.0}]]
}
foreach k $codes {
    puts [format "array%s_mv = %.3f" $k [expr {$transition($k) * 1000.0}]]
}
foreach n {1 2 3 4 5} {
    puts [format "ped%d_mv = %.3f" $n [expr {$pedestal($n) * 1000.0}]]
}
puts [format "wakeup_ns = %.2f" $wakeup]
puts "nonmonotonic_steps = $ramp_nonmonotonic"
puts "model_nonmonotonic_steps = $model_nonmonotonic"
foreach name {array sampler startup ramp} {
    puts "cpu_${name}_s = $cpu($name)"
}
