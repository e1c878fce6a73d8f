# Magic layout of the comparator cell, sizes from the sizing record

source build/views/comparator_800k/layout_params.tcl

units internal
snap internal
set gds_file build/gds/$cell.gds
set lef_file build/views/$cell/$cell.lef

foreach group [dict keys $devices] {
    if {$group ni {pair mirror_tail} && [dict get $devices $group nf] != 1} {
        error "layout/comparator.tcl draws $group with one finger only"
    }
}
if {[dict get $devices pair units] != 4} {
    error "layout/comparator.tcl draws the pair as ABBA over BAAB with four units per side"
}
if {[dict get $devices pair nf] != 1} {
    error "layout/comparator.tcl draws pair units with one finger"
}

# Drawing helpers
# Coordinates are in um and are rounded to the 5 nm grid when painted.

proc grid {value} {
    return [expr {int(round($value / 0.005))}]
}

proc on_grid {value} {
    return [expr {[grid $value] * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Minimum widths: li 0.17, met1 and met2 0.14, met3 and met4 0.3
proc wire_width {layer} {
    return [dict get {li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.3} $layer]
}

# A wire runs half its width past each end point, so that wires meeting
# at a corner overlap fully.
proc hwire {layer y x1 x2 {width {}}} {
    if {$width eq ""} {set width [wire_width $layer]}
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width {}}} {
    if {$width eq ""} {set width [wire_width $layer]}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A pad is centred on the grid, so that rounding never changes its size.
# A contact a grid step too small loses its cut in the GDS.
proc pad {layer x y width height} {
    if {abs($x - [on_grid $x]) > 1e-6 || abs($y - [on_grid $y]) > 1e-6} {
        error "$layer pad at ($x, $y) is off the 5 nm grid"
    }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Contacts, each with pads that meet enclosure and minimum area on their
# own. The letter says which way the longer side of a pad runs.
proc mcon {x y {m1 v}} {
    pad mcon $x $y 0.17 0.17
    if {$m1 eq "v"} {pad m1 $x $y 0.23 0.37} else {pad m1 $x $y 0.37 0.23}
}

proc via1 {x y {m1 h} {m2 v}} {
    pad via1 $x $y 0.26 0.26
    if {$m1 eq "h"} {pad m1 $x $y 0.36 0.26} else {pad m1 $x $y 0.26 0.36}
    if {$m2 eq "v"} {pad m2 $x $y 0.26 0.36} else {pad m2 $x $y 0.36 0.26}
}

proc via2 {x y {m3 {}}} {
    pad via2 $x $y 0.28 0.28
    pad m2 $x $y 0.28 0.38
    if {$m3 eq "pad"} {pad m3 $x $y 0.5 0.5} else {pad m3 $x $y 0.38 0.33}
}

proc via3 {x y {m3 {}} {m4 {}}} {
    pad via3 $x $y 0.32 0.32
    if {$m3 eq "pad"} {pad m3 $x $y 0.5 0.5} else {pad m3 $x $y 0.38 0.38}
    if {$m4 eq "pad"} {pad m4 $x $y 0.5 0.5} else {pad m4 $x $y 0.38 0.38}
}

# Devices
# A device is placed by the centre of its channel. The generator centres
# its cell on the bounding box, which moves the channel when only one gate
# contact is drawn, so the channel is looked up in the new cell first.
# The generator puts each contact column 0.145 um outside its gate, steps
# the fingers by l + 0.29 um and centres the gate contacts 0.275 um (nfet)
# or 0.32 um (pfet) beyond the channel edge. Every device is drawn with
# local interconnect only, and the script adds each contact it needs, so
# that the resistance network of the extraction stays small.

set geometry [dict create]

proc size {group key} {
    global devices
    return [dict get $devices $group $key]
}

proc offset_of {group} {
    return [expr {[size $group l] / 2.0 + 0.145}]
}

proc diffusion_length {group {fingers {}}} {
    if {$fingers eq ""} {set fingers [size $group nf]}
    return [expr {$fingers * ([size $group l] + 0.29) + 0.29}]
}

proc device {instance kind group x y {contacts {topc 1 botc 0}} {fingers {}}} {
    global cell geometry
    set w [size $group w]
    set l [size $group l]
    if {$fingers eq ""} {set fingers [size $group nf]}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8_lvt \
        w $w l $l nf $fingers guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 {*}$contacts]

    load $name
    box values -100000 -100000 100000 100000
    select area [expr {$kind eq "n" ? "nmoslvt" : "pmoslvt"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {($x1 + $x2) % 2 || ($y1 + $y2) % 2} {
        error "$instance: channel centre of $name is off the 5 nm grid"
    }

    load $cell
    set origin_x [expr {[grid $x] - ($x1 + $x2) / 2}]
    set origin_y [expr {[grid $y] - ($y1 + $y2) / 2}]
    set x [expr {[grid $x] * 0.005}]
    set y [expr {[grid $y] * 0.005}]
    box values $origin_x $origin_y $origin_x $origin_y
    getcell $name child 0 0 parent $origin_x $origin_y
    identify $instance
    select clear

    set pitch [expr {$l + 0.29}]
    set left [expr {$x - ($fingers * $l + ($fingers - 1) * 0.29) / 2.0}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [on_grid [expr {$left - 0.145 + $k * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [on_grid [expr {$left + $l / 2.0 + $k * $pitch}]]
    }
    set reach [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    dict set geometry $instance [dict create x $x y $y w $w l $l columns $columns gates $gates \
        top [expr {$y + $reach}] bottom [expr {$y - $reach}] \
        high [expr {$y + $w / 2.0}] low [expr {$y - $w / 2.0}] \
        ends [list [expr {$left - 0.29}] [expr {$left + $fingers * $pitch}]]]
}

proc info_of {instance key} {
    global geometry
    return [dict get $geometry $instance $key]
}

proc column {instance index} {
    return [lindex [info_of $instance columns] $index]
}

proc gate_x {instance {index 0}} {
    return [lindex [info_of $instance gates] $index]
}

# A contact column of local interconnect stops 0.02 um past the channel.
# Extending it on the side of a gate contact would break the li spacing.
proc column_to {instance index y} {
    set x [column $instance $index]
    if {$y > [info_of $instance y]} {
        rect li [expr {$x - 0.085}] [info_of $instance high] [expr {$x + 0.085}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [info_of $instance low]
    }
}

# Tap rings
# Each ring segment is drawn by its own call, as a strip of tap under a
# met1 rail with contacts at the given points only. Every contact is a
# node of the resistance network, so there are few of them, and those of
# an unrailed segment reach the tap but not the rail.

proc tap_segment {kind x1 y1 x2 y2 positions {railed 1}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
    foreach along $positions {
        if {$horizontal} {
            set x [on_grid $along]
            set y [on_grid [expr {($y1 + $y2) / 2.0}]]
            pad li $x $y 0.35 0.17
        } else {
            set x [on_grid [expr {($x1 + $x2) / 2.0}]]
            set y [on_grid $along]
            pad li $x $y 0.17 0.35
        }
        pad $contact $x $y 0.17 0.17
        if {$railed} {pad mcon $x $y 0.17 0.17}
    }
}

cellname rename (UNNAMED) $cell
box values 0 0 0 0

# Column plan
# The two halves are mirror images about x = 0, with the p side (lp, outp,
# dip as the latch source) on the left. The pair itself is symmetric under
# a half turn about its centre, which maps A onto B. Its drains face
# outwards and its sources face the centre gap, which is wide enough for
# the dip and din lines and the go and rst lines to run over field.

set tap 0.41
set unit_gap 0.3
set centre_gap 2.9
set lane 1.0

set pair_length [diffusion_length pair]
set pair_pitch [expr {$pair_length + $unit_gap}]

# Unit centres, position 0 and 5 being the dummies
proc unit_x {position} {
    global centre_gap pair_length pair_pitch
    set side [expr {$position >= 3 ? 1 : -1}]
    set step [expr {$position >= 3 ? $position - 3 : 2 - $position}]
    return [on_grid [expr {$side * ($centre_gap / 2.0 + $pair_length / 2.0 + $step * $pair_pitch)}]]
}

# The input links run over the dummies, clear of the ring and the en line
set dummy_outer [expr {[unit_x 5] + $pair_length / 2.0}]
set link_x [unit_x 5]
set inner_half [on_grid [expr {$dummy_outer + 0.4}]]
set half_width [expr {$inner_half + $tap}]
set edge [expr {-$half_width}]
set ring_x [expr {$inner_half + $tap / 2.0}]

# Row plan, from the bottom

set mirror_w [size mirror_tail w]
set y_mirror_lower [on_grid [expr {$tap + 0.525 + $mirror_w / 2.0}]]
set y_mirror_upper [on_grid [expr {$y_mirror_lower + $mirror_w + 1.1}]]
set y_comb_lower [expr {$y_mirror_lower - $mirror_w / 2.0 - 0.275}]
set y_comb_upper [expr {$y_mirror_upper + $mirror_w / 2.0 + 0.275}]

# Switch stack under the pair, the clk switch on the left and the cut
# switch on the right, sharing tail_a on the axis
set y_stack [on_grid [expr {$y_comb_upper + 0.085 + 0.17 + 0.085 + 0.6}]]
set y_go_jog [expr {$y_stack + 0.9}]
set y_rst_jog [expr {$y_go_jog + 0.72}]

set pair_w [size pair w]
set y_gate_lower [on_grid [expr {$y_rst_jog + 0.6}]]
set y_pair_lower [expr {$y_gate_lower + $pair_w / 2.0 + 0.275}]
set y_centre [expr {$y_pair_lower + $pair_w / 2.0 + 0.75}]
set y_pair_upper [expr {$y_centre + 0.75 + $pair_w / 2.0}]
set y_gate_upper [expr {$y_pair_upper + $pair_w / 2.0 + 0.275}]
set spread 0.4
set y_dip [expr {$y_centre + $spread}]
set y_din [expr {$y_centre - $spread}]
set y_extension 0.5

# Mirror
# Fingers alternate tail_b and tail_s columns, even columns being tail_b.
# The rows have no gate contacts. One sheet of poly between the rows joins
# every gate, and a strip of local interconnect over it joins the tail_b
# columns of both rows. tail_s is joined under the lower row and over the
# upper row. The upper row starts at the same column as the lower one, so
# each of its fingers sits over a finger of the lower row, and the
# resistance extraction merges the nodes of the two fingers that share
# an x coordinate.

set mirror_nf [size mirror_tail nf]
set mirror_lower_nf [expr {($mirror_nf + 1) / 2}]
set mirror_upper_nf [expr {$mirror_nf - $mirror_lower_nf}]
set mirror_upper_x [expr {([diffusion_length mirror_tail $mirror_upper_nf] - [diffusion_length mirror_tail $mirror_lower_nf]) / 2.0}]
device xmirror_tail_a n mirror_tail 0 $y_mirror_lower {topc 0 botc 0} $mirror_lower_nf
device xmirror_tail_b n mirror_tail $mirror_upper_x $y_mirror_upper {topc 0 botc 0} $mirror_upper_nf

set y_mirror_gap [expr {($y_mirror_lower + $y_mirror_upper) / 2.0}]
set comb_left [expr {[column xmirror_tail_a 0] - 0.6}]
foreach {instance y_comb} [list xmirror_tail_a $y_comb_lower xmirror_tail_b $y_comb_upper] {
    set columns [info_of $instance columns]
    for {set k 0} {$k < [llength $columns]} {incr k} {
        column_to $instance $k [expr {$k % 2 ? $y_comb : $y_mirror_gap}]
    }
    hwire li $y_comb $comb_left [lindex $columns [expr {[llength $columns] / 2 * 2 - 1}]]
}
vwire li $comb_left $y_comb_lower $y_comb_upper
set tail_b_reach [lindex [info_of xmirror_tail_a columns] [expr {([llength [info_of xmirror_tail_a columns]] - 1) / 2 * 2}]]
hwire li $y_mirror_gap [column xmirror_tail_a 0] $tail_b_reach

set ibias_left [expr {[gate_x xmirror_tail_a 0] - [size mirror_tail l] / 2.0}]
set ibias_contact [expr {$tail_b_reach + 0.45}]
rect poly $ibias_left [expr {$y_mirror_lower + $mirror_w / 2.0 + 0.075}] \
    [expr {$ibias_contact + 0.2}] [expr {$y_mirror_upper - $mirror_w / 2.0 - 0.075}]

# Bias switches beside the mirror, on the east side
set bias_x [on_grid [expr {[lindex [info_of xmirror_tail_a ends] 1] + 0.6}]]
set tail_en_length [diffusion_length switch_tail_en]
device xsw_tail_en n switch_tail_en [expr {$bias_x + $tail_en_length / 2.0}] $y_mirror_lower {topc 1 botc 0}
set diode_length [diffusion_length mirror_diode]
device xmirror_diode n mirror_diode [expr {$bias_x + $diode_length / 2.0}] \
    [expr {$y_mirror_upper - $mirror_w / 2.0 + [size mirror_diode w] / 2.0}] {topc 0 botc 1}
set diode_en_length [diffusion_length switch_diode_en]
device xsw_diode_en n switch_diode_en [expr {[column xmirror_diode 1] + [offset_of switch_diode_en]}] \
    [expr {[info_of xmirror_diode high] + 0.9}] {topc 1 botc 0}

# Switch stack
device xsw_clk n switch_clk [expr {-[size switch_clk l] / 2.0 - 0.145}] $y_stack {topc 1 botc 0}
device xsw_cut n switch_cut [expr {[size switch_cut l] / 2.0 + 0.145}] $y_stack {topc 1 botc 0}
set y_stack_gate [info_of xsw_clk top]
set y_tail_jog [expr {$y_stack - 0.6}]

# Input pair
# ABBA over BAAB with a dummy at each row end, A being the inp side. Upper
# row gates are contacted on top and lower row gates underneath, so the
# row gap holds only drains, sources and their tracks.

set unit_count {a 0 b 0 dummy 0}
set pair_units {}
foreach {row y swap contacts} [list upper $y_pair_upper 0 {topc 1 botc 0} lower $y_pair_lower 1 {topc 0 botc 1}] {
    for {set position 0} {$position <= 5} {incr position} {
        if {$position == 0 || $position == 5} {
            set kind dummy
        } elseif {($position == 1 || $position == 4) != $swap} {
            set kind a
        } else {
            set kind b
        }
        dict incr unit_count $kind
        set instance [dict get {a xpair_p b xpair_n dummy xpair_dummy} $kind][dict get $unit_count $kind]
        device $instance n pair [unit_x $position] $y $contacts
        lappend pair_units $instance $row $kind $position
    }
}

proc outer_column {instance position} {
    return [column $instance [expr {$position <= 2 ? 0 : 1}]]
}

proc inner_column {instance position} {
    return [column $instance [expr {$position <= 2 ? 1 : 0}]]
}

# Tail: sources joined across the row gap by local interconnect
set tail_reach 0
foreach {instance row kind position} $pair_units {
    if {$kind eq "dummy"} continue
    set x [inner_column $instance $position]
    column_to $instance [expr {$position <= 2 ? 1 : 0}] $y_centre
    set tail_reach [expr {max($tail_reach, abs($x))}]
}
hwire li $y_centre -$tail_reach $tail_reach

# Drain tracks on met2 in the row gap, dip above din. Each drain track
# reaches the far row through a met1 drop beside the drain column, and the
# drops of the two nets sit at mirror positions under the half turn.
set drain_reach 0
foreach {instance row kind position} $pair_units {
    if {$kind eq "dummy"} continue
    set drain_reach [expr {max($drain_reach, abs([outer_column $instance $position]))}]
}
hwire m2 $y_dip -$drain_reach $drain_reach
hwire m2 $y_din -$drain_reach $drain_reach

set drop_shift 0.2
foreach {instance row kind position} $pair_units {
    if {$kind eq "dummy"} continue
    set x [outer_column $instance $position]
    set net [expr {$kind eq "a" ? "dip" : "din"}]
    set y_track [expr {$net eq "dip" ? $y_dip : $y_din}]
    if {$row eq "upper"} {
        set y_end [expr {[info_of $instance low] + 0.25}]
    } else {
        set y_end [expr {[info_of $instance high] - 0.25}]
    }
    set near [expr {($row eq "upper") == ($net eq "dip")}]
    if {$near} {
        set x_line $x
    } else {
        # the dip drop sits outside its column on the left and inside on
        # the right, and din the other way round
        set outward [expr {$x < 0 ? -1 : 1}]
        set sense [expr {($net eq "dip") == ($x < 0) ? 1 : -1}]
        set x_line [expr {$x + $outward * $sense * $drop_shift}]
    }
    via1 $x_line $y_track h h
    vwire m1 $x_line $y_track $y_end
    mcon $x $y_end v
    rect m1 [expr {min($x_line - 0.07, $x - 0.115)}] [expr {$y_end - 0.185}] \
        [expr {max($x_line + 0.07, $x + 0.115)}] [expr {$y_end + 0.185}]
}

# Lines from the drain tracks up to the latch sources, on met3 either side
# of the axis. Both run on down to the lower gate contacts, so that each
# line passes the lower row and its input tracks as it passes the upper
# one, and inp and inn see the same of dip and of din.
via2 -$lane $y_dip
via2 $lane $y_din

# Inputs
# Upper A and lower B gates are joined by met2 tracks over their gate
# contacts, upper B and lower A gates by met1 bridges across the centre
# gap. Each net reaches its link over the dummies through a met2
# extension from its bridge.
set y_gu [info_of xpair_p1 top]
set y_gl [info_of xpair_p3 bottom]
set y_lane_bottom [expr {$y_gl - $y_extension - 0.3}]
set bridge_reach 0
set track_reach 0
foreach {instance row kind position} $pair_units {
    if {$kind eq "dummy"} continue
    set x [gate_x $instance]
    set y [expr {$row eq "upper" ? $y_gu : $y_gl}]
    mcon $x $y h
    if {$position == 1 || $position == 4} {
        via1 $x $y h v
        set track_reach [expr {max($track_reach, abs($x))}]
    } else {
        set bridge_reach [expr {max($bridge_reach, abs($x))}]
    }
}
# The extensions leave their bridges past the buffer columns above them
set extension_x [on_grid [expr {([unit_x 3] + [unit_x 4]) / 2.0}]]
hwire m2 $y_gu -$link_x $track_reach
hwire m2 $y_gl -$track_reach $link_x
hwire m1 $y_gu -$bridge_reach $extension_x
hwire m1 $y_gl -$extension_x $bridge_reach
vwire m1 $extension_x $y_gu [expr {$y_gu + $y_extension}]
vwire m1 -$extension_x $y_gl [expr {$y_gl - $y_extension}]
via1 $extension_x [expr {$y_gu + $y_extension}] v h
via1 -$extension_x [expr {$y_gl - $y_extension}] v h
hwire m2 [expr {$y_gu + $y_extension}] $extension_x $link_x
hwire m2 [expr {$y_gl - $y_extension}] -$link_x -$extension_x
vwire m2 -$link_x [expr {$y_gl - $y_extension}] $y_gu
vwire m2 $link_x $y_gl [expr {$y_gu + $y_extension}]

# Dummies: columns joined in the row gap, gates led out over the outer
# column, both tied to the ring
set dummy_ties {}
foreach {instance row kind position} $pair_units {
    if {$kind ne "dummy"} continue
    set side [expr {$position == 0 ? -1 : 1}]
    column_to $instance 0 $y_centre
    column_to $instance 1 $y_centre
    set y [expr {$row eq "upper" ? $y_gu : $y_gl}]
    set pad_end [expr {[gate_x $instance] + $side * [size pair l] / 2.0}]
    hwire li $y $pad_end [expr {$side * $ring_x}]
    lappend dummy_ties $y
}
foreach side {-1 1} {
    hwire li $y_centre [expr {$side * ([unit_x 5] - $pair_length / 2.0 + 0.145)}] [expr {$side * $ring_x}]
}

# Latch
# The latch nfets take dip and din on their inner columns, straight above
# the lines from the pair. Each latch pfet sits over its nfet and shares
# its drain column with the reset pfet, whose vdd column is shared in turn
# with the buffer pfet.

set latch_gate [expr {$lane + [offset_of latch_n]}]
set trunk_x [expr {$latch_gate + [offset_of latch_n]}]
set reset_gate [expr {$trunk_x + [offset_of reset]}]
set vdd_x [expr {$reset_gate + [offset_of reset]}]
set buffer_gate [expr {$vdd_x + [offset_of buffer_p]}]
set out_x [expr {$buffer_gate + [offset_of buffer_p]}]
set pfet_gate [expr {$trunk_x - [offset_of latch_p]}]
foreach {lower upper} {latch_n latch_p buffer_n buffer_p} {
    if {abs([size $lower l] - [size $upper l]) > 1e-6} {
        error "layout/comparator.tcl stacks $upper over $lower and needs equal lengths"
    }
}

set y_latch [on_grid [expr {$y_gu + 1.5}]]
set y_twist_low [on_grid [expr {$y_latch + 1.55}]]
set y_twist_mid [expr {$y_twist_low + 0.4}]
set y_twist_high [expr {$y_twist_mid + 0.4}]
set y_well [expr {$y_twist_high + 1.3}]
set y_ntap_south [expr {$y_well + 0.18}]
set y_pfet [expr {$y_well + 1.5}]
set y_logic_p [expr {$y_pfet + 2.0}]
set y_ntap_north [expr {$y_logic_p + 1.2}]
set y_well_top [expr {$y_ntap_north + $tap + 0.18}]
set y_logic_n [expr {$y_logic_p + 3.0}]
set y_ptap_north [expr {$y_logic_n + 0.21 + 0.45}]
set y_top [expr {$y_ptap_north + $tap}]
set y_route_p [expr {$y_logic_p + 0.9}]
set y_route_n [expr {$y_logic_n - 1.05}]
set y_out_jog [expr {$y_pfet + 1.0}]
set y_go_tap [expr {$y_logic_p - 0.35}]

foreach side {-1 1} {
    if {$side < 0} {
        lassign {p lp} half node
    } else {
        lassign {n ln} half node
    }
    device xlatch_n$half n latch_n [expr {$side * $latch_gate}] $y_latch {topc 1 botc 0}
    device xbuf_n$half n buffer_n [expr {$side * $buffer_gate}] $y_latch {topc 1 botc 0}
    device xlatch_p$half p latch_p [expr {$side * $pfet_gate}] $y_pfet {topc 0 botc 1}
    device xreset_$node p reset [expr {$side * $reset_gate}] $y_pfet {topc 1 botc 0}
    device xbuf_p$half p buffer_p [expr {$side * $buffer_gate}] $y_pfet {topc 0 botc 1}

    # latch source from the line of the pair
    set x [expr {$side * $lane}]
    set y [expr {$y_latch - 0.25}]
    mcon $x $y v
    via1 $x $y v v
    via2 $x $y
    vwire m3 $x $y_lane_bottom $y

    # trunk of the latch node and the buffer gate line, both on met2
    set x [expr {$side * $trunk_x}]
    mcon $x [expr {$y_latch + 0.2}] v
    via1 $x [expr {$y_latch + 0.2}] v v
    mcon $x $y_pfet v
    via1 $x $y_pfet v v
    vwire m2 $x [expr {$y_latch + 0.2}] $y_pfet
    set x [expr {$side * $buffer_gate}]
    mcon $x [info_of xbuf_n$half top] h
    via1 $x [info_of xbuf_n$half top] h v
    mcon $x [info_of xbuf_p$half bottom] h
    via1 $x [info_of xbuf_p$half bottom] h v
    vwire m2 $x [info_of xbuf_n$half top] [info_of xbuf_p$half bottom]

    # cross-coupled gate line on met3, from the nfet gate to the pfet gate
    set x [expr {$side * $latch_gate}]
    set y_low [info_of xlatch_n$half top]
    set y_high [info_of xlatch_p$half bottom]
    mcon $x $y_low h
    via1 $x $y_low h v
    via2 $x $y_low
    mcon $x $y_high h
    via1 $x $y_high h v
    via2 $x $y_high
    vwire m3 $x $y_low $y_high

    # buffer output, up to the NOR gates
    set x [expr {$side * $out_x}]
    mcon $x $y_latch v
    via1 $x $y_latch v v
    mcon $x $y_pfet v
    via1 $x $y_pfet v v
    vwire m2 $x $y_latch $y_out_jog

    # vdd of the latch, reset and buffer pfets down to the n-tap rail
    foreach x [list [expr {$side * $lane}] [expr {$side * $vdd_x}]] {
        mcon $x $y_pfet v
        vwire m1 $x $y_ntap_south $y_pfet
    }

    # vss of the buffer nfet out to the ring
    column_to xbuf_n$half [expr {$side < 0 ? 1 : 0}] [expr {$y_latch - 0.5}]
    hwire li [expr {$y_latch - 0.5}] [expr {$side * $vdd_x}] [expr {$side * $ring_x}]
}

# Crossing of the latch nodes
# lp runs on the lower track left of the axis and on the upper track right
# of it, ln the other way round, so the two nets are mirror images except
# at the twist on the axis, where lp jumps on met1 under ln. The met1 side
# of a crossing sees more of the substrate, so a dummy crossing under the
# lower track puts ln on met1 under lp in the same shape, flipped.
set twist 0.3
hwire m2 $y_twist_low -$buffer_gate -$twist
hwire m2 $y_twist_low $twist $buffer_gate
hwire m2 $y_twist_high $twist $latch_gate
hwire m2 $y_twist_high -$latch_gate -$twist
via2 $latch_gate $y_twist_high
via2 -$latch_gate $y_twist_high
via1 -$twist $y_twist_low h h
via1 $twist $y_twist_high h h
vwire m1 -$twist $y_twist_low $y_twist_mid
hwire m1 $y_twist_mid -$twist $twist
vwire m1 $twist $y_twist_mid $y_twist_high
vwire m2 $twist $y_twist_low $y_twist_mid
hwire m2 $y_twist_mid -$twist $twist
vwire m2 -$twist $y_twist_mid $y_twist_high

set y_dummy_mid [expr {$y_twist_low - 0.4}]
set y_dummy_low [expr {$y_twist_low - 0.8}]
via1 $twist $y_twist_low h h
vwire m1 $twist $y_twist_low $y_dummy_mid
hwire m1 $y_dummy_mid $twist -$twist
vwire m1 -$twist $y_dummy_mid $y_dummy_low
via1 -$twist $y_dummy_low h h
vwire m2 -$twist $y_twist_low $y_dummy_mid
hwire m2 $y_dummy_mid -$twist $twist
vwire m2 $twist $y_dummy_mid $y_dummy_low

# Logic band
# The NOR sits on the axis, its pfets in the upper row of the n-well and
# its nfets above the well, so that go leaves on the axis. The reset
# driver (NAND of clk and en, then an inverter) sits east of it.

set nor_p_gate [expr {0.3 + [offset_of nor_p]}]
set nor_n_gate [offset_of nor_n]
set nor_vdd_x [expr {$nor_p_gate + [offset_of nor_p]}]

# Short gate contacts on the NOR pfets keep outp and outn clear of the
# outer columns, vdd on one side and go on the other.
device xnor_p1 p nor_p -$nor_p_gate $y_logic_p {topc 1 botc 0 polycov 30}
device xnor_p2 p nor_p $nor_p_gate $y_logic_p {topc 1 botc 0 polycov 30}
device xnor_n1 n nor_n -$nor_n_gate $y_logic_n {topc 0 botc 1}
device xnor_n2 n nor_n $nor_n_gate $y_logic_n {topc 0 botc 1}
hwire li $y_logic_p [column xnor_p1 1] [column xnor_p2 0]

# Buffer outputs to the NOR gates
set nor_n_contact [expr {$nor_n_gate + [size nor_n l] / 2.0 - 0.085}]
foreach side {-1 1} half {1 2} {
    set x [expr {$side * $nor_p_gate}]
    hwire m2 $y_out_jog [expr {$side * $out_x}] $x
    vwire m2 [expr {$side * $out_x}] $y_pfet $y_out_jog
    set y_pad [info_of xnor_p$half top]
    mcon $x $y_pad h
    via1 $x $y_pad h v
    vwire m2 $x $y_out_jog $y_route_n
    set x_n [expr {$side * $nor_n_contact}]
    hwire m2 $y_route_n $x $x_n
    set y_pad [info_of xnor_n$half bottom]
    vwire m2 $x_n $y_route_n $y_pad
    mcon $x_n $y_pad h
    via1 $x_n $y_pad h v
}

# go: from the NOR nfets on the axis down to the cut switch, tapped by the
# series NOR pfet east of the axis. A dummy stub west of the axis keeps
# the tap symmetric.
set y_go_top [expr {$y_logic_n + 0.1}]
mcon 0 $y_go_top v
via1 0 $y_go_top v v
via2 0 $y_go_top pad
via3 0 $y_go_top pad
vwire m4 0 $y_go_jog $y_go_top
via3 0 $y_go_tap pad pad
via2 0 $y_go_tap pad
via1 0 $y_go_tap h h
hwire m1 $y_go_tap [expr {-$nor_vdd_x + 0.3}] $nor_vdd_x
vwire m1 $nor_vdd_x $y_go_tap $y_logic_p 0.23
mcon $nor_vdd_x $y_logic_p v

# vdd of the first NOR pfet, up to the rail. The strap steps out first
# because it would otherwise run along the end of the outp gate contact,
# which nothing on the outn side matches.
set nor_vdd_strap [expr {$nor_vdd_x + 0.6}]
mcon -$nor_vdd_x $y_logic_p h
hwire m1 $y_logic_p -$nor_vdd_x -$nor_vdd_strap
vwire m1 -$nor_vdd_strap $y_logic_p $y_ntap_north

# Reset driver
set x0 [on_grid [expr {$out_x + 0.65}]]
set logic_p {}
lappend logic_p xrst_p reset_driver_p xnand_p2 enable_nand_p xnand_p1 enable_nand_p
set x [expr {$x0 - 0.145}]
foreach {instance group} $logic_p {
    set length [diffusion_length $group]
    device $instance p $group [expr {$x + $length / 2.0}] $y_logic_p {topc 1 botc 0}
    set x [expr {$x + $length - 0.29}]
}
foreach {instance group pfet} {xrst_n reset_driver_n xrst_p xnand_n2 enable_nand_n xnand_p2 xnand_n1 enable_nand_n xnand_p1} {
    device $instance n $group [gate_x $pfet] $y_logic_n {topc 0 botc 1}
}
hwire li $y_logic_n [column xnand_n2 1] [column xnand_n1 0]

# rst_b, en and clk gates of both rows on met2 verticals
set rst_b_x [expr {[gate_x xrst_p] + 0.09}]
set clk_x [expr {[gate_x xnand_p1] - 0.09}]
set en_x [gate_x xnand_p2]
foreach {x pfet nfet} [list $rst_b_x xrst_p xrst_n $en_x xnand_p2 xnand_n2 $clk_x xnand_p1 xnand_n1] {
    mcon $x [info_of $pfet top] h
    via1 $x [info_of $pfet top] h v
    mcon $x [info_of $nfet bottom] h
    via1 $x [info_of $nfet bottom] h v
    vwire m2 $x [info_of $pfet top] [info_of $nfet bottom]
}

# rst_b drains
set x [column xnand_p2 1]
mcon $x $y_logic_p v
via1 $x $y_logic_p v v
vwire m2 $x $y_logic_p $y_route_p
via2 $x $y_route_p
via2 $rst_b_x $y_route_p
hwire m3 $y_route_p $rst_b_x $x
set x [column xnand_n1 1]
mcon $x $y_logic_n v
vwire m1 $x $y_route_n $y_logic_n
hwire m1 $y_route_n $rst_b_x $x
via1 $rst_b_x $y_route_n h v

# rst: inverter outputs, down to the reset gates and the clk switch. The
# branch west of the axis mirrors the one east of it.
set rst_x [column xrst_p 0]
set y_rst [info_of xreset_lp top]
hwire m3 $y_rst -$rst_x $rst_x
foreach side {-1 1} {
    set x [expr {$side * $reset_gate}]
    mcon $x $y_rst h
    via1 $x $y_rst h v
    via2 $x $y_rst
}
via2 $rst_x $y_rst
vwire m2 $rst_x $y_rst $y_route_n
via2 -$rst_x $y_rst
vwire m2 -$rst_x $y_rst $y_route_n
mcon $rst_x $y_logic_p v
via1 $rst_x $y_logic_p v v
set x [column xrst_n 0]
hwire m2 $y_route_n $rst_x $x
vwire m2 $x $y_route_n $y_logic_n
mcon $x $y_logic_n v
via1 $x $y_logic_n v v
vwire m3 0 $y_rst_jog $y_rst

# en: to the NAND and along the east ring down to the bias switches
set en_ring_x $ring_x
via2 $en_x $y_route_n
hwire m3 $y_route_n $en_x $en_ring_x
vwire m3 $en_ring_x [info_of xsw_tail_en top] $y_route_n

# vdd of the driver pfets, up to the rail
foreach x [list [column xrst_p 1] [column xnand_p1 1]] {
    mcon $x $y_logic_p v
    vwire m1 $x $y_logic_p $y_ntap_north
}

# Switch stack wiring
# tail comes down the axis on local interconnect, with a stub above the
# dip track so that the axis line crosses both drain tracks. It enters the
# clk switch from below, because the gate contacts fill the top side.
set stack_contact [expr {[gate_x xsw_cut] + [size switch_cut l] / 2.0 - 0.085}]
vwire li 0 $y_go_jog [expr {$y_dip + 0.3}]
hwire li $y_go_jog -1.0 0
vwire li -1.0 $y_tail_jog $y_go_jog
hwire li $y_tail_jog -1.0 [column xsw_clk 0]
column_to xsw_clk 0 $y_tail_jog
mcon [column xsw_cut 1] $y_stack v
vwire m1 [column xsw_cut 1] $y_mirror_gap $y_stack
mcon [column xsw_cut 1] $y_mirror_gap v

via2 0 $y_rst_jog
via1 0 $y_rst_jog h v
hwire m1 $y_rst_jog -$stack_contact 0
vwire m1 -$stack_contact $y_stack_gate $y_rst_jog
mcon -$stack_contact $y_stack_gate h
via3 0 $y_go_jog pad
via2 0 $y_go_jog
via1 0 $y_go_jog h v
hwire m1 $y_go_jog 0 $stack_contact
vwire m1 $stack_contact $y_stack_gate $y_go_jog
mcon $stack_contact $y_stack_gate h

# tail_s reaches the tail enable switch along the lower comb
column_to xsw_tail_en 0 $y_comb_lower
hwire li $y_comb_lower $comb_left [column xsw_tail_en 0]

# ibias: one poly contact on the gate sheet, local interconnect to the
# diode gate, and the diode drain round over the top of the diode
set y_diode_over [expr {[info_of xmirror_diode high] + 0.3}]
set diode_return [expr {[column xmirror_diode 0] - 0.5}]
set y_ibias [info_of xmirror_diode bottom]
pad pc $ibias_contact $y_ibias 0.17 0.17
pad li $ibias_contact $y_ibias 0.35 0.17
hwire li $y_ibias $ibias_contact [gate_x xmirror_diode]
column_to xmirror_diode 0 $y_diode_over
hwire li $y_diode_over $diode_return [column xmirror_diode 0]
vwire li $diode_return $y_ibias $y_diode_over
set ibias_pin_y [expr {$y_diode_over - 0.35}]
mcon $diode_return $ibias_pin_y v

# diode_s
vwire li [column xmirror_diode 1] [info_of xmirror_diode high] [info_of xsw_diode_en low]

# en at the bias switches
foreach instance {xsw_tail_en xsw_diode_en} {
    set x [expr {[gate_x $instance] + [info_of $instance l] / 2.0 - 0.085}]
    set y [info_of $instance top]
    mcon $x $y h
    via1 $x $y h v
    via2 $x $y
    hwire m3 $y $x $en_ring_x
}

# Supply ties
# Sources and dummies reach the met1 rail of the nearest ring on local
# interconnect and one mcon. Tap contacts are kept to the few that the tap
# distance needs, because each one is a node of the substrate network.

proc rail_tie {x y} {
    pad li $x $y 0.17 0.35
    pad mcon $x $y 0.17 0.17
}

foreach side {-1 1} {
    foreach y [concat $dummy_ties [list $y_centre [expr {$y_latch - 0.5}]]] {
        rail_tie [expr {$side * $ring_x}] $y
    }
}

column_to xsw_tail_en 1 [expr {$y_mirror_lower + 0.3}]
hwire li [expr {$y_mirror_lower + 0.3}] [column xsw_tail_en 1] $ring_x
rail_tie $ring_x [expr {$y_mirror_lower + 0.3}]
hwire li [info_of xsw_diode_en y] [column xsw_diode_en 1] $ring_x
rail_tie $ring_x [info_of xsw_diode_en y]

set y_ptap_centre [expr {$y_ptap_north + $tap / 2.0}]
foreach {instance index} {xnor_n1 0 xnor_n2 1 xrst_n 1 xnand_n2 0} {
    column_to $instance $index $y_ptap_centre
    rail_tie [column $instance $index] $y_ptap_centre
}

# Substrate contact between the pair and the latch
# The ring sides are more than 15 um from the devices on the axis, and the
# n-well keeps the north side out of reach, so the latch nfets and the
# inner pair units are held to the tap distance by this contact.
set y_island [expr {($y_gu + $y_latch - 0.5) / 2.0}]
pad psd 0 $y_island 0.41 0.5
pad psc 0 $y_island 0.17 0.17
pad li 0 $y_island 0.17 0.35

# P-tap ring around the whole cell
# The ring also encloses the n-well, because the NOR and driver nfets sit
# above it.
set ptap_top $y_top

# ptap south
tap_segment p $edge 0 $half_width $tap [list [expr {-0.5 * $half_width}] [expr {0.5 * $half_width}]]
# ptap north
tap_segment p $edge $y_ptap_north $half_width $ptap_top [list -4.0 4.0] 0
# ptap west
tap_segment p $edge 0 [expr {$edge + $tap}] $ptap_top [list [expr {$y_centre + 0.9}]] 0
# ptap east
tap_segment p [expr {$half_width - $tap}] 0 $half_width $ptap_top [list [expr {$y_centre + 0.9}]] 0

# N-well and n-tap ring around the pfets
set well_half [expr {$inner_half - 0.4}]
set ntap_half [expr {$well_half - 0.18}]
set ntap_top [expr {$y_ntap_north + $tap}]
rect nwell -$well_half $y_well $well_half $y_well_top
set ntap_points [list [expr {-0.5 * $ntap_half}] [expr {0.5 * $ntap_half}]]
set y_ntap_middle [expr {($y_ntap_south + $ntap_top) / 2.0}]

# ntap south
tap_segment n -$ntap_half $y_ntap_south $ntap_half [expr {$y_ntap_south + $tap}] $ntap_points
# ntap north
tap_segment n -$ntap_half $y_ntap_north $ntap_half $ntap_top [list 0] 0
# ntap west
tap_segment n -$ntap_half $y_ntap_south [expr {-$ntap_half + $tap}] $ntap_top [list $y_ntap_middle] 0
# ntap east
tap_segment n [expr {$ntap_half - $tap}] $y_ntap_south $ntap_half $ntap_top [list $y_ntap_middle] 0

# Ports
proc pin {name class use layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
    port class $class
    port use $use
}

pin vss inout ground m1 -1 0 1 $tap
pin vdd inout power m1 -8 $y_ntap_north -6 $ntap_top
pin clk input signal m2 [expr {$clk_x - 0.07}] $y_route_p [expr {$clk_x + 0.07}] [expr {$y_route_p + 0.5}]
pin en input signal m3 [expr {$en_ring_x - 0.15}] $y_centre [expr {$en_ring_x + 0.15}] [expr {$y_centre + 1.0}]
pin ibias input signal m1 [expr {$diode_return - 0.115}] [expr {$ibias_pin_y - 0.185}] \
    [expr {$diode_return + 0.115}] [expr {$ibias_pin_y + 0.185}]
pin inp input signal m2 [expr {-$link_x - 0.07}] $y_centre [expr {-$link_x + 0.07}] [expr {$y_centre + 1.0}]
pin inn input signal m2 [expr {$link_x - 0.07}] $y_centre [expr {$link_x + 0.07}] [expr {$y_centre + 1.0}]
pin outp output signal m2 [expr {-$out_x - 0.07}] $y_twist_low [expr {-$out_x + 0.07}] $y_twist_high
pin outn output signal m2 [expr {$out_x - 0.07}] $y_twist_low [expr {$out_x + 0.07}] $y_twist_high

# Boundary
# Magic grows the p+ implant 0.125 um past the p-tap ring, so the cell
# boundary is set that far out on every side to keep the LEF size equal
# to the GDS extent.
set implant 0.125
select top cell
lassign [box values] x1 y1 x2 y2
set x1 [expr {$x1 - [grid $implant]}]
set x2 [expr {$x2 + [grid $implant]}]
set y1 [expr {$y1 - [grid $implant]}]
set y2 [expr {$y2 + [grid $implant]}]
property FIXED_BBOX "$x1 $y1 $x2 $y2"
puts [format "%s: %.3f x %.3f um, %.1f um2" $cell [expr {($x2 - $x1) * 0.005}] \
    [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]

file mkdir [file dirname $gds_file] [file dirname $lef_file]
gds write $gds_file
lef write $lef_file
quit -noprompt
