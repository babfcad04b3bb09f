# DNL and INL from the ramp bench: tclsh measure/ramp.tcl CODES.TXT VDD FIRST_SAMPLE COUNT
source [file join [file dirname [info script]] linearity.tcl]

if {[llength $argv] != 4} {
    adc::fail "usage: ramp.tcl CODES.TXT VDD FIRST_SAMPLE COUNT"
}
lassign $argv path vdd first count

if {[catch {
    set conversions [adc::window $path $vdd $first $count]
    set levels [linearity::transitions $conversions]
} message]} {
    adc::fail $message
}

foreach conversion $conversions {
    lassign $conversion vin code
    puts [format "vin %.4f V  code %2d" $vin $code]
}

set k 1
foreach level $levels {
    puts [format "t%02d_mv = %.2f" $k [expr {1e3 * $level}]]
    incr k
}
set k 1
foreach value [linearity::dnl $levels] {
    puts [format "dnl code %2d  %+.3f LSB" $k $value]
    incr k
}
puts [format "dnl_max_lsb = %.3f" [linearity::worst [linearity::dnl $levels]]]
puts [format "inl_max_lsb = %.3f" [linearity::worst [linearity::inl $levels]]]
