# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lm_core.tcl
# LM_CELLS (optional) names the cells to draw; LM_LAYOUT_DIR the output folder.

set out_dir build/layout
if {[info exists ::env(LM_LAYOUT_DIR)]} { set out_dir $::env(LM_LAYOUT_DIR) }
set cells {lm_quad lm_mirror lm_rfstage}
if {[info exists ::env(LM_CELLS)]} { set cells $::env(LM_CELLS) }
file mkdir $out_dir
snap internal
drc off

# SHARED
# Coordinates in um; 200 internal units to the um after snap internal.

proc core_box {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
}

proc core_paint {layer x1 y1 x2 y2} {
    core_box $x1 $y1 $x2 $y2
    paint $layer
}

proc core_label {name layer x1 y1 x2 y2} {
    core_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# via1 with its metal1 enclosure along y and metal2 along x
proc core_via1 {x y} {
    core_paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    core_paint m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    core_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc core_via2 {x y} {
    core_paint m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    core_paint m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    core_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# LM_QUAD

# Place a kit nfet so that the middle of its diffusion lands on (x, y).
# The generator centres its bounding box, which the one-finger dummies
# offset by 0.155 um towards their gate contact.
proc lm_quad_fet {name x y nf contact} {
    set params [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
    dict set params w 5
    dict set params l 0.15
    dict set params nf $nf
    dict set params guard 0
    if {$nf == 1} {
        dict set params topc [expr {$contact eq "top"}]
        dict set params botc [expr {$contact eq "bottom"}]
        set half_width 0.365
        set half_height 2.785
        set shift [expr {$contact eq "top" ? 0.155 : -0.155}]
    } else {
        set half_width 0.625
        set half_height 2.94
        set shift 0
    }
    core_box [expr {$x - $half_width}] [expr {$y + $shift - $half_height}] \
        [expr {$x - $half_width}] [expr {$y + $shift - $half_height}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name {*}$params
}

proc lm_quad_tap {x y1 y2} {
    core_paint psd [expr {$x - 0.145}] [expr {$y1 - 0.12}] [expr {$x + 0.145}] [expr {$y2 + 0.12}]
    core_paint li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    core_paint m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
    core_paint psc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    core_paint viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Tap ring of diffusion, contact and li, with metal1 on the sides listed
proc lm_quad_ring {diff contact x1 y1 x2 y2 metal_sides} {
    foreach {side ax1 ay1 ax2 ay2} [list \
            left $x1 $y1 $x1 $y2  right $x2 $y1 $x2 $y2 \
            bottom $x1 $y1 $x2 $y1  top $x1 $y2 $x2 $y2] {
        core_paint $diff [expr {$ax1 - 0.185}] [expr {$ay1 - 0.185}] [expr {$ax2 + 0.185}] [expr {$ay2 + 0.185}]
        core_paint li [expr {$ax1 - 0.085}] [expr {$ay1 - 0.085}] [expr {$ax2 + 0.085}] [expr {$ay2 + 0.085}]
        if {$ax1 == $ax2} {
            set cut [list [expr {$ax1 - 0.085}] [expr {$ay1 + 0.3}] [expr {$ax2 + 0.085}] [expr {$ay2 - 0.3}]]
        } else {
            set cut [list [expr {$ax1 + 0.3}] [expr {$ay1 - 0.085}] [expr {$ax2 - 0.3}] [expr {$ay2 + 0.085}]]
        }
        core_paint $contact {*}$cut
        if {$side in $metal_sides} {
            core_paint m1 [expr {$ax1 - 0.115}] [expr {$ay1 - 0.115}] [expr {$ax2 + 0.115}] [expr {$ay2 + 0.115}]
            core_paint viali {*}$cut
        }
    }
}

# Gate stub from a finger's contact to its LO bus
proc lm_quad_gate {x side bus_y} {
    if {$side eq "top"} {
        core_paint m1 [expr {$x - 0.13}] 2.66 [expr {$x + 0.13}] [expr {$bus_y + 0.16}]
    } else {
        core_paint m1 [expr {$x - 0.13}] [expr {$bus_y - 0.16}] [expr {$x + 0.13}] -2.66
    }
    core_via1 $x $bus_y
}

proc draw_lm_quad {} {
    cellname create lm_quad
    load lm_quad
    box values 0 0 0 0

    # FLOOR PLAN
    # Four p-well holes in one deep n-well, pair A at both ends (A B B A).
    # Lengths are in um from the middle of the row.
    set hole_width 6.53
    set hole_gap 1.2
    set hole_half_height 3.0
    set row_width [expr {4 * $hole_width + 3 * $hole_gap}]
    set left [expr {-$row_width / 2.0}]
    set right [expr {$row_width / 2.0}]
    set unit_pitch 0.96
    set finger_pitch 0.48

    # LO buses, inner and outer swapped between the halves of the row, so that
    # each IF strap runs beside lo_p_g over one half and beside lo_n_g over the other
    set lo_bus [dict create \
        left {lo_p_g {top 3.35 bottom -3.95} lo_n_g {top 3.95 bottom -3.35}} \
        right {lo_p_g {top 3.95 bottom -3.35} lo_n_g {top 3.35 bottom -3.95}}]

    # IF straps over the fingers, sources on the middle strap
    set if_y [dict create ifp 1.2 ifn -1.2]

    # The edge units of every hole drain one to ifp and one to ifn, and the
    # right half mirrors the left, which keeps each device's centroid in the middle.
    set wells {
        A1 {MA1 MA2 MA1 MA2}
        B1 {MB1 MB2 MB1 MB2}
        B2 {MB2 MB1 MB2 MB1}
        A2 {MA2 MA1 MA2 MA1}
    }
    set gate_net [dict create MA1 lo_p_g MA2 lo_n_g MB1 lo_n_g MB2 lo_p_g]
    set drain_net [dict create MA1 ifp MA2 ifn MB1 ifp MB2 ifn]

    # WELLS
    set dnwell_margin 1.03
    set dn_x1 [expr {$left - $dnwell_margin}]
    set dn_x2 [expr {$right + $dnwell_margin}]
    set dn_y [expr {$hole_half_height + $dnwell_margin}]
    core_paint dnwell $dn_x1 -$dn_y $dn_x2 $dn_y
    core_paint nwell [expr {$dn_x1 - 0.4}] [expr {-$dn_y - 0.4}] [expr {$dn_x2 + 0.4}] [expr {$dn_y + 0.4}]
    set well_index 0
    foreach {well units} $wells {
        set hole_x1 [expr {$left + $well_index * ($hole_width + $hole_gap)}]
        set hole_x2 [expr {$hole_x1 + $hole_width}]
        core_box $hole_x1 -$hole_half_height $hole_x2 $hole_half_height
        erase nwell
        paint pwell
        incr well_index
    }

    # n-well taps on vdda, metal1 on the sides that no gate stub crosses
    lm_quad_ring nsd nsc [expr {$dn_x1 - 0.03}] [expr {-$dn_y - 0.03}] \
        [expr {$dn_x2 + 0.03}] [expr {$dn_y + 0.03}] {left right}

    # substrate ring on vssa
    set ring_x [expr {$dn_x2 + 0.4 + 0.5}]
    set ring_y [expr {$dn_y + 0.4 + 0.5}]
    lm_quad_ring psd psc -$ring_x -$ring_y $ring_x $ring_y {left right top bottom}

    # SWITCHES
    # Each hole: tap, dummy, four two-finger units, dummy, tap. Neighbouring
    # units overlap on a shared source column, which gives an even finger pitch.
    set well_index 0
    foreach {well units} $wells {
        set hole_x1 [expr {$left + $well_index * ($hole_width + $hole_gap)}]
        set x0 [expr {$hole_x1 + 1.825}]
        set bus [dict get $lo_bus [expr {$well_index < 2 ? "left" : "right"}]]

        # At L 0.15 the generator contacts the left gate of a unit at the
        # bottom and the right gate at the top, so each unit reaches both buses.
        set index 0
        foreach device $units {
            set x [expr {$x0 + $index * $unit_pitch}]
            lm_quad_fet [string tolower $device]_$well$index $x 0 2 both
            core_via1 $x [dict get $if_y [dict get $drain_net $device]]
            set net [dict get $gate_net $device]
            lm_quad_gate [expr {$x + 0.24}] top [dict get $bus $net top]
            lm_quad_gate [expr {$x - 0.24}] bottom [dict get $bus $net bottom]
            incr index
        }

        # dummies: gate, source and drain on the well's own source
        set dummy_left [expr {$x0 - $finger_pitch - 0.22}]
        set dummy_right [expr {$x0 + 3 * $unit_pitch + $finger_pitch + 0.22}]
        lm_quad_fet dummy_${well}_left $dummy_left 0 1 top
        lm_quad_fet dummy_${well}_right $dummy_right 0 1 bottom
        set outer_left [expr {$dummy_left - 0.22}]
        set outer_right [expr {$dummy_right + 0.22}]
        core_paint m1 [expr {$outer_left - 0.115}] 2.4 [expr {$outer_left + 0.115}] 2.89
        core_paint m1 [expr {$outer_left - 0.115}] 2.66 [expr {$dummy_left + 0.145}] 2.89
        core_paint m1 [expr {$outer_right - 0.115}] -2.89 [expr {$outer_right + 0.115}] -2.4
        core_paint m1 [expr {$dummy_right - 0.145}] -2.89 [expr {$outer_right + 0.115}] -2.66

        # taps and the source strap
        set tap_left [expr {$outer_left - 0.56}]
        set tap_right [expr {$outer_right + 0.56}]
        lm_quad_tap $tap_left -2.4 2.4
        lm_quad_tap $tap_right -2.4 2.4
        core_paint m2 [expr {$tap_left - 0.2}] -0.19 [expr {$tap_right + 0.2}] 0.19
        set columns [list $tap_left $outer_left $outer_right $tap_right]
        for {set column 0} {$column <= 4} {incr column} {
            lappend columns [expr {$x0 - $finger_pitch + $column * $unit_pitch}]
        }
        foreach x $columns {
            core_via1 $x 0
        }
        dict set strap $well [list $tap_left $tap_right]
        incr well_index
    }

    # SOURCES
    # pair B's straps join across the gap, pair A's meet on metal3 at y 0
    set b_x1 [lindex [dict get $strap B1] 1]
    set b_x2 [lindex [dict get $strap B2] 0]
    core_paint m2 $b_x1 -0.19 $b_x2 0.19
    set a_x1 [expr {[lindex [dict get $strap A1] 0] + 0.28}]
    set a_x2 [expr {[lindex [dict get $strap A2] 1] - 0.28}]
    core_via2 $a_x1 0
    core_via2 $a_x2 0
    core_paint m3 $a_x1 -0.19 $a_x2 0.19

    # LO
    # Each line joins its top and bottom bus on metal3 at its own end of the row
    set join_x [expr {$right + 0.55}]
    set bus_far [expr {$right - 1.22}]
    set bus_end [dict create \
        lo_p_g [list [expr {-$join_x - 0.19}] $bus_far] \
        lo_n_g [list [expr {-$bus_far}] [expr {$join_x + 0.19}]]]
    foreach {net sign} {lo_p_g -1 lo_n_g 1} {
        set x_join [expr {$sign * $join_x}]
        set half [expr {$sign < 0 ? "left" : "right"}]
        set y_top [dict get $lo_bus $half $net top]
        set y_bottom [dict get $lo_bus $half $net bottom]
        core_via2 $x_join $y_top
        core_via2 $x_join $y_bottom
        core_paint m3 [expr {$x_join - 0.19}] [expr {$y_bottom - 0.19}] [expr {$x_join + 0.19}] [expr {$y_top + 0.19}]
        core_label $net m3 [expr {$x_join - 0.19}] -0.19 [expr {$x_join + 0.19}] 0.19
    }

    # track swap in the middle of the row: the line that is inner on the left
    # crosses over on metal3, the other jogs on metal2. The gap on the inner
    # tracks, next to the IF straps, is centred on the row.
    set cross_in -0.29
    set cross_out 0.85
    set jog_x 0.29
    foreach side {top bottom} {
        foreach net {lo_p_g lo_n_g} {
            set y_left [dict get $lo_bus left $net $side]
            set y_right [dict get $lo_bus right $net $side]
            set y_low [expr {min($y_left, $y_right)}]
            set y_high [expr {max($y_left, $y_right)}]
            lassign [dict get $bus_end $net] x_left x_right
            if {abs($y_left) < abs($y_right)} {
                core_paint m2 $x_left [expr {$y_left - 0.19}] $cross_in [expr {$y_left + 0.19}]
                core_paint m2 $cross_out [expr {$y_right - 0.19}] $x_right [expr {$y_right + 0.19}]
                core_via2 $cross_in $y_left
                core_via2 $cross_out $y_right
                core_paint m3 [expr {$cross_in - 0.19}] [expr {$y_left - 0.19}] \
                    [expr {$cross_out + 0.19}] [expr {$y_left + 0.19}]
                core_paint m3 [expr {$cross_out - 0.19}] [expr {$y_low - 0.19}] \
                    [expr {$cross_out + 0.19}] [expr {$y_high + 0.19}]
            } else {
                set jog_x1 [expr {$jog_x - 0.19}]
                set jog_x2 [expr {$jog_x + 0.19}]
                core_paint m2 $x_left [expr {$y_left - 0.19}] $jog_x2 [expr {$y_left + 0.19}]
                core_paint m2 $jog_x1 [expr {$y_right - 0.19}] $x_right [expr {$y_right + 0.19}]
                core_paint m2 $jog_x1 [expr {$y_low - 0.19}] $jog_x2 [expr {$y_high + 0.19}]
            }
        }
    }

    # IF
    set if_x [expr {$join_x + 0.6}]
    foreach net {ifp ifn} {
        set y [dict get $if_y $net]
        core_paint m2 -$if_x [expr {$y - 0.19}] $if_x [expr {$y + 0.19}]
        core_label $net m2 [expr {-$if_x}] [expr {$y - 0.19}] [expr {-$if_x + 0.38}] [expr {$y + 0.19}]
    }

    # PORTS
    core_label ip m3 -0.19 -0.19 0.19 0.19
    core_label in m2 [expr {($b_x1 + $b_x2) / 2 - 0.19}] -0.19 [expr {($b_x1 + $b_x2) / 2 + 0.19}] 0.19
    set vdda_x [expr {$dn_x1 - 0.03}]
    core_label vdda m1 [expr {$vdda_x - 0.115}] -0.5 [expr {$vdda_x + 0.115}] 0.5
    core_label vssa m1 [expr {-$ring_x - 0.115}] -0.5 [expr {-$ring_x + 0.115}] 0.5
}

# LM_MIRROR

proc lm_mirror_via3 {x y} {
    core_paint m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    core_paint m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    core_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a kit device so that the middle of its gate area lands on (x, y).
# It is drawn far from the cell first, so that no other gate is measured.
proc lm_mirror_device {name device gate_type x y args} {
    set params [sky130::${device}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    box values -40000 -40000 -40000 -40000
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    select clear
    select area $gate_type
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select cell $name
    move e [expr {round($x * 200) - ($x1 + $x2) / 2}]
    move n [expr {round($y * 200) - ($y1 + $y2) / 2}]
    select clear
}

# Returns the bounding box of a layer inside one instance, in um
proc lm_mirror_extent {name layer} {
    select cell $name
    select clear
    select area $layer
    set extent [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    return $extent
}

# MIM capacitor with its metal3 plate's top left corner at (left, top)
proc lm_mirror_cap {name size left top} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $size
    dict set params l $size
    box values -40000 -40000 -40000 -40000
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    lassign [lm_mirror_extent $name m3] x1 y1 x2 y2
    select cell $name
    move e [expr {round(($left - $x1) * 200)}]
    move n [expr {round(($top - $y2) * 200)}]
    select clear
}

proc lm_mirror_tap {diff contact x y1 y2} {
    core_paint $diff [expr {$x - 0.145}] [expr {$y1 - 0.12}] [expr {$x + 0.145}] [expr {$y2 + 0.12}]
    core_paint li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    core_paint m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
    core_paint $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    core_paint viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc lm_mirror_ring {x1 y1 x2 y2} {
    foreach {ax1 ay1 ax2 ay2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        core_paint nwell [expr {$ax1 - 0.5}] [expr {$ay1 - 0.5}] [expr {$ax2 + 0.5}] [expr {$ay2 + 0.5}]
        core_paint nsd [expr {$ax1 - 0.185}] [expr {$ay1 - 0.185}] [expr {$ax2 + 0.185}] [expr {$ay2 + 0.185}]
        core_paint li [expr {$ax1 - 0.085}] [expr {$ay1 - 0.085}] [expr {$ax2 + 0.085}] [expr {$ay2 + 0.085}]
        core_paint m1 [expr {$ax1 - 0.115}] [expr {$ay1 - 0.115}] [expr {$ax2 + 0.115}] [expr {$ay2 + 0.115}]
        if {$ax1 == $ax2} {
            set cut [list [expr {$ax1 - 0.085}] [expr {$ay1 + 0.3}] [expr {$ax2 + 0.085}] [expr {$ay2 - 0.3}]]
        } else {
            set cut [list [expr {$ax1 + 0.3}] [expr {$ay1 - 0.085}] [expr {$ax2 - 0.3}] [expr {$ay2 + 0.085}]]
        }
        core_paint nsc {*}$cut
        core_paint viali {*}$cut
    }
}

proc draw_lm_mirror {} {
    cellname create lm_mirror
    load lm_mirror

    # FLOOR PLAN
    # Header and mirror pair side by side on one row centred at y 0, the
    # power-down devices above, the ripple capacitors below. Lengths in um.
    set header_x 10.0
    set header_column0 [expr {$header_x - 8.1}]
    set header_pitch 0.54
    set unit_x0 23.385
    set unit_pitch 1.28
    set finger_offset 0.32
    set units {
        MPD MPO MPO MPD MPD MPO MPO MPD MPD MPO
        MPO MPD MPD MPO MPO MPD MPD MPO MPO MPD
    }
    set unit_last [expr {$unit_x0 + ([llength $units] - 1) * $unit_pitch}]
    set tap_left [expr {$unit_x0 - 1.84}]
    set tap_right [expr {$unit_last + 1.84}]
    set ifp_stack 19.6
    set ifn_stack 50.9
    set control_y 8.0
    set pdb_y 9.6
    set cap_top -6.8
    set ring_x1 -0.3
    set ring_x2 52.3
    set ring_y2 11.2

    # straps over the fingers
    set strap [dict create ifp 2.5 vmir 0 ifn -2.5 vdda_top 2.5 vdda_bottom -2.5]
    set gate_bar 5.59

    # HEADER
    # W 300 in one 30-finger device; at L 0.25 the generator contacts the
    # gates alternately at the top and the bottom.
    lm_mirror_device xmph sky130_fd_pr__pfet_01v8 pmos $header_x 0 \
        w 10 l 0.25 nf 30 guard 0
    for {set column 0} {$column <= 30} {incr column} {
        set x [expr {$header_column0 + $column * $header_pitch}]
        if {$column % 2 == 0} {
            core_via1 $x [dict get $strap vdda_top]
            core_via1 $x [dict get $strap vdda_bottom]
        } else {
            core_via1 $x [dict get $strap vmir]
        }
    }
    set joiner [expr {$header_column0 - 0.725}]
    set last_top [expr {$header_column0 + 29.5 * $header_pitch}]
    set last_bottom [expr {$header_column0 + 28.5 * $header_pitch}]
    core_paint m1 [expr {$joiner - 0.115}] 5.205 [expr {$last_top + 0.145}] 5.435
    core_paint m1 [expr {$joiner - 0.115}] -5.435 [expr {$last_bottom + 0.145}] -5.205
    core_paint m1 [expr {$joiner - 0.115}] -5.435 [expr {$joiner + 0.115}] 5.435

    # n-well tap at the far end, since no p-diffusion may be 15 um from one
    set header_tap [expr {$header_column0 + 30 * $header_pitch + 0.56}]
    lm_mirror_tap nsd nsc $header_tap -4.9 4.9
    foreach y {vdda_top vdda_bottom} {
        set y [dict get $strap $y]
        core_paint m2 $ring_x1 [expr {$y - 0.19}] [expr {$header_tap + 0.2}] [expr {$y + 0.19}]
        core_via1 $ring_x1 $y
        core_via1 $header_tap $y
    }

    # MIRROR PAIR
    # Two-finger units in an A B B A pattern, sources shared between units,
    # gates contacted at the top only and strapped on metal2 to ifp.
    set index 0
    foreach device $units {
        set x [expr {$unit_x0 + $index * $unit_pitch}]
        lm_mirror_device [string tolower $device]_$index sky130_fd_pr__pfet_01v8_lvt pmoslvt $x 0 \
            w 10 l 0.35 nf 2 guard 0 topc 1 botc 0
        core_via1 $x [dict get $strap [expr {$device eq "MPD" ? "ifp" : "ifn"}]]
        core_via1 [expr {$x - $finger_offset}] $gate_bar
        core_via1 [expr {$x + $finger_offset}] $gate_bar
        incr index
    }

    # dummies on vmir at both ends, each gate tied to its outer column
    set dummy_left [expr {$unit_x0 - 0.96}]
    set dummy_right [expr {$unit_last + 0.96}]
    foreach {name x outer} [list dummy_left $dummy_left [expr {$dummy_left - $finger_offset}] \
            dummy_right $dummy_right [expr {$dummy_right + $finger_offset}]] {
        lm_mirror_device $name sky130_fd_pr__pfet_01v8_lvt pmoslvt $x 0 \
            w 10 l 0.35 nf 1 guard 0 topc 1 botc 0
        core_paint m1 [expr {$outer - 0.115}] 4.9 [expr {$outer + 0.115}] 5.435
        core_paint m1 [expr {min($outer, $x) - 0.115}] 5.205 [expr {max($outer, $x) + 0.115}] 5.435
    }

    # n-well taps on vmir
    lm_mirror_tap nsd nsc $tap_left -4.9 4.9
    lm_mirror_tap nsd nsc $tap_right -4.9 4.9

    set columns [list $tap_left [expr {$dummy_left - $finger_offset}] \
        [expr {$dummy_right + $finger_offset}] $tap_right]
    for {set column 0} {$column <= [llength $units]} {incr column} {
        lappend columns [expr {$unit_x0 - 2 * $finger_offset + $column * $unit_pitch}]
    }
    foreach x $columns {
        core_via1 $x [dict get $strap vmir]
    }

    # STRAPS
    set vmir_y [dict get $strap vmir]
    core_paint m2 [expr {$header_column0 + $header_pitch - 0.2}] [expr {$vmir_y - 0.19}] \
        [expr {$tap_right + 0.2}] [expr {$vmir_y + 0.19}]
    set ifp_y [dict get $strap ifp]
    core_paint m2 [expr {$ifp_stack - 0.19}] [expr {$ifp_y - 0.19}] [expr {$unit_last + 0.2}] [expr {$ifp_y + 0.19}]
    core_paint m2 [expr {$ifp_stack - 0.19}] [expr {$gate_bar - 0.15}] \
        [expr {$unit_last + $finger_offset + 0.16}] [expr {$gate_bar + 0.15}]
    core_paint m2 [expr {$ifp_stack - 0.19}] [expr {$ifp_y - 0.19}] [expr {$ifp_stack + 0.19}] [expr {$gate_bar + 0.15}]
    set ifn_y [dict get $strap ifn]
    core_paint m2 [expr {$unit_x0 + $unit_pitch - 0.2}] [expr {$ifn_y - 0.19}] [expr {$ifn_stack + 0.19}] [expr {$ifn_y + 0.19}]

    # WELLS
    # vdda: header and the inverter's PMOS, merged with the guard ring
    core_paint nwell [expr {$ring_x1 - 0.5}] -5.6 [expr {$header_tap + 0.5}] 5.6
    core_paint nwell [expr {$ring_x1 - 0.5}] 5.6 5.2 [expr {$ring_y2 + 0.5}]
    # vmir: mirror pair and pull-up, kept 1.27 um from every vdda well
    core_paint nwell [expr {$tap_left - 0.545}] -5.6 [expr {$tap_right + 0.545}] 5.6
    core_paint nwell 20.6 5.5 22.6 9.3

    # POWER-DOWN
    # inverter for the header gate, and the pull-up that ties ifp to vmir
    lm_mirror_device xmip sky130_fd_pr__pfet_01v8 pmos 3.5 $control_y w 1 l 0.5 nf 1 guard 0 topc 1 botc 0
    lm_mirror_device xmin sky130_fd_pr__nfet_01v8 nmos 7.5 $control_y w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
    set pull_up [expr {$tap_left - 0.22}]
    lm_mirror_device xmpu sky130_fd_pr__pfet_01v8 pmos $pull_up $control_y w 1 l 0.15 nf 1 guard 0 topc 1 botc 0

    # pd_local from both drains down to the header's top gate bar
    core_paint m1 3.78 5.3 4.01 [expr {$control_y - 0.4}]
    core_paint m1 7.165 5.3 7.395 [expr {$control_y - 0.2}]

    # inverter source on vdda through the ring
    core_via1 3.105 7.6
    core_paint m2 $ring_x1 7.47 3.105 7.73
    core_via1 $ring_x1 7.6

    # inverter source on vssa through a substrate tap
    set tap_vssa 8.3
    lm_mirror_tap psd psc $tap_vssa [expr {$control_y - 0.4}] [expr {$control_y + 0.4}]
    core_paint m1 7.605 [expr {$control_y - 0.15}] [expr {$tap_vssa + 0.115}] [expr {$control_y + 0.15}]
    core_via1 $tap_vssa [expr {$control_y + 0.2}]
    core_paint m2 [expr {$tap_vssa - 0.19}] [expr {$control_y - 0.89}] [expr {$tap_vssa + 0.19}] [expr {$control_y + 0.33}]
    core_via2 $tap_vssa [expr {$control_y - 0.7}]

    # pull-up: source on the vmir tap column, drain on the gate strap
    core_paint m1 [expr {$tap_left - 0.115}] 4.9 [expr {$tap_left + 0.115}] [expr {$control_y + 0.5}]
    set pull_drain [expr {$pull_up - 0.22}]
    core_paint m1 [expr {$pull_drain - 0.115}] $gate_bar [expr {$pull_drain + 0.115}] [expr {$control_y - 0.4}]
    core_via1 $pull_drain $gate_bar

    # pdb to the three gates
    foreach x [list 3.5 7.5 $pull_up] pad [list 0.705 0.41 0.705] {
        core_paint m1 [expr {$x - 0.13}] [expr {$control_y + $pad}] [expr {$x + 0.13}] [expr {$pdb_y + 0.16}]
        core_via1 $x $pdb_y
    }
    core_paint m2 3.3 [expr {$pdb_y - 0.15}] [expr {$pull_up + 0.2}] [expr {$pdb_y + 0.15}]

    # RIPPLE CAPACITORS
    lm_mirror_cap xcrp 22 1.0 $cap_top
    lassign [lm_mirror_extent xcrp m3] px1 py1 px2 py2
    lm_mirror_cap xcrn 16 [expr {$px2 + 1.6}] $cap_top
    lassign [lm_mirror_extent xcrn m3] nx1 ny1 nx2 ny2
    lassign [lm_mirror_extent xcrp mimcc] ptx1 pty1 ptx2 pty2
    lassign [lm_mirror_extent xcrn mimcc] ntx1 nty1 ntx2 nty2

    # bottom plates joined on metal3 and taken up to the inverter's tap
    core_paint m3 $px2 [expr {$ny1 + 1.0}] $nx1 [expr {$ny2 - 1.0}]
    core_paint m3 [expr {$tap_vssa - 0.2}] [expr {$cap_top - 0.5}] [expr {$tap_vssa + 0.2}] [expr {$control_y - 0.7}]

    # ifp down to its capacitor's top plate on metal4
    core_via2 $ifp_stack $ifp_y
    core_paint m3 [expr {$ifp_stack - 0.22}] 1.4 [expr {$ifp_stack + 0.22}] $ifp_y
    lm_mirror_via3 $ifp_stack 1.5
    core_paint m4 [expr {$ifp_stack - 0.3}] [expr {$pty2 - 1.0}] [expr {$ifp_stack + 0.3}] 1.72

    # ifn round the top of the capacitors, entering its top plate clear of the
    # bottom-plate strip on the right
    set ifn_entry [expr {$ntx2 - 2.0}]
    core_via2 $ifn_stack $ifn_y
    core_paint m3 [expr {$ifn_stack - 0.22}] -3.5 [expr {$ifn_stack + 0.22}] $ifn_y
    lm_mirror_via3 $ifn_stack -3.5
    core_paint m4 [expr {$ifn_stack - 0.3}] -6.5 [expr {$ifn_stack + 0.3}] -3.28
    core_paint m4 [expr {$ifn_entry - 0.3}] -6.5 [expr {$ifn_stack + 0.3}] -5.9
    core_paint m4 [expr {$ifn_entry - 0.3}] [expr {$nty2 - 1.0}] [expr {$ifn_entry + 0.3}] -5.9

    # GUARD RING on vdda
    set ring_y1 [expr {min($py1, $ny1) - 0.7}]
    lm_mirror_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # PORTS
    core_label ifp m2 [expr {$ifp_stack - 0.19}] [expr {$ifp_y - 0.19}] [expr {$ifp_stack + 0.19}] [expr {$ifp_y + 0.19}]
    core_label ifn m2 [expr {$ifn_stack - 0.19}] [expr {$ifn_y - 0.19}] [expr {$ifn_stack + 0.19}] [expr {$ifn_y + 0.19}]
    core_label pdb m2 3.3 [expr {$pdb_y - 0.15}] 3.7 [expr {$pdb_y + 0.15}]
    core_label vdda m1 [expr {$ring_x1 - 0.115}] -1.0 [expr {$ring_x1 + 0.115}] 1.0
    core_label vssa m3 [expr {$tap_vssa - 0.2}] 3.0 [expr {$tap_vssa + 0.2}] 4.0
}

# LM_RFSTAGE
# Coordinates are in um, in the frame where the generator places the coupling array.


# 0.3 um wires along x at y, and along y at x
proc lm_rfstage_hwire {layer x1 x2 y} {
    core_paint $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc lm_rfstage_vwire {layer x y1 y2} {
    core_paint $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Square via of cut layer cut between metals lower and upper, metal half-width m, cut half-width c
proc lm_rfstage_via {lower cut upper m c x y} {
    core_paint $lower [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    core_paint $upper [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    core_paint $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc lm_rfstage_via1 {x y} { lm_rfstage_via m1 via1 m2 0.16 0.13 $x $y }
proc lm_rfstage_via2 {x y} { lm_rfstage_via m2 via2 m3 0.2 0.14 $x $y }
proc lm_rfstage_via3 {x y} { lm_rfstage_via m3 via3 m4 0.25 0.16 $x $y }
proc lm_rfstage_via4 {x y} { lm_rfstage_via m4 via4 m5 0.8 0.59 $x $y }

# mcon on a generator's guard ring (li), with its metal1
proc lm_rfstage_ringcon {x y} {
    core_paint m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    core_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc lm_rfstage_device {device name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
}

proc lm_rfstage_label {net layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# Source/drain strip centre k of a generator transistor placed at x0
proc lm_rfstage_strip {x0 pitch k} {
    return [expr {$x0 + 0.57 + $pitch * $k}]
}

# Gate pad centre of finger j
proc lm_rfstage_pad {x0 pitch j} {
    return [expr {$x0 + 0.57 + $pitch * ($j + 0.5)}]
}

# Straps of a 5 um nfet with vias at +40/-40: odd strips (source) joined at the
# bottom, even strips (drain) at the top, gate pads in a bar at each end.
proc lm_rfstage_nstraps {x0 y0 pitch nf source_top drain_bottom diode} {
    set left [expr {[lm_rfstage_strip $x0 $pitch 0] - 0.115}]
    set right [expr {[lm_rfstage_strip $x0 $pitch $nf] + 0.115}]
    core_paint m1 [expr {$x0 - 0.145}] [expr {$y0 + 0.87}] \
        [expr {[lm_rfstage_strip $x0 $pitch [expr {$nf - 1}]] + 0.115}] [expr {$y0 + $source_top}]
    core_paint m1 $left [expr {$y0 + $drain_bottom}] $right [expr {$y0 + 5.7}]
    set last_even [expr {$nf - 2 + ($nf % 2)}]
    core_paint m1 [expr {[lm_rfstage_pad $x0 $pitch 0] - 0.145}] [expr {$y0 + 0.17}] \
        [expr {[lm_rfstage_pad $x0 $pitch $last_even] + 0.145}] [expr {$y0 + 0.625}]
    if {$nf > 1} {
        set last_odd [expr {$nf - 1 - ($nf % 2)}]
        core_paint m1 [expr {[lm_rfstage_pad $x0 $pitch 1] - 0.145}] [expr {$y0 + 5.945}] \
            [expr {[lm_rfstage_pad $x0 $pitch $last_odd] + 0.145}] [expr {$y0 + 6.4}]
    }
    if {$diode} {
        core_paint m1 $left [expr {$y0 + 5.3}] $right [expr {$y0 + 6.4}]
    }
    lm_rfstage_ringcon $x0 [expr {$y0 + 1.07}]
}

# Straps of a 10 um pfet: odd strips at the bottom (0.915 to 4.985), even strips at
# the top (6.675 to 10.745), gate bar over the top pads.
proc lm_rfstage_pstraps {x0 y0 pitch nf diode} {
    set left [expr {[lm_rfstage_strip $x0 $pitch 0] - 0.115}]
    set right [expr {[lm_rfstage_strip $x0 $pitch $nf] + 0.115}]
    core_paint m1 [expr {[lm_rfstage_strip $x0 $pitch 1] - 0.115}] [expr {$y0 + 0.915}] \
        [expr {[lm_rfstage_strip $x0 $pitch [expr {$nf - 1}]] + 0.115}] [expr {$y0 + 1.315}]
    core_paint m1 $left [expr {$y0 + 9.6}] $right [expr {$y0 + 10.745}]
    core_paint m1 [expr {[lm_rfstage_pad $x0 $pitch 0] - 0.155}] [expr {$y0 + 11.035}] \
        [expr {[lm_rfstage_pad $x0 $pitch [expr {$nf - 1}]] + 0.155}] [expr {$y0 + 11.49}]
    core_paint m1 [expr {[lm_rfstage_pad $x0 $pitch 0] - 0.155}] [expr {$y0 + 0.395}] \
        [expr {[lm_rfstage_pad $x0 $pitch [expr {$nf - 1}]] + 0.155}] [expr {$y0 + 0.625}]
    if {$diode} {
        core_paint m1 $left [expr {$y0 + 9.6}] $right [expr {$y0 + 11.49}]
    }
}

proc draw_lm_rfstage {} {
    load lm_rfstage -silent
    select top cell
    erase *
    box values 0 0 0 0

    # COUPLING ARRAY
    # Eight 29 x 29 um units in four columns. Each column's generator joins its top
    # plates (metal5) and its bottom plates (metal5 strip at the right) vertically.
    lm_rfstage_device sky130_fd_pr__cap_mim_m3_2 xcc 0 0 {w 29 l 29 nx 4 ny 2}
    set top_strips {{-102.99 -74.15} {-68.5 -39.66} {-34.01 -5.17} {0.48 29.32}}
    set bottom_strips {{-72.47 -70.87} {-37.98 -36.38} {-3.49 -1.89} {31 32.6}}
    core_paint m5 -102.99 -35.2 29.32 -33.2
    # the connectors stay clear of the notch at the middle of each strip's end
    foreach strip $top_strips {
        set x1 [lindex $strip 0]
        core_paint m5 $x1 -33.2 [expr {$x1 + 10.0}] -29.9
    }
    core_paint m5 -72.47 32.0 32.6 34.0
    foreach strip $bottom_strips {
        core_paint m5 [lindex $strip 0] 30.4 [lindex $strip 1] 32.0
    }

    # g1 down from the top plates
    set xg -81.875
    lm_rfstage_via4 $xg -34.2
    core_paint m4 [expr {$xg - 0.8}] -36.5 [expr {$xg + 0.8}] -34.2
    lm_rfstage_via3 $xg -36.1

    # ROW N: M2R | M2a M1a M1b M2b | MPD1 MPD2, in the substrate
    set yn -58.0
    set n15 {w 5 l 0.15 nf 10 viasrc +40 viadrn -40}
    set xm2r -108.64
    lm_rfstage_device sky130_fd_pr__nfet_01v8_lvt xm2r $xm2r $yn {w 5 l 0.15 nf 20 viasrc +40 viadrn -40}
    set xm2a -97.9
    set xm1a -91.96
    set xm1b -86.02
    set xm2b -80.08
    foreach {name x} [list xm2a $xm2a xm1a $xm1a xm1b $xm1b xm2b $xm2b] {
        lm_rfstage_device sky130_fd_pr__nfet_01v8_lvt $name $x $yn $n15
    }
    lm_rfstage_nstraps $xm2r $yn 0.48 20 1.27 5.3 0
    foreach x [list $xm2a $xm2b] { lm_rfstage_nstraps $x $yn 0.48 10 1.27 5.3 0 }
    foreach x [list $xm1a $xm1b] { lm_rfstage_nstraps $x $yn 0.48 10 1.27 5.3 1 }

    # row N buses: g1 gates (bottom, top), vssa sources, n2 drains of M2
    set yg1b [expr {$yn + 0.395}]
    set yss [expr {$yn + 1.07}]
    set yn2 [expr {$yn + 5.5}]
    set yg1t [expr {$yn + 6.17}]
    lm_rfstage_hwire m2 [lm_rfstage_pad $xm2a 0.48 0] [lm_rfstage_pad $xm2b 0.48 8] $yg1b
    lm_rfstage_hwire m2 [lm_rfstage_pad $xm2a 0.48 1] [lm_rfstage_pad $xm2b 0.48 9] $yg1t
    lm_rfstage_hwire m2 [expr {[lm_rfstage_strip $xm2r 0.48 1] - 0.16}] -69.5 $yss
    lm_rfstage_hwire m2 [lm_rfstage_strip $xm2a 0.48 2] [lm_rfstage_strip $xm2b 0.48 8] $yn2
    foreach x [list $xm2a $xm1a $xm1b $xm2b] {
        foreach j {0 4 8} { lm_rfstage_via1 [lm_rfstage_pad $x 0.48 $j] $yg1b }
        foreach j {1 5 9} { lm_rfstage_via1 [lm_rfstage_pad $x 0.48 $j] $yg1t }
        foreach k {1 5 9} { lm_rfstage_via1 [lm_rfstage_strip $x 0.48 $k] $yss }
    }
    foreach k {1 5 9 13 17} { lm_rfstage_via1 [lm_rfstage_strip $xm2r 0.48 $k] $yss }
    foreach x [list $xm2a $xm2b] {
        foreach k {2 6} { lm_rfstage_via1 [lm_rfstage_strip $x 0.48 $k] $yn2 }
    }
    lm_rfstage_via2 $xg $yg1t
    lm_rfstage_via2 $xg $yg1b

    # n2 between M2's drains and M4's sources; n2r between M2R and M4R
    set xn2 -93.0
    lm_rfstage_via2 $xn2 $yn2

    # ROW D: M4R | M4a M3a M3b M4b, each in its own p-well in one deep n-well
    set yd -48.0
    set n20 {w 5 l 0.2 nf 10 viasrc +40 viadrn -40}
    set xm4r -108.82
    set xm4a -96.31
    set xm3a -88.7
    set xm3b -81.09
    set xm4b -73.48
    lm_rfstage_device sky130_fd_pr__nfet_01v8_lvt xm4r $xm4r $yd {w 5 l 0.2 nf 20 viasrc +40 viadrn -40}
    foreach {name x} [list xm4a $xm4a xm3a $xm3a xm3b $xm3b xm4b $xm4b] {
        lm_rfstage_device sky130_fd_pr__nfet_01v8_lvt $name $x $yd $n20
    }
    lm_rfstage_nstraps $xm4r $yd 0.49 20 1.9 4.6 0
    foreach x [list $xm4a $xm3a $xm3b $xm4b] { lm_rfstage_nstraps $x $yd 0.49 10 1.9 4.6 0 }

    # wells: nwell over the whole block with a p-well hole for each device
    set wells [list [list $xm4r 11.025] [list $xm4a 6.125] [list $xm3a 6.125] [list $xm3b 6.125] [list $xm4b 6.125]]
    core_paint dnwell [expr {$xm4r - 1.385}] [expr {$yd - 1.385}] -66.055 [expr {$yd + 7.955}]
    core_paint nwell [expr {$xm4r - 1.885}] [expr {$yd - 1.885}] -65.555 [expr {$yd + 8.455}]
    foreach well $wells {
        set x [lindex $well 0]
        core_paint pwell [expr {$x - 0.285}] [expr {$yd - 0.285}] \
            [expr {$x + [lindex $well 1] + 0.2}] [expr {$yd + 6.855}]
    }
    # n-tap of the deep n-well's ring, to vdda
    set ytap [expr {$yd - 1.1}]
    core_paint nsubdiff -80.0 [expr {$ytap - 0.25}] -68.0 [expr {$ytap + 0.25}]
    core_paint nsc -79.8 [expr {$ytap - 0.085}] -68.2 [expr {$ytap + 0.085}]
    core_paint li -79.9 [expr {$ytap - 0.085}] -68.1 [expr {$ytap + 0.085}]
    core_paint mcon -79.8 [expr {$ytap - 0.085}] -68.2 [expr {$ytap + 0.085}]
    core_paint m1 -79.9 [expr {$ytap - 0.16}] -68.0 [expr {$ytap + 0.16}]

    # row D buses
    set yvb [expr {$yd + 0.395}]
    set yg1 [expr {$yd + 1.07}]
    set yn2d [expr {$yd + 1.65}]
    set yip [expr {$yd + 4.9}]
    set yin [expr {$yd + 5.45}]
    set yvt [expr {$yd + 6.17}]
    set xvb [expr {$xm4r - 0.95}]
    lm_rfstage_hwire m2 [expr {$xvb - 0.2}] [lm_rfstage_pad $xm4b 0.49 8] $yvb
    lm_rfstage_hwire m2 [expr {$xvb - 0.2}] [lm_rfstage_pad $xm4b 0.49 9] $yvt
    lm_rfstage_hwire m2 [lm_rfstage_strip $xm3a 0.49 1] [lm_rfstage_strip $xm3b 0.49 9] $yg1
    lm_rfstage_hwire m2 [lm_rfstage_strip $xm4a 0.49 1] [lm_rfstage_strip $xm4b 0.49 9] $yn2d
    lm_rfstage_hwire m2 [lm_rfstage_strip $xm4a 0.49 2] -66.6 $yip
    lm_rfstage_hwire m2 [lm_rfstage_strip $xm3a 0.49 2] -65.6 $yin
    foreach j {0 8 18} { lm_rfstage_via1 [lm_rfstage_pad $xm4r 0.49 $j] $yvb }
    foreach j {1 9 19} { lm_rfstage_via1 [lm_rfstage_pad $xm4r 0.49 $j] $yvt }
    foreach x [list $xm4a $xm3a $xm3b $xm4b] {
        foreach j {0 4 8} { lm_rfstage_via1 [lm_rfstage_pad $x 0.49 $j] $yvb }
        foreach j {1 5 9} { lm_rfstage_via1 [lm_rfstage_pad $x 0.49 $j] $yvt }
    }
    foreach x [list $xm3a $xm3b] {
        foreach k {1 5 9} { lm_rfstage_via1 [lm_rfstage_strip $x 0.49 $k] $yg1 }
        foreach k {2 6} { lm_rfstage_via1 [lm_rfstage_strip $x 0.49 $k] $yin }
    }
    foreach x [list $xm4a $xm4b] {
        foreach k {1 5 9} { lm_rfstage_via1 [lm_rfstage_strip $x 0.49 $k] $yn2d }
        foreach k {2 6} { lm_rfstage_via1 [lm_rfstage_strip $x 0.49 $k] $yip }
    }
    lm_rfstage_via2 $xg $yg1
    lm_rfstage_via2 $xn2 $yn2d
    lm_rfstage_vwire m3 $xn2 $yn2 $yn2d

    # vb_cg joins both gate buses at the left end
    lm_rfstage_via2 $xvb $yvb
    lm_rfstage_via2 $xvb $yvt
    lm_rfstage_vwire m3 $xvb $yvb $yvt

    # n2r: M2R drain strap straight up to M4R's source strap
    set xn2r [lm_rfstage_strip $xm4r 0.49 1]
    lm_rfstage_via1 $xn2r $yn2
    lm_rfstage_via2 $xn2r $yn2
    lm_rfstage_via1 $xn2r $yg1
    lm_rfstage_via2 $xn2r $yg1
    lm_rfstage_vwire m3 $xn2r $yn2 $yg1

    # pbr from M4R's drain over the deep n-well to the bleeder gates
    set xpbr -99.3
    lm_rfstage_via1 $xpbr $yin
    lm_rfstage_via2 $xpbr $yin
    lm_rfstage_vwire m3 $xpbr $yin -38.5
    lm_rfstage_via2 $xpbr -38.5
    core_paint m2 $xpbr -38.65 -62.3 -38.35
    lm_rfstage_via2 -62.3 -38.5

    # ROW P: MPU1 | MBA MBB MBR MBB MBA | MBH, in one n-well on vdda
    set yp -58.0
    set p35 {w 10 l 0.35 nf 6 viasrc +40 viadrn -40}
    set xpu -61.16
    set xa1 -59.08
    set xb1 -54.10
    set xbr -49.12
    set xb2 -32.62
    set xa2 -27.64
    set xbh -22.66
    lm_rfstage_device sky130_fd_pr__pfet_01v8 xmpu1 $xpu $yp {w 1 l 0.15 nf 1}
    lm_rfstage_device sky130_fd_pr__pfet_01v8_lvt xmba1 $xa1 $yp $p35
    lm_rfstage_device sky130_fd_pr__pfet_01v8_lvt xmbb1 $xb1 $yp $p35
    lm_rfstage_device sky130_fd_pr__pfet_01v8_lvt xmbr $xbr $yp {w 10 l 0.35 nf 24 viasrc +40 viadrn -40}
    lm_rfstage_device sky130_fd_pr__pfet_01v8_lvt xmbb2 $xb2 $yp $p35
    lm_rfstage_device sky130_fd_pr__pfet_01v8_lvt xmba2 $xa2 $yp $p35
    lm_rfstage_device sky130_fd_pr__pfet_01v8 xmbh $xbh $yp {w 10 l 0.25 nf 20 viasrc -40 viadrn +40}
    foreach x [list $xa1 $xb1 $xb2 $xa2] { lm_rfstage_pstraps $x $yp 0.64 6 0 }
    lm_rfstage_pstraps $xbr $yp 0.64 24 1

    # row P buses: vbl sources, ip and in drains, pbr gates
    set yvbl [expr {$yp + 1.115}]
    set ypip [expr {$yp + 9.9}]
    set ypin [expr {$yp + 10.5}]
    set ypg [expr {$yp + 11.26}]
    lm_rfstage_hwire m2 [expr {$xpu + 1.01}] [lm_rfstage_strip $xbh 0.54 18] $yvbl
    lm_rfstage_hwire m2 -66.6 [lm_rfstage_strip $xa2 0.64 4] $ypip
    lm_rfstage_hwire m2 -65.6 [lm_rfstage_strip $xb2 0.64 4] $ypin
    lm_rfstage_hwire m2 -62.3 [lm_rfstage_pad $xa2 0.64 4] $ypg
    foreach x [list $xa1 $xb1 $xb2 $xa2] {
        foreach k {1 5} { lm_rfstage_via1 [lm_rfstage_strip $x 0.64 $k] $yvbl }
        foreach j {1 4} { lm_rfstage_via1 [lm_rfstage_pad $x 0.64 $j] $ypg }
    }
    foreach x [list $xa1 $xa2] {
        foreach k {2 4} { lm_rfstage_via1 [lm_rfstage_strip $x 0.64 $k] $ypip }
    }
    foreach x [list $xb1 $xb2] {
        foreach k {2 4} { lm_rfstage_via1 [lm_rfstage_strip $x 0.64 $k] $ypin }
    }
    foreach k {1 11 23} { lm_rfstage_via1 [lm_rfstage_strip $xbr 0.64 $k] $yvbl }
    foreach j {0 12 23} { lm_rfstage_via1 [lm_rfstage_pad $xbr 0.64 $j] $ypg }
    lm_rfstage_via2 -62.3 $ypg
    core_paint m3 -62.45 $ypg -62.15 -38.5

    # ip and in from the cascodes down to the bleeder drains
    lm_rfstage_via2 -66.6 $yip
    lm_rfstage_via2 -66.6 $ypip
    core_paint m3 -66.75 $ypip -66.45 $yip
    lm_rfstage_via2 -65.6 $yin
    lm_rfstage_via2 -65.6 $ypin
    core_paint m3 -65.75 $ypin -65.45 $yin

    # MBH: outer strips (vbl) joined at the bottom, inner strips (vdda) at the top
    # and tied to the ring, pd on both gate bars
    core_paint m1 [expr {[lm_rfstage_strip $xbh 0.54 0] - 0.115}] [expr {$yp + 0.915}] \
        [expr {[lm_rfstage_strip $xbh 0.54 20] + 0.115}] [expr {$yp + 1.315}]
    core_paint m1 [expr {$xbh - 0.145}] [expr {$yp + 9.6}] \
        [expr {[lm_rfstage_strip $xbh 0.54 19] + 0.115}] [expr {$yp + 10.745}]
    lm_rfstage_ringcon $xbh [expr {$yp + 10.17}]
    core_paint m1 [expr {[lm_rfstage_pad $xbh 0.54 0] - 0.145}] [expr {$yp + 0.17}] \
        [expr {[lm_rfstage_pad $xbh 0.54 18] + 0.145}] [expr {$yp + 0.625}]
    core_paint m1 [expr {[lm_rfstage_pad $xbh 0.54 1] - 0.145}] [expr {$yp + 11.035}] \
        [expr {[lm_rfstage_pad $xbh 0.54 19] + 0.145}] [expr {$yp + 11.49}]
    foreach k {2 10 18} { lm_rfstage_via1 [lm_rfstage_strip $xbh 0.54 $k] $yvbl }
    set xpd [expr {$xbh + 12.44}]
    set xc [expr {$xbh + 15.74}]
    set ypdb [expr {$yp + 0.395}]
    lm_rfstage_hwire m2 [lm_rfstage_pad $xbh 0.54 0] $xpd $ypdb
    lm_rfstage_hwire m2 [lm_rfstage_pad $xbh 0.54 1] $xpd $ypg
    foreach j {0 8 18} { lm_rfstage_via1 [lm_rfstage_pad $xbh 0.54 $j] $ypdb }
    foreach j {1 9 19} { lm_rfstage_via1 [lm_rfstage_pad $xbh 0.54 $j] $ypg }
    lm_rfstage_via2 $xpd $ypdb
    lm_rfstage_via2 $xpd $ypg
    lm_rfstage_via2 $xpd -54.0
    lm_rfstage_vwire m3 $xpd $ypdb $ypg

    # MPU1: drain to pbr, source to vbl, gate to pdb
    core_paint m1 [expr {$xpu - 0.35}] [expr {$yp + 1.45}] [expr {$xpu + 0.685}] [expr {$yp + 1.85}]
    lm_rfstage_via1 [expr {$xpu - 0.15}] [expr {$yp + 1.65}]
    lm_rfstage_via2 [expr {$xpu - 0.15}] [expr {$yp + 1.65}]
    lm_rfstage_via2 [expr {$xpu - 0.15}] $ypg
    core_paint m3 [expr {$xpu - 0.3}] [expr {$yp + 1.65}] [expr {$xpu}] $ypg
    lm_rfstage_via1 [expr {$xpu + 1.01}] $yvbl
    core_paint m1 [expr {$xpu + 0.645}] [expr {$yp + 0.17}] [expr {$xpu + 0.935}] [expr {$yp + 0.625}]
    core_paint m1 [expr {$xpu + 0.63}] [expr {$yp + 2.035}] [expr {$xpu + 0.95}] [expr {$yp + 2.6}]
    lm_rfstage_via1 [expr {$xpu + 0.79}] [expr {$yp + 2.42}]
    core_paint m2 -62.5 [expr {$yp + 2.27}] [expr {$xpu + 0.95}] [expr {$yp + 2.57}]

    # MPD1 and MPD2: sources on the ring, drains to g1 and g1f, gates to pd
    set xpd1 -73.6
    set xpd2 -71.0
    lm_rfstage_device sky130_fd_pr__nfet_01v8 xmpd1 $xpd1 $yn {w 1 l 0.15 nf 1}
    lm_rfstage_device sky130_fd_pr__nfet_01v8 xmpd2 $xpd2 $yn {w 1 l 0.15 nf 1}
    foreach x [list $xpd1 $xpd2] {
        core_paint m1 [expr {$x + 0.645}] [expr {$yn + 0.17}] [expr {$x + 0.935}] [expr {$yn + 0.625}]
        core_paint m1 [expr {$x + 0.895}] [expr {$yn + 1.14}] [expr {$x + 1.725}] [expr {$yn + 1.43}]
        lm_rfstage_ringcon [expr {$x + 1.58}] [expr {$yn + 1.285}]
        core_paint m1 [expr {$x + 0.895}] [expr {$yn + 0.91}] [expr {$x + 1.46}] [expr {$yn + 1.43}]
        lm_rfstage_via1 [expr {$x + 1.3}] $yss
        core_paint m1 [expr {$x - 0.35}] [expr {$yn + 1.4}] [expr {$x + 0.685}] [expr {$yn + 1.76}]
        lm_rfstage_via1 [expr {$x - 0.15}] [expr {$yn + 1.6}]
        core_paint m1 [expr {$x + 0.63}] [expr {$yn + 1.945}] [expr {$x + 0.95}] [expr {$yn + 2.6}]
        lm_rfstage_via1 [expr {$x + 0.79}] [expr {$yn + 2.42}]
        core_paint m2 [expr {$x + 0.64}] [expr {$yn + 2.42}] [expr {$x + 0.94}] -53.85
    }
    core_paint m2 [expr {$xpd1 + 0.64}] -54.15 $xpd -53.85
    core_paint m2 $xg [expr {$yn + 1.45}] [expr {$xpd1 - 0.15}] [expr {$yn + 1.75}]
    lm_rfstage_via2 $xg [expr {$yn + 1.6}]

    # g1f: M2R gates, MPD2 drain, RF1, CF1
    set yf -60.5
    set xf [expr {$xm2r - 0.6}]
    foreach j {0 8 18} { lm_rfstage_via1 [lm_rfstage_pad $xm2r 0.48 $j] $yg1b }
    foreach j {1 9 19} { lm_rfstage_via1 [lm_rfstage_pad $xm2r 0.48 $j] $yg1t }
    lm_rfstage_hwire m2 $xf [lm_rfstage_pad $xm2r 0.48 18] $yg1b
    lm_rfstage_hwire m2 $xf [lm_rfstage_pad $xm2r 0.48 19] $yg1t
    lm_rfstage_via2 $xf $yg1b
    lm_rfstage_via2 $xf $yg1t
    lm_rfstage_via2 $xf $yf
    lm_rfstage_vwire m3 $xf $yf $yg1t
    lm_rfstage_hwire m2 $xf [expr {$xc - 1.85}] $yf
    lm_rfstage_via2 [expr {$xpd2 - 0.15}] [expr {$yn + 1.6}]
    lm_rfstage_via2 [expr {$xpd2 - 0.15}] $yf
    core_paint m3 [expr {$xpd2 - 0.3}] $yf [expr {$xpd2}] [expr {$yn + 1.6}]

    # RF1, turned to lie along the bottom: g1 on the left, g1f on the right
    set xr -83.0
    set yr -64.0
    box ${xr}um ${yr}um ${xr}um ${yr}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrf1 \
        {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 50}]
    select cell xrf1
    clockwise 90
    select clear
    set yrt [expr {$yr + 0.74}]
    lm_rfstage_via1 $xg $yrt
    lm_rfstage_via2 $xg $yrt
    lm_rfstage_vwire m3 $xg $yrt -36.1
    set xrf [expr {$xr + 53.64}]
    lm_rfstage_via1 $xrf $yrt
    lm_rfstage_vwire m2 $xrf $yrt $yf
    lm_rfstage_ringcon [expr {$xr + 27.6}] $yr

    # CF1: top plate (metal4) to g1f at its left, bottom plate to vssa at its right
    set yc -58.0
    lm_rfstage_device sky130_fd_pr__cap_mim_m3_1 xcf1 $xc $yc {w 16 l 16}
    core_paint m4 [expr {$xc - 2.3}] [expr {$yc + 7.7}] [expr {$xc + 1.0}] [expr {$yc + 8.7}]
    lm_rfstage_via3 [expr {$xc - 2.0}] [expr {$yc + 8.2}]
    lm_rfstage_via2 [expr {$xc - 2.0}] [expr {$yc + 8.2}]
    core_paint m2 [expr {$xc - 2.15}] $yf [expr {$xc - 1.85}] [expr {$yc + 8.2}]
    core_paint m4 [expr {$xc + 17.36}] [expr {$yc + 7.7}] [expr {$xc + 20.0}] [expr {$yc + 8.7}]
    lm_rfstage_via3 [expr {$xc + 19.5}] [expr {$yc + 8.2}]
    lm_rfstage_via2 [expr {$xc + 19.5}] [expr {$yc + 8.2}]
    lm_rfstage_via1 [expr {$xc + 19.5}] [expr {$yc + 8.2}]
    core_paint m1 [expr {$xc + 19.3}] [expr {$yc + 8.05}] [expr {$xc + 22.5}] [expr {$yc + 8.35}]

    # vdda: deep n-well ring tap to the bleeders' n-well ring
    lm_rfstage_via1 -68.3 $ytap
    lm_rfstage_hwire m2 -68.3 $xa1 $ytap
    lm_rfstage_ringcon $xa1 $ytap
    lm_rfstage_via1 $xa1 $ytap

    # P+ RING ON VSSA
    set ring [list [expr {$xm4r - 3.0}] -66.0 [expr {$xc + 22.5}] -37.7]
    foreach {x1 y1 x2 y2} $ring {}
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
                      [list $x1 $y1 [expr {$x1 + 0.5}] $y2] [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        foreach {a b c d} $side {}
        core_paint psubdiff $a $b $c $d
        core_paint li [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
        core_paint m1 [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
    }
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
                      [list $x1 $y1 [expr {$x1 + 0.5}] $y2] [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        foreach {a b c d} $side {}
        core_paint psc [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
        core_paint mcon [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
    # RF1's guard ring and the substrate row's sources to the ring
    core_paint m1 [expr {$xr + 27.45}] [expr {$y1 + 0.42}] [expr {$xr + 27.75}] $yr
    core_paint m1 $xm2r [expr {$yn + 0.92}] [expr {$x1 + 0.42}] [expr {$yn + 1.22}]

    # PORTS
    lm_rfstage_label rf_in m5 0.0 32.5 1.0 33.5 1
    lm_rfstage_label ip m3 -66.75 -46.0 -66.45 -45.5 2
    lm_rfstage_label in m3 -65.75 -45.5 -65.45 -45.0 3
    lm_rfstage_label vb_cg m3 [expr {$xvb - 0.15}] -45.0 [expr {$xvb + 0.15}] -44.5 4
    lm_rfstage_label pd m3 [expr {$xpd - 0.15}] -52.0 [expr {$xpd + 0.15}] -51.5 5
    lm_rfstage_label pdb m2 -62.5 [expr {$yp + 2.27}] -62.0 [expr {$yp + 2.57}] 6
    lm_rfstage_label vdda m1 [expr {$xbh + 2.0}] [expr {$yp + 9.8}] [expr {$xbh + 2.5}] [expr {$yp + 10.3}] 7
    lm_rfstage_label vssa m1 -50.0 -66.0 -49.0 -65.5 8
    lm_rfstage_label g1 m3 [expr {$xg - 0.15}] -40.0 [expr {$xg + 0.15}] -39.5 9
    lm_rfstage_label n2 m3 [expr {$xn2 - 0.15}] -50.0 [expr {$xn2 + 0.15}] -49.5 10
}

# DRAW
foreach cell $cells {
    draw_$cell
    select top cell
    gds write [file join $out_dir $cell.gds]
}
quit -noprompt
