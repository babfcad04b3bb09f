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
set clamp_w 0.84
set clamp_l 0.15
set load_l 60
set average_l 30
set termination_l 158

set units 10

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

proc mcon {x y} {
    setbox [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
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

# A pin covers the whole width of its wire over its last 0.8 um.
proc pin {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc edge_pin {name layer edge x y width} {
    global edge_left edge_right edge_bottom edge_top
    set half [expr {$width / 2.0}]
    switch $edge {
        left {pin $name $layer $edge_left [expr {$y - $half}] [expr {$edge_left + 0.8}] [expr {$y + $half}]}
        right {pin $name $layer [expr {$edge_right - 0.8}] [expr {$y - $half}] $edge_right [expr {$y + $half}]}
        bottom {pin $name $layer [expr {$x - $half}] $edge_bottom [expr {$x + $half}] [expr {$edge_bottom + 0.8}]}
        top {pin $name $layer [expr {$x - $half}] [expr {$edge_top - 0.8}] [expr {$x + $half}] $edge_top}
    }
}

# Place a kit device with its origin (the device centre) at x y.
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

proc mos {device name x y w l nf {bottom 1}} {
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc $bottom
    place $device $name $x $y $parameters
}

proc resistor {name x y l nx} {
    set parameters [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set parameters l $l
    dict set parameters nx $nx
    dict set parameters guard 0
    place sky130_fd_pr__res_high_po_0p69 $name $x $y $parameters
}

# The generator widens a short gate to 0.185 um between contacts.
proc finger_step {l nf} {
    if {$nf > 1 && $l < 0.185} {set l 0.185}
    return [expr {$l + 0.29}]
}

proc diffusion_width {l nf} {
    return [expr {$nf * [finger_step $l $nf] + 0.29}]
}

# Source and drain strips of a multi-finger device: index 0 is the left
# strip, and even strips are the generator's drains.
proc strips {x l nf} {
    set step [finger_step $l $nf]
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
set switch_step 3.0
set resistor_pitch 1.17
set inner [expr {$resistor_pitch / 2.0}]
set outer [expr {1.5 * $resistor_pitch}]
set head 2.16

# Output lines run P then N with a VSS shield between them and one on
# each outer side. A pair's long lines sit two strip pitches from the unit
# centre, about 1.8 um clear of each shield, and the short lines of an
# averaging group one pitch from its own. The outer shields can move out no
# further than 4.5 um, or the termination risers lose their room beside the
# end units.
set line_offset [expr {2.0 * $resistor_pitch}]
set shield_offset 4.5
set group_offset $resistor_pitch
set pdb_offset 1.4

# The N track runs below the P track, next to the VDD bus, with a VSS shield
# between them. The shield sits 0.14 um nearer the P track, which makes up
# for the VDD coupling of the N track, so both outputs carry the same
# capacitance in the extraction.
set track_gap 0.6
set track_trim 0.14

# input row D A B B A D, every diffusion the same gap from the next
set device_gap 0.94
set pair_width [diffusion_width $pair_l $pair_split]
set dummy_width [diffusion_width $pair_l 1]
set pair_step [expr {$pair_width + $device_gap}]
set dummy_offset [expr {1.5 * $pair_step + ($pair_width + $dummy_width) / 2.0 + $device_gap}]
set gate_offset [expr {2.0 * $pair_step}]
set tail_width [diffusion_width $tail_l $tail_nf]
set strap_offset [expr {max(3.0, $tail_width / 2.0 + 1.3, ($switch_nf - 1) * $switch_step / 2.0 + 1.5)}]

# The unit pitch is set by the input row, whose outer dummies sit 0.6 um
# from the tap columns between the units.
set pitch [expr {2.0 * ($dummy_offset + $dummy_width / 2.0 + 0.6)}]
set pitch [expr {max($pitch, 2.0 * ($shield_offset + 2.0 * $group_offset) + 2.0, 2.0 * $gate_offset + 1.6)}]
set pitch [expr {ceil($pitch * 10.0 - 1e-6) / 10.0}]

# horizontal plan: well ring, substrate ring, units, and the same on the right
set edge_left 0.0
set well_left [expr {$edge_left + 1.2}]
set ring_left [expr {$well_left + 2.0}]
set x_first [expr {$ring_left + $pitch / 2.0}]
set ring_right [expr {$x_first + ($units - 1) * $pitch + $pitch / 2.0}]
set well_right [expr {$ring_right + 2.0}]
set edge_right [expr {$well_right + 1.2}]

proc unit_x {u} {
    global x_first pitch
    return [expr {$x_first + $u * $pitch}]
}

# Termination strips: each resistor has k strips on either side, between
# the end unit and the dummy unit. k is the fewest that keeps a strip no
# longer than an averaging strip, but no more than fit beside the end unit,
# whose load strips and outer shield bound the end dummy and the riser.
set first [unit_x 1]
set last [unit_x [expr {$units - 2}]]
set term_p_left [expr {$first - $pitch / 2.0 - $inner}]
set term_p_right [expr {$last + $pitch / 2.0 - $outer}]
proc strips_within {room} {
    global resistor_pitch
    return [expr {int(floor($room / $resistor_pitch + 1e-9))}]
}
set dummy_room [expr {$first - 2.5 - $term_p_left}]
set riser_room [expr {$first - $shield_offset - 0.7 - $term_p_left}]
set outer_room [expr {$term_p_left - [unit_x 0] - 2.5}]
set strips_fit [expr {min([strips_within $dummy_room] - 2, [strips_within $riser_room] - 1, [strips_within $outer_room])}]
if {$strips_fit < 1} {
    error "no room for the termination strips at a pitch of $pitch um"
}
set strips_wanted [expr {int(ceil($termination_l / (2.0 * $average_l) - 1e-9))}]
set strips_side [expr {min($strips_wanted, $strips_fit)}]

# The schematic writes each termination resistor out as the same chain,
# so print what it must follow. Strips are rounded to 10 nm, the step that
# Magic's extraction reports.
set strip_l [format %.2f [expr {round($termination_l / (2.0 * $strips_side) * 100.0) / 100.0}]]
puts "termination: [expr {2 * $strips_side}] strips of $strip_l um in each resistor"

# vertical plan, from the bottom
set edge_bottom 0.0
set well_bottom [expr {$edge_bottom + 1.2}]
set ring_bottom [expr {$well_bottom + 2.0}]
set pdb_y [expr {$ring_bottom + 1.4}]
set vss_y [expr {$ring_bottom + 3.1}]
set tail_y [expr {$ring_bottom + 2.3 + $tail_finger / 2.0}]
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
set pair_bottom [expr {$switchbar_top + 1.0}]
set pair_y [expr {$pair_bottom + 0.39 + $pair_finger / 2.0}]
set pair_top [expr {$pair_y + $pair_finger / 2.0}]
set paircs_y [expr {$pair_y - $pair_finger / 2.0 + 0.7}]
set outp_y [expr {$pair_top - 0.7}]
set collector_shield_y [expr {$pair_top - 1.8}]
set outn_y [expr {$pair_top - 2.9}]
lassign [barspan $pair_top] pairbar_bottom pairbar_top
set tap_y [expr {$pair_top + 0.375}]
set vh_y [expr {$pairbar_top + 1.1}]
set clamp_bottoms [list [expr {$vh_y + 0.6}]]
lassign [barspan [expr {$vh_y + 0.6 + $clamp_w}]] clampbar_bottom clampbar_top
lappend clamp_bottoms [expr {$clampbar_top + 0.5}]
lassign [barspan [expr {$clampbar_top + 0.5 + $clamp_w}]] clampbar_bottom clampbar_top
set load_bottom [expr {$clampbar_top + 1.0}]
set load_y [expr {$load_bottom + $load_l / 2.0 - 0.08 + $head}]
set load_top [expr {$load_y + $load_l / 2.0 - 0.08 + $head}]
set vdd_y [expr {$load_top - 1.05}]
set track_step [expr {0.2 + $track_gap + 0.15}]
set trackn_y [expr {$load_top + 1.9}]
set track_shield_y [expr {$trackn_y + $track_step + $track_trim}]
set trackp_y [expr {$trackn_y + 2.0 * $track_step}]
set average_bottom [expr {$trackp_y + 1.3}]
set average_y [expr {$average_bottom + $average_l / 2.0 - 0.08 + $head}]
set average_top [expr {$average_y + $average_l / 2.0 - 0.08 + $head}]
set join_y [expr {$average_top - 1.4}]
set termination_y [expr {$average_bottom + $strip_l / 2.0 - 0.08 + $head}]
set termination_top [expr {$termination_y + $strip_l / 2.0 - 0.08 + $head}]
set row_top [expr {max($average_top, $termination_top)}]
set link_inner_y [expr {$row_top + 1.0}]
set link_outer_y [expr {$link_inner_y + 1.0}]
set ring_top [expr {$link_outer_y + 1.5}]
set well_top [expr {$ring_top + 2.0}]
set edge_top [expr {$well_top + 1.2}]

# VSS shield line, tied to the substrate ring at the top
proc shield {x y} {
    global ring_top
    vwire metal3 $x $y [expr {$ring_top + 0.5}]
    stack $x $ring_top
}

# units
for {set u 0} {$u < $units} {incr u} {
    set x [unit_x $u]
    set dummy [expr {$u == 0 || $u == $units - 1}]
    set gate_x [expr {$x + $gate_offset}]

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
    hwire metal2 [lindex $s 0] [expr {$x + $strap_offset}] $tailnet_y
    via2 [expr {$x + $strap_offset}] $tailnet_y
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
    hwire metal2 [expr {$right - 0.22}] [expr {$x - $strap_offset}] $switchcs_y
    via2 [expr {$x - $strap_offset}] $switchcs_y
    hwire metal2 [expr {$left + 0.22}] [expr {$x + $strap_offset}] $switchtail_y
    via2 [expr {$x + $strap_offset}] $switchtail_y
    vwire metal3 [expr {$x + $strap_offset}] $tailnet_y $switchtail_y
    gatebar [expr {$left - 0.2}] [expr {$right + 0.2}] $switch_top

    # input pair, common centroid A B B A
    set devices [list a1 [expr {$x - 1.5 * $pair_step}] b1 [expr {$x - 0.5 * $pair_step}] \
        b2 [expr {$x + 0.5 * $pair_step}] a2 [expr {$x + 1.5 * $pair_step}]]
    set outn_x {}
    set outp_x {}
    foreach {name xp} $devices {
        mos sky130_fd_pr__nfet_01v8_lvt u${u}_$name $xp $pair_y $pair_finger $pair_l $pair_split
        set s [strips $xp $pair_l $pair_split]
        for {set i 0} {$i <= $pair_split} {incr i} {
            set xs [lindex $s $i]
            if {$i % 2} {
                via1 $xs $paircs_y
            } elseif {[string index $name 0] eq "a"} {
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
    set pair_span [expr {$pair_split * [finger_step $pair_l $pair_split] / 2.0}]
    hwire metal2 [expr {$pair_left - $pair_span}] [expr {$pair_right + $pair_span}] $paircs_y
    vwire metal3 [expr {$x - $strap_offset}] $switchcs_y $paircs_y
    via2 [expr {$x - $strap_offset}] $paircs_y

    # Both collectors span the same four devices, so P and N see the same wiring.
    set collector_left [expr {min([lindex $outn_x 0], [lindex $outp_x 0])}]
    set collector_right [expr {max([lindex $outn_x end], [lindex $outp_x end])}]
    hwire metal2 $collector_left $collector_right $outn_y
    hwire metal2 $collector_left $collector_right $outp_y
    if {!$dummy} {
        # VSS between them, tied to the outer shield lines
        hwire metal2 $collector_left $collector_right $collector_shield_y 0.3
    }

    # end dummies, every terminal on VSS through the next tap column
    # The outermost dummies reach the substrate ring, which has its own contacts.
    set dummy_half [expr {[finger_step $pair_l 1] / 2.0 + 0.115}]
    foreach direction {-1 1} name {d1 d2} {
        set xd [expr {$x + $direction * $dummy_offset}]
        mos sky130_fd_pr__nfet_01v8_lvt u${u}_$name $xd $pair_y $pair_finger $pair_l 1
        rect metal1 [expr {$xd - $dummy_half}] [expr {$pair_top - 0.3}] [expr {$xd + $dummy_half}] $pairbar_top
        set tap_x [expr {$x + $direction * $pitch / 2.0}]
        hwire metal1 $xd $tap_x $tap_y 0.43
        if {($u > 0 || $direction > 0) && ($u < $units - 1 || $direction < 0)} {
            mcon $tap_x $tap_y
        }
    }

    # gates: buses for the pairs, VSS for the dummy units
    set bar_half [expr {$pair_span - 0.2}]
    if {$dummy} {
        gatebar [expr {$pair_left - $bar_half}] [expr {$pair_right + $bar_half}] $pair_top
        foreach y [list [expr {$tail_top + 0.375}] [expr {$switch_top + 0.375}] $tap_y] {
            via1 $x $y
            hwire metal2 $x $gate_x $y 0.36
            via2 $gate_x $y
        }
        vwire metal3 $gate_x $vss_y $tap_y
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

        # PDB rises from its bus beside the tap line.
        set riser_x [expr {$x - $pdb_offset}]
        set bar_y [expr {($switchbar_bottom + $switchbar_top) / 2.0}]
        stack $riser_x $bar_y
        vwire metal3 $riser_x $pdb_y [expr {$bar_y + 0.5}]
        via2 $riser_x $pdb_y

        # The tap drops on m3 through the unit centre, so it crosses both collectors alike.
        via1 $x $tap_y
        via2 $x $tap_y
        vwire metal3 $x [expr {$edge_bottom + 0.2}] $tap_y
        edge_pin T$u metal3 bottom $x 0 0.4
    }

    # loads, P and N strips apart, with dummy strips tied to VDD between and beside them
    resistor u${u}_load $x $load_y $load_l 5
    foreach xr [list [expr {$x - 2.0 * $resistor_pitch}] $x [expr {$x + 2.0 * $resistor_pitch}]] {
        vwire metal1 $xr [expr {$load_bottom + 1.0}] [expr {$load_top - 1.0}] 0.3
        via1 $xr $vdd_y
    }
    set xp [expr {$x - $line_offset}]
    set xn [expr {$x + $line_offset}]
    set y [expr {$load_bottom + 0.6}]
    foreach strip [list [expr {$x - $resistor_pitch}] [expr {$x + $resistor_pitch}]] line [list $xp $xn] {
        via1 $strip $vdd_y
        via1 $strip $y
        hwire metal2 $strip $line $y
        via2 $line $y
    }
    via2 $xp $outp_y
    via2 $xn $outn_y

    # output clamp, one device above the other at the unit centre
    # Both devices have their P strip on the left and their N strip on the
    # right, so the two outputs reach them without crossing. The lower one
    # has its gate tied to N and the upper one to P. Each device takes its
    # gate's output at the top and the other output at the bottom.
    set half_step [expr {[finger_step $clamp_l 1] / 2.0}]
    foreach name {clamp_n clamp_p} bottom $clamp_bottoms direction {1 -1} {
        set top [expr {$bottom + $clamp_w}]
        # With only its top gate contact, the cell centre sits 0.155 um above the centre of its diffusion.
        mos sky130_fd_pr__nfet_01v8 u${u}_$name $x [expr {$bottom + $clamp_w / 2.0 + 0.155}] $clamp_w $clamp_l 1 0
        set own [expr {$x + $direction * $half_step}]
        gatebar [expr {min($own, $x)}] [expr {max($own, $x)}] $top
        rect metal1 [expr {$own - 0.115}] [expr {$top - 0.2}] [expr {$own + 0.115}] [expr {[lindex [barspan $top] 0] + 0.1}]
        foreach strip [list [expr {$x - $half_step}] [expr {$x + $half_step}]] line [list $xp $xn] {
            set row [expr {$strip == $own ? $top - 0.13 : $bottom + 0.13}]
            via1 $strip $row
            hwire metal2 $line $strip $row 0.26
            via2 $line $row
        }
    }

    # The P line starts at the N collector too, so each line crosses the
    # other's collector once.
    if {$dummy} {
        vwire metal3 $xp $outn_y $y
        vwire metal3 $xn $outn_y $y
    } else {
        vwire metal3 $xp $outn_y [expr {$edge_top - 0.2}]
        vwire metal3 $xn $outn_y [expr {$edge_top - 0.2}]
        via2 $xp $trackp_y
        via2 $xn $trackn_y
        edge_pin [format O%02dP [expr {2 * $u - 1}]] metal3 top $xp 0 0.4
        edge_pin [format O%02dN [expr {2 * $u - 1}]] metal3 top $xn 0 0.4
        foreach xs [list [expr {$x - $shield_offset}] [expr {$x + $shield_offset}]] {
            shield $xs $collector_shield_y
            via2 $xs $collector_shield_y
        }
        shield $x [expr {$tap_y + 0.7}]
    }
}

# averaging groups between the units, Pa Pb Na Nb from the left
for {set g 1} {$g < $units - 2} {incr g} {
    set x [expr {[unit_x $g] + $pitch / 2.0}]
    resistor avg$g $x $average_y $average_l 4
    set columns [list [expr {$x - $outer}] [expr {$x - $inner}] [expr {$x + $inner}] [expr {$x + $outer}]]
    foreach xr $columns track [list $trackp_y $trackp_y $trackn_y $trackn_y] {
        vwire metal1 $xr $track [expr {$average_bottom + 1.0}]
        via1 $xr $track
    }
    rect metal1 [expr {$x - $outer - 0.295}] [expr {$join_y - 0.3}] [expr {$x - $inner + 0.295}] [expr {$join_y + 0.3}]
    rect metal1 [expr {$x + $inner - 0.295}] [expr {$join_y - 0.3}] [expr {$x + $outer + 0.295}] [expr {$join_y + 0.3}]
    foreach xm [list [expr {$x - $group_offset}] [expr {$x + $group_offset}]] name {P N} {
        stack $xm [expr {$join_y - 0.1}]
        vwire metal3 $xm [expr {$join_y + 0.4}] [expr {$edge_top - 0.2}]
        edge_pin [format O%02d%s [expr {2 * $g}] $name] metal3 top $xm 0 0.4
    }
    foreach xs [list [expr {$x - 2 * $group_offset}] $x [expr {$x + 2 * $group_offset}]] {
        shield $xs [expr {$join_y - 0.3}]
    }
}

# averaging tracks, one pair for each unit's outputs
for {set u 1} {$u < $units - 1} {incr u} {
    set x [unit_x $u]
    hwire metal2 [expr {$x - $pitch / 2.0 - $inner}] [expr {$x + $pitch / 2.0 - $outer}] $trackp_y
    hwire metal2 [expr {$x - $pitch / 2.0 + $outer}] [expr {$x + $pitch / 2.0 + $inner}] $trackn_y
}

# VSS shield between the tracks, tied to the ring and to every shield line it crosses
hwire metal2 $ring_left $ring_right $track_shield_y 0.3
via1 $ring_left $track_shield_y
via1 $ring_right $track_shield_y
for {set u 1} {$u < $units - 1} {incr u} {
    foreach xs [list [expr {[unit_x $u] - $shield_offset}] [unit_x $u] [expr {[unit_x $u] + $shield_offset}]] {
        via2 $xs $track_shield_y
    }
}

# One series chain of termination strips from the strip at x, stepping
# away in direction, joined top and bottom in turn. Its free end rises
# on m3 to the link row.
proc chain {x direction row} {
    global strips_side resistor_pitch average_bottom termination_top link_ends
    set bottom $average_bottom
    set top $termination_top
    for {set j 0} {$j < $strips_side - 1} {incr j} {
        set x1 [expr {$x + $direction * $j * $resistor_pitch}]
        set x2 [expr {$x1 + $direction * $resistor_pitch}]
        set y [expr {$j % 2 ? $bottom + 1.4 : $top - 1.4}]
        if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
        rect metal1 [expr {$x1 - 0.295}] [expr {$y - 0.3}] [expr {$x2 + 0.295}] [expr {$y + 0.3}]
    }
    set end [expr {$x + $direction * ($strips_side - 1) * $resistor_pitch}]
    set y [expr {($strips_side - 1) % 2 ? $bottom + 0.6 : $top - 1.2}]
    stack $end $y
    set link_y [set ::link_${row}_y]
    vwire metal3 $end [expr {$y + 0.5}] $link_y
    via2 $end $link_y
    lappend link_ends($row) $end
}

# One side of the termination: the strip at p_x meets its unit's P track
# and the strip at n_x its N track, with a dummy between them and one at
# each end, all tied to VDD.
proc termination_side {name p_x p_row n_row} {
    global strips_side resistor_pitch strip_l termination_y termination_top average_bottom
    global trackp_y trackn_y vdd_y
    set n_x [expr {$p_x + 2 * $resistor_pitch}]
    resistor $name [expr {$p_x + $resistor_pitch}] $termination_y $strip_l [expr {2 * $strips_side + 3}]
    foreach xr [list $p_x $n_x] track [list $trackp_y $trackn_y] {
        vwire metal1 $xr $track [expr {$average_bottom + 1.0}]
        via1 $xr $track
    }
    chain $p_x -1 $p_row
    chain $n_x 1 $n_row
    foreach xr [list [expr {$p_x - $strips_side * $resistor_pitch}] [expr {$p_x + $resistor_pitch}] \
        [expr {$n_x + $strips_side * $resistor_pitch}]] {
        vwire metal1 $xr $vdd_y [expr {$termination_top - 1.0}] 0.3
        via1 $xr $vdd_y
    }
}

# crossed end termination, O01P to O15N and O01N to O15P
# The outer link joins the two far chain ends and the inner link the two
# near ones, which crosses the termination without a crossing wire.
termination_side term_left $term_p_left outer inner
termination_side term_right $term_p_right inner outer
foreach row {outer inner} {
    set ends [lsort -real $link_ends($row)]
    hwire metal2 [lindex $ends 0] [lindex $ends end] [set link_${row}_y]
}

# Substrate tap columns between the units keep every n-diffusion within
# 15 um of a tap (LU.2).
for {set u 0} {$u < $units - 1} {incr u} {
    set x [expr {[unit_x $u] + $pitch / 2.0}]
    setbox [expr {$x - 0.085}] $ring_bottom [expr {$x + 0.085}] [expr {$pair_top + 1.0}]
    sky130::subconn_draw
    mcon $x $vss_y
    via1 $x $vss_y
}

# buses across the array: VDD and VSS at both edges, VH alone on the right, PDB below the tails
set bus_left [expr {$first - 1.5 * $pair_step - 1.0}]
set bus_right [expr {$last + 1.0}]
rect metal2 $edge_left [expr {$vss_y - 0.5}] $edge_right [expr {$vss_y + 0.5}]
rect metal2 $edge_left [expr {$vbn_y - 0.2}] $bus_right [expr {$vbn_y + 0.2}]
rect metal2 $edge_left [expr {$pdb_y - 0.2}] $bus_right [expr {$pdb_y + 0.2}]
rect metal2 $bus_left [expr {$vh_y - 0.2}] $edge_right [expr {$vh_y + 0.2}]
rect metal2 $edge_left [expr {$vdd_y - 0.7}] $edge_right [expr {$vdd_y + 0.7}]
edge_pin VBN metal2 left 0 $vbn_y 0.4
edge_pin PDB metal2 left 0 $pdb_y 0.4
edge_pin VH metal2 right 0 $vh_y 0.4
edge_pin VDD metal2 left 0 $vdd_y 1.4
edge_pin VDD metal2 right 0 $vdd_y 1.4
edge_pin VSS metal2 left 0 $vss_y 1.0
edge_pin VSS metal2 right 0 $vss_y 1.0

# m1 over the contact line of each ring side
proc ring_metal {x1 y1 x2 y2} {
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        if {$ya == $yb} {
            setbox [expr {$xa + 0.4}] [expr {$ya - 0.085}] [expr {$xb - 0.4}] [expr {$ya + 0.085}]
        } else {
            setbox [expr {$xa - 0.085}] [expr {$ya + 0.4}] [expr {$xb + 0.085}] [expr {$yb - 0.4}]
        }
        sky130::mcon_draw
        rect metal1 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    }
}

# n-well ring on VDD around the substrate ring
foreach {x1 y1 x2 y2} [list \
    $well_left $well_bottom $well_right $well_bottom \
    $well_left $well_top $well_right $well_top \
    $well_left $well_bottom $well_left $well_top \
    $well_right $well_bottom $well_right $well_top] {
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}
setbox $well_left $well_bottom $well_right $well_top
sky130::guard_ring_draw nsc nsd
ring_metal $well_left $well_bottom $well_right $well_top
via1 $well_left $vdd_y
via1 $well_right $vdd_y

# substrate ring on VSS
setbox $ring_left $ring_bottom $ring_right $ring_top
sky130::subconn_guard_draw
tech unlock *
ring_metal $ring_left $ring_bottom $ring_right $ring_top
via1 $ring_left $vss_y
via1 $ring_right $vss_y

# Fill is kept off m4 and m5 over the whole array (the kit's FILLOBSM4 and
# FILLOBSM5). The m1 to m3 fill blocks are left out on purpose. Magic reads
# them back from the GDS as obstructions that fill every gap between wires,
# so its extraction loses most of the sidewall and fringe capacitance, and
# its DRC then marks about 1,200 via enclosures that the kit's KLayout deck
# finds clean.
rect obsm4 $edge_left $edge_bottom $edge_right $edge_top
rect obsm5 $edge_left $edge_bottom $edge_right $edge_top

# write
select top cell
save tyrwin_array
writeall force
gds write tyrwin_array.gds
quit -noprompt
