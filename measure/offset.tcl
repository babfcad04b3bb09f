# Crossings of one mismatch sample, array alone and through the latches: tclsh measure/offset.tcl SWEEP.SP LATCH.SP

proc fail {message} {
    puts stderr "offset.tcl: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# title, header, circuit and extra lines, then the deck's own body
proc assemble {template path extra} {
    global env
    set lines [split [read_file $template] "\n"]
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    foreach schematic $::array_schematic {
        append text ".include $schematic\n"
    }
    append text "$extra\n"
    append text [join [lrange $lines 1 end] "\n"]
    write_file $path $text
}

# ngspice in the run folder, with any error a failure
proc simulate {deck log} {
    global env
    if {[catch {exec sh -c "cd $env(SIGNOFF_DIR) && ngspice -b [file tail $deck]" > $log 2>@1} message]} {
        fail "ngspice failed on $deck: $message"
    }
    set text [read_file $log]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Undefined parameter|Timestep too small|failed!} $line]} {
            fail "$log: $line"
        }
    }
    return $text
}

# value printed as "name = number"
proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in the log"
    }
    return $value
}

if {[llength $argv] != 2} {
    fail "usage: offset.tcl SWEEP.SP LATCH.SP"
}
lassign $argv sweep_template latch_template
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREFL SIGNOFF_VREFH} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)

# The offset rows are the array's schematic with its mismatch, so the bench brings the array's own netlist
# and the configuration lists the other cells only.
set array_schematic {}
foreach path {spice/tyrwin_array.spice build/xschem/tyrwin_preamp.spice} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    lappend array_schematic [file normalize $path]
}
set codes {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15}
set lsb [expr {($env(SIGNOFF_VREFH) - $env(SIGNOFF_VREFL)) / 16.0}]

# array alone
assemble $sweep_template $dir/sweep.sp ""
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
assemble $latch_template $dir/latch.sp $common
set search [simulate $dir/latch.sp $dir/latch.log]
set worst 0.0
foreach k $codes {
    set latch [figure $search latch$k]
    set crossing($k) [expr {$cross($k) + $latch / 1000.0 / $gain($k)}]
    set ideal [expr {$env(SIGNOFF_VREFL) + [scan $k %d] * $lsb}]
    puts "latch$k = $latch"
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
