# Magic layout of the comparator cell, sizes from the sizing record

source build/views/comparator_800k/layout_params.tcl

units internal
snap internal
set gds_file build/gds/$cell.gds
set lef_file build/views/$cell/$cell.lef

# Topology
foreach {option drawn} {tail_cut latch clock controller} {
    if {![dict exists $topology $option]} {
        error "layout/comparator.tcl: the record's topology has no $option option"
    }
    if {[dict get $topology $option] ne $drawn} {
        error "layout/comparator.tcl draws topology option $option $drawn only, not $option [dict get $topology $option]"
    }
}
foreach option [dict keys $topology] {
    if {$option ni {tail_cut clock}} {
        error "layout/comparator.tcl does not draw topology option $option"
    }
}

# Device groups
dict for {name terminals} $instances {
    if {![dict exists $devices [dict get $terminals group]]} {
        error "layout/comparator.tcl: $name is of group [dict get $terminals group], which has no sizes"
    }
}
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
#
# Each device named in the record's instance list is drawn under that name
# with the type and sizes of its group. A device drawn in parts names its
# instance with -of, and a dummy names its group with -dummy. A device
# drawn with -turned 1 is turned a quarter, so that its channel runs along
# y with the contact strips above and below it and its top gate contact
# on the east side.

set geometry [dict create]
set drawn [dict create]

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

proc device {instance x y {contacts {topc 1 botc 0}} args} {
    global cell geometry drawn instances
    set options [dict merge {-of {} -dummy {} -fingers {} -turned 0} $args]
    set listed [dict get $options -of]
    if {[dict get $options -dummy] ne ""} {
        set group [dict get $options -dummy]
        set type nfet
    } else {
        if {$listed eq ""} {
            set listed $instance
            if {[dict exists $drawn $listed]} {
                error "layout/comparator.tcl draws $listed twice"
            }
        }
        if {![dict exists $instances $listed]} {
            error "layout/comparator.tcl draws $listed, which the record's instance list does not hold"
        }
        set group [dict get $instances $listed group]
        set type [dict get $instances $listed type]
    }
    set kind [string index $type 0]
    set w [size $group w]
    set l [size $group l]
    set fingers [dict get $options -fingers]
    if {$fingers eq ""} {set fingers [size $group nf]}
    if {$listed ne ""} {
        dict lappend drawn $listed $fingers
    }
    set turned [dict get $options -turned]
    if {$turned && ($fingers != 1 || $kind ne "n" || $contacts ne {topc 1 botc 0})} {
        error "$instance: only a one-finger nfet with its top gate contact is drawn turned"
    }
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
    set x [expr {[grid $x] * 0.005}]
    set y [expr {[grid $y] * 0.005}]
    if {$turned} {
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        getcell $name 90 child [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] parent [grid $x] [grid $y]
    } else {
        set origin_x [expr {[grid $x] - ($x1 + $x2) / 2}]
        set origin_y [expr {[grid $y] - ($y1 + $y2) / 2}]
        box values $origin_x $origin_y $origin_x $origin_y
        getcell $name child 0 0 parent $origin_x $origin_y
    }
    identify $instance
    select clear

    set reach [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    if {$turned} {
        set strip [expr {$l / 2.0 + 0.145}]
        dict set geometry $instance [dict create x $x y $y w $w l $l \
            strips [list [expr {$y - $strip}] [expr {$y + $strip}]] \
            pad [expr {$x + $reach}] \
            low [expr {$y - $l / 2.0 - 0.29}] high [expr {$y + $l / 2.0 + 0.29}]]
        return
    }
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

# Column of a one-finger device on the side away from the axis, or
# towards it
proc outer_index {side} {
    return [expr {$side < 0 ? 0 : 1}]
}

proc inner_index {side} {
    return [expr {$side < 0 ? 1 : 0}]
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
# an unrailed segment reach the tap but not the rail. A horizontal rail
# can leave an opening of the given half width about the axis.

proc tap_segment {kind x1 y1 x2 y2 positions {railed 1} {opening 0}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$opening > 0} {
        rect m1 $x1 $y1 -$opening $y2
        rect m1 $opening $y1 $x2 $y2
    } else {
        rect m1 $x1 $y1 $x2 $y2
    }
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
# outwards and its sources face the centre gap, which holds the dip and
# din lines either side of the tail and tail_b lines on the axis.

set tap 0.41
set unit_gap 0.3

# The latch nfets take dip and din at -lane and lane. The lane is pushed
# out when the clock switch between them is wide, when the gate tracks of
# the cut devices would reach the latch drains, or when a long latch pfet
# would reach the axis or crowd the equalizer between the latch pfets. The
# inner column of a latch pfet must stand half the equalizer's diffusion,
# the 0.27 um diffusion spacing and 0.145 um from the axis.
set cut_pitch [expr {[size switch_cut l] + 0.29}]
set equalize_room [expr {[diffusion_length equalize] / 2.0 + 0.27 + 0.145}]
set lane [on_grid [expr {max(1.0, [size switch_clk w] / 2.0 + 0.75, \
    1.5 * $cut_pitch + 0.9 - 2 * [offset_of latch_n], \
    max(0.6, $equalize_room) + 2 * [offset_of latch_p] - 2 * [offset_of latch_n])}]]
set centre_gap [on_grid [expr {max(2.9, 2 * $lane + 0.9)}]]
if {[offset_of latch_n] < 0.35} {
    error "layout/comparator.tcl needs latch_n of L 0.41 um or more, so that the latch drain clears the gate vias beside it"
}

# Latch nfets of L 0.5 um and 0.75 um under latch pfets of L 1 um failed
# the met3 spacing where the cross-coupled gate line steps across, so
# shorter latch nfets are refused.
if {[size latch_n l] < 1.0} {
    error "layout/comparator.tcl needs latch_n of L 1 um or more, so that the cross-coupled gate line keeps the met3 spacing"
}

set pair_length [diffusion_length pair]
set pair_pitch [expr {$pair_length + $unit_gap}]

# Unit centres, position 0 and 5 being the dummies
proc unit_x {position} {
    global centre_gap pair_length pair_pitch
    set side [expr {$position >= 3 ? 1 : -1}]
    set step [expr {$position >= 3 ? $position - 3 : 2 - $position}]
    return [on_grid [expr {$side * ($centre_gap / 2.0 + $pair_length / 2.0 + $step * $pair_pitch)}]]
}

# The input links run over the dummies, clear of the ring
set dummy_outer [expr {[unit_x 5] + $pair_length / 2.0}]
set link_x [unit_x 5]

# The ring moves out when the mirror's lower row and the bias switches
# east of it need more room than the pair
set mirror_row [expr {[diffusion_length mirror_tail [expr {([size mirror_tail nf] + 1) / 2}]] \
    + max([diffusion_length switch_tail_en], [diffusion_length mirror_diode] + [size switch_diode_en l] + 0.29)}]
set inner_half [expr {max([on_grid [expr {$dummy_outer + 0.4}]], \
    ceil(($mirror_row + 1.9) / 2.0 / 0.005 - 1e-6) * 0.005)}]
set half_width [expr {$inner_half + $tap}]
set edge [expr {-$half_width}]
set ring_x [expr {$inner_half + $tap / 2.0}]

# Mirror
# Fingers alternate tail_b and tail_s columns, even columns being tail_b.
# The rows have no gate contacts. One sheet of poly between the rows joins
# every gate, and a strip of local interconnect over it joins the tail_b
# columns of both rows. tail_s is joined under the lower row and over the
# upper row. The upper row starts at the same column as the lower one, so
# each of its fingers sits over a finger of the lower row, and the
# resistance extraction merges the nodes of the two fingers that share
# an x coordinate. The mirror moves west when the bias switches and the
# diode east of it would not fit.

set mirror_w [size mirror_tail w]
set lower_w [expr {max($mirror_w, [size switch_tail_en w])}]
set y_mirror_lower [on_grid [expr {$tap + 0.525 + $lower_w / 2.0}]]
set y_mirror_upper [on_grid [expr {$y_mirror_lower + ($lower_w + $mirror_w) / 2.0 + 1.1}]]
set y_comb_lower [expr {$y_mirror_lower - $mirror_w / 2.0 - 0.275}]
set y_comb_upper [expr {$y_mirror_upper + $mirror_w / 2.0 + 0.275}]

set mirror_nf [size mirror_tail nf]
set mirror_lower_nf [expr {($mirror_nf + 1) / 2}]
set mirror_upper_nf [expr {$mirror_nf - $mirror_lower_nf}]
set mirror_lower_length [diffusion_length mirror_tail $mirror_lower_nf]
set bias_room [expr {max([diffusion_length switch_tail_en], \
    [diffusion_length mirror_diode] + [size switch_diode_en l] + 0.29)}]
set mirror_x [on_grid [expr {min(0.0, $inner_half - 0.4 - $bias_room - 0.6 - $mirror_lower_length / 2.0)}]]
if {$mirror_x - $mirror_lower_length / 2.0 - 0.9 < -$inner_half} {
    error "layout/comparator.tcl: the mirror and the bias switches do not fit beside each other under the pair"
}
set mirror_upper_x [expr {$mirror_x + ([diffusion_length mirror_tail $mirror_upper_nf] - $mirror_lower_length) / 2.0}]
device xmirror_tail_a $mirror_x $y_mirror_lower {topc 0 botc 0} -of xmirror_tail -fingers $mirror_lower_nf
device xmirror_tail_b $mirror_upper_x $y_mirror_upper {topc 0 botc 0} -of xmirror_tail -fingers $mirror_upper_nf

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
device xsw_tail_en [expr {$bias_x + $tail_en_length / 2.0}] $y_mirror_lower {topc 1 botc 0}
set diode_length [diffusion_length mirror_diode]
device xmirror_diode [expr {$bias_x + $diode_length / 2.0}] \
    [expr {$y_mirror_upper - $mirror_w / 2.0 + [size mirror_diode w] / 2.0}] {topc 0 botc 1}
device xsw_diode_en [expr {[column xmirror_diode 1] + [offset_of switch_diode_en]}] \
    [expr {[info_of xmirror_diode high] + 0.9}] {topc 1 botc 0}

# Row plan of the pair

set pair_w [size pair w]
set y_gate_lower [on_grid [expr {max($y_comb_upper + 0.8, [info_of xsw_diode_en top] + 0.7)}]]
set y_pair_lower [expr {$y_gate_lower + $pair_w / 2.0 + 0.275}]
set y_centre [expr {$y_pair_lower + $pair_w / 2.0 + 0.75}]
set y_pair_upper [expr {$y_centre + 0.75 + $pair_w / 2.0}]
set y_gate_upper [expr {$y_pair_upper + $pair_w / 2.0 + 0.275}]
set spread 0.4
set y_dip [expr {$y_centre + $spread}]
set y_din [expr {$y_centre - $spread}]
set y_extension 0.5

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
        if {$kind eq "dummy"} {
            device $instance [unit_x $position] $y $contacts -dummy pair
        } else {
            device $instance [unit_x $position] $y $contacts
        }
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
# with the buffer pfet. Each buffer nfet sits under its pfet in the row of
# the cut devices, which keeps the buffer gate line short, and has its gate
# under the gate of the pfet, so buffers of unequal lengths have their
# drains apart.

set latch_gate [expr {$lane + [offset_of latch_n]}]
set trunk_x [expr {$latch_gate + [offset_of latch_n]}]
set pfet_gate [expr {$trunk_x - [offset_of latch_p]}]

# Pfets of unequal widths would put a gate contact against the diffusion
# of the wider one, so they get columns of their own.
set shared_drain [expr {[size latch_p w] == [size reset w]}]
set shared_vdd [expr {[size reset w] == [size buffer_p w]}]
set reset_drain [expr {$trunk_x + ($shared_drain ? 0 : 0.56)}]
set reset_gate [expr {$reset_drain + [offset_of reset]}]
set vdd_x [expr {$reset_gate + [offset_of reset]}]
set buffer_vdd [expr {$vdd_x + ($shared_vdd ? 0 : 0.56)}]
set buffer_gate [expr {$buffer_vdd + [offset_of buffer_p]}]
set out_x [expr {$buffer_gate + [offset_of buffer_p]}]
if {$buffer_gate - [offset_of buffer_n] - 2 * $cut_pitch < 0.96} {
    error "layout/comparator.tcl: buffer_n is too long for its place beside the cut devices"
}
if {$pfet_gate - [offset_of latch_p] < 0.6} {
    error "layout/comparator.tcl: latch_p is too long for its place beside the axis"
}
if {[offset_of latch_p] < 0.35} {
    error "layout/comparator.tcl needs latch_p of L 0.41 um or more, so that the latch drain clears the gate vias beside it"
}
if {[offset_of reset] < 0.395} {
    error "layout/comparator.tcl needs reset of L 0.5 um or more, so that its gate contact clears the vdd line beside it"
}

# The buffer output line stands clear of the buffer gate contacts
set out_line [on_grid [expr {max($out_x, $buffer_gate + 0.35)}]]

# Rows from the latch nfets up to the n-well. The clock switch sits on the
# axis between the latch nfets, the crossing of the latch nodes over them,
# and the cut devices and buffer nfets in one row between the crossing and
# the well. The equalizer sits in the pfet row on the axis, with its gate
# contact on top.
set y_latch [on_grid [expr {$y_gate_upper + max(1.5, 1.245 + [size switch_clk l] / 2.0, 0.85 + [size latch_n w] / 2.0)}]]
set y_clock [expr {$y_latch - 0.3}]
set y_latch_top [expr {$y_latch + [size latch_n w] / 2.0 + 0.275}]
set y_twist_low [on_grid [expr {max($y_latch_top + 0.45, $y_clock + 1.3)}]]
set y_twist_mid [expr {$y_twist_low + 0.4}]
set y_twist_high [expr {$y_twist_mid + 0.4}]
set y_strap [expr {$y_twist_high + 0.45}]
set cut_w [size switch_cut w]
set y_cut [on_grid [expr {max($y_strap + 0.32 + $cut_w / 2.0, \
    $y_gate_upper + 0.9 + [size buffer_n w] - $cut_w / 2.0)}]]
set y_cut_gate [expr {$y_cut + $cut_w / 2.0 + 0.275}]
set y_buffer [expr {$y_cut_gate - 0.275 - [size buffer_n w] / 2.0}]
set y_cut_track [expr {$y_cut_gate + 0.5}]
set y_well [on_grid [expr {max($y_cut + $cut_w / 2.0 + 0.34, $y_cut_gate + 0.1)}]]
set y_ntap_south [expr {$y_well + 0.18}]
set pfet_w [expr {max([size latch_p w], [size reset w], [size buffer_p w], [size equalize w])}]
set y_pfet [on_grid [expr {max($y_well + 1.25, $y_cut_track + 0.72) + $pfet_w / 2.0}]]
set y_reset [expr {$y_pfet + [size reset w] / 2.0 + 0.32}]
set y_equalize_gate [expr {$y_pfet + [size equalize w] / 2.0 + 0.32}]
set y_ntap_north [on_grid [expr {max($y_reset + 0.35, $y_equalize_gate + 0.35, $y_pfet + $pfet_w / 2.0 + 0.3)}]]
set ntap_top [expr {$y_ntap_north + $tap}]
set y_well_top [expr {$ntap_top + 0.18}]
set y_ptap_north [on_grid [expr {$y_well_top + 0.3}]]
set y_top [expr {$y_ptap_north + $tap}]
set y_buffer_vss [expr {$y_buffer - [size buffer_n w] / 2.0 - 0.3}]

# Contacts inside a 0.42 um column sit lower or higher than in a wide one
set source_drop [expr {min(0.25, [size latch_n w] / 2.0 - 0.065)}]
set drain_lift [expr {min(0.2, [size latch_n w] / 2.0 - 0.065)}]

foreach side {-1 1} {
    if {$side < 0} {
        lassign {p lp} half node
    } else {
        lassign {n ln} half node
    }
    device xlatch_n$half [expr {$side * $latch_gate}] $y_latch {topc 1 botc 0}
    device xbuf_n$half [expr {$side * $buffer_gate}] $y_buffer {topc 1 botc 0}
    device xlatch_p$half [expr {$side * $pfet_gate}] $y_pfet {topc 0 botc 1}
    device xreset_$node [expr {$side * $reset_gate}] $y_pfet {topc 1 botc 0}
    device xbuf_p$half [expr {$side * $buffer_gate}] $y_pfet {topc 0 botc 1}

    # latch source from the line of the pair
    set x [expr {$side * $lane}]
    set y [expr {$y_latch - $source_drop}]
    mcon $x $y v
    via1 $x $y v v
    via2 $x $y
    vwire m3 $x $y_lane_bottom $y

    # trunk of the latch node and the buffer gate line, both on met2, joined
    # under the pfets
    set x [expr {$side * $trunk_x}]
    mcon $x [expr {$y_latch + $drain_lift}] v
    via1 $x [expr {$y_latch + $drain_lift}] v v
    mcon $x $y_pfet v
    via1 $x $y_pfet v v
    vwire m2 $x [expr {$y_latch + $drain_lift}] $y_pfet
    set x [expr {$side * $buffer_gate}]
    mcon $x [info_of xbuf_n$half top] h
    via1 $x [info_of xbuf_n$half top] h v
    mcon $x [info_of xbuf_p$half bottom] h
    via1 $x [info_of xbuf_p$half bottom] h v
    vwire m2 $x [info_of xbuf_n$half top] [info_of xbuf_p$half bottom]
    hwire m2 [info_of xbuf_p$half bottom] $x [expr {$side * $trunk_x}]

    # cross-coupled gate line on met3, from the nfet gate to the pfet gate,
    # stepping across over the nfet when the two lengths differ
    set x_low [expr {$side * $latch_gate}]
    set x_high [expr {$side * $pfet_gate}]
    set y_low [info_of xlatch_n$half top]
    set y_high [info_of xlatch_p$half bottom]
    mcon $x_low $y_low h
    via1 $x_low $y_low h v
    via2 $x_low $y_low
    mcon $x_high $y_high h
    via1 $x_high $y_high h v
    via2 $x_high $y_high
    if {abs($x_low - $x_high) < 1e-6} {
        vwire m3 $x_low $y_low $y_high
    } else {
        set y_step [on_grid [expr {($y_latch_top + $y_twist_high) / 2.0}]]
        vwire m3 $x_low $y_low $y_step
        hwire m3 $y_step $x_low $x_high
        vwire m3 $x_high $y_step $y_high
    }

    # buffer output, from each drain across on met1 when it is not under
    # the output line
    set x [expr {$side * $out_line}]
    foreach x_drain [list [column xbuf_n$half [outer_index $side]] [expr {$side * $out_x}]] y [list $y_buffer $y_pfet] {
        mcon $x_drain $y v
        if {abs($x_drain - $x) > 1e-6} {
            rect m1 [expr {min($x_drain, $x) - 0.115}] [expr {$y - 0.18}] [expr {max($x_drain, $x) + 0.115}] [expr {$y + 0.18}]
        }
        via1 $x $y v v
    }
    vwire m2 $x $y_buffer $y_pfet

    # lp or ln across to a reset pfet of its own width
    if {!$shared_drain} {
        mcon [expr {$side * $reset_drain}] $y_pfet v
        hwire m1 $y_pfet [expr {$side * $trunk_x}] [expr {$side * $reset_drain}]
    }

    # vdd of the latch, reset and buffer pfets up to the n-tap rail
    set vdd_columns [list [column xlatch_p$half [inner_index $side]] [expr {$side * $vdd_x}]]
    if {!$shared_vdd} {
        lappend vdd_columns [expr {$side * $buffer_vdd}]
    }
    foreach x $vdd_columns {
        mcon $x $y_pfet v
        vwire m1 $x $y_pfet [expr {$y_ntap_north + $tap / 2.0}]
    }

    # vss of the buffer nfet out to the ring
    set x [column xbuf_n$half [inner_index $side]]
    column_to xbuf_n$half [inner_index $side] $y_buffer_vss
    hwire li $y_buffer_vss $x [expr {$side * $ring_x}]
}

# Crossing of the latch nodes
# lp runs on the lower track left of the axis and on the upper track right
# of it, ln the other way round, so the two nets are mirror images except
# at the twist on the axis, where lp jumps on met1 under ln. The met1 side
# of a crossing sees more of the substrate, so a dummy crossing under the
# lower track puts ln on met1 under lp in the same shape, flipped.
set twist 0.3
hwire m2 $y_twist_low -$trunk_x -$twist
hwire m2 $y_twist_low $twist $trunk_x
hwire m2 $y_twist_high $twist $pfet_gate
hwire m2 $y_twist_high -$pfet_gate -$twist
via2 $pfet_gate $y_twist_high
via2 -$pfet_gate $y_twist_high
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

# Cut devices
# The two half stacks sit in one row on the axis, xcut_p2 and xcut_p1 west
# of it and xcut_n1 and xcut_n2 east of it, with tail_a on the inner
# columns and tail_b on the outer ones. Every gate is contacted on top, so
# every column can leave downwards. Each outer gate takes the latch node of
# the far side from the cross-coupled gate line beside it, and each inner
# gate the node of its own side from the drain trunk, so neither node
# crosses the axis to reach the row. The halves stand apart across the
# axis, because lp and ln gates side by side there would couple.
set cut_gap 0.4
set inner_cut [expr {$cut_gap + $cut_pitch / 2.0}]
set outer_cut [expr {$cut_gap + 1.5 * $cut_pitch}]
device xcut_p2 -$outer_cut $y_cut
device xcut_p1 -$inner_cut $y_cut
device xcut_n1 $inner_cut $y_cut
device xcut_n2 $outer_cut $y_cut

foreach side {-1 1} {
    set x [expr {$side * $outer_cut}]
    mcon $x $y_cut_gate h
    via1 $x $y_cut_gate h h
    hwire m2 $y_cut_gate $x [expr {$side * $pfet_gate}] 0.26
    via2 [expr {$side * $pfet_gate}] $y_cut_gate
    set x [expr {$side * $inner_cut}]
    mcon $x $y_cut_gate h
    via1 $x $y_cut_gate h v
    vwire m2 $x $y_cut_gate $y_cut_track
    hwire m2 $y_cut_track $x [expr {$side * $trunk_x}]
}

# Clock switch
# Turned a quarter on the axis between the latch nfets, with tail on its
# lower strip and tail_a on its upper one. clk leaves its gate contact east
# of the axis on met2 and rises on the axis on met3 to the reset gates.
device xsw_clk 0 $y_clock {topc 1 botc 0} -turned 1
lassign [info_of xsw_clk strips] y_tail_strip y_tail_a_strip
set x [info_of xsw_clk pad]
mcon $x $y_clock h
via1 $x $y_clock h h
hwire m2 $y_clock 0 $x
via2 0 $y_clock
vwire m3 0 $y_clock [expr {max($y_reset, $y_equalize_gate)}]
hwire m3 $y_reset -$reset_gate $reset_gate
foreach side {-1 1} {
    set x [expr {$side * $reset_gate}]
    mcon $x $y_reset h
    via1 $x $y_reset h v
    via2 $x $y_reset
}

# tail down the axis to the pair sources, with a stub past the din track
# so that the axis line crosses both drain tracks, and tail_a up the axis
# to the inner columns of the cut row
vwire li 0 [expr {$y_din - 0.3}] $y_tail_strip
set y_tail_a [expr {[info_of xcut_p1 low] - 0.2}]
column_to xcut_p1 1 $y_tail_a
column_to xcut_n1 0 $y_tail_a
hwire li $y_tail_a -$cut_gap $cut_gap
vwire li 0 $y_tail_a_strip $y_tail_a

# tail_b: the end columns of the cut row join on met4 over the axis, which
# takes tail_b down to the strip of the mirror. The stacks stand clear of
# the clk line on the axis.
set strap_x 0.75
foreach side {-1 1} instance {xcut_p2 xcut_n2} {
    set index [outer_index $side]
    set x [expr {$side * $strap_x}]
    column_to $instance $index $y_strap
    hwire li $y_strap [column $instance $index] $x
    mcon $x $y_strap h
    via1 $x $y_strap h h
    via2 $x $y_strap pad
    via3 $x $y_strap pad pad
}
hwire m4 $y_strap -$strap_x $strap_x
vwire m4 0 $y_mirror_gap $y_strap
via3 0 $y_mirror_gap pad pad
via2 0 $y_mirror_gap pad
via1 0 $y_mirror_gap h h
mcon 0 $y_mirror_gap h

# Equalizer
# On the axis between the latch pfets, in their well, so that its gate
# contact lands on the clk line where it turns to the reset gates. dip and
# din climb from the latch sources on met4, step out past the tail_b strap
# and come in again beside the clk line, where they drop to met2. The met3
# pads of the drops stay 0.3 um clear of the clk line and of the via stack
# on the gate. The met4 and met2 of each drop are filled out to the pass
# and to the column, because a longer equalizer leaves notches under the
# spacing rules between the pads and the wires.
device xequalize 0 $y_pfet {topc 1 botc 0}
mcon 0 $y_equalize_gate h
via1 0 $y_equalize_gate h v
via2 0 $y_equalize_gate

set pass_x [expr {max($lane, $strap_x + 0.7)}]
set y_pass [expr {$y_strap - 0.7}]
set drop_x [on_grid [expr {max(0.74, [column xequalize 1])}]]
set y_drop [on_grid [expr {min($y_pfet, $y_reset - 0.7)}]]
foreach side {-1 1} {
    set x [expr {$side * $lane}]
    set y [expr {$y_latch - $source_drop}]
    via3 $x $y
    vwire m4 $x $y $y_pass
    hwire m4 $y_pass $x [expr {$side * $pass_x}]
    vwire m4 [expr {$side * $pass_x}] $y_pass $y_drop
    rect m4 [expr {$side * ($drop_x - 0.25)}] [expr {$y_drop - 0.25}] \
        [expr {$side * ($pass_x + 0.15)}] [expr {$y_drop + 0.25}]

    set x [expr {$side * $drop_x}]
    via3 $x $y_drop pad pad
    via2 $x $y_drop pad
    set column [column xequalize [outer_index $side]]
    mcon $column $y_pfet v
    via1 $column $y_pfet v v
    rect m2 [expr {$column - $side * 0.13}] [expr {$y_drop - 0.19}] \
        [expr {$x + $side * 0.14}] [expr {$y_pfet + 0.18}]
}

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

# en: the two bias switch gates joined on met3 over the east ring
foreach instance {xsw_tail_en xsw_diode_en} {
    set x [expr {[gate_x $instance] + [info_of $instance l] / 2.0 - 0.085}]
    set y [info_of $instance top]
    mcon $x $y h
    via1 $x $y h v
    via2 $x $y
    hwire m3 $y $x $ring_x
}
vwire m3 $ring_x [info_of xsw_tail_en top] [info_of xsw_diode_en top]

# Supply ties
# Sources and dummies reach the met1 rail of the nearest ring on local
# interconnect and one mcon. Tap contacts are kept to the few that the tap
# distance needs, because each one is a node of the substrate network.

proc rail_tie {x y} {
    pad li $x $y 0.17 0.35
    pad mcon $x $y 0.17 0.17
}

foreach side {-1 1} {
    foreach y [concat $dummy_ties [list $y_centre $y_buffer_vss]] {
        rail_tie [expr {$side * $ring_x}] $y
    }
}

column_to xsw_tail_en 1 [expr {$y_mirror_lower + 0.3}]
hwire li [expr {$y_mirror_lower + 0.3}] [column xsw_tail_en 1] $ring_x
rail_tie $ring_x [expr {$y_mirror_lower + 0.3}]
hwire li [info_of xsw_diode_en y] [column xsw_diode_en 1] $ring_x
rail_tie $ring_x [info_of xsw_diode_en y]

# Substrate contacts between the pair and the latch
# The ring sides are more than 15 um from the devices on the axis, so the
# latch nfets, the clock switch and the inner pair units are held to the
# tap distance by these two contacts, one either side of the tail line.
set y_island [on_grid [expr {min($y_gate_upper + 0.5, $y_latch - [size latch_n w] / 2.0 - 0.55)}]]
foreach side {-1 1} {
    set x [expr {$side * max(0.75, [size switch_clk w] / 2.0 + 0.5)}]
    pad psd $x $y_island 0.41 0.5
    pad psc $x $y_island 0.17 0.17
    pad li $x $y_island 0.17 0.35
}

# P-tap ring around the whole cell

# ptap south
tap_segment p $edge 0 $half_width $tap [list [expr {-0.5 * $half_width}] [expr {0.5 * $half_width}]]
# ptap north
tap_segment p $edge $y_ptap_north $half_width $y_top [list -4.0 4.0] 0
# ptap west
tap_segment p $edge 0 [expr {$edge + $tap}] $y_top [list [expr {$y_centre + 0.9}]] 0
# ptap east
tap_segment p [expr {$half_width - $tap}] 0 $half_width $y_top [list [expr {$y_centre + 0.9}]] 0

# N-well and n-tap ring around the pfets
set well_half [expr {$inner_half - 0.4}]
set ntap_half [expr {$well_half - 0.18}]
rect nwell -$well_half $y_well $well_half $y_well_top
set ntap_points [list [expr {-0.5 * $ntap_half}] [expr {0.5 * $ntap_half}]]
set y_ntap_middle [expr {($y_ntap_south + $ntap_top) / 2.0}]

# ntap south, its rail left out under the latch, where every pfet takes
# vdd from the north rail, because a rail under the cut tracks would load
# lp and ln
tap_segment n -$ntap_half $y_ntap_south $ntap_half [expr {$y_ntap_south + $tap}] $ntap_points 1 \
    [on_grid [expr {$out_x + 0.6}]]
# ntap north
tap_segment n -$ntap_half $y_ntap_north $ntap_half $ntap_top [list 0] 0
# ntap west
tap_segment n -$ntap_half $y_ntap_south [expr {-$ntap_half + $tap}] $ntap_top [list $y_ntap_middle] 0
# ntap east
tap_segment n [expr {$ntap_half - $tap}] $y_ntap_south $ntap_half $ntap_top [list $y_ntap_middle] 0

# Ports
# clk is labelled where its line on the axis meets the line to the reset
# gates, at the middle of the net.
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
pin clk input signal m3 -0.15 [expr {$y_reset - 0.15}] 0.15 [expr {$y_reset + 0.15}]
pin en input signal m3 [expr {$ring_x - 0.15}] [info_of xsw_tail_en top] \
    [expr {$ring_x + 0.15}] [info_of xsw_diode_en top]
pin ibias input signal m1 [expr {$diode_return - 0.115}] [expr {$ibias_pin_y - 0.185}] \
    [expr {$diode_return + 0.115}] [expr {$ibias_pin_y + 0.185}]
pin inp input signal m2 [expr {-$link_x - 0.07}] $y_centre [expr {-$link_x + 0.07}] [expr {$y_centre + 1.0}]
pin inn input signal m2 [expr {$link_x - 0.07}] $y_centre [expr {$link_x + 0.07}] [expr {$y_centre + 1.0}]
pin outp output signal m2 [expr {-$out_line - 0.07}] $y_buffer [expr {-$out_line + 0.07}] $y_pfet
pin outn output signal m2 [expr {$out_line - 0.07}] $y_buffer [expr {$out_line + 0.07}] $y_pfet

# Drawn against the record
# The layout holds exactly the instances that the netlist is written from,
# each with the fingers of its group, so that a topology change cannot
# leave a device out of either. A name that the record does not list has
# already stopped the script in device.
set missing {}
set short {}
dict for {name terminals} $instances {
    if {![dict exists $drawn $name]} {
        lappend missing $name
    } elseif {[tcl::mathop::+ {*}[dict get $drawn $name]] != [size [dict get $terminals group] nf]} {
        lappend short $name
    }
}
if {[llength $missing]} {
    error "layout/comparator.tcl does not draw [join $missing {, }] of the record"
}
if {[llength $short]} {
    error "layout/comparator.tcl draws [join $short {, }] with other finger counts than the record"
}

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
