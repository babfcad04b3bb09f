# Input-referred noise estimate from .noise: tclsh measure/noise.tcl FRONT.SP LATCH.SP
# ngspice has no periodic noise analysis, so every figure here is an estimate. The hold capacitor's term is
# VH's whole noise in track, the array's is its own output noise over the gain at the crossing, and the
# latch's is its input pair's density at the start of the strobe through the integration window, over the
# same gain.
source [file join [file dirname [info script]] adc.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    # crossing 8 in the middle and crossing 1 at the low end, each with its array outputs and latch
    variable crossings {08 01}
    variable points_per_decade 2000
}

# Output noise of the array's own devices (with ladder, bias and load) from the spectra of two .noise runs on
# the same grid, each {frequencies onoise inoise} in V/sqrt(Hz): the output's density less the part that VH
# carries to it, |H_out / H_vh|^2 times VH's density, integrated over frequency. Returns the rms value.
proc noise::array_share {out vh} {
    lassign $out frequencies out_noise out_input
    lassign $vh vh_frequencies vh_noise vh_input
    if {[llength $frequencies] < 2 || $frequencies ne $vh_frequencies} {
        error "the two spectra are not on one frequency grid"
    }
    set total 0.0
    set last ""
    foreach f $frequencies so $out_noise si $out_input vo $vh_noise vi $vh_input {
        if {$si <= 0 || $vi <= 0 || $vo <= 0} {
            error "zero density at $f Hz"
        }
        set carried [expr {($so / $si) ** 2 / ($vo / $vi) ** 2 * $vo ** 2}]
        set own [expr {$so ** 2 - $carried}]
        if {$own < -0.01 * $so ** 2} {
            error [format "VH carries more than the output's noise at %.3g Hz" $f]
        }
        set own [expr {max(0.0, $own)}]
        if {$last ne ""} {
            lassign $last f_last own_last
            set total [expr {$total + 0.5 * ($own + $own_last) * ($f - $f_last)}]
        }
        set last [list $f $own]
    }
    return [expr {sqrt($total)}]
}

# Variance that an integration of length WINDOW leaves of a one-sided density (V^2/Hz) given at FREQUENCIES:
# the density times sinc^2(pi f WINDOW), on a dense log grid with log-log interpolation, and above the last
# point the density held flat against the sinc's mean of 1 / (2 (pi f WINDOW)^2).
proc noise::windowed_variance {frequencies densities window} {
    variable points_per_decade
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $densities]} {
        error "need at least two frequencies with a density each"
    }
    if {$window <= 0} {
        error "window must be positive"
    }
    set previous 0
    foreach f $frequencies s $densities {
        if {![string is double -strict $f] || ![string is double -strict $s] || $f <= $previous || $s <= 0} {
            error "frequencies must rise from above 0 with positive densities"
        }
        set previous $f
    }
    set pi [expr {acos(-1)}]
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    if {$high * $window < 10} {
        error "the spectrum does not reach ten times the window's band"
    }
    set steps [expr {int(ceil(log10($high / $low) * $points_per_decade))}]
    set ratio [expr {pow($high / $low, 1.0 / $steps)}]

    set total 0.0
    set index 0
    set f $low
    set last ""
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$i == $steps ? $high : $low * pow($ratio, $i)}]
        while {$index < $count - 2 && [lindex $frequencies [expr {$index + 1}]] < $f} {
            incr index
        }
        set f0 [lindex $frequencies $index]
        set f1 [lindex $frequencies [expr {$index + 1}]]
        set s0 [lindex $densities $index]
        set s1 [lindex $densities [expr {$index + 1}]]
        set position [expr {min(1.0, max(0.0, log($f / $f0) / log($f1 / $f0)))}]
        set density [expr {exp(log($s0) + $position * (log($s1) - log($s0)))}]
        set x [expr {$pi * $f * $window}]
        set weight [expr {$x == 0 ? 1.0 : pow(sin($x) / $x, 2)}]
        set value [expr {$density * $weight}]
        if {$last ne ""} {
            lassign $last f_last value_last
            set total [expr {$total + 0.5 * ($value + $value_last) * ($f - $f_last)}]
        }
        set last [list $f $value]
    }
    set tail [expr {[lindex $densities end] / (2.0 * $pi * $pi * $window * $window * $high)}]
    return [expr {$total + $tail}]
}

# Integration time of the latch at the second clock edge: from the strobe's half-supply rise after the edge
# until the mean of SETB and RSTB falls one pfet threshold below the supply, where the cross-coupled pfets
# begin to regenerate. Where the nfet pair regenerates first (ss), the mean turns back up before it gets
# there, and the integration ends at its lowest point, found once it has risen 20 mV above it. The strobe's
# edge first kicks the mean above the supply, so a turn counts only after 0.1 V of fall.
proc noise::integration_time {table vdd threshold} {
    set times [adc::column $table time]
    set edges [adc::rising_edges $times [adc::column $table v(clk)] [expr {$vdd / 2.0}]]
    if {[llength $edges] < 2} {
        error "fewer than two clock edges"
    }
    set edge [lindex $edges 1]
    set strobes [adc::rising_edges $times [adc::column $table v(xdut.stb)] [expr {$vdd / 2.0}]]
    set start ""
    foreach strobe $strobes {
        if {$strobe > $edge} {
            set start $strobe
            break
        }
    }
    if {$start eq ""} {
        error "no strobe after the second edge"
    }
    set names [lsearch -all -inline -regexp [dict keys $table] {\.setb\)$|\.rstb\)$}]
    if {[llength $names] != 2} {
        error "expected SETB and RSTB columns"
    }
    set level [expr {$vdd - $threshold}]
    set lowest Inf
    set lowest_time ""
    set last ""
    foreach time $times a [adc::column $table [lindex $names 0]] b [adc::column $table [lindex $names 1]] {
        set mean [expr {($a + $b) / 2.0}]
        if {$time <= $start} {
            set last [list $time $mean]
            continue
        }
        if {$mean <= $level} {
            lassign $last time_last mean_last
            set crossing [expr {$time_last + ($mean_last - $level) / ($mean_last - $mean) * ($time - $time_last)}]
            return [expr {max($crossing, $start) - $start}]
        }
        if {$mean < $lowest} {
            set lowest $mean
            set lowest_time $time
        } elseif {$mean > $lowest + 0.02 && $lowest < $vdd - 0.1} {
            return [expr {$lowest_time - $start}]
        }
        set last [list $time $mean]
    }
    error "SETB and RSTB never fall one threshold after the strobe, nor turn back up"
}

# A wrdata table of noise spectra (wr_singlescale, wr_vecnames) as {frequencies column ...} for the columns
# named in NAMES
proc noise::read_spectra {path names} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "frequency"} {
        error "$path: header does not start with frequency"
    }
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column $name"
        }
        lappend indices $index
    }
    set columns [lrepeat [expr {[llength $names] + 1}] {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: bad line: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: not a number: $field"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        set i 1
        foreach index $indices {
            lset columns $i end+1 [lindex $fields $index]
            incr i
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path: no spectrum"
    }
    return $columns
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set deck::program noise.tcl
    namespace import deck::*

    if {[llength $argv] != 2} {
        fail "usage: noise.tcl FRONT.SP LATCH.SP"
    }
    lassign $argv front_template latch_template
    require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set lsb $adc::lsb

    foreach k $noise::crossings {
        set level [expr {$adc::refl + [scan $k %d] * $lsb}]

        # front end in track at the crossing
        set map [list @outp@ o${k}p @outn@ o${k}n @latch@ xlatch$k]
        set template [file rootname $dir/front$k.sp].template
        write_file $template [string map $map [read_file $front_template]]
        set extra ".include [file normalize spice/tyrwin_front.spice]\n"
        append extra [format ".param level=%.6f" $level]
        assemble $template $dir/front$k.sp $extra
        file delete $dir/vh_spectrum.txt $dir/out_spectrum.txt $dir/strobe.txt
        set log [simulate $dir/front$k.sp $dir/front$k.log]
        foreach path {vh_spectrum.txt out_spectrum.txt strobe.txt} {
            if {![file exists $dir/$path]} {
                fail "front$k.sp wrote no $path"
            }
            file rename -force $dir/$path $dir/[file rootname $path]$k.txt
        }
        set vh_noise [figure $log vh_total]
        set gain [figure $log gain]
        set common [expr {([figure $log op_outp] + [figure $log op_outn]) / 2.0}]
        set drain [figure $log op_drain]
        if {$gain < 1} {
            fail "crossing $k: array gain $gain, so the input level is not at the crossing"
        }
        if {[catch {
            set columns {onoise_spectrum inoise_spectrum}
            set array_out [noise::array_share [noise::read_spectra $dir/out_spectrum$k.txt $columns] \
                [noise::read_spectra $dir/vh_spectrum$k.txt $columns]]
        } message]} {
            fail "crossing $k: $message"
        }

        # latch input pair at the start of the strobe
        set extra [format ".param gate=%.6f\n.param drain=%.6f" $common $drain]
        assemble $latch_template $dir/latch$k.sp $extra
        file delete $dir/latch_noise.txt
        set latch_log [simulate $dir/latch$k.sp $dir/latch$k.log]
        if {![file exists $dir/latch_noise.txt]} {
            fail "latch$k.sp wrote no latch_noise.txt"
        }
        file rename -force $dir/latch_noise.txt $dir/latch_noise$k.txt
        set threshold [figure $latch_log vth_pfet]
        if {[catch {
            set window [noise::integration_time [adc::read_table $dir/strobe$k.txt] $vdd $threshold]
            lassign [noise::read_spectra $dir/latch_noise$k.txt inoise_spectrum] frequencies input
            set densities [lmap value $input {expr {$value ** 2}}]
            set latch_noise [expr {sqrt([noise::windowed_variance $frequencies $densities $window])}]
        } message]} {
            fail "crossing $k: $message"
        }

        # terms at the input
        set terms [list ktc $vh_noise array [expr {$array_out / $gain}] latch [expr {$latch_noise / $gain}]]
        set sum 0.0
        foreach {name value} $terms {
            set sum [expr {$sum + $value * $value}]
        }
        lappend terms total [expr {sqrt($sum)}]

        puts [format "hold_capacitance%s_ff = %.1f" $k [expr {$noise::boltzmann * $kelvin / $vh_noise ** 2 * 1e15}]]
        puts [format "array_gain%s = %.2f" $k $gain]
        puts [format "array_output%s_mv = %.4f" $k [expr {$array_out * 1e3}]]
        puts [format "latch_common%s_v = %.3f" $k $common]
        puts [format "latch_pair_current%s_ua = %.2f" $k [expr {[figure $latch_log pair_current] * 1e6}]]
        puts [format "latch_integration%s_ps = %.1f" $k [expr {$window * 1e12}]]
        puts [format "latch_input%s_mv = %.4f" $k [expr {$latch_noise * 1e3}]]
        foreach {name value} $terms {
            puts [format "%s%s_mv = %.4f" $name $k [expr {$value * 1e3}]]
            puts [format "%s%s_lsb = %.4f" $name $k [expr {$value / $lsb}]]
        }
    }
}
