# Preamplifier array tyrwin_array in Magic, written to build/layout

# device sizes, as in tyrwin_preamp and tyrwin_array
set pair_w 30
set pair_l 0.5
set pair_nf 6
set switch_w 8
set switch_l 0.15
set switch_nf 2
set tail_w 36
set tail_l 0.5
set tail_nf 4
set load_l 32
set average_l 15.9
set termination_l 114

# floor plan (um)
set pitch 16.0
set units 10
set x_first 10.0
set ring_margin 9.0

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain -directory $out *.mag] {
    file delete $stale
}

# drawing helpers, all coordinates in um
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# box values takes internal units (5 nm) and, unlike box, prints nothing
proc setbox {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200.0)}}]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# m1 up to m3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x [expr {$y + 0.5}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.68}]
}

proc hwire {layer x1 x2 y {width 0.4}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc pin {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Place a kit device with its origin (the device centre) at x y and
# return its bounding box in um.
proc place {device name x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    set bbox [box values]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    move e [grid [expr {$x - $width / 2.0}]]um
    move n [grid [expr {$y - $height / 2.0}]]um
    select clear
}

proc mos {device name x y w l nf} {
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc 1
    place $device $name $x $y $parameters
}

proc resistor {name x y l nx} {
    set parameters [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set parameters l $l
    dict set parameters nx $nx
    dict set parameters guard 0
    place sky130_fd_pr__res_high_po_0p69 $name $x $y $parameters
}

# Source and drain strips of a multi-finger device: index 0 is the left
# strip, and even strips are the generator's drains.
proc strips {x l nf} {
    if {$nf > 1 && $l < 0.185} {set l 0.185}
    set step [expr {$l + 0.29}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x + ($i - $nf / 2.0) * $step}]
    }
    return $result
}

# The top gate contacts sit 0.16 um above the diffusion; an m1 bar joins them.
proc barspan {ytop} {
    set bottom [expr {$ytop + 0.16}]
    return [list $bottom [expr {$bottom + 0.43}]]
}

proc gatebar {x1 x2 ytop} {
    lassign [barspan $ytop] bottom top
    rect metal1 [expr {$x1 - 0.3}] $bottom [expr {$x2 + 0.3}] $top
}

load tyrwin_array -silent
catch {cellname delete (UNNAMED)}
tech unlock *
units internal
snap internal

# derived sizes
set pair_finger [expr {double($pair_w) / $pair_nf}]
set pair_split [expr {$pair_nf / 2}]
set switch_finger [expr {double($switch_w) / $switch_nf}]
set tail_finger [expr {double($tail_w) / $tail_nf}]
set pair_step 3.6
set switch_step 3.0
set resistor_pitch 1.17
set inner [expr {$resistor_pitch / 2.0}]
set outer [expr {1.5 * $resistor_pitch}]
set head 2.16

# vertical plan, from the bottom
set ring_bottom 1.0
set vss_y 4.1
set tail_y [expr {3.3 + $tail_finger / 2.0}]
set tail_top [expr {$tail_y + $tail_finger / 2.0}]
set tailnet_y [expr {$tail_top - 0.6}]
lassign [barspan $tail_top] tailbar_bottom tailbar_top
set vbn_y [expr {$tailbar_top + 0.61}]
set switch_bottom [expr {$vbn_y + 1.0}]
set switch_y [expr {$switch_bottom + 0.39 + $switch_finger / 2.0}]
set switch_top [expr {$switch_y + $switch_finger / 2.0}]
set switchtail_y [expr {$switch_y - $switch_finger / 2.0 + 0.6}]
set switchcs_y [expr {$switch_top - 0.6}]
lassign [barspan $switch_top] switchbar_bottom switchbar_top
set pdb_y [expr {$switchbar_top + 0.61}]
set pair_bottom [expr {$pdb_y + 1.0}]
set pair_y [expr {$pair_bottom + 0.39 + $pair_finger / 2.0}]
set pair_top [expr {$pair_y + $pair_finger / 2.0}]
set paircs_y [expr {$pair_y - $pair_finger / 2.0 + 0.7}]
set outn_y [expr {$pair_top - 1.7}]
set outp_y [expr {$pair_top - 0.7}]
lassign [barspan $pair_top] pairbar_bottom pairbar_top
set vh_y [expr {$pairbar_top + 1.1}]
set load_bottom [expr {$vh_y + 1.6}]
set load_y [expr {$load_bottom + $load_l / 2.0 - 0.08 + $head}]
set load_top [expr {$load_y + $load_l / 2.0 - 0.08 + $head}]
set vdd_y [expr {$load_top - 1.05}]
set trackp_y [expr {$load_top + 1.9}]
set trackn_y [expr {$trackp_y + 1.0}]
set average_bottom [expr {$trackn_y + 1.3}]
set average_y [expr {$average_bottom + $average_l / 2.0 - 0.08 + $head}]
set average_top [expr {$average_y + $average_l / 2.0 - 0.08 + $head}]
set join_y [expr {$average_top - 1.4}]
set term1_y [expr {$average_top + 2.5}]
set term2_y [expr {$term1_y + 2.5}]
set ring_top [expr {$term2_y + 2.5}]
set edge_top [expr {$ring_top + 1.5}]
set edge_bottom [expr {$ring_bottom - 1.5}]
set ring_left 1.0
set ring_right [expr {$x_first + ($units - 1) * $pitch + $ring_margin}]
set edge_left [expr {$ring_left - 1.5}]

proc unit_x {u} {
    global x_first pitch
    return [expr {$x_first + $u * $pitch}]
}

# units
for {set u 0} {$u < $units} {incr u} {
    set x [unit_x $u]
    set dummy [expr {$u == 0 || $u == $units - 1}]
    set gate_x [expr {$x + 7.2}]

    # tail, source strips on VSS
    mos sky130_fd_pr__nfet_01v8 u${u}_tail $x $tail_y $tail_finger $tail_l $tail_nf
    set s [strips $x $tail_l $tail_nf]
    for {set i 0} {$i <= $tail_nf} {incr i} {
        if {$i % 2} {
            via1 [lindex $s $i] $vss_y
        } else {
            via1 [lindex $s $i] $tailnet_y
        }
    }
    hwire metal2 [lindex $s 0] [expr {$x + 3.0}] $tailnet_y
    via2 [expr {$x + 3.0}] $tailnet_y
    gatebar [lindex $s 0] [lindex $s end] $tail_top

    # power-down switch, one single-finger device a finger
    # The short gate forces alternate contacts on a multi-finger device, so
    # each finger is its own device with its contact on top.
    set switches {}
    for {set i 0} {$i < $switch_nf} {incr i} {
        lappend switches [expr {$x + ($i - ($switch_nf - 1) / 2.0) * $switch_step}]
    }
    set left [lindex $switches 0]
    set right [lindex $switches end]
    foreach xs $switches {
        mos sky130_fd_pr__nfet_01v8 u${u}_switch[lsearch $switches $xs] $xs $switch_y $switch_finger $switch_l 1
        lassign [strips $xs $switch_l 1] drain source
        via1 $drain $switchcs_y
        via1 $source $switchtail_y

        # Widen the unused lower gate contact, which is under the m1 minimum area.
        set y [expr {$switch_y - $switch_finger / 2.0 - 0.275}]
        rect metal1 [expr {$xs - 0.25}] [expr {$y - 0.115}] [expr {$xs + 0.25}] [expr {$y + 0.115}]
    }
    hwire metal2 [expr {$right - 0.22}] [expr {$x - 3.0}] $switchcs_y
    via2 [expr {$x - 3.0}] $switchcs_y
    hwire metal2 [expr {$left + 0.22}] [expr {$x + 3.0}] $switchtail_y
    via2 [expr {$x + 3.0}] $switchtail_y
    vwire metal3 [expr {$x + 3.0}] $tailnet_y $switchtail_y
    gatebar [expr {$left - 0.2}] [expr {$right + 0.2}] $switch_top

    # input pair, common centroid A B B A
    set devices [list a1 [expr {$x - 1.5 * $pair_step}] b1 [expr {$x - 0.5 * $pair_step}] \
        b2 [expr {$x + 0.5 * $pair_step}] a2 [expr {$x + 1.5 * $pair_step}]]
    set outn_x {}
    set outp_x {}
    foreach {side xp} $devices {
        mos sky130_fd_pr__nfet_01v8_lvt u${u}_$side $xp $pair_y $pair_finger $pair_l $pair_split
        set s [strips $xp $pair_l $pair_split]
        for {set i 0} {$i <= $pair_split} {incr i} {
            set xs [lindex $s $i]
            if {$i % 2} {
                via1 $xs $paircs_y
            } elseif {[string index $side 0] eq "a"} {
                via1 $xs $outn_y
                lappend outn_x $xs
            } else {
                via1 $xs $outp_y
                lappend outp_x $xs
            }
        }
    }
    set pair_left [expr {$x - 1.5 * $pair_step}]
    set pair_right [expr {$x + 1.5 * $pair_step}]
    set pair_span [expr {$pair_split * ($pair_l + 0.29) / 2.0}]
    hwire metal2 [expr {$pair_left - $pair_span}] [expr {$pair_right + $pair_span}] $paircs_y
    vwire metal3 [expr {$x - 3.0}] $switchcs_y $paircs_y
    via2 [expr {$x - 3.0}] $paircs_y
    hwire metal2 [lindex $outn_x 0] [lindex $outn_x end] $outn_y
    hwire metal2 [lindex $outp_x 0] [expr {max([lindex $outp_x end], $x + $inner)}] $outp_y

    # gates: buses for the pairs, VSS for the dummy units
    set bar_half [expr {$pair_span - 0.2}]
    if {$dummy} {
        gatebar [expr {$pair_left - $bar_half}] [expr {$pair_right + $bar_half}] $pair_top
        foreach y [list [expr {$tail_top + 0.375}] [expr {$switch_top + 0.375}] \
            [expr {$pair_top + 0.375}]] {
            via1 $x $y
            hwire metal2 $x $gate_x $y 0.36
            via2 $gate_x $y
        }
        vwire metal3 $gate_x $vss_y [expr {$pair_top + 0.375}]
        via2 $gate_x $vss_y
    } else {
        gatebar [expr {$pair_left - $bar_half}] [expr {$pair_left + $bar_half}] $pair_top
        gatebar [expr {$x - 0.5 * $pair_step - $bar_half}] [expr {$x + 0.5 * $pair_step + $bar_half}] $pair_top
        gatebar [expr {$pair_right - $bar_half}] [expr {$pair_right + $bar_half}] $pair_top
        foreach xa [list $pair_left $pair_right] {
            vwire metal1 $xa $pairbar_top $vh_y
            via1 $xa $vh_y
        }
        vwire metal1 $x $tailbar_top $vbn_y
        via1 $x $vbn_y
        vwire metal1 $x $switchbar_top $pdb_y
        via1 $x $pdb_y
        set tap_y [expr {$pair_top + 0.375}]
        via1 $x $tap_y
        hwire metal2 $x $gate_x $tap_y 0.36
        via2 $gate_x $tap_y
        vwire metal3 $gate_x $edge_bottom $tap_y
        pin T$u metal3 $gate_x [expr {$edge_bottom + 0.2}]
    }

    # loads, a dummy strip on each side tied to VDD
    resistor u${u}_load $x $load_y $load_l 4
    foreach xr [list [expr {$x - $outer}] [expr {$x + $outer}]] {
        vwire metal1 $xr [expr {$load_bottom + 1.0}] [expr {$load_top - 1.0}] 0.3
        via1 $xr $vdd_y
    }
    set xn [expr {$x - $inner}]
    set xp [expr {$x + $inner}]
    via1 $xn $vdd_y
    via1 $xp $vdd_y
    stack $xn [expr {$load_bottom + 0.6}]
    stack $xp [expr {$load_bottom + 0.6}]
    via2 $xn $outn_y
    via2 $xp $outp_y
    if {$dummy} {
        vwire metal3 $xn $outn_y [expr {$load_bottom + 1.1}]
        vwire metal3 $xp $outp_y [expr {$load_bottom + 1.1}]
    } else {
        vwire metal3 $xn $outn_y $edge_top
        vwire metal3 $xp $outp_y $edge_top
        via2 $xp $trackp_y
        via2 $xn $trackn_y
        pin [format O%02dN [expr {2 * $u - 1}]] metal3 $xn [expr {$edge_top - 0.2}]
        pin [format O%02dP [expr {2 * $u - 1}]] metal3 $xp [expr {$edge_top - 0.2}]
    }
}

# averaging groups between the units, Pa Pb Na Nb from the left; the
# outer two groups are dummies tied to VDD
for {set g 0} {$g < $units - 1} {incr g} {
    set x [expr {[unit_x $g] + $pitch / 2.0}]
    resistor avg$g $x $average_y $average_l 4
    set columns [list [expr {$x - $outer}] [expr {$x - $inner}] [expr {$x + $inner}] [expr {$x + $outer}]]
    if {$g == 0 || $g == $units - 2} {
        foreach xr $columns {
            vwire metal1 $xr $vdd_y [expr {$average_top - 1.0}] 0.3
            via1 $xr $vdd_y
        }
        continue
    }
    foreach xr $columns track [list $trackp_y $trackp_y $trackn_y $trackn_y] {
        vwire metal1 $xr $track [expr {$average_bottom + 1.0}]
        via1 $xr $track
    }
    rect metal1 [expr {$x - $outer - 0.295}] [expr {$join_y - 0.3}] [expr {$x - $inner + 0.295}] [expr {$join_y + 0.3}]
    rect metal1 [expr {$x + $inner - 0.295}] [expr {$join_y - 0.3}] [expr {$x + $outer + 0.295}] [expr {$join_y + 0.3}]
    foreach xm [list [expr {$x - $resistor_pitch}] [expr {$x + $resistor_pitch}]] side {P N} {
        stack $xm [expr {$join_y - 0.1}]
        vwire metal3 $xm [expr {$join_y + 0.4}] $edge_top
        pin [format O%02d%s [expr {2 * $g}] $side] metal3 $xm [expr {$edge_top - 0.2}]
    }
}

# averaging tracks, one segment for each pair's outputs
for {set u 1} {$u < $units - 1} {incr u} {
    set x [unit_x $u]
    set p_left [expr {$u == 1 ? $x + $inner : $x - $pitch / 2.0 - $inner}]
    set p_right [expr {$u == $units - 2 ? $x + $inner : $x + $pitch / 2.0 - $outer}]
    set n_left [expr {$u == 1 ? $x - $inner : $x - $pitch / 2.0 + $outer}]
    set n_right [expr {$u == $units - 2 ? $x - $inner : $x + $pitch / 2.0 + $inner}]
    hwire metal2 $p_left $p_right $trackp_y
    hwire metal2 $n_left $n_right $trackn_y
}

# crossed end termination, O01P to O15N and O01N to O15P
set first [unit_x 1]
set last [unit_x [expr {$units - 2}]]
set term_x [expr {($first + $last) / 2.0}]
foreach name {term1 term2} y [list $term1_y $term2_y] \
    left [list [expr {$first + $inner}] [expr {$first - $inner}]] \
    right [list [expr {$last - $inner}] [expr {$last + $inner}]] {
    resistor $name $term_x $y $termination_l 1
    select cell $name
    rotate 90
    select clear
    select cell $name
    set bbox [box values]
    select clear
    set x1 [expr {[lindex $bbox 0] / 200.0}]
    set x2 [expr {[lindex $bbox 2] / 200.0}]
    set shift [expr {$term_x - ($x1 + $x2) / 2.0}]
    set yshift [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]
    select cell $name
    move e [grid $shift]um
    move n [grid $yshift]um
    select clear
    set pad_left [expr {$x1 + $shift + 1.08}]
    set pad_right [expr {$x2 + $shift - 1.08}]
    foreach pad [list $pad_left $pad_right] to [list $left $right] {
        via1 $pad $y
        hwire metal2 $pad $to $y
        via2 $to $y
    }
}

# Substrate tap columns between the units keep every n-diffusion within
# 15 um of a tap (LU.2).
for {set u 0} {$u < $units - 1} {incr u} {
    set x [expr {[unit_x $u] + $pitch / 2.0}]
    setbox [expr {$x - 0.085}] $ring_bottom [expr {$x + 0.085}] [expr {$pair_top + 1.0}]
    sky130::subconn_draw
    setbox [expr {$x - 0.085}] [expr {$vss_y - 0.085}] [expr {$x + 0.085}] [expr {$vss_y + 0.085}]
    sky130::mcon_draw
    via1 $x $vss_y
}

# buses across the array
hwire metal2 $edge_left [expr {$ring_right + 0.5}] $vss_y 1.0
set bus_end [expr {[unit_x [expr {$units - 2}]] + 6.0}]
hwire metal2 $edge_left $bus_end $vbn_y
hwire metal2 $edge_left $bus_end $pdb_y
hwire metal2 $edge_left $bus_end $vh_y
hwire metal2 $edge_left [expr {$ring_right + 0.5}] $vdd_y 1.4
pin VBN metal2 [expr {$edge_left + 0.2}] $vbn_y
pin PDB metal2 [expr {$edge_left + 0.2}] $pdb_y
pin VH metal2 [expr {$edge_left + 0.2}] $vh_y
pin VDD metal2 [expr {$edge_left + 0.2}] $vdd_y

# substrate ring on VSS
setbox $ring_left $ring_bottom $ring_right $ring_top
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom $ring_right $ring_bottom \
    $ring_left $ring_top $ring_right $ring_top \
    $ring_left $ring_bottom $ring_left $ring_top \
    $ring_right $ring_bottom $ring_right $ring_top] {
    if {$y1 == $y2} {
        setbox [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    } else {
        setbox [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    }
    sky130::mcon_draw
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}
via1 $ring_left $vss_y
via1 $ring_right $vss_y
pin VSS metal2 [expr {$edge_left + 0.2}] $vss_y

# write
select top cell
save tyrwin_array
writeall force
gds write tyrwin_array.gds
quit -noprompt
