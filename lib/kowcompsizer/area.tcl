# Cell area from the sizing record, by the placement rules of layout/comparator.tcl

namespace eval kowcompsizer::area {
    variable groups {
        pair switch_clk switch_cut mirror_tail switch_tail_en mirror_diode
        switch_diode_en latch_n latch_p reset buffer_n buffer_p nor_n nor_p
        enable_nand_n enable_nand_p reset_driver_n reset_driver_p
    }

    # Extent of a generator cell (guard 0) past its channel, in um. Along
    # the channel it is the 0.29 um diffusion end, and for a pfet the n-well
    # 0.18 um past it. Across, it is the poly end cap, or the gate contact
    # on a side that has one, again with the well around a pfet. Measured
    # on single nfet_01v8_lvt and pfet_01v8_lvt cells of Magic 8.3.629 with
    # w 0.42 to 4, l 0.35 to 4 and nf 1 to 10.
    variable margins {
        n {end 0.29 cap 0.13 contact 0.44}
        p {end 0.47 cap 0.31 contact 0.50}
    }

    # Fixed distances of the script
    variable tap 0.41
    variable unit_gap 0.3
    variable centre_gap 2.9
    variable lane 1.0
    variable implant 0.125
}

proc kowcompsizer::area::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER AREA} $message
}

proc kowcompsizer::area::on_grid {value} {
    expr {round($value / 0.005) * 0.005}
}

# Sizes of every group as checked numbers, or an error naming the key
proc kowcompsizer::area::sizes {record} {
    variable groups
    if {[catch {dict get $record devices} devices]} {
        fail "devices is missing from the record"
    }
    set sizes [dict create]
    foreach group $groups {
        set keys {w l nf}
        if {$group eq "pair"} {
            lappend keys units
        }
        foreach key $keys {
            set path devices.$group.$key
            if {[catch {dict get $devices $group $key} value]} {
                fail "$path is missing"
            }
            if {$key in {w l}} {
                if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                    fail "$path is not a positive number ($value)"
                }
            } elseif {![string is entier -strict $value] || $value < 1} {
                fail "$path is not a positive integer ($value)"
            }
            dict set sizes $group $key [expr {$value}]
        }
    }

    # The script draws only these arrangements and stops on any other
    foreach group $groups {
        if {$group ni {pair mirror_tail} && [dict get $sizes $group nf] != 1} {
            fail "devices.$group.nf is [dict get $sizes $group nf], and the layout draws $group with one finger"
        }
    }
    if {[dict get $sizes mirror_tail nf] < 2} {
        fail "devices.mirror_tail.nf is [dict get $sizes mirror_tail nf], and the layout draws the mirror in two rows of at least one finger"
    }
    if {[dict get $sizes pair units] != 4} {
        fail "devices.pair.units is [dict get $sizes pair units], and the layout draws four units per side"
    }
    if {[dict get $sizes pair nf] != 1} {
        fail "devices.pair.nf is [dict get $sizes pair nf], and the layout draws pair units with one finger"
    }
    foreach {lower upper} {latch_n latch_p buffer_n buffer_p} {
        if {abs([dict get $sizes $lower l] - [dict get $sizes $upper l]) > 1e-6} {
            fail "devices.$upper.l differs from devices.$lower.l, and the layout stacks $upper over $lower with equal lengths"
        }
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

proc kowcompsizer::area::union {box other} {
    lassign $box x1 y1 x2 y2
    lassign $other u1 v1 u2 v2
    list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]
}

# Bounding box of the drawn cell as {x1 y1 x2 y2} in um, before the
# implant margin. Large devices are drawn past the p-tap ring without
# complaint, so every device is placed as the script places it, and so is
# the comb of local interconnect, which reaches 0.54 um west of the mirror.
proc kowcompsizer::area::outline {sizes} {
    variable tap
    variable unit_gap
    variable centre_gap
    variable lane

    dict for {group size} $sizes {
        set W($group) [dict get $size w]
        set L($group) [dict get $size l]
        set NF($group) [dict get $size nf]
    }
    set parts {}

    # columns of the pair and the ring
    set pair_length [diffusion_length $L(pair) 1]
    set pair_pitch [expr {$pair_length + $unit_gap}]
    set unit_outer [on_grid [expr {$centre_gap / 2.0 + $pair_length / 2.0 + 2 * $pair_pitch}]]
    set inner_half [on_grid [expr {$unit_outer + $pair_length / 2.0 + 0.4}]]
    set half_width [expr {$inner_half + $tap}]

    # rows from the bottom
    set y_mirror_lower [on_grid [expr {$tap + 0.525 + $W(mirror_tail) / 2.0}]]
    set y_mirror_upper [on_grid [expr {$y_mirror_lower + $W(mirror_tail) + 1.1}]]
    set y_comb_lower [expr {$y_mirror_lower - $W(mirror_tail) / 2.0 - 0.275}]
    set y_comb_upper [expr {$y_mirror_upper + $W(mirror_tail) / 2.0 + 0.275}]
    set y_stack [on_grid [expr {$y_comb_upper + 0.085 + 0.17 + 0.085 + 0.6}]]
    set y_rst_jog [expr {$y_stack + 0.9 + 0.72}]
    set y_gate_lower [on_grid [expr {$y_rst_jog + 0.6}]]
    set y_pair_lower [expr {$y_gate_lower + $W(pair) / 2.0 + 0.275}]
    set y_centre [expr {$y_pair_lower + $W(pair) / 2.0 + 0.75}]
    set y_pair_upper [expr {$y_centre + 0.75 + $W(pair) / 2.0}]
    set y_gate_upper [expr {$y_pair_upper + $W(pair) / 2.0 + 0.275}]
    set y_latch [on_grid [expr {$y_gate_upper + 1.5}]]
    set y_twist_low [on_grid [expr {$y_latch + 1.55}]]
    set y_well [expr {$y_twist_low + 0.8 + 1.3}]
    set y_pfet [expr {$y_well + 1.5}]
    set y_logic_p [expr {$y_pfet + 2.0}]
    set y_logic_n [expr {$y_logic_p + 3.0}]
    set y_top [expr {$y_logic_n + 0.21 + 0.45 + $tap}]

    # p-tap ring
    set box [list [expr {-$half_width}] 0.0 $half_width $y_top]

    # pair units, dummies included
    foreach side {-1 1} {
        for {set step 0} {$step < 3} {incr step} {
            set x [on_grid [expr {$side * ($centre_gap / 2.0 + $pair_length / 2.0 + $step * $pair_pitch)}]]
            lappend parts [footprint n $W(pair) $L(pair) 1 $x $y_pair_upper top]
            lappend parts [footprint n $W(pair) $L(pair) 1 $x $y_pair_lower bottom]
        }
    }

    # mirror rows, the upper one starting at the column of the lower one
    set lower_nf [expr {($NF(mirror_tail) + 1) / 2}]
    set upper_nf [expr {$NF(mirror_tail) - $lower_nf}]
    set lower_length [diffusion_length $L(mirror_tail) $lower_nf]
    set upper_x [expr {([diffusion_length $L(mirror_tail) $upper_nf] - $lower_length) / 2.0}]
    lappend parts [footprint n $W(mirror_tail) $L(mirror_tail) $lower_nf 0 $y_mirror_lower none]
    lappend parts [footprint n $W(mirror_tail) $L(mirror_tail) $upper_nf $upper_x $y_mirror_upper none]

    # comb of tail_s, 0.6 um west of the first column, in 0.17 um li
    set first_column [on_grid [expr {-($lower_nf * $L(mirror_tail) + ($lower_nf - 1) * 0.29) / 2.0 - 0.145}]]
    set comb_left [expr {$first_column - 0.6}]
    lappend parts [list [expr {$comb_left - 0.085}] [expr {$y_comb_lower - 0.085}] \
        [expr {$comb_left + 0.085}] [expr {$y_comb_upper + 0.085}]]

    # bias switches and the diode east of the mirror
    set bias_x [on_grid [expr {$lower_length / 2.0 + 0.6}]]
    set length [diffusion_length $L(switch_tail_en) 1]
    lappend parts [footprint n $W(switch_tail_en) $L(switch_tail_en) 1 \
        [expr {$bias_x + $length / 2.0}] $y_mirror_lower top]
    set length [diffusion_length $L(mirror_diode) 1]
    set x_diode [on_grid [expr {$bias_x + $length / 2.0}]]
    set y_diode [on_grid [expr {$y_mirror_upper - $W(mirror_tail) / 2.0 + $W(mirror_diode) / 2.0}]]
    lappend parts [footprint n $W(mirror_diode) $L(mirror_diode) 1 $x_diode $y_diode bottom]
    set diode_column [on_grid [expr {$x_diode + [offset $L(mirror_diode)]}]]
    lappend parts [footprint n $W(switch_diode_en) $L(switch_diode_en) 1 \
        [expr {$diode_column + [offset $L(switch_diode_en)]}] \
        [expr {$y_diode + $W(mirror_diode) / 2.0 + 0.9}] top]

    # switch stack on the axis
    foreach {group side} {switch_clk -1 switch_cut 1} {
        lappend parts [footprint n $W($group) $L($group) 1 [expr {$side * [offset $L($group)]}] $y_stack top]
    }

    # latch band, columns shared outwards from the lane
    set latch_gate [expr {$lane + [offset $L(latch_n)]}]
    set trunk_x [expr {$latch_gate + [offset $L(latch_n)]}]
    set reset_gate [expr {$trunk_x + [offset $L(reset)]}]
    set vdd_x [expr {$reset_gate + [offset $L(reset)]}]
    set buffer_gate [expr {$vdd_x + [offset $L(buffer_p)]}]
    set out_x [expr {$buffer_gate + [offset $L(buffer_p)]}]
    set pfet_gate [expr {$trunk_x - [offset $L(latch_p)]}]
    foreach side {-1 1} {
        foreach {kind group x y contacts} [list \
            n latch_n $latch_gate $y_latch top \
            n buffer_n $buffer_gate $y_latch top \
            p latch_p $pfet_gate $y_pfet bottom \
            p reset $reset_gate $y_pfet top \
            p buffer_p $buffer_gate $y_pfet bottom] {
            lappend parts [footprint $kind $W($group) $L($group) 1 [expr {$side * $x}] $y $contacts]
        }
    }

    # NOR on the axis
    set nor_p_gate [expr {0.3 + [offset $L(nor_p)]}]
    set nor_n_gate [offset $L(nor_n)]
    foreach side {-1 1} {
        lappend parts [footprint p $W(nor_p) $L(nor_p) 1 [expr {$side * $nor_p_gate}] $y_logic_p top]
        lappend parts [footprint n $W(nor_n) $L(nor_n) 1 [expr {$side * $nor_n_gate}] $y_logic_n bottom]
    }

    # reset driver east of the buffers, pfets abutted, each nfet under its pfet's gate
    set x [expr {[on_grid [expr {$out_x + 0.65}]] - 0.145}]
    foreach {pfet nfet} {reset_driver_p reset_driver_n enable_nand_p enable_nand_n enable_nand_p enable_nand_n} {
        set length [diffusion_length $L($pfet) 1]
        set gate [on_grid [expr {$x + $length / 2.0}]]
        lappend parts [footprint p $W($pfet) $L($pfet) 1 $gate $y_logic_p top]
        lappend parts [footprint n $W($nfet) $L($nfet) 1 $gate $y_logic_n bottom]
        set x [expr {$x + $length - 0.29}]
    }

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
    set width [expr {round(($x2 - $x1 + 2 * $implant) / 0.005)}]
    set height [expr {round(($y2 - $y1 + 2 * $implant) / 0.005)}]
    dict create \
        width_um [expr {$width * 5 / 1000.0}] \
        height_um [expr {$height * 5 / 1000.0}] \
        area_um2 [expr {$width * $height * 25 / 1e6}]
}
