# Decks of the command benches: built around the sign-off's header and netlist, run in the run folder

namespace eval deck {
    namespace export fail read_file write_file assemble simulate figure require
    variable program deck
}

proc deck::fail {message} {
    variable program
    puts stderr "$program: $message"
    exit 1
}

# every variable in NAMES set by signoff
proc deck::require {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
}

proc deck::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# title, header, circuit and extra lines, then the deck's own body
proc deck::assemble {template path extra} {
    global env
    set lines [split [read_file $template] "\n"]
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text "$extra\n"
    append text [join [lrange $lines 1 end] "\n"]
    write_file $path $text
}

# ngspice in the run folder, with any error a failure; returns the log
proc deck::simulate {deck log} {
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
proc deck::figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in the log"
    }
    return $value
}
