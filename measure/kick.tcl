# Kick and settling of the comparison chain at the strobe: tclsh measure/kick.tcl SWEEP.SP TRANSIENT.SP
source [file join [file dirname [info script]] adc.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval kick {
    variable codes {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15}
    # Each sample lies 7 or 8 LSB (112 or 128 mV) from the one before, so that every transition carries
    # the residue of a step of about half the window. The full-scale 6.5 MHz sine steps by up to 6.5 LSB.
    variable order {01 09 02 10 03 11 04 12 05 13 06 14 07 15 08}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# One trial for each slot from a transient's table: {vin vh decision}. Slot i is the sample of edge
# FIRST + i and carries transition i of TRANSITIONS, whose Q gives the decision 1 ns before the next edge.
# VH is read where the strobe after the edge passes 10 % of the supply, before the latches draw current,
# so the held value carries the pedestal and the array's settling and none of the decision's kick.
proc kick::trials {table vdd first transitions} {
    set count [llength $transitions]
    set times [adc::column $table time]
    set edges [adc::rising_edges $times [adc::column $table v(clk)] [expr {$vdd / 2.0}]]
    if {[llength $edges] < $first + $count + 1} {
        error "only [llength $edges] clock edges, expected [expr {$first + $count + 1}]"
    }
    set strobes [adc::rising_edges $times [adc::column $table v(xdut.stb)] [expr {0.1 * $vdd}]]
    set input [adc::column $table v(vin_src)]
    set held [adc::column $table v(xdut.vh)]

    set trials {}
    for {set i 0} {$i < $count} {incr i} {
        set edge [lindex $edges [expr {$first + $i}]]
        set next [lindex $edges [expr {$first + $i + 1}]]
        set strobe [adc::strobe_after $strobes $edge $next]
        if {$strobe eq ""} {
            error [format "no strobe after the edge at %.3f ns" [expr {$edge * 1e9}]]
        }
        set name q[lindex $transitions $i]
        set read_time [expr {$next - 1e-9}]
        set decision [adc::bit [adc::value_at $times [adc::column $table v($name)] $read_time] $vdd]
        if {$decision eq "x"} {
            error [format "%s is between levels at %.3f ns" [string toupper $name] [expr {$read_time * 1e9}]]
        }
        lappend trials [list [adc::value_at $times $input $edge] [adc::value_at $times $held $strobe] $decision]
    }
    return $trials
}

# Bracket of one transition in held VH: {low high}, the highest VH that decided 0 and the lowest that
# decided 1, each empty until a trial sets it. A 0 above a 1 means the decision is no function of VH.
proc kick::update {bracket vh decision} {
    lassign $bracket low high
    if {![regexp $kick::number $vh]} {
        error "not a voltage: $vh"
    }
    if {$decision eq "0"} {
        if {$high ne "" && $vh >= $high} {
            error "decision 0 at $vh V, at or above a decision 1 at $high V"
        }
        if {$low eq "" || $vh > $low} {
            set low $vh
        }
    } elseif {$decision eq "1"} {
        if {$low ne "" && $vh <= $low} {
            error "decision 1 at $vh V, at or below a decision 0 at $low V"
        }
        if {$high eq "" || $vh < $high} {
            set high $vh
        }
    } else {
        error "not a decision: $decision"
    }
    return [list $low $high]
}

# Next trial in held VH. The first is the DC crossing itself; the second goes to the side of the bracket
# that the first leaves open, HALF away from the crossing; every later one halves the bracket.
proc kick::target {crossing half bracket} {
    lassign $bracket low high
    if {$low eq "" && $high eq ""} {
        return $crossing
    }
    if {$low eq ""} {
        return [expr {$crossing - $half}]
    }
    if {$high eq ""} {
        return [expr {$crossing + $half}]
    }
    return [expr {($low + $high) / 2.0}]
}

# After the first two runs the bracket must hold the transition on both sides
proc kick::check_bracket {bracket} {
    lassign $bracket low high
    if {$low eq ""} {
        error "every trial decided 1, so the transition lies below the bracket"
    }
    if {$high eq ""} {
        error "every trial decided 0, so the transition lies above the bracket"
    }
}

proc kick::width {bracket} {
    lassign $bracket low high
    if {$low eq "" || $high eq ""} {
        return Inf
    }
    return [expr {$high - $low}]
}

proc kick::transition {bracket} {
    check_bracket $bracket
    lassign $bracket low high
    return [expr {($low + $high) / 2.0}]
}

# Largest magnitude of a list of differences
proc kick::worst {differences} {
    if {[llength $differences] == 0} {
        error "no differences"
    }
    set worst 0.0
    foreach difference $differences {
        if {![regexp $kick::number $difference]} {
            error "not a number: $difference"
        }
        set worst [expr {max($worst, abs($difference))}]
    }
    return $worst
}

# Input source of one run: slot i holds LEVELS(i) from 10.5 ns after the edge before its own, with a
# 100 ps slope, and the warm-up holds the last slot's level, so that the first slot also follows a step.
# The input moves in track, because a step of half the window in hold would couple about 10 mV into VH
# while a near-balanced latch may still be deciding at ss. Times are written in the fixture's tedge and
# tclk.
proc kick::input_source {levels first} {
    set previous [format %.7f [lindex $levels end]]
    set points [list 0 $previous]
    set i 0
    foreach level $levels {
        set change "tedge+[expr {$first + $i - 1}]*tclk+10.5n"
        set level [format %.7f $level]
        lappend points "{$change}" $previous "{$change+100p}" $level
        set previous $level
        incr i
    }
    set text "vin vin_src 0 pwl("
    foreach {time level} $points {
        append text "\n+ $time $level"
    }
    return "$text)"
}

proc kick::run {path} {
    set text [deck::simulate $path [file rootname $path].log]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        deck::fail "[file rootname $path].log: no analysis time, so the run did not finish"
    }
    return $seconds
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set deck::program kick.tcl
    namespace import deck::*

    if {[llength $argv] != 2} {
        fail "usage: kick.tcl SWEEP.SP TRANSIENT.SP"
    }
    lassign $argv sweep_template transient_template
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set fixture [file normalize benches/converter_cosim.inc]
    set encoder [file normalize build/encoder/tyrwin_encoder_cosim.spice]
    foreach path [list $fixture $encoder] {
        if {![file readable $path]} {
            fail "cannot read $path (make encoder builds the encoder)"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set codes $kick::codes

    # search settings
    # The first conversion is the sample of edge 6, 125 ns after PD falls, which leaves the bias its
    # 100 ns of start-up. A 50 ps step reads every transition within 0.03 mV of a 25 ps step at tt. The
    # held VH itself moves by 0.5 mV between a 100 ps and a 25 ps step, which a search in held VH does
    # not see.
    set first 6
    set half 1.5e-3
    set resolution 0.25e-3
    set max_runs 8
    set max_step 50e-12

    # DC crossings with VH forced
    assemble $sweep_template $dir/sweep.sp ""
    set cpu(sweep) [kick::run $dir/sweep.sp]
    set simulations sweep
    set log [read_file $dir/sweep.log]
    foreach k $codes {
        set crossing($k) [figure $log x$k]
        set bracket($k) {{} {}}
        set pedestal($k) 0.0
    }

    # bisection across runs, the fifteen transitions side by side in each
    set run 0
    while {1} {
        incr run
        set levels {}
        foreach k $kick::order {
            set goal [kick::target $crossing($k) $half $bracket($k)]
            lappend levels [expr {$goal - $pedestal($k)}]
        }
        set extra ".include $fixture\n"
        append extra ".csparam stop={tedge+[expr {$first + 15}]*tclk+0.5n}\n.csparam max_step=$max_step\n"
        append extra [kick::input_source $levels $first]
        assemble $transient_template $dir/run$run.sp $extra
        file delete $dir/kick.txt
        set cpu(run$run) [kick::run $dir/run$run.sp]
        lappend simulations run$run
        if {![file exists $dir/kick.txt]} {
            fail "run $run wrote no kick.txt"
        }
        file rename -force $dir/kick.txt $dir/run$run.txt

        if {[catch {
            set trials [kick::trials [adc::read_table $dir/run$run.txt] $vdd $first $kick::order]
            foreach k $kick::order trial $trials {
                lassign $trial vin vh decision
                set pedestal($k) [expr {$vh - $vin}]
                set bracket($k) [kick::update $bracket($k) $vh $decision]
            }
        } message]} {
            fail "run $run: $message"
        }

        set widest 0.0
        set open 0
        foreach k $codes {
            if {$run >= 2 && [catch {kick::check_bracket $bracket($k)} message]} {
                fail [format "transition %s (DC crossing %.3f mV, bracket +-%.3f mV): %s" $k \
                    [expr {$crossing($k) * 1e3}] [expr {$half * 1e3}] $message]
            }
            set width [kick::width $bracket($k)]
            if {$width == Inf} {
                incr open
            } else {
                set widest [expr {max($widest, $width)}]
            }
        }
        puts [format "run %d: %d brackets open, widest closed %.4f mV, %s CPU-s" $run $open \
            [expr {$widest * 1e3}] $cpu(run$run)]
        if {$open == 0 && $widest <= $resolution} {
            break
        }
        if {$run == $max_runs} {
            fail [format "after %d runs the widest bracket is still %.4f mV" $run [expr {$widest * 1e3}]]
        }
    }

    # figures
    set differences {}
    foreach k $codes {
        set transition [kick::transition $bracket($k)]
        set difference [expr {($transition - $crossing($k)) * 1e3}]
        lappend differences $difference
        puts [format "dc%s_mv = %.4f" $k [expr {$crossing($k) * 1e3}]]
        puts [format "transition%s_mv = %.4f" $k [expr {$transition * 1e3}]]
        puts [format "difference%s_mv = %.4f" $k $difference]
        puts [format "pedestal%s_mv = %.4f" $k [expr {$pedestal($k) * 1e3}]]
    }
    puts [format "error_max_mv = %.4f" [kick::worst $differences]]
    puts "runs = $run"
    set total 0.0
    foreach name $simulations {
        puts "cpu_${name}_s = $cpu($name)"
        set total [expr {$total + $cpu($name)}]
    }
    puts [format "cpu_total_s = %.2f" $total]
}
