#!/usr/bin/env tclsh
# Long records of the model in Icarus: tclsh scripts/model_records.tcl OUTDIR [PARAMS]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure linearity.tcl]
source [file join $root measure logic.tcl]

namespace eval records {
    variable ripple_conversions 50
}

proc records::fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

# Conversion lines "FIELD ... CODE", CODE four binary digits; '#' lines are comments.
# Returns {values codes}, values one list of the leading fields for each line.
proc records::read_codes {path fields} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set values {}
    set codes {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $fields + 1} {
            error "$path line $number: [llength $words] fields, expected [expr {$fields + 1}]"
        }
        set code [lindex $words end]
        if {![regexp {^[01]{4}$} $code]} {
            error "$path line $number: code $code is not four binary digits"
        }
        foreach word [lrange $words 0 end-1] {
            if {![string is double -strict $word]} {
                error "$path line $number: not a number: $word"
            }
        }
        lappend values [lrange $words 0 end-1]
        lappend codes [scan $code %b]
    }
    if {[llength $codes] == 0} {
        error "$path holds no conversions"
    }
    return [list $values $codes]
}

proc records::histogram {codes} {
    set hits [lrepeat 16 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    return $hits
}

# Transitions of a sine histogram. With the phases of a coherent record spread evenly, the share of
# conversions below transition k is the share of the sine below it, so T_k = offset - A cos(pi C_k / N).
proc records::sine_transitions {hits offset amplitude} {
    if {[lindex $hits 0] == 0 || [lindex $hits 15] == 0} {
        error "the sine does not reach both end codes"
    }
    set total 0
    foreach count $hits {
        incr total $count
    }
    set levels {}
    set below 0
    for {set k 1} {$k <= 15} {incr k} {
        incr below [lindex $hits [expr {$k - 1}]]
        lappend levels [expr {$offset - $amplitude * cos(acos(-1.0) * $below / double($total))}]
    }
    return $levels
}

proc records::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc records::sigma {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}

# Codes of the buck record: spread, distinct codes within each whole ripple period, and the largest
# difference from the ideal code of the sampled input
proc records::buck_summary {vins codes period} {
    if {[llength $codes] < $period} {
        error "only [llength $codes] conversions, fewer than one ripple period of $period"
    }
    set distinct {}
    for {set start 0} {$start + $period <= [llength $codes]} {incr start $period} {
        lappend distinct [llength [lsort -unique [lrange $codes $start [expr {$start + $period - 1}]]]]
    }
    set error 0
    foreach vin $vins code $codes {
        set ideal 0
        for {set k 1} {$k <= 15} {incr k} {
            if {$vin > $adc::refl + $k * $adc::lsb} {
                incr ideal
            }
        }
        set error [expr {max($error, abs($code - $ideal))}]
    }
    return [dict create \
        mean_code [format %.3f [mean $codes]] \
        code_sigma [format %.3f [sigma $codes]] \
        code_min [tcl::mathfunc::min {*}$codes] \
        code_max [tcl::mathfunc::max {*}$codes] \
        codes_per_period [format %.2f [mean $distinct]] \
        max_error_lsb $error]
}

proc records::simulate {out name params codes} {
    global root
    set image [file join $out $name.vvp]
    set sources [list [file join $root model ${name}_tb.sv] [file join $root model tyrwin_model.sv] \
        [file join $root rtl tyrwin_encoder.sv]]
    if {[catch {exec iverilog -g2012 -DMODEL_PARAMS="$params" -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed on ${name}_tb.sv\n$output"
    }
    set begin [clock milliseconds]
    if {[catch {exec vvp -n $image +codes=$codes 2>@1} output]} {
        error "vvp failed on ${name}_tb.sv\n$output"
    }
    return [expr {([clock milliseconds] - $begin) / 1000.0}]
}

proc records::write_results {path figures} {
    set channel [open $path w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
        puts "$name = $value"
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        records::fail "usage: model_records.tcl OUTDIR \[PARAMS\]"
    }
    set out [file normalize [lindex $argv 0]]
    file mkdir $out
    if {[llength $argv] == 2 && [lindex $argv 1] ne ""} {
        set params [file normalize [lindex $argv 1]]
        if {![file readable $params]} {
            records::fail "cannot read $params"
        }
    } else {
        set params [logic::write_params [file join $out nominal.params]]
    }
    puts "parameters = $params"

    set status 0

    # code density of a coherent sine, 12 mV beyond each end of the window
    if {[catch {
        set codes_path [file join $out density_codes.txt]
        set seconds [records::simulate $out density $params $codes_path]
        lassign [records::read_codes $codes_path 1] vins codes
        set channel [open $codes_path]
        set header [gets $channel]
        close $channel
        if {![regexp {samples (\d+) cycles \d+ offset (\S+) amplitude (\S+)} $header -> samples offset amplitude]} {
            error "$codes_path: no stimulus line"
        }
        if {[llength $codes] != $samples} {
            error "$codes_path: [llength $codes] conversions, expected $samples"
        }
        set hits [records::histogram $codes]
        set levels [records::sine_transitions $hits $offset $amplitude]
        set dnl [linearity::dnl $levels]
        set inl [linearity::inl $levels]
        set figures [dict create \
            samples $samples \
            dnl_max_lsb [format %.4f [linearity::worst $dnl]] \
            inl_max_lsb [format %.4f [linearity::worst $inl]] \
            hits [join $hits { }] \
            transitions_v [join [lmap level $levels {format %.5f $level}] { }] \
            dnl_lsb [join [lmap value $dnl {format %.4f $value}] { }] \
            inl_lsb [join [lmap value $inl {format %.4f $value}] { }] \
            run_s $seconds]
        records::write_results [file join $out density.txt] $figures
    } message]} {
        puts stderr "model_records: density: $message"
        set status 1
    }

    # buck converter's output, 20,000 conversions with a load step halfway
    if {[catch {
        set codes_path [file join $out buck_codes.txt]
        set seconds [records::simulate $out buck $params $codes_path]
        lassign [records::read_codes $codes_path 2] values codes
        set vins [lmap value $values {lindex $value 1}]
        set figures [records::buck_summary $vins $codes $records::ripple_conversions]
        dict set figures conversions [llength $codes]
        dict set figures run_s $seconds
        records::write_results [file join $out buck.txt] $figures
    } message]} {
        puts stderr "model_records: buck: $message"
        set status 1
    }

    exit $status
}
