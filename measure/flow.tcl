# Encoder through the stock OpenROAD flow, timed at the slow and fast corners: tclsh measure/flow.tcl [FOLDER]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_100C_1v95.lib
    }
    variable keys {corner setup_slack_ns hold_slack_ns slew_violations capacitance_violations fanout_violations
        antenna_violations cells die_area_um2}
    variable electrical_keys {slew_violations capacitance_violations fanout_violations}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow::slurp {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One corner's figures from flow_timing.tcl, a "key value" pair a line
proc flow::read_figures {path} {
    variable keys
    variable number
    set figures [dict create]
    foreach line [split [string trim [slurp $path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path: bad line: $line"
        }
        lassign $fields key value
        if {$key ni $keys || [dict exists $figures $key]} {
            error "$path: unexpected key $key"
        }
        if {$key ne "corner" && ![regexp $number $value]} {
            error "$path: not a number: $line"
        }
        dict set figures $key $value
    }
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "$path: no $key"
        }
    }

    # OpenSTA reports a slack near 1e30 where no path is constrained
    foreach key {setup_slack_ns hold_slack_ns} {
        if {abs([dict get $figures $key]) >= 1e6} {
            error "$path: $key [dict get $figures $key] means no constrained path"
        }
    }
    foreach key {slew_violations capacitance_violations fanout_violations antenna_violations cells} {
        if {![string is digit -strict [dict get $figures $key]]} {
            error "$path: $key is not a count"
        }
    }
    return $figures
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}

# Violations left by the detailed router, from the last count in its log
proc flow::route_violations {path} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} [slurp $path]]
    if {[llength $counts] == 0} {
        error "$path: no violation count of the detailed router"
    }
    return [lindex $counts end]
}

# Entries of the detailed router's DRC report; a clean route leaves it empty
proc flow::drc_entries {path} {
    set text [string trim [slurp $path]]
    if {$text eq ""} {
        return 0
    }
    if {![string match "violation type:*" $text]} {
        error "$path: not a DRC report of the detailed router"
    }
    return [regexp -all -line {^\s*violation type:} $text]
}

# Slew, capacitance and fanout violations summed over the corners
proc flow::electrical {figures} {
    variable electrical_keys
    if {[dict size $figures] == 0} {
        error "no corners"
    }
    set count 0
    dict for {corner values} $figures {
        foreach key $electrical_keys {
            incr count [dict get $values $key]
        }
    }
    return $count
}

proc flow::run {work} {
    variable root
    variable corners

    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set to a folder"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    # abc hangs with a long TMPDIR and no TERM
    set ::env(TMPDIR) /tmp
    if {![info exists ::env(TERM)]} {
        set ::env(TERM) dumb
    }

    # fresh flow folders, so that make reuses nothing
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    set log [file join $work flow.log]
    set started [clock milliseconds]
    set make [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2]
    if {[catch {exec {*}$make >& $log} message]} {
        error "the flow failed, see $log"
    }
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    set tail [file join sky130hd tyrwin_encoder base]
    set results [file join $work results $tail]
    set drc [drc_entries [file join $work reports $tail 5_route_drc.rpt]]
    set routed [route_violations [file join $work logs $tail 5_2_route.log]]
    if {$drc != $routed} {
        error "the DRC report holds $drc entries and the router counted $routed"
    }

    # one corner loaded at a time
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set figures [dict create]
    foreach {corner library} $corners {
        set folder [file join $work $corner]
        file mkdir $folder
        set ::env(TYRWIN_ODB) [file join $results 6_final.odb]
        set ::env(TYRWIN_SPEF) [file join $results 6_final.spef]
        set ::env(TYRWIN_LIBERTY) [file join $liberty $library]
        set ::env(TYRWIN_SDC) [file join $root flow tyrwin_encoder.sdc]
        set ::env(TYRWIN_CORNER) $corner
        set ::env(TYRWIN_FIGURES) [file join $folder figures.txt]
        file delete $::env(TYRWIN_FIGURES)
        set timing [list openroad -no_init -exit -threads 2 [file join $root measure flow_timing.tcl]]
        if {[catch {exec {*}$timing >& [file join $folder openroad.log]} message]} {
            error "timing at $corner failed, see [file join $folder openroad.log]"
        }
        dict set figures $corner [read_figures $::env(TYRWIN_FIGURES)]
        if {[dict get $figures $corner corner] ne $corner} {
            error "$::env(TYRWIN_FIGURES) is for another corner"
        }
    }

    set slow [dict get $figures slow]
    set fast [dict get $figures fast]
    set antennas [dict get $slow antenna_violations]
    set electrical [electrical $figures]
    puts [format "setup_slack_ns = %.4f" [worst [list [dict get $slow setup_slack_ns] [dict get $fast setup_slack_ns]]]]
    puts [format "hold_slack_ns = %.4f" [worst [list [dict get $slow hold_slack_ns] [dict get $fast hold_slack_ns]]]]
    puts [format "violations = %d" [expr {$drc + $antennas + $electrical}]]
    foreach corner [dict keys $figures] {
        puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $figures $corner setup_slack_ns]]
        puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $figures $corner hold_slack_ns]]
    }
    puts [format "drc_violations = %d" $drc]
    puts [format "antenna_violations = %d" $antennas]
    puts [format "electrical_violations = %d" $electrical]
    puts [format "cells = %d" [dict get $slow cells]]
    puts [format "die_area_um2 = %.1f" [dict get $slow die_area_um2]]
    puts [format "flow_minutes = %.2f" $minutes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        flow::fail "usage: flow.tcl \[FOLDER\]"
    }
    if {[llength $argv] == 1} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        flow::fail "no folder given and SIGNOFF_DIR is not set"
    }
    if {[catch {flow::run $work} message]} {
        flow::fail $message
    }
}
