# Logic bench and reset test of the encoder RTL inside the model: tclsh measure/logic.tcl [WORKDIR]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable refl 0.772
    variable lsb 0.016
    variable period_ns 20.0
    variable wakeup_cycles 5
    variable names {checks failures unknown_outputs}
}

proc logic::fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

# Nominal model: ideal transitions, no pedestal, and the start-up budget of 100 ns (five cycles) as
# wake-up. The logic bench has no corner, so it never reads a parameter file of the model bench.
proc logic::nominal_params {} {
    variable refl
    variable lsb
    variable period_ns
    variable wakeup_cycles
    set text "# nominal TYRWIN model: ideal transitions, no pedestal, wake-up of $wakeup_cycles cycles\n"
    for {set k 1} {$k <= 15} {incr k} {
        append text [format "transition %d %.3f\n" $k [expr {$refl + $k * $lsb}]]
    }
    foreach step {0 4 8 12 16} {
        append text [format "pedestal %.3f 0.0\n" [expr {$refl + $step * $lsb}]]
    }
    append text [format "wakeup_ns %g\n" [expr {$wakeup_cycles * $period_ns}]]
    return $text
}

proc logic::write_params {path} {
    set channel [open $path w]
    puts -nonewline $channel [nominal_params]
    close $channel
    return $path
}

# Each name must be printed exactly once as "name = N", N a whole number.
proc logic::figures {output names} {
    set result {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = .*$" $output]
        if {[llength $lines] == 0} {
            error "no $name in the output"
        }
        if {[llength $lines] > 1} {
            error "$name printed [llength $lines] times"
        }
        if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
            error "garbled line: [lindex $lines 0]"
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

# compile and run one bench, its output in LOG
proc logic::simulate {work name bench params defines} {
    variable root
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    set sources [list [file join $root tests $bench] [file join $root model tyrwin_model.sv] \
        [file join $root rtl tyrwin_encoder.sv]]
    if {[catch {exec iverilog -g2012 -grelative-include -DMODEL_PARAMS="$params" {*}$defines -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed on $bench\n$output"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "vvp failed on $bench, see $log\n$output"
    }
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set work [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        logic::fail "usage: logic.tcl WORKDIR, or SIGNOFF_DIR set"
    }
    set work [file normalize $work]
    file mkdir $work

    if {[catch {
        set params [logic::write_params [file join $work tyrwin_model.params]]
        set wakeup_ns [expr {$logic::wakeup_cycles * $logic::period_ns}]
        set bench [logic::figures \
            [logic::simulate $work logic logic_tb.sv $params [list -Plogic_tb.WAKEUP_NS=$wakeup_ns]] \
            $logic::names]
        set reset [logic::figures [logic::simulate $work reset reset_tb.sv $params {}] $logic::names]
        foreach figures [list $bench $reset] which {bench reset} {
            if {[dict get $figures checks] == 0} {
                error "the $which run made no checks"
            }
        }
    } message]} {
        logic::fail $message
    }

    foreach name $logic::names {
        puts "bench_$name = [dict get $bench $name]"
    }
    foreach name $logic::names {
        puts "reset_$name = [dict get $reset $name]"
    }

    # A cleared output that reads wrong during PD in the reset test counts as a failed check too.
    foreach name $logic::names {
        puts "$name = [expr {[dict get $bench $name] + [dict get $reset $name]}]"
    }
}
