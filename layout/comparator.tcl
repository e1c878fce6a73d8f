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
set units [dict get $devices pair units]
if {$units % 2} {
    error "layout/comparator.tcl needs an even number of pair units"
}
if {[dict get $devices pair w] < 1.8} {
    error "layout/comparator.tcl needs pair fingers of 1.8 um or wider for three tracks over them"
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

# A short wire between two vias is drawn as wide as the via pads, because
# the step from pad to wire would otherwise leave a notch.
proc hwire {layer y x1 x2 {width 0.3}} {
    if {$layer eq "m2" && abs($x2 - $x1) < 0.6} {set width 0.38}
    set y [on_grid $y]
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    if {$layer eq "m3" && abs($y2 - $y1) < 0.7} {set width 0.38}
    set x [on_grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Pads as in the PDK's via procedures: met1 stretched along x, met2 along y
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Vias of one net that land close together on a track get their met3 pads
# joined, so no gap narrower than the met3 spacing is left between them.
proc track_vias {y xs} {
    set xs [lsort -real -unique [lmap x $xs {on_grid $x}]]
    foreach x $xs {
        via2 $x $y
    }
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < 0.7} {
            rect m3 [expr {$left - 0.19}] [expr {$y - 0.165}] [expr {$right + 0.19}] [expr {$y + 0.165}]
        }
    }
}

# Devices
# A device is placed by the centre of its channel. The generator centres
# its cell on the bounding box, which moves the channel when only one gate
# contact is drawn, so the channel is looked up in the new cell first.
# The generator puts each contact column 0.145 um outside its gate, steps
# the fingers by l + 0.29 um and centres the gate contacts 0.275 um (nfet)
# or 0.32 um (pfet) beyond the channel edge.

set geometry [dict create]

proc size {group key} {
    global devices
    return [dict get $devices $group $key]
}

proc widest {args} {
    return [tcl::mathfunc::max {*}[lmap group $args {size $group w}]]
}

proc diffusion_length {group {fingers {}}} {
    if {$fingers eq ""} {set fingers [size $group nf]}
    return [expr {$fingers * ([size $group l] + 0.29) + 0.29}]
}

proc device {instance kind group x y {contacts {topc 1 botc 1}} {fingers {}}} {
    global cell geometry
    set w [size $group w]
    set l [size $group l]
    if {$fingers eq ""} {set fingers [size $group nf]}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8_lvt \
        w $w l $l nf $fingers guard 0 {*}$contacts]

    load $name
    box values -100000 -100000 100000 100000
    select area [expr {$kind eq "n" ? "nmoslvt" : "pmoslvt"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear

    load $cell
    set origin_x [expr {[grid $x] - ($x1 + $x2) / 2}]
    set origin_y [expr {[grid $y] - ($y1 + $y2) / 2}]
    set x [expr {($origin_x + ($x1 + $x2) / 2.0) * 0.005}]
    set y [expr {($origin_y + ($y1 + $y2) / 2.0) * 0.005}]
    box values $origin_x $origin_y $origin_x $origin_y
    getcell $name child 0 0 parent $origin_x $origin_y
    identify $instance
    select clear

    set pitch [expr {$l + 0.29}]
    set left [expr {$x - ($fingers * $l + ($fingers - 1) * 0.29) / 2.0}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$left - 0.145 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$left + $l / 2.0 + $k * $pitch}]
    }
    set reach [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    dict set geometry $instance [dict create y $y l $l columns $columns gates $gates \
        top [expr {$y + $reach}] bottom [expr {$y - $reach}] \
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

# Join the gate contacts on one side of a multi-finger device
proc gate_strap {instance side {reach {}}} {
    set y [info_of $instance $side]
    set l [info_of $instance l]
    set first [expr {[gate_x $instance 0] - $l / 2.0 + 0.02}]
    set last [expr {[gate_x $instance end] + $l / 2.0 - 0.02}]
    foreach x $reach {
        set first [expr {min($first, $x)}]
        set last [expr {max($last, $x)}]
    }
    rect m1 $first [expr {$y - 0.115}] $last [expr {$y + 0.115}]
}

# A gate via on the bottom contact is moved off the gate centre, towards
# the source, until its met3 clears the drain line beside it. The contact
# is stretched on met1 when the via leaves it.
proc gate_offset {group {least 0.1} {clear 0.745}} {
    return [expr {max($least, $clear - [size $group l] / 2.0 - 0.145)}]
}

proc gate_via {instance x {side bottom}} {
    set y [info_of $instance $side]
    hwire m1 $y [gate_x $instance] $x 0.23
    via12 $x $y
}

# Run a source strip on met1 to a ring edge
proc strip_to {instance index y} {
    set x [column $instance $index]
    rect m1 [expr {$x - 0.115}] [info_of $instance y] [expr {$x + 0.115}] $y
}

# Tap rings
# Each ring segment is drawn by its own call. The contacts of the vertical
# segments stop short of the corners.

proc tap_segment {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect li $x1 [expr {$y - 0.155}] $x2 [expr {$y + 0.155}]
        rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.75}] [expr {$x + 0.085}] [expr {$y2 - 0.75}]
        rect li [expr {$x - 0.155}] $y1 [expr {$x + 0.155}] $y2
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.75}] [expr {$x + 0.085}] [expr {$y2 - 0.75}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

cellname rename (UNNAMED) $cell
box values 0 0 0 0

# Column plan
# The two halves are mirror images about x = 0, inp side on the left.
# The NOR pfets fix the columns of go and clk, the switches and the latch
# row line up on them, and every other column follows from the sizes.

set tap 0.41
set ring_space 0.35
set pitch 0.65
set nor_gap 0.3
set pair_gap 0.3
set device_gap 0.6

set nor_p_length [diffusion_length nor_p]
set go_x [expr {$nor_gap / 2.0 + $nor_p_length - 0.145}]
set clk_x [expr {-$go_x}]
set tail_x [expr {$clk_x - 0.65}]
set tail_b_x [expr {-$tail_x}]
set tail_s_x [expr {$tail_x - 0.7}]

set nor_n_length [diffusion_length nor_n]
set nor_n_x [expr {-$go_x - $nor_n_length / 2.0 + 0.145}]
set nor_gate_x [expr {-$go_x - $nor_n_length + 0.29 - 0.45}]
set latch_length [diffusion_length latch_n]
set latch_x [expr {$nor_gate_x - 0.7 - $latch_length / 2.0 + 0.145}]
set dip_x [expr {$latch_x - $latch_length / 2.0 + 0.145}]
set din_x [expr {-$dip_x}]

# xlatch_pp shares the drain column of xlatch_np
set latch_drain_x [expr {$latch_x + $latch_length / 2.0 - 0.145}]
set latch_p_length [diffusion_length latch_p]
set latch_p_x [expr {$latch_drain_x - $latch_p_length / 2.0 + 0.145}]

# xbuf_np's gate and xreset_lp's drain share this column
set node_x [expr {min($dip_x, $latch_p_x - $latch_p_length / 2.0 + 0.145) - $device_gap - 0.29}]
set buffer_n_length [diffusion_length buffer_n]
set buffer_n_x [expr {$node_x - $buffer_n_length / 2.0 + 0.145}]
set reset_length [diffusion_length reset]
set reset_node_x [expr {$node_x - $reset_length / 2.0 + 0.145}]
set reset_drain_x [expr {$reset_node_x - $reset_length - $device_gap}]
set reset_drain_column [expr {$reset_drain_x - $reset_length / 2.0 + 0.145}]
set buffer_p_length [diffusion_length buffer_p]
set buffer_p_x [expr {$reset_drain_x - $reset_length / 2.0 - $device_gap - $buffer_p_length / 2.0}]
set nor_p_x [expr {$nor_gap / 2.0 + $nor_p_length / 2.0}]

set pair_length [diffusion_length pair]
set pair_pitch [expr {$pair_length + $pair_gap}]
set pair_columns [expr {$units + 2}]

set mirror_nf [size mirror_tail nf]
set mirror_nf_lower [expr {($mirror_nf + 1) / 2}]
set mirror_nf_upper [expr {$mirror_nf - $mirror_nf_lower}]
set mirror_length [diffusion_length mirror_tail $mirror_nf_lower]
set diode_length [diffusion_length mirror_diode]
set diode_en_length [diffusion_length switch_diode_en]
set tail_en_length [diffusion_length switch_tail_en]

set device_half [tcl::mathfunc::max \
    [expr {($pair_columns * $pair_pitch - $pair_gap) / 2.0}] \
    [expr {-$buffer_p_x + $buffer_p_length / 2.0 + 0.18}] \
    [expr {($mirror_length + 1.0 + $diode_length - 0.145 + $pair_gap + $diode_en_length) / 2.0}] \
    [expr {-$tail_s_x + 0.7 + $tail_en_length}]]
set device_half [expr {ceil($device_half / 0.01 - 1e-6) * 0.01}]
set inner_half [expr {$device_half + $ring_space}]
set half_width [expr {$inner_half + $tap}]
set edge [expr {-$half_width}]

set diode_x [expr {$device_half - $diode_en_length - $pair_gap - $diode_length / 2.0}]
set spine_x [expr {$diode_x - $diode_length / 2.0 + 0.145}]
set mirror_right [expr {$spine_x - 0.5}]
set mirror_upper_left [expr {$mirror_right - [diffusion_length mirror_tail $mirror_nf_upper]}]
set tail_en_right [expr {-$device_half + $tail_en_length}]

# Row plan, from the bottom

set pair_w [size pair w]
set mirror_w [size mirror_tail w]
set tail_w [widest switch_clk switch_cut]
set enable_w [widest switch_tail_en switch_diode_en]
set pair_reach [expr {$pair_w / 2.0 + 0.275}]
set y_mirror_lower [expr {$tap + 0.3 + $mirror_w / 2.0 + 0.44}]
set y_mirror_upper [expr {$y_mirror_lower + $mirror_w + 0.88 + 0.22}]
set y_switch [expr {max($y_mirror_upper + $mirror_w / 2.0 + 0.65 + $tail_w / 2.0 + 0.23, \
    $y_mirror_upper + $mirror_w / 4.0 + 0.58 + $enable_w / 2.0 + 0.275)}]
if {$mirror_nf_upper > 0 && $tail_en_right + 0.6 > $mirror_upper_left} {
    set y_switch [expr {max($y_switch, $y_mirror_upper + $mirror_w / 2.0 + 0.65 + $enable_w / 2.0 + 0.44 + 0.2)}]
}
set switch_top [expr {max([widest switch_tail_en switch_diode_en mirror_diode] / 2.0 + 0.13, $tail_w / 2.0 + 0.44)}]
set y_pair_lower [expr {$y_switch + $switch_top + 0.25 + $pair_w / 2.0 + 0.44}]
set y_pair_upper [expr {$y_pair_lower + $pair_w + 0.88 + 0.32}]
set y_latch [expr {$y_pair_upper + max($pair_reach + [widest buffer_n nor_n] / 2.0 + 0.275 + 0.6, \
    $pair_w / 2.0 + 0.44 + 0.21 + [size latch_n w] / 2.0 + 0.13 + 0.1)}]
set latch_reach [expr {max([size latch_n w] / 2.0 + 0.275, [widest buffer_n nor_n] / 2.0)}]
set y_ptap_north [expr {$y_latch + $latch_reach + 0.085 + 0.25}]
set y_well [expr {$y_ptap_north + $tap + 0.13}]
set y_ntap_south [expr {$y_well + 0.18}]

# Channel tracks between the latch row and the pfet row, on met2 over the
# two rings
set t_out [expr {$y_latch + $latch_reach + 0.19 + 0.14 + 0.15}]
set t_lp [expr {$t_out + $pitch}]
set t_ln [expr {$t_out + 2 * $pitch}]
set t_clk [expr {$t_out + 3 * $pitch}]

set pfet_w [widest nor_p latch_p reset buffer_p]
set y_pfet [expr {$t_clk + 0.19 + 0.16 + 0.18 + $pfet_w / 2.0 + 0.32}]
set y_ntap_north [expr {$y_pfet + $pfet_w / 2.0 + 0.29}]
set y_top [expr {$y_ntap_north + $tap + 0.18}]

# Input pair
# ABBA over BAAB with a dummy at each row end, A being the inp side. More
# units repeat ABBA along the row. Drains face outwards and sources face
# the centre line.

set pair_rows [list upper $y_pair_upper 0 lower $y_pair_lower 1]
set unit_count {a 0 b 0 dummy 0}
set pair_units {}
foreach {row y swap} $pair_rows {
    for {set position 0} {$position < $pair_columns} {incr position} {
        set x [expr {($position - ($pair_columns - 1) / 2.0) * $pair_pitch}]
        if {$position == 0 || $position == $pair_columns - 1} {
            set kind dummy
        } elseif {(($position - 1) % 4 == 0 || ($position - 1) % 4 == 3) != $swap} {
            set kind a
        } else {
            set kind b
        }
        dict incr unit_count $kind
        set instance [dict get {a xpair_p b xpair_n dummy xpair_dummy} $kind][dict get $unit_count $kind]
        device $instance n pair $x $y
        lappend pair_units $instance $row $kind $position
    }
}

set spread [expr {min(0.6, $pair_w / 2.0 - 0.4)}]
set track_y [dict create \
    upper [dict create inp [expr {$y_pair_upper + $pair_reach}] dip [expr {$y_pair_upper + $spread}] \
        tail $y_pair_upper din [expr {$y_pair_upper - $spread}] inn [expr {$y_pair_upper - $pair_reach}]] \
    lower [dict create inp [expr {$y_pair_lower + $pair_reach}] din [expr {$y_pair_lower + $spread}] \
        tail $y_pair_lower dip [expr {$y_pair_lower - $spread}] inn [expr {$y_pair_lower - $pair_reach}]]]

# Dummies: one met1 plate over the whole device, tied to the ring
foreach {instance row kind position} $pair_units {
    if {$kind ne "dummy"} continue
    lassign [info_of $instance ends] left right
    set y [info_of $instance y]
    rect m1 [expr {$left + 0.03}] [expr {[info_of $instance bottom] - 0.115}] \
        [expr {$right - 0.03}] [expr {[info_of $instance top] + 0.115}]
    if {$position == 0} {
        rect m1 [expr {-$inner_half}] [expr {$y - 0.5}] [expr {$left + 0.1}] [expr {$y + 0.5}]
    } else {
        rect m1 [expr {$right - 0.1}] [expr {$y - 0.5}] $inner_half [expr {$y + 0.5}]
    }
}

# Pair tracks
# The drain and tail tracks span every active unit, so dip and din see the
# same track length. The drain tracks swap between the rows.
set active [expr {($pair_columns - 3) / 2.0 * $pair_pitch + $pair_length / 2.0 - 0.145}]
set span [expr {max($active, -$reset_drain_column)}]
set last_gate 0
foreach {instance row kind position} $pair_units {
    if {$kind ne "dummy"} {set last_gate [expr {max($last_gate, [gate_x $instance end])}]}
}
foreach row {upper lower} {
    set tracks [dict get $track_y $row]
    foreach {instance unit_row kind position} $pair_units {
        if {$unit_row ne $row || $kind eq "dummy"} continue
        set columns [info_of $instance columns]
        set count [llength $columns]
        set drain [expr {$kind eq "a" ? "dip" : "din"}]
        for {set k 0} {$k < $count} {incr k} {
            set outward [expr {$position < $pair_columns / 2 ? $k : $count - 1 - $k}]
            via1 [lindex $columns $k] [dict get $tracks [expr {$outward % 2 ? "tail" : $drain}]]
        }
        foreach x [info_of $instance gates] {
            via1 $x [dict get $tracks [expr {$kind eq "a" ? "inp" : "inn"}]]
        }
    }
    foreach net {dip tail din} {
        hwire m2 [dict get $tracks $net] -$span $span
    }
    hwire m2 [dict get $tracks inp] [expr {$edge + 0.15}] $last_gate
    hwire m2 [dict get $tracks inn] -$last_gate [expr {-$edge - 0.15}]
}
vwire m2 [expr {$edge + 0.15}] [dict get $track_y lower inp] [dict get $track_y upper inp]
vwire m2 [expr {-$edge - 0.15}] [dict get $track_y lower inn] [dict get $track_y upper inn]

# Switch row
# The tail switches sit on the clk and go columns with tail_a strapped
# between them. The enable switches and the bias diode sit at the ends.

device xsw_clk n switch_clk $clk_x $y_switch {topc 1 botc 0}
device xsw_cut n switch_cut $go_x $y_switch {topc 1 botc 0}
hwire m1 $y_switch [column xsw_clk end] [column xsw_cut 0] 0.23
via12 $clk_x [info_of xsw_clk top]
via12 $go_x [info_of xsw_cut top]

# The jogs sit a little low to keep clear of the gate via above
set y_jog [expr {$y_switch - 0.06}]
via1 [column xsw_clk 0] $y_jog
hwire m2 $y_jog [column xsw_clk 0] $tail_x
via2 $tail_x $y_jog
via1 [column xsw_cut end] $y_jog
hwire m2 $y_jog [column xsw_cut end] $tail_b_x
via2 $tail_b_x $y_jog

device xsw_tail_en n switch_tail_en [expr {-$device_half + $tail_en_length / 2.0}] $y_switch {topc 0 botc 1}
rect m1 [expr {-$inner_half}] [expr {$y_switch - 0.2}] [column xsw_tail_en 0] [expr {$y_switch + 0.2}]
via1 [column xsw_tail_en end] $y_switch
hwire m2 $y_switch [column xsw_tail_en end] $tail_s_x
via2 $tail_s_x $y_switch

device xsw_diode_en n switch_diode_en [expr {$device_half - $diode_en_length / 2.0}] $y_switch {topc 0 botc 1}
rect m1 [column xsw_diode_en end] [expr {$y_switch - 0.2}] $inner_half [expr {$y_switch + 0.2}]
device xmirror_diode n mirror_diode $diode_x $y_switch {topc 0 botc 1}
hwire m1 $y_switch [column xmirror_diode end] [column xsw_diode_en 0] 0.23
gate_strap xmirror_diode bottom [list [expr {$spine_x - 0.115}]]

# Enable line
set y_en [expr {min([info_of xsw_tail_en bottom], [info_of xsw_diode_en bottom])}]
foreach instance {xsw_tail_en xsw_diode_en} {
    via1 [gate_x $instance] [info_of $instance bottom]
    vwire m2 [gate_x $instance] [info_of $instance bottom] $y_en
}
hwire m2 $y_en [expr {$edge + 0.15}] [gate_x xsw_diode_en]

# Tail mirror
# The fingers are split over two rows, right-aligned on the ibias spine.
# Even columns carry tail_b and odd columns tail_s.

foreach {instance y fingers} [list xmirror_tail_a $y_mirror_lower $mirror_nf_lower \
        xmirror_tail_b $y_mirror_upper $mirror_nf_upper] {
    if {$fingers == 0} continue
    set length [diffusion_length mirror_tail $fingers]
    device $instance n mirror_tail [expr {$mirror_right - $length / 2.0}] $y {topc 1 botc 1} $fingers
    gate_strap $instance top [list [expr {$spine_x + 0.15}]]
    gate_strap $instance bottom [list [expr {$spine_x + 0.15}]]
    set y_drain [expr {$y + $mirror_w / 4.0}]
    set y_source [expr {$y - $mirror_w / 4.0}]
    set columns [info_of $instance columns]
    for {set k 0} {$k < [llength $columns]} {incr k} {
        via1 [lindex $columns $k] [expr {$k % 2 ? $y_source : $y_drain}]
    }
    hwire m2 $y_drain [expr {min([lindex $columns 0], $tail_b_x)}] [expr {max([lindex $columns end], $tail_b_x)}] 0.5
    hwire m2 $y_source [expr {min([lindex $columns 0], $tail_s_x)}] [expr {max([lindex $columns end], $tail_s_x)}] 0.5
    via2 $tail_b_x $y_drain
    via2 $tail_s_x $y_source
}
vwire m1 $spine_x [info_of xmirror_tail_a bottom] $y_switch
vwire m3 $tail_b_x [expr {$y_mirror_lower + $mirror_w / 4.0}] $y_jog
vwire m3 $tail_s_x [expr {$y_mirror_lower - $mirror_w / 4.0}] $y_switch
vwire m3 $tail_x $y_jog $y_pair_upper

# Latch row
# Latch nfets, buffer nfets and NOR nfets. Drains and gates go up to the
# channel tracks on met3, vss sources go up to the p-tap ring on met1.

foreach side {-1 1} {
    if {$side < 0} {
        lassign {p 1 lp} half nor node
    } else {
        lassign {n 2 ln} half nor node
    }
    set inner [expr {$side < 0 ? "end" : 0}]
    set outer [expr {$side < 0 ? 0 : "end"}]

    device xnor_n$nor n nor_n [expr {-$side * $nor_n_x}] $y_latch {topc 0 botc 1}
    strip_to xnor_n$nor $outer $y_ptap_north
    set x [expr {-$side * $nor_gate_x}]
    hwire m1 [info_of xnor_n$nor bottom] [gate_x xnor_n$nor] $x 0.23
    via12 $x [info_of xnor_n$nor bottom]
    vwire m3 $x [info_of xnor_n$nor bottom] $t_out

    device xlatch_n$half n latch_n [expr {-$side * $latch_x}] $y_latch {topc 1 botc 0}
    via12 [column xlatch_n$half $outer] $y_latch
    via12 [column xlatch_n$half $inner] $y_latch
    vwire m3 [column xlatch_n$half $inner] $y_latch [expr {$side < 0 ? $t_lp : $t_ln}]
    set x [expr {[gate_x xlatch_n$half] + $side * [gate_offset latch_n 0.0 0.645]}]
    gate_via xlatch_n$half $x top
    vwire m3 $x [info_of xlatch_n$half top] [expr {$side < 0 ? $t_ln : $t_lp}]

    device xbuf_n$half n buffer_n [expr {-$side * $buffer_n_x}] $y_latch {topc 0 botc 1}
    strip_to xbuf_n$half $inner $y_ptap_north
    via12 [column xbuf_n$half $outer] $y_latch
    vwire m3 [column xbuf_n$half $outer] $y_latch $t_out
    set x [expr {-$side * $node_x}]
    hwire m1 [info_of xbuf_n$half bottom] [gate_x xbuf_n$half] $x 0.23
    via12 $x [info_of xbuf_n$half bottom]
    vwire m3 $x [info_of xbuf_n$half bottom] [expr {$side < 0 ? $t_lp : $t_ln}]
}
hwire m1 $y_latch [column xnor_n1 end] [column xnor_n2 0] 0.23
via12 $go_x $y_latch

# Pfet row
# All pfets share one n-well. Gate contacts face the channel and the vdd
# sources run up to the n-tap ring on met1.

foreach side {-1 1} {
    if {$side < 0} {
        lassign {p 1 lp dip} half nor node drain
    } else {
        lassign {n 2 ln din} half nor node drain
    }
    set inner [expr {$side < 0 ? "end" : 0}]
    set outer [expr {$side < 0 ? 0 : "end"}]
    set node_track [expr {$side < 0 ? $t_lp : $t_ln}]
    set cross_track [expr {$side < 0 ? $t_ln : $t_lp}]

    device xnor_p$nor p nor_p [expr {$side * $nor_p_x}] $y_pfet {topc 0 botc 1}
    via12 [gate_x xnor_p$nor] [info_of xnor_p$nor bottom]
    vwire m3 [gate_x xnor_p$nor] [info_of xnor_p$nor bottom] $t_out

    device xlatch_p$half p latch_p [expr {-$side * $latch_p_x}] $y_pfet {topc 0 botc 1}
    strip_to xlatch_p$half $outer $y_ntap_north
    via12 [column xlatch_p$half $inner] $y_pfet
    vwire m3 [column xlatch_p$half $inner] $y_pfet $node_track
    set x [expr {[gate_x xlatch_p$half] + $side * [gate_offset latch_p 0.0 0.645]}]
    gate_via xlatch_p$half $x
    vwire m3 $x [info_of xlatch_p$half bottom] $cross_track

    device xreset_$node p reset [expr {-$side * $reset_node_x}] $y_pfet {topc 0 botc 1}
    strip_to xreset_$node $outer $y_ntap_north
    via12 [column xreset_$node $inner] $y_pfet
    vwire m3 [column xreset_$node $inner] $y_pfet $node_track
    set x [expr {[gate_x xreset_$node] + $side * [gate_offset reset]}]
    gate_via xreset_$node $x
    vwire m3 $x [info_of xreset_$node bottom] $t_clk

    device xreset_$drain p reset [expr {-$side * $reset_drain_x}] $y_pfet {topc 0 botc 1}
    strip_to xreset_$drain $inner $y_ntap_north
    via12 [column xreset_$drain $outer] $y_pfet
    set x [expr {[gate_x xreset_$drain] - $side * [gate_offset reset]}]
    gate_via xreset_$drain $x
    vwire m3 $x [info_of xreset_$drain bottom] $t_clk

    device xbuf_p$half p buffer_p [expr {-$side * $buffer_p_x}] $y_pfet {topc 0 botc 1}
    strip_to xbuf_p$half $inner $y_ntap_north
    via12 [column xbuf_p$half $outer] $y_pfet
    vwire m3 [column xbuf_p$half $outer] $y_pfet $t_out
    set x [expr {[gate_x xbuf_p$half] - $side * [gate_offset buffer_p]}]
    gate_via xbuf_p$half $x
    vwire m3 $x [info_of xbuf_p$half bottom] $node_track
}
strip_to xnor_p1 0 $y_ntap_north
hwire m1 $y_pfet [column xnor_p1 end] [column xnor_p2 0] 0.23
via12 $go_x $y_pfet

# Long met3 lines
# dip and din each have a short line to the latch source and a long one
# to the reset drain. Both start below the lower pair row so that the
# lines of the two halves stay mirror images.
vwire m3 $clk_x [info_of xsw_clk top] $t_clk
vwire m3 $go_x [info_of xsw_cut top] $y_pfet
set y_start [dict get $track_y lower dip]
foreach side {-1 1} {
    vwire m3 [expr {-$side * $dip_x}] $y_start $y_latch
    vwire m3 [expr {-$side * $reset_drain_column}] $y_start $y_pfet
}
foreach row {upper lower} {
    foreach x [list $dip_x $reset_drain_column] {
        via2 $x [dict get $track_y $row dip]
        via2 [expr {-$x}] [dict get $track_y $row din]
    }
    via2 $tail_x [dict get $track_y $row tail]
}

# Channel tracks
set node_vias [list $node_x [column xreset_lp end] [column xlatch_np end] [column xlatch_pp end] \
    [expr {[gate_x xlatch_nn] + [gate_offset latch_n 0.0 0.645]}] \
    [expr {[gate_x xlatch_pn] + [gate_offset latch_p 0.0 0.645]}] \
    [expr {[gate_x xbuf_pp] + [gate_offset buffer_p]}]]
track_vias $t_lp $node_vias
track_vias $t_ln [lmap x $node_vias {expr {-$x}}]
set node_left [tcl::mathfunc::min {*}$node_vias]
set node_right [tcl::mathfunc::max {*}$node_vias]
hwire m2 $t_lp $node_left $node_right
hwire m2 $t_ln [expr {-$node_right}] [expr {-$node_left}]

set out_vias [list [column xbuf_pp 0] [column xbuf_np 0] $nor_gate_x [gate_x xnor_p1]]
track_vias $t_out [concat $out_vias [lmap x $out_vias {expr {-$x}}]]
hwire m2 $t_out [expr {$edge + 0.15}] [tcl::mathfunc::max {*}$out_vias]
hwire m2 $t_out [expr {-[tcl::mathfunc::max {*}$out_vias]}] [expr {-$edge - 0.15}]

set shift [gate_offset reset]
set clk_vias [list $clk_x [expr {[gate_x xreset_dip] + $shift}] [expr {[gate_x xreset_lp] - $shift}] \
    [expr {[gate_x xreset_ln] + $shift}] [expr {[gate_x xreset_din] - $shift}]]
track_vias $t_clk $clk_vias
hwire m2 $t_clk [expr {$edge + 0.15}] [tcl::mathfunc::max {*}$clk_vias]

# Bias port line
set y_ibias [expr {$y_switch + 0.1}]
via1 $spine_x $y_ibias
hwire m2 $y_ibias $spine_x [expr {-$edge - 0.15}]

# P-tap ring around the nfets
set ptap_top [expr {$y_ptap_north + $tap}]

# ptap south
tap_segment p $edge 0 $half_width $tap
# ptap north
tap_segment p $edge $y_ptap_north $half_width $ptap_top
# ptap west
tap_segment p $edge 0 [expr {$edge + $tap}] $ptap_top
# ptap east
tap_segment p [expr {$half_width - $tap}] 0 $half_width $ptap_top

# N-well and n-tap ring around the pfets
# The ring sits 0.18 um inside the well edge, which lines up with the
# p-tap ring.
set ntap_left [expr {$edge + 0.18}]
set ntap_right [expr {$half_width - 0.18}]
set ntap_top [expr {$y_ntap_north + $tap}]
rect nwell $edge $y_well $half_width $y_top

# ntap south
tap_segment n $ntap_left $y_ntap_south $ntap_right [expr {$y_ntap_south + $tap}]
# ntap north
tap_segment n $ntap_left $y_ntap_north $ntap_right $ntap_top
# ntap west
tap_segment n $ntap_left $y_ntap_south [expr {$ntap_left + $tap}] $ntap_top
# ntap east
tap_segment n [expr {$ntap_right - $tap}] $y_ntap_south $ntap_right $ntap_top

# Ports
proc pin {name class use layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}

pin vdd inout power m1 -1 $y_ntap_north 1 $ntap_top
pin vss inout ground m1 -1 0 1 $tap
pin clk input signal m2 $edge [expr {$t_clk - 0.15}] [expr {$edge + 0.3}] [expr {$t_clk + 0.15}]
pin en input signal m2 $edge [expr {$y_en - 0.15}] [expr {$edge + 0.3}] [expr {$y_en + 0.15}]
pin ibias input signal m2 [expr {-$edge - 0.3}] [expr {$y_ibias - 0.15}] [expr {-$edge}] [expr {$y_ibias + 0.15}]
pin inp input signal m2 $edge [dict get $track_y lower inp] [expr {$edge + 0.3}] [dict get $track_y upper inp]
pin inn input signal m2 [expr {-$edge - 0.3}] [dict get $track_y lower inn] [expr {-$edge}] [dict get $track_y upper inn]
pin outp output signal m2 $edge [expr {$t_out - 0.15}] [expr {$edge + 0.3}] [expr {$t_out + 0.15}]
pin outn output signal m2 [expr {-$edge - 0.3}] [expr {$t_out - 0.15}] [expr {-$edge}] [expr {$t_out + 0.15}]

# Boundary
# Magic grows the p+ implant 0.125 um past the p-tap ring, so the cell
# boundary is set that far out to keep the LEF size equal to the GDS extent.
set implant 0.125
select top cell
lassign [box values] x1 y1 x2 y2
set x1 [expr {$x1 - [grid $implant]}]
set x2 [expr {$x2 + [grid $implant]}]
set y1 [expr {$y1 - [grid $implant]}]
property FIXED_BBOX "$x1 $y1 $x2 $y2"
puts [format "%s: %.3f x %.3f um, %.1f um2" $cell [expr {($x2 - $x1) * 0.005}] \
    [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]

file mkdir [file dirname $gds_file] [file dirname $lef_file]
gds write $gds_file
lef write $lef_file
quit -noprompt
