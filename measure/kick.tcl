# Kick and settling of the comparison chain at the strobe: tclsh measure/kick.tcl SWEEP.SP TRANSIENT.SP
source [file join [file dirname [info script]] adc.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] chain.tcl]

namespace eval kick {
    variable codes {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15}
    # Each sample lies 7 or 8 LSB (112 or 128 mV) from the one before, so that every transition carries
    # the residue of a step of about half the window. The full-scale 6.5 MHz sine steps by up to 6.5 LSB.
    variable order {01 09 02 10 03 11 04 12 05 13 06 14 07 15 08}

    # Slots of one run, {name transition}, where "-" marks a level that is sampled and not read.
    # The warm-up sits 112 mV below transition 1, so 01_up and 08_up follow steps up of 112 mV and the
    # present order then starts from 08_up's level as it did from the warm-up. 15_down follows 128 mV
    # above 15, and the two full-scale slots follow a whole sample at 0 V and at VDD.
    variable slots [concat {{01_up 01} {08_up 08}} [lmap code $order {list $code $code}] \
        {{above -} {15_down 15} {zero -} {08_from_zero 08} {supply -} {08_from_supply 08}}]
    variable sides {01 {01_up 01} 08 {08_up 08} 15 {15 15_down}}
    variable full_scale {08_from_zero 08_from_supply}

    # VH's fall is read over this time after the strobe's 10 % point
    variable fall_window 0.3e-9
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# One trial for each slot from a transient's table: {vin vh decision fall}. Slot i is the sample of edge
# FIRST + i and carries transition i of TRANSITIONS, whose Q gives the decision 1 ns before the next edge;
# a slot marked "-" gives no decision. VH is read where the strobe after the edge passes 10 % of the supply,
# before the latches draw current, so the held value carries the pedestal and the array's settling and none
# of the decision's kick. The fall is VH's largest drop below that value within the fall window after it.
proc kick::trials {table vdd first transitions} {
    variable fall_window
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
        set decision ""
        if {[lindex $transitions $i] ne "-"} {
            set name q[lindex $transitions $i]
            set read_time [expr {$next - 1e-9}]
            set decision [adc::bit [adc::value_at $times [adc::column $table v($name)] $read_time] $vdd]
            if {$decision eq "x"} {
                error [format "%s is between levels at %.3f ns" [string toupper $name] [expr {$read_time * 1e9}]]
            }
        }
        lappend trials [list [adc::value_at $times $input $edge] [adc::value_at $times $held $strobe] $decision \
            [fall $times $held $strobe $fall_window]]
    }
    return $trials
}

# Largest drop of a signal below its value at START within LENGTH after it, from the record's own points
# and the window's interpolated end
proc kick::fall {times values start length} {
    set stop [expr {$start + $length}]
    set reference [adc::value_at $times $values $start]
    set lowest [expr {min($reference, [adc::value_at $times $values $stop])}]
    foreach time $times value $values {
        if {$time > $stop} {
            break
        }
        if {$time > $start} {
            set lowest [expr {min($lowest, $value)}]
        }
    }
    return [expr {$reference - $lowest}]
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

# Next trial in held VH. The first is CENTRE itself. While one side is open, the search halves the gap
# to a bound SPAN beyond the centre as if the bound had been tried, and tries the bound itself only once
# the gap is within RESOLUTION. A transition beyond the bound is then chased at 2, 4, 8 ... times SPAN
# up to LIMIT, after which it fails. A closed bracket is halved.
proc kick::target {centre bracket span resolution limit} {
    lassign $bracket low high
    if {$low eq "" && $high eq ""} {
        return $centre
    }
    if {$low ne "" && $high ne ""} {
        return [expr {($low + $high) / 2.0}]
    }
    if {$high eq ""} {
        set sign 1.0
        set reach [expr {$low - $centre}]
    } else {
        set sign -1.0
        set reach [expr {$centre - $high}]
    }

    # bound beyond the last trial
    if {$reach >= $limit - $resolution / 2.0} {
        error [format "transition more than %.3f mV from the first trial" [expr {$limit * 1e3}]]
    }
    set bound $span
    while {$bound <= $reach + $resolution / 2.0} {
        set bound [expr {2.0 * $bound}]
    }
    set bound [expr {min($bound, $limit)}]

    if {$reach < $span - $resolution / 2.0 && $bound - $reach > $resolution} {
        set bound [expr {($reach + $bound) / 2.0}]
    }
    return [expr {$centre + $sign * $bound}]
}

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

proc kick::check_numbers {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    foreach value $values {
        if {![regexp $kick::number $value]} {
            error "not a number: $value"
        }
    }
}

# Largest magnitude of a list of differences
proc kick::worst {differences} {
    check_numbers $differences
    set worst 0.0
    foreach difference $differences {
        set worst [expr {max($worst, abs($difference))}]
    }
    return $worst
}

proc kick::mean {values} {
    check_numbers $values
    return [chain::mean $values]
}

# Memory and fixed part of a transition reached from both sides: {memory fixed}. The memory is half of
# UP less DOWN, so it is positive where the chain lags the step (high after a step up, low after a step
# down), and the fixed part is their mean.
proc kick::split {up down} {
    check_numbers [list $up $down]
    return [list [expr {($up - $down) / 2.0}] [expr {($up + $down) / 2.0}]]
}

# Input source of one run: slot i holds LEVELS(i) from 10.5 ns after the edge before its own, with a
# 100 ps slope, or from 5 ns before its own edge if i is in LATE. The warm-up holds WARMUP, so that the
# first slot also follows a step. The input moves in track, because a step of half the window in hold
# would couple about 10 mV into VH while a near-balanced latch may still be deciding at ss. Times are
# written in the fixture's tedge and tclk.
proc kick::input_source {warmup levels first {late {}}} {
    set previous [format %.7f $warmup]
    set points [list 0 $previous]
    set i 0
    foreach level $levels {
        if {$i in $late} {
            set change "tedge+[expr {$first + $i}]*tclk-5n"
        } else {
            set change "tedge+[expr {$first + $i - 1}]*tclk+10.5n"
        }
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
    require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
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
    # not see. The first run puts VIN at each DC crossing and only learns the pedestal, which reaches
    # 2 mV at ff and 4.5 mV at ss (15_down), so the search proper starts at the crossing in the second
    # run. Each slot has a span, a resolution and a limit. With a span of 24 times the resolution the
    # search takes six more runs, and the last trial has 25 uV on each side to miss its goal (up to
    # 20 uV at tt). The full-scale slots read 2 to 8 mV at tt, so they get a wide span and a coarse
    # resolution in the same runs.
    set first 6
    set search(half) {2.4e-3 0.1e-3 16e-3}
    set search(full) {24e-3 1e-3 48e-3}
    set max_runs 13
    set max_step 50e-12

    # DC crossings with VH forced
    assemble $sweep_template $dir/sweep.sp ""
    set cpu(sweep) [kick::run $dir/sweep.sp]
    set simulations sweep
    set log [read_file $dir/sweep.log]
    foreach k $codes {
        set crossing($k) [figure $log x$k]
    }

    # slots and their fixed levels
    set names {}
    set transitions {}
    set late {}
    set i 0
    foreach slot $kick::slots {
        lassign $slot name transition
        lappend names $name
        lappend transitions $transition
        if {$transition ne "-"} {
            set code($name) $transition
            set bracket($name) {{} {}}
            set pedestal($name) 0.0
            set settings($name) $search(half)
        }
        if {$name in $kick::full_scale} {
            lappend late $i
            set settings($name) $search(full)
        }
        incr i
    }
    set warmup [expr {$crossing(01) - 0.112}]
    set fixed(above) [expr {$crossing(15) + 0.128}]
    set fixed(zero) 0.0
    set fixed(supply) $vdd
    set searched [array names bracket]

    # search across runs, every slot side by side in each
    set run 0
    while {1} {
        incr run
        set levels {}
        foreach name $names {
            if {[info exists fixed($name)]} {
                lappend levels $fixed($name)
                continue
            }
            if {$run == 1} {
                lappend levels $crossing($code($name))
                continue
            }
            if {[catch {kick::target $crossing($code($name)) $bracket($name) {*}$settings($name)} goal]} {
                fail [format "slot %s (DC crossing %.3f mV) after run %d: %s" $name \
                    [expr {$crossing($code($name)) * 1e3}] [expr {$run - 1}] $goal]
            }
            lappend levels [expr {$goal - $pedestal($name)}]
        }
        set extra ".include $fixture\n"
        append extra ".csparam stop={tedge+[expr {$first + [llength $names]}]*tclk+0.5n}\n"
        append extra ".csparam max_step=$max_step\n"
        append extra [kick::input_source $warmup $levels $first $late]
        assemble $transient_template $dir/run$run.sp $extra
        file delete $dir/kick.txt
        set cpu(run$run) [kick::run $dir/run$run.sp]
        lappend simulations run$run
        if {![file exists $dir/kick.txt]} {
            fail "run $run wrote no kick.txt"
        }
        file rename -force $dir/kick.txt $dir/run$run.txt

        if {[catch {
            set trials [kick::trials [adc::read_table $dir/run$run.txt] $vdd $first $transitions]
            foreach name $names trial $trials {
                lassign $trial vin vh decision fall($name)
                if {$decision ne ""} {
                    set pedestal($name) [expr {$vh - $vin}]
                    if {$run > 1} {
                        set bracket($name) [kick::update $bracket($name) $vh $decision]
                    }
                }
            }
        } message]} {
            fail "run $run: $message"
        }

        set widest 0.0
        set open 0
        set coarse 0
        foreach name $searched {
            set width [kick::width $bracket($name)]
            if {$width == Inf} {
                incr open
                continue
            }
            if {$width > [lindex $settings($name) 1]} {
                incr coarse
            }
            if {$name ni $kick::full_scale} {
                set widest [expr {max($widest, $width)}]
            }
        }
        puts [format "run %d: %d brackets open, %d wider than their resolution, widest half-window %.4f mV, %s CPU-s" \
            $run $open $coarse [expr {$widest * 1e3}] $cpu(run$run)]
        if {$open == 0 && $coarse == 0} {
            break
        }
        if {$run == $max_runs} {
            fail "after $run runs $open brackets are open and $coarse are wider than their resolution"
        }
    }

    # transitions
    set differences {}
    foreach name $names {
        if {![info exists code($name)]} {
            continue
        }
        set k $code($name)
        set transition [kick::transition $bracket($name)]
        set difference($name) [expr {($transition - $crossing($k)) * 1e3}]
        if {$name ni $kick::full_scale} {
            lappend differences $difference($name)
        }
        if {$name eq $k} {
            puts [format "dc%s_mv = %.4f" $k [expr {$crossing($k) * 1e3}]]
        }
        puts [format "transition%s_mv = %.4f" $name [expr {$transition * 1e3}]]
        puts [format "difference%s_mv = %.4f" $name $difference($name)]
        puts [format "pedestal%s_mv = %.4f" $name [expr {$pedestal($name) * 1e3}]]
    }

    # split of 1, 8 and 15 and the full-scale steps
    foreach {k side} $kick::sides {
        lassign $side up down
        lassign [kick::split $difference($up) $difference($down)] memory common
        puts [format "up%s_mv = %.4f" $k $difference($up)]
        puts [format "down%s_mv = %.4f" $k $difference($down)]
        puts [format "memory%s_mv = %.4f" $k $memory]
        puts [format "fixed%s_mv = %.4f" $k $common]
    }
    lassign $kick::full_scale from_zero from_supply
    puts [format "fullscale_up_mv = %.4f" $difference($from_zero)]
    puts [format "fullscale_up_bracket_mv = %.4f" [expr {[kick::width $bracket($from_zero)] * 1e3}]]
    puts [format "fullscale_down_mv = %.4f" $difference($from_supply)]
    puts [format "fullscale_down_bracket_mv = %.4f" [expr {[kick::width $bracket($from_supply)] * 1e3}]]

    # VH's fall at the strobe over the read slots of the last run
    set falls [lmap name $searched {expr {$fall($name) * 1e3}}]
    puts [format "vh_strobe_fall_mv = %.4f" [kick::worst $falls]]
    puts [format "vh_strobe_fall_mean_mv = %.4f" [kick::mean $falls]]

    puts [format "error_max_mv = %.4f" [kick::worst $differences]]
    puts "runs = $run"
    set total 0.0
    foreach name $simulations {
        puts "cpu_${name}_s = $cpu($name)"
        set total [expr {$total + $cpu($name)}]
    }
    puts [format "cpu_total_s = %.2f" $total]
}
