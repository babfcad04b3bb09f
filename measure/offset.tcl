# Crossings of one mismatch sample, array alone and through the latches: tclsh measure/offset.tcl SWEEP.SP LATCH.SP

source [file join [file dirname [info script]] deck.tcl]
set deck::program offset.tcl
namespace import deck::*

if {[llength $argv] != 2} {
    fail "usage: offset.tcl SWEEP.SP LATCH.SP"
}
lassign $argv sweep_template latch_template
require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREFL SIGNOFF_VREFH}
set dir $env(SIGNOFF_DIR)

# The offset rows are the array's schematic with its mismatch, so the bench brings the array's own netlist
# and the configuration lists the other cells only.
set array_includes {}
foreach path {spice/tyrwin_array.spice build/xschem/tyrwin_preamp.spice} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    lappend array_includes ".include [file normalize $path]"
}
set array_includes [join $array_includes \n]
set codes {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15}
set lsb [expr {($env(SIGNOFF_VREFH) - $env(SIGNOFF_VREFL)) / 16.0}]

# array alone
assemble $sweep_template $dir/sweep.sp $array_includes
set sweep [simulate $dir/sweep.sp $dir/sweep.log]
set common ""
foreach k $codes {
    set cross($k) [figure $sweep x$k]
    set os($k) [figure $sweep os$k]
    set gain($k) [figure $sweep gain$k]
    append common ".param cm$k=[figure $sweep cm$k]\n"
    puts "x$k = $cross($k)"
    puts "os$k = $os($k)"
}

# latches at their crossings' common modes, each offset referred to the input through its crossing's gain
assemble $latch_template $dir/latch.sp "$array_includes\n$common"
set search [simulate $dir/latch.sp $dir/latch.log]
set worst 0.0
foreach k $codes {
    set latch [figure $search latch$k]
    set crossing($k) [expr {$cross($k) + $latch / 1000.0 / $gain($k)}]
    set ideal [expr {$env(SIGNOFF_VREFL) + [scan $k %d] * $lsb}]
    puts "latch$k = $latch"
    puts "gain$k = $gain($k)"
    puts [format "share%s = %.4f" $k [expr {$latch / $gain($k)}]]
    puts [format "chain%s = %.4f" $k [expr {($crossing($k) - $ideal) * 1000.0}]]
}

# inner codes 1 to 14 lie between neighbouring crossings
foreach previous [lrange $codes 0 end-1] k [lrange $codes 1 end] {
    set dnl [expr {abs(($crossing($k) - $crossing($previous)) / $lsb - 1.0)}]
    if {$dnl > $worst} {
        set worst $dnl
    }
}
puts [format "chain_dnl_lsb = %.4f" $worst]
