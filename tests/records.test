package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_records.tcl]

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        if {$a eq "" || $e eq "" || abs($a - $e) > 1e-9} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

proc codes_file {name text} {
    makeFile $text $name
}

# Conversion files

test records-read-known {values and codes of a known file, comments skipped} -body {
    set path [codes_file known_codes.txt "# samples 3\n0.780 0000\n0.908 1000\n1.020 1111\n"]
    records::read_codes $path 1
} -cleanup {
    removeFile known_codes.txt
} -result {{0.780 0.908 1.020} {0 8 15}}

test records-read-unknown {an unknown code bit fails} -body {
    set path [codes_file unknown_codes.txt "0.780 0000\n0.908 10x0\n"]
    records::read_codes $path 1
} -cleanup {
    removeFile unknown_codes.txt
} -returnCodes error -match glob -result {*line 2: code 10x0 is not four binary digits}

test records-read-cut {a line cut short fails} -body {
    set path [codes_file cut_codes.txt "20.0 0.780 0000\n40.0 0.908\n"]
    records::read_codes $path 2
} -cleanup {
    removeFile cut_codes.txt
} -returnCodes error -match glob -result {*line 2: 2 fields, expected 3}

test records-read-garbled {a field that is not a number fails} -body {
    set path [codes_file garbled_codes.txt "20.0 0.780 0000\n40.0 n/a 1000\n"]
    records::read_codes $path 2
} -cleanup {
    removeFile garbled_codes.txt
} -returnCodes error -match glob -result {*line 2: not a number: n/a}

test records-read-empty {a file with no conversions fails} -body {
    set path [codes_file empty_codes.txt "# samples 0\n"]
    records::read_codes $path 1
} -cleanup {
    removeFile empty_codes.txt
} -returnCodes error -match glob -result {*holds no conversions}

test records-read-missing {a missing file fails} -body {
    records::read_codes [file join [temporaryDirectory] no_such_codes.txt] 1
} -returnCodes error -match glob -result {cannot read *}

# Code density of a sine

test records-histogram {hits of each code} -body {
    records::histogram {0 3 3 15 3 0}
} -result {2 0 0 3 0 0 0 0 0 0 0 0 0 0 0 1}

test records-sine-even {equal hits put transition k at offset - A cos(pi k / 16)} -body {
    set levels [records::sine_transitions [lrepeat 16 100] 0.9 0.14]
    list [lindex $levels 0] [lindex $levels 3] [lindex $levels 7] [lindex $levels 14]
} -match near -result [list [expr {0.9 - 0.14 * cos(acos(-1) / 16)}] [expr {0.9 - 0.14 * cos(acos(-1) / 4)}] \
    0.9 [expr {0.9 + 0.14 * cos(acos(-1) / 16)}]]

test records-sine-ideal {hits of an ideal sine give the ideal transitions and zero DNL} -body {
    # hits from the arcsine law of a 0.14 V sine on 0.9 V over the ideal transitions
    set total 100000
    set hits {}
    set below 0.0
    for {set k 1} {$k <= 16} {incr k} {
        if {$k < 16} {
            set share [expr {acos((0.9 - (0.772 + $k * 0.016)) / 0.14) / acos(-1)}]
        } else {
            set share 1.0
        }
        lappend hits [expr {round($share * $total) - round($below * $total)}]
        set below $share
    }
    set levels [records::sine_transitions $hits 0.9 0.14]
    list [expr {abs([lindex $levels 0] - 0.788) < 2e-6}] [expr {abs([lindex $levels 14] - 1.012) < 2e-6}] \
        [expr {[linearity::worst [linearity::dnl $levels]] < 1e-3}]
} -result {1 1 1}

test records-sine-wide-code {a code twice as wide shows as DNL = +1} -body {
    set hits [lrepeat 16 100]
    lset hits 8 200
    set levels [records::sine_transitions $hits 0.0 1.0]
    expr {[lindex $levels 8] - [lindex $levels 7] > [lindex $levels 9] - [lindex $levels 8]}
} -result 1

test records-sine-no-end {a sine that misses an end code fails} -body {
    records::sine_transitions [concat [lrepeat 15 100] 0] 0.9 0.14
} -returnCodes error -result {the sine does not reach both end codes}

# Buck record

test records-buck-known {spread and codes per ripple period of a known record} -body {
    set codes {5 6 7 6 5 5 6 6 6 5}
    set vins {0.860 0.870 0.890 0.870 0.860 0.860 0.870 0.870 0.870 0.860}
    records::buck_summary $vins $codes 5
} -result {mean_code 5.700 code_sigma 0.640 code_min 5 code_max 7 codes_per_period 2.50 max_error_lsb 0}

test records-buck-order-a {errors +1 then -2 against the ideal codes} -body {
    dict get [records::buck_summary {0.860 0.860 0.860} {6 3 5} 3] max_error_lsb
} -result 2

test records-buck-order-b {errors -2 then +1 against the ideal codes} -body {
    dict get [records::buck_summary {0.860 0.860 0.860} {3 6 5} 3] max_error_lsb
} -result 2

test records-buck-short {a record shorter than one ripple period fails} -body {
    records::buck_summary {0.860 0.860} {5 5} 50
} -returnCodes error -result {only 2 conversions, fewer than one ripple period of 50}

cleanupTests
