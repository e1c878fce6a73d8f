# Cell area from the sizing record, by the placement rules of layout/comparator.tcl

namespace eval kowcompsizer::area {
    # The only topology that the layout script draws
    variable drawn {tail_cut latch clock controller}

    # Extent of a generator cell (guard 0) past its channel, in um. Along
    # the channel it is the 0.29 um diffusion end, and for a pfet the n-well
    # 0.18 um past it. Across, it is the poly end cap, or the gate contact
    # on a side that has one, again with the well around a pfet. Measured
    # on single nfet_01v8_lvt and pfet_01v8_lvt cells of Magic 8.3.629 with
    # w 0.42 to 4, l 0.35 to 4, nf 1 and 3 and each contact choice.
    variable margins {
        n {end 0.29 cap 0.13 contact 0.44}
        p {end 0.47 cap 0.31 contact 0.50}
    }

    # Fixed distances of the script
    variable tap 0.41
    variable unit_gap 0.3
    variable implant 0.125
}

proc kowcompsizer::area::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER AREA} $message
}

proc kowcompsizer::area::on_grid {value} {
    expr {int(round($value / 0.005)) * 0.005}
}

proc kowcompsizer::area::grid {value} {
    expr {int(round($value / 0.005))}
}

# Topology of the record, refused unless it is the one the script draws
proc kowcompsizer::area::topology {record} {
    variable drawn
    set topology [kowcompsizer::topology::of $record]
    if {[catch {dict size $topology}]} {
        fail "topology is not a dict ($topology)"
    }
    set problems [kowcompsizer::topology::problems $topology]
    if {[llength $problems]} {
        fail [join $problems "; "]
    }
    set where [expr {[dict exists $record topology] ? "" : " (the first cut's, as the record has no topology)"}]
    dict for {option value} $drawn {
        if {[dict get $topology $option] ne $value} {
            fail "topology.$option is [dict get $topology $option]$where, and the layout draws $option $value only"
        }
    }
    return $topology
}

# Sizes of every group of the topology as checked numbers, or an error
# naming the key. Widths and lengths are read as views writes them into
# the layout parameters.
proc kowcompsizer::area::sizes {record} {
    set groups [kowcompsizer::topology::groups_of [topology $record]]
    if {![dict exists $record devices]} {
        fail "devices is missing from the record"
    }
    set devices [dict get $record devices]
    if {[catch {dict size $devices}]} {
        fail "devices is not a dict"
    }
    foreach group [dict keys $devices] {
        if {![dict exists $groups $group]} {
            fail "devices.$group is not a group of the drawn topology"
        }
    }

    set widths $kowcompsizer::record::finger_widths
    set minimum $kowcompsizer::record::minimum_length
    set sizes [dict create]
    dict for {group keys} $groups {
        if {![dict exists $devices $group]} {
            fail "devices.$group is missing"
        }
        foreach key $keys {
            set path devices.$group.$key
            if {[catch {dict get $devices $group $key} value]} {
                fail "$path is missing"
            }
            if {$key in {w l}} {
                if {![kowcompsizer::record::is_number $value] || $value <= 0} {
                    fail "$path is not a positive number ($value)"
                }
                set value [expr {[format %.6g $value]}]
            } elseif {![string is entier -strict $value] || $value < 1} {
                fail "$path is not a positive integer ($value)"
            }
            dict set sizes $group $key $value
        }
        set w [dict get $sizes $group w]
        set l [dict get $sizes $group l]
        if {![kowcompsizer::record::in_set $w $widths]} {
            fail "devices.$group.w is $w um, not one of the finger widths\
                [join [lrange $widths 0 end-1] {, }] and [lindex $widths end] um"
        }
        if {$l < $minimum} {
            fail "devices.$group.l is $l um, under the $minimum um minimum"
        }

        # The generator snaps a length to 10 nm, which moves the device off
        # the placement that the script worked out for the recorded length.
        if {abs($l * 100 - round($l * 100)) > 1e-6} {
            fail "devices.$group.l is $l um, off the 10 nm grid on which the layout draws lengths"
        }
    }

    # Arrangements the script draws
    dict for {group size} $sizes {
        if {$group ni {pair mirror_tail} && [dict get $size nf] != 1} {
            fail "devices.$group.nf is [dict get $size nf], and the layout draws $group with one finger"
        }
    }
    if {[dict get $sizes pair units] != 4} {
        fail "devices.pair.units is [dict get $sizes pair units], and the layout draws four units per side"
    }
    if {[dict get $sizes pair nf] != 1} {
        fail "devices.pair.nf is [dict get $sizes pair nf], and the layout draws pair units with one finger"
    }
    if {[dict get $sizes mirror_tail nf] < 2} {
        fail "devices.mirror_tail.nf is [dict get $sizes mirror_tail nf], and the layout draws the mirror in two rows of at least one finger"
    }
    foreach {group least reason} {
        latch_n 0.35 "so that the latch drain clears the gate vias beside it"
        latch_p 0.35 "so that the latch drain clears the gate vias beside it"
        reset 0.395 "so that its gate contact clears the vdd line beside it"
    } {
        set l [dict get $sizes $group l]
        if {[offset $l] < $least} {
            fail "devices.$group.l is $l um, and the layout needs [format %.6g [expr {2 * ($least - 0.145)}]] um or more $reason"
        }
    }
    set l [dict get $sizes latch_n l]
    if {$l < 1.0} {
        fail "devices.latch_n.l is $l um, and the layout needs 1 um or more so that the cross-coupled gate line keeps the met3 spacing"
    }
    return $sizes
}

proc kowcompsizer::area::diffusion_length {l fingers} {
    expr {$fingers * ($l + 0.29) + 0.29}
}

proc kowcompsizer::area::offset {l} {
    expr {$l / 2.0 + 0.145}
}

# Cell outline of one device placed by its channel centre, as
# {x1 y1 x2 y2}, with the gate contacts on top, bottom or neither side
proc kowcompsizer::area::footprint {kind w l fingers x y contacts} {
    variable margins
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {($fingers * $l + ($fingers - 1) * 0.29) / 2.0 + [dict get $margins $kind end]}]
    set below [dict get $margins $kind [expr {$contacts eq "bottom" ? "contact" : "cap"}]]
    set above [dict get $margins $kind [expr {$contacts eq "top" ? "contact" : "cap"}]]
    list [expr {$x - $half}] [expr {$y - $w / 2.0 - $below}] \
        [expr {$x + $half}] [expr {$y + $w / 2.0 + $above}]
}

# The same for a one-finger nfet turned a quarter, its gate contact east
proc kowcompsizer::area::turned_footprint {w l x y} {
    variable margins
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$l / 2.0 + [dict get $margins n end]}]
    list [expr {$x - $w / 2.0 - [dict get $margins n cap]}] [expr {$y - $half}] \
        [expr {$x + $w / 2.0 + [dict get $margins n contact]}] [expr {$y + $half}]
}

proc kowcompsizer::area::union {box other} {
    lassign $box x1 y1 x2 y2
    lassign $other u1 v1 u2 v2
    list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]
}

# Whether two boxes share some area on the grid, edges that touch not counted
proc kowcompsizer::area::overlap {box other} {
    lassign [lmap value $box {grid $value}] x1 y1 x2 y2
    lassign [lmap value $other {grid $value}] u1 v1 u2 v2
    expr {$x1 < $u2 && $u1 < $x2 && $y1 < $v2 && $v1 < $y2}
}

# Bounding box of the drawn cell as {x1 y1 x2 y2} in um, before the
# implant margin. The script keeps the mirror and the bias switches inside
# the p-tap ring but lets the latch columns run past it when the pair is
# short, so the box takes every device as the script places it, the south
# n-tap rail, whose opening under the latch reaches past the well with
# them, and the vdd label, which sits at a fixed x of -8 um.
proc kowcompsizer::area::outline {sizes} {
    variable tap
    variable unit_gap

    dict for {group size} $sizes {
        set W($group) [dict get $size w]
        set L($group) [dict get $size l]
        set NF($group) [dict get $size nf]
        set OFFSET($group) [offset $L($group)]
    }
    set parts {}

    # columns about the axis, the latch pfets clear of the equalizer
    set cut_pitch [expr {$L(switch_cut) + 0.29}]
    set equalize_room [expr {[diffusion_length $L(equalize) 1] / 2.0 + 0.27 + 0.145}]
    set lane [on_grid [expr {max(1.0, $W(switch_clk) / 2.0 + 0.75, \
        1.5 * $cut_pitch + 0.9 - 2 * $OFFSET(latch_n), \
        max(0.6, $equalize_room) + 2 * $OFFSET(latch_p) - 2 * $OFFSET(latch_n))}]]
    set centre_gap [on_grid [expr {max(2.9, 2 * $lane + 0.9)}]]

    # pair columns and the ring
    set pair_length [diffusion_length $L(pair) 1]
    set pair_pitch [expr {$pair_length + $unit_gap}]
    set unit_x {}
    for {set step 0} {$step < 3} {incr step} {
        lappend unit_x [on_grid [expr {$centre_gap / 2.0 + $pair_length / 2.0 + $step * $pair_pitch}]]
    }
    set lower_nf [expr {($NF(mirror_tail) + 1) / 2}]
    set upper_nf [expr {$NF(mirror_tail) - $lower_nf}]
    set lower_length [diffusion_length $L(mirror_tail) $lower_nf]
    set bias_room [expr {max([diffusion_length $L(switch_tail_en) 1], \
        [diffusion_length $L(mirror_diode) 1] + $L(switch_diode_en) + 0.29)}]
    set mirror_row [expr {$lower_length + $bias_room}]

    # the ring moves out for a mirror row longer than the pair
    set inner_half [expr {max([on_grid [expr {[lindex $unit_x 2] + $pair_length / 2.0 + 0.4}]], \
        ceil(($mirror_row + 1.9) / 2.0 / 0.005 - 1e-6) * 0.005)}]
    set half_width [expr {$inner_half + $tap}]

    # mirror rows
    set mirror_w $W(mirror_tail)
    set lower_w [expr {max($mirror_w, $W(switch_tail_en))}]
    set y_mirror_lower [on_grid [expr {$tap + 0.525 + $lower_w / 2.0}]]
    set y_mirror_upper [on_grid [expr {$y_mirror_lower + ($lower_w + $mirror_w) / 2.0 + 1.1}]]
    set y_comb_lower [expr {$y_mirror_lower - $mirror_w / 2.0 - 0.275}]
    set y_comb_upper [expr {$y_mirror_upper + $mirror_w / 2.0 + 0.275}]

    set mirror_x [on_grid [expr {min(0.0, $inner_half - 0.4 - $bias_room - 0.6 - $lower_length / 2.0)}]]
    if {$mirror_x - $lower_length / 2.0 - 0.9 < -$inner_half} {
        fail "devices.mirror_tail (nf $NF(mirror_tail), l $L(mirror_tail)) and the bias switches do not fit beside each other under the pair (l $L(pair))"
    }
    set upper_x [expr {$mirror_x + ([diffusion_length $L(mirror_tail) $upper_nf] - $lower_length) / 2.0}]
    lappend parts [footprint n $mirror_w $L(mirror_tail) $lower_nf $mirror_x $y_mirror_lower none]
    lappend parts [footprint n $mirror_w $L(mirror_tail) $upper_nf $upper_x $y_mirror_upper none]

    # comb of tail_s, 0.6 um west of the first column, in 0.17 um li
    set x [on_grid $mirror_x]
    set left [expr {$x - ($lower_nf * $L(mirror_tail) + ($lower_nf - 1) * 0.29) / 2.0}]
    set comb_left [expr {[on_grid [expr {$left - 0.145}]] - 0.6}]
    lappend parts [list [expr {$comb_left - 0.085}] [expr {$y_comb_lower - 0.085}] \
        [expr {$comb_left + 0.085}] [expr {$y_comb_upper + 0.085}]]

    # bias switches and the diode east of the mirror
    set bias_x [on_grid [expr {$left + $lower_nf * ($L(mirror_tail) + 0.29) + 0.6}]]
    set length [diffusion_length $L(switch_tail_en) 1]
    lappend parts [footprint n $W(switch_tail_en) $L(switch_tail_en) 1 \
        [expr {$bias_x + $length / 2.0}] $y_mirror_lower top]
    set length [diffusion_length $L(mirror_diode) 1]
    set x_diode [on_grid [expr {$bias_x + $length / 2.0}]]
    set y_diode [on_grid [expr {$y_mirror_upper - $mirror_w / 2.0 + $W(mirror_diode) / 2.0}]]
    lappend parts [footprint n $W(mirror_diode) $L(mirror_diode) 1 $x_diode $y_diode bottom]
    set diode_left [expr {$x_diode - $L(mirror_diode) / 2.0}]
    set diode_column [on_grid [expr {$diode_left - 0.145 + ($L(mirror_diode) + 0.29)}]]
    set x_enable [on_grid [expr {$diode_column + $OFFSET(switch_diode_en)}]]
    set y_enable [on_grid [expr {$y_diode + $W(mirror_diode) / 2.0 + 0.9}]]
    lappend parts [footprint n $W(switch_diode_en) $L(switch_diode_en) 1 $x_enable $y_enable top]

    # rows of the pair
    set y_gate_lower [on_grid [expr {max($y_comb_upper + 0.8, $y_enable + $W(switch_diode_en) / 2.0 + 0.275 + 0.7)}]]
    set y_pair_lower [expr {$y_gate_lower + $W(pair) / 2.0 + 0.275}]
    set y_centre [expr {$y_pair_lower + $W(pair) / 2.0 + 0.75}]
    set y_pair_upper [expr {$y_centre + 0.75 + $W(pair) / 2.0}]
    set y_gate_upper [expr {$y_pair_upper + $W(pair) / 2.0 + 0.275}]
    foreach side {-1 1} {
        foreach x $unit_x {
            lappend parts [footprint n $W(pair) $L(pair) 1 [expr {$side * $x}] $y_pair_upper top]
            lappend parts [footprint n $W(pair) $L(pair) 1 [expr {$side * $x}] $y_pair_lower bottom]
        }
    }

    # columns of the latch band, outwards from the lane
    set latch_gate [expr {$lane + $OFFSET(latch_n)}]
    set trunk_x [expr {$latch_gate + $OFFSET(latch_n)}]
    set pfet_gate [expr {$trunk_x - $OFFSET(latch_p)}]
    set shared_drain [expr {$W(latch_p) == $W(reset)}]
    set shared_vdd [expr {$W(reset) == $W(buffer_p)}]
    set reset_drain [expr {$trunk_x + ($shared_drain ? 0 : 0.56)}]
    set reset_gate [expr {$reset_drain + $OFFSET(reset)}]
    set vdd_x [expr {$reset_gate + $OFFSET(reset)}]
    set buffer_vdd [expr {$vdd_x + ($shared_vdd ? 0 : 0.56)}]
    set buffer_gate [expr {$buffer_vdd + $OFFSET(buffer_p)}]
    set out_x [expr {$buffer_gate + $OFFSET(buffer_p)}]
    if {$buffer_gate - $OFFSET(buffer_n) - 2 * $cut_pitch < 0.96} {
        fail "devices.buffer_n.l is $L(buffer_n) um, too long for its place beside the cut devices (switch_cut l $L(switch_cut))"
    }
    if {$pfet_gate - $OFFSET(latch_p) < 0.6} {
        fail "devices.latch_p.l is $L(latch_p) um, too long for its place beside the axis"
    }

    # rows from the latch nfets up to the top of the ring
    set y_latch [on_grid [expr {$y_gate_upper + max(1.5, 1.245 + $L(switch_clk) / 2.0, 0.85 + $W(latch_n) / 2.0)}]]
    set y_clock [expr {$y_latch - 0.3}]
    set y_latch_top [expr {$y_latch + $W(latch_n) / 2.0 + 0.275}]
    set y_twist_low [on_grid [expr {max($y_latch_top + 0.45, $y_clock + 1.3)}]]
    set y_strap [expr {$y_twist_low + 0.4 + 0.4 + 0.45}]
    set cut_w $W(switch_cut)
    set y_cut [on_grid [expr {max($y_strap + 0.32 + $cut_w / 2.0, \
        $y_gate_upper + 0.9 + $W(buffer_n) - $cut_w / 2.0)}]]
    set y_cut_gate [expr {$y_cut + $cut_w / 2.0 + 0.275}]
    set y_buffer [expr {$y_cut_gate - 0.275 - $W(buffer_n) / 2.0}]
    set y_cut_track [expr {$y_cut_gate + 0.5}]
    set y_well [on_grid [expr {max($y_cut + $cut_w / 2.0 + 0.34, $y_cut_gate + 0.1)}]]
    set y_ntap_south [expr {$y_well + 0.18}]
    set pfet_w [expr {max($W(latch_p), $W(reset), $W(buffer_p), $W(equalize))}]
    set y_pfet [on_grid [expr {max($y_well + 1.25, $y_cut_track + 0.72) + $pfet_w / 2.0}]]
    set y_reset [expr {$y_pfet + $W(reset) / 2.0 + 0.32}]
    set y_equalize_gate [expr {$y_pfet + $W(equalize) / 2.0 + 0.32}]
    set y_ntap_north [on_grid [expr {max($y_reset + 0.35, $y_equalize_gate + 0.35, $y_pfet + $pfet_w / 2.0 + 0.3)}]]
    set ntap_top [expr {$y_ntap_north + $tap}]
    set y_ptap_north [on_grid [expr {$ntap_top + 0.18 + 0.3}]]
    set y_top [expr {$y_ptap_north + $tap}]

    # latch, reset and buffer devices of both halves
    foreach side {-1 1} {
        foreach {kind group x y contacts} [list \
            n latch_n $latch_gate $y_latch top \
            n buffer_n $buffer_gate $y_buffer top \
            p latch_p $pfet_gate $y_pfet bottom \
            p reset $reset_gate $y_pfet top \
            p buffer_p $buffer_gate $y_pfet bottom] {
            lappend parts [footprint $kind $W($group) $L($group) 1 [expr {$side * $x}] $y $contacts]
        }
    }
    lappend parts [footprint p $W(equalize) $L(equalize) 1 0 $y_pfet top]

    # cut row and the clock switch on the axis
    foreach x [list [expr {0.4 + $cut_pitch / 2.0}] [expr {0.4 + 1.5 * $cut_pitch}]] {
        foreach side {-1 1} {
            lappend parts [footprint n $cut_w $L(switch_cut) 1 [expr {$side * $x}] $y_cut top]
        }
    }
    lappend parts [turned_footprint $W(switch_clk) $L(switch_clk) 0 $y_clock]

    # south n-tap rail, open under the latch
    set ntap_half [expr {$inner_half - 0.4 - 0.18}]
    set opening [on_grid [expr {$out_x + 0.6}]]
    set reach [expr {max($ntap_half, $opening)}]
    lappend parts [list -$reach $y_ntap_south $reach [expr {$y_ntap_south + $tap}]]

    # Magic clips a label to the paint of its layer beneath it and keeps the
    # whole label where there is none, so the vdd label at x = -8 um to
    # -6 um widens a cell whose rings and vdd columns all stop short of it.
    set label [list -8.0 $y_ntap_north -6.0 $ntap_top]
    set ntap_north [list -$ntap_half $y_ntap_north $ntap_half $ntap_top]
    set ntap_west [list -$ntap_half $y_ntap_south [expr {-$ntap_half + $tap}] $ntap_top]
    set ptap_west [list -$half_width 0.0 [expr {-$half_width + $tap}] $y_top]
    set metal [list $ntap_north $ntap_west $ptap_west]
    set vdd_columns [list [expr {$pfet_gate - $OFFSET(latch_p)}] $vdd_x]
    if {!$shared_vdd} {
        lappend vdd_columns $buffer_vdd
    }
    foreach x $vdd_columns {
        set x [on_grid $x]
        lappend metal [list [expr {-$x - 0.07}] [expr {$y_pfet - 0.07}] \
            [expr {-$x + 0.07}] [expr {$y_ntap_north + $tap / 2.0 + 0.07}]]
    }
    set covered 0
    foreach piece $metal {
        if {[overlap $piece $label]} {
            set covered 1
        }
    }
    if {!$covered} {
        lappend parts $label
    }

    set box [list [expr {-$half_width}] 0.0 $half_width $y_top]
    foreach part $parts {
        set box [union $box $part]
    }
    return $box
}

# Bounding box of the cell as the layout script draws it, with its
# boundary set past the p+ implant that Magic grows round the tap ring
proc kowcompsizer::area::box {record} {
    variable implant
    lassign [outline [sizes $record]] x1 y1 x2 y2

    # whole grid steps, so that the product carries no rounding noise
    set width [expr {[grid $x2] - [grid $x1] + 2 * [grid $implant]}]
    set height [expr {[grid $y2] - [grid $y1] + 2 * [grid $implant]}]
    dict create \
        width_um [expr {$width * 5 / 1000.0}] \
        height_um [expr {$height * 5 / 1000.0}] \
        area_um2 [expr {$width * $height * 25 / 1e6}]
}
