package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure flow.tcl]

proc flow_case {name} {
    file join $::root tests cases flow $name
}

# corner figures

test flow-figures-known {one corner's figures as written by the timing script} -body {
    set figures [flow::read_figures [flow_case figures_known.txt]]
    list [dict get $figures corner] [format %.4f [dict get $figures setup_slack_ns]] \
        [format %.4f [dict get $figures hold_slack_ns]] [dict get $figures antenna_violations] \
        [dict get $figures cells] [dict get $figures die_area_um2]
} -result {slow 7.9867 0.6186 2 86 3600.0}

test flow-figures-missing {a missing figures file fails} -body {
    flow::read_figures [flow_case figures_none.txt]
} -returnCodes error -match glob -result {no such file:*}

test flow-figures-garbled {a slack that is not a number fails} -body {
    flow::read_figures [flow_case figures_garbled.txt]
} -returnCodes error -match glob -result {*not a number: hold_slack_ns INF}

test flow-figures-short {a file cut short fails} -body {
    flow::read_figures [flow_case figures_short.txt]
} -returnCodes error -match glob -result {*no capacitance_violations}

test flow-figures-unconstrained {the timer's slack for no path fails} -body {
    flow::read_figures [flow_case figures_unconstrained.txt]
} -returnCodes error -match glob -result {*setup_slack_ns * means no constrained path}

# worst over corners

test flow-worst-slow-first {the smaller slack wins when it comes first} -body {
    flow::worst {0.1802 0.6186}
} -result 0.1802

test flow-worst-fast-first {the smaller slack wins when it comes last} -body {
    flow::worst {0.6186 0.1802}
} -result 0.1802

test flow-worst-negative {a negative slack wins over a positive one} -body {
    list [flow::worst {-0.05 7.99}] [flow::worst {7.99 -0.05}]
} -result {-0.05 -0.05}

test flow-worst-empty {no corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no values}

# electrical violations

test flow-electrical-every-key {slew, capacitance and fanout counts of both corners add up} -body {
    flow::electrical {
        slow {slew_violations 1 capacitance_violations 0 fanout_violations 4 antenna_violations 7}
        fast {slew_violations 0 capacitance_violations 2 fanout_violations 0 antenna_violations 7}
    }
} -result 7

test flow-electrical-clean {a clean corner pair counts nothing} -body {
    flow::electrical [dict create slow [flow::read_figures [flow_case figures_known.txt]] \
        fast [flow::read_figures [flow_case figures_known.txt]]]
} -result 0

test flow-electrical-none {no corners fails} -body {
    flow::electrical {}
} -returnCodes error -result {no corners}

# routing violations

test flow-route-last-count {the router's last count is taken} -body {
    flow::route_violations [flow_case route.log]
} -result 2

test flow-route-unfinished {a log with no final count fails} -body {
    flow::route_violations [flow_case route_unfinished.log]
} -returnCodes error -match glob -result {*no violation count of the detailed router}

test flow-drc-two {two entries in the router's DRC report} -body {
    flow::drc_entries [flow_case drc_two.rpt]
} -result 2

test flow-drc-empty {a clean route leaves an empty report} -body {
    flow::drc_entries [flow_case drc_empty.rpt]
} -result 0

test flow-drc-garbled {a report of something else fails} -body {
    flow::drc_entries [flow_case drc_garbled.rpt]
} -returnCodes error -match glob -result {*not a DRC report of the detailed router}

test flow-drc-missing {a missing report fails} -body {
    flow::drc_entries [flow_case drc_none.rpt]
} -returnCodes error -match glob -result {no such file:*}

cleanupTests
