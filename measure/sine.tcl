# Largest code error and held-value error of a sine record: tclsh measure/sine.tcl CODES.TXT VDD FIRST_SAMPLE COUNT
source [file join [file dirname [info script]] linearity.tcl]

namespace eval sine {}

# An unknown code counts as 16 LSB wrong
proc sine::max_error {conversions} {
    set worst 0
    foreach conversion $conversions {
        lassign $conversion vin code
        set error [expr {$code < 0 ? 16 : abs($code - [adc::ideal_code $vin])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Held input at each strobe less the input at its sampling edge, in mV, for COUNT edges from FIRST on.
# The strobe that belongs to edge n is the first one to rise after it and before edge n+1.
proc sine::held_errors {table vdd first count} {
    set times [adc::column $table time]
    set threshold [expr {$vdd / 2.0}]
    set edges [adc::rising_edges $times [adc::column $table v(clk)] $threshold]
    set strobes [adc::rising_edges $times [adc::column $table v(xdut.stb)] $threshold]
    set input [adc::column $table v(vin_src)]
    set held [adc::column $table v(xdut.vh)]
    if {[llength $edges] < $first + $count + 1} {
        error "only [llength $edges] edges, expected [expr {$first + $count + 1}]"
    }

    set errors {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set edge [lindex $edges $n]
        set next [lindex $edges [expr {$n + 1}]]
        set strobe [adc::strobe_after $strobes $edge $next]
        if {$strobe eq ""} {
            error "no strobe between edge [expr {$n + 1}] and the next edge"
        }
        set sampled [adc::value_at $times $input $edge]
        lappend errors [expr {1e3 * ([adc::value_at $times $held $strobe] - $sampled)}]
    }
    return $errors
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        adc::fail "usage: sine.tcl CODES.TXT VDD FIRST_SAMPLE COUNT"
    }
    lassign $argv path vdd first count
    if {[catch {
        set conversions [adc::window $path $vdd $first $count]
        set errors [sine::held_errors [adc::read_table $path] $vdd $first $count]
    } message]} {
        adc::fail $message
    }
    foreach conversion $conversions error $errors {
        lassign $conversion vin code
        puts [format "vin %.4f V  code %2d  ideal %2d  held %+.2f mV" $vin $code [adc::ideal_code $vin] $error]
    }
    puts "max_error_lsb = [sine::max_error $conversions]"
    puts [format "vh_error_mv = %.3f" [linearity::worst $errors]]
}
