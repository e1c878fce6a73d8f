# Cell area from the sizing record

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer
if {[info procs ::kowcompsizer::area::box] eq ""} {
    source [file join $kowcompsizer::home area.tcl]
}

namespace eval area_test {
    variable record [kowcompsizer::record::load tests/cases/model/latch_controller.json]
    variable first_cut [kowcompsizer::record::load tests/cases/comparator_800k/sizing.json]
}

# Committed record with group key value changes
proc area_test::changed {args} {
    variable record
    set changed $record
    foreach {group key value} $args {
        dict set changed devices $group $key $value
    }
    return $changed
}

proc area_test::size {record} {
    set box [kowcompsizer::area::box $record]
    format "%.3f x %.3f" [dict get $box width_um] [dict get $box height_um]
}

proc area_test::width {args} {
    dict get [kowcompsizer::area::box [changed {*}$args]] width_um
}

proc area_test::height {args} {
    dict get [kowcompsizer::area::box [changed {*}$args]] height_um
}

proc area_test::rounded {numbers} {
    lmap number $numbers {format %.3f $number}
}

# Error code and message of a box that must fail, or "accepted"
proc area_test::refusal {record} {
    if {[catch {kowcompsizer::area::box $record} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return accepted
}

# Message alone, or "accepted"
proc area_test::message {args} {
    set refusal [refusal [changed {*}$args]]
    if {$refusal eq "accepted"} {
        return accepted
    }
    lindex $refusal 1
}

# Drawn sizes
# Each record was written out with `kowcompsizer views --record` and drawn
# with `make layout` in a copy of the tree, with Magic 8.3.629 and the
# layout/comparator.tcl of the latch cut as committed with this file (md5
# 5c83210d, the one that draws the equalizer). The figures are the size
# that the script prints, which is the SIZE line of its LEF. The sized
# record was drawn the same way by make layout in the tree.

test area.test-record "the test record of the latch cut comes out at the drawn size" -body {
    set box [kowcompsizer::area::box $area_test::record]
    list [area_test::size $area_test::record] [format %.1f [dict get $box area_um2]]
} -result {{33.450 x 25.915} 866.9}

test area.sized "the sizer's record, with a 24-finger mirror that moves the ring out, comes out at its drawn size" -body {
    set record [kowcompsizer::record::load design/comparator_800k/sizing.json]
    if {[dict get $record devices mirror_tail nf] != 24 || [dict get $record devices pair w] != 2
            || [dict get $record devices pair l] != 4} {
        return "the committed record changed, draw it again"
    }
    area_test::size $record
} -result {35.960 x 26.140}

test area.drawn "changed records come out at their drawn sizes" -body {
    set wrong {}
    foreach {changes drawn} {
        {pair w 4}                                  {33.450 x 29.915}
        {pair w 0.42}                               {33.450 x 22.755}
        {pair l 3}                                  {31.380 x 25.915}
        {mirror_tail nf 23}                         {35.960 x 25.915}
        {mirror_tail nf 23 mirror_tail w 1}         {35.960 x 21.925}
        {mirror_tail w 0.42 switch_tail_en w 4}     {33.450 x 23.925}
        {mirror_diode l 7}                          {34.380 x 25.915}
        {mirror_diode w 4}                          {33.450 x 26.925}
        {latch_n w 2}                               {33.450 x 26.990}
        {latch_n l 2}                               {33.450 x 25.915}
        {latch_p w 1}                               {33.450 x 26.205}
        {latch_p l 2}                               {35.210 x 25.915}
        {reset w 1}                                 {33.450 x 26.495}
        {reset l 2}                                 {33.450 x 25.915}
        {buffer_p l 4}                              {33.450 x 25.915}
        {buffer_n w 2}                              {33.450 x 25.915}
        {switch_cut l 1}                            {34.540 x 25.915}
        {switch_cut w 2}                            {33.450 x 27.495}
        {switch_clk w 4}                            {36.950 x 25.915}
        {switch_clk l 2}                            {33.450 x 26.660}
        {pair l 0.5 mirror_tail nf 2}               {13.190 x 25.915}
        {pair l 0.5 mirror_tail nf 2 buffer_n l 3}  {13.280 x 25.915}
        {equalize w 1}                              {33.450 x 26.495}
        {equalize w 4}                              {33.450 x 29.495}
        {equalize l 1}                              {33.860 x 25.915}
        {equalize w 4 equalize l 4}                 {36.860 x 29.495}
        {equalize w 2 reset w 4}                    {33.450 x 29.495}
    } {
        set predicted [area_test::size [area_test::changed {*}$changes]]
        if {$predicted ne $drawn} {
            lappend wrong "$changes: $predicted, drawn $drawn"
        }
    }
    set wrong
} -result {}

test area.product "the area is the product of the sides" -body {
    set box [kowcompsizer::area::box [area_test::changed pair w 4 mirror_tail nf 23]]
    dict with box {
        expr {abs($area_um2 - $width_um * $height_um) < 1e-9}
    }
} -result 1

# Edges
# The drawn widths below come from the same runs as those above.

test area.ring "the longer of the pair and the mirror row sets the ring, in either order" -body {
    # pair 16.19 um against a mirror row that needs 15.155 um, then 16.3 um
    list [area_test::width] [area_test::width mirror_tail nf 21] \
        [area_test::width pair l 3] [area_test::width pair l 3.5]
} -result {33.45 33.67 31.38 31.38}

test area.latch_columns "past a short pair, the n-tap rail or buffer_n sets the edge, in either order" -body {
    # the rail ends at 6.47 um, buffer_n at 6.47 um for l 2.91
    set short {pair l 0.5 mirror_tail nf 2}
    list [area_test::width {*}$short] [area_test::width {*}$short buffer_n l 2.91] \
        [area_test::width {*}$short buffer_n l 3.01]
} -result {13.19 13.19 13.29}

test area.label "the vdd label widens a cell only where no metal lies under it" -body {
    # the p-tap ring reaches x = -5.98 um for pair l 0.46 and -6.01 um for 0.47
    list [area_test::width pair l 0.35 mirror_tail nf 2] [area_test::width pair l 0.46 mirror_tail nf 2] \
        [area_test::width pair l 0.47 mirror_tail nf 2]
} -result {14.72 14.72 13.19}

# The equalizer needs the inner columns of the latch pfets 0.88 um from
# the axis at l 0.35 um. The test record has them at 1.0 um, which holds
# an equalizer of up to l 0.59 um. With latch_p of l 2 um, the equalizer
# sets the lane.
test area.equalize_room "a longer equalizer pushes the latch out from the axis, and the pair with it" -body {
    list [area_test::width equalize l 0.59] [area_test::width equalize l 0.6] \
        [area_test::width latch_p l 2] [area_test::width latch_p l 2 equalize l 0.5]
} -result {33.45 33.46 35.21 35.36}

test area.pair_row "the mirror comb or the diode switch sets the lower pair row, in either order" -body {
    list [area_test::height] [area_test::height mirror_diode l 2] [area_test::height mirror_diode w 4]
} -result {25.915 25.915 26.925}

test area.growth "a wider pair makes the cell taller, not wider" -body {
    set before [kowcompsizer::area::box $area_test::record]
    set after [kowcompsizer::area::box [area_test::changed pair w 4]]
    list [expr {[dict get $after height_um] > [dict get $before height_um]}] \
        [expr {[dict get $after width_um] == [dict get $before width_um]}]
} -result {1 1}

# Footprints
# A pfet with w 0.42, l 2 and its gate contact on top, worked by hand:
# along x, half the 2 um channel, the 0.29 um diffusion end and the 0.18 um
# well, 1.47 um. Below, half the width, the 0.13 um poly cap and the well,
# 0.52 um. Above, half the width and the 0.50 um gate contact with its
# well, 0.71 um.

test area.footprint_pfet "hand-worked pfet footprint" -body {
    area_test::rounded [kowcompsizer::area::footprint p 0.42 2 1 0 0 top]
} -result {-1.470 -0.520 1.470 0.710}

test area.footprint_fingers "ten fingers of the mirror, without gate contacts" -body {
    area_test::rounded [kowcompsizer::area::footprint n 4 2 10 0 0 none]
} -result {-11.595 -2.130 11.595 2.130}

# The clock switch of w 1 and l 0.5 um was drawn with its channel at x = 0
# and its poly from -0.63 to 0.94 um, its diffusion 0.54 um either side in y.
test area.footprint_turned "the clock switch turned a quarter, its gate contact east" -body {
    area_test::rounded [kowcompsizer::area::turned_footprint 1 0.5 0 0]
} -result {-0.630 -0.540 0.940 0.540}

test area.footprint_grid "a device is placed on the 5 nm grid first" -body {
    area_test::rounded [kowcompsizer::area::footprint n 1 1 1 0.0024 0.0026 bottom]
} -result {-0.790 -0.935 0.790 0.635}

# Bad records

test area.missing_key "a missing size fails naming its key" -body {
    set record $area_test::record
    dict unset record devices latch_p l
    area_test::refusal $record
} -result {{KOWCOMPSIZER AREA} {devices.latch_p.l is missing}}

test area.missing_group "a missing group fails naming it" -body {
    set record $area_test::record
    dict unset record devices mirror_diode
    area_test::refusal $record
} -result {{KOWCOMPSIZER AREA} {devices.mirror_diode is missing}}

test area.missing_devices "a record without devices fails" -body {
    area_test::refusal [dict remove $area_test::record devices]
} -result {{KOWCOMPSIZER AREA} {devices is missing from the record}}

test area.stale_group "a group of another topology fails" -body {
    area_test::refusal [area_test::changed nor_n w 0.42 nor_n l 0.35 nor_n nf 1]
} -result {{KOWCOMPSIZER AREA} {devices.nor_n is not a group of the drawn topology}}

test area.not_number "a width that is not a number fails naming its key" -body {
    area_test::refusal [area_test::changed pair w 2um]
} -result {{KOWCOMPSIZER AREA} {devices.pair.w is not a positive number (2um)}}

test area.not_finite "an infinite length fails naming its key" -body {
    area_test::message buffer_p l Inf
} -result {devices.buffer_p.l is not a positive number (Inf)}

test area.zero_length "a zero length fails naming its key" -body {
    area_test::message reset l 0
} -result {devices.reset.l is not a positive number (0)}

test area.fractional_fingers "a fractional finger count fails naming its key" -body {
    area_test::message mirror_tail nf 19.5
} -result {devices.mirror_tail.nf is not a positive integer (19.5)}

test area.finger_width "a width that is no finger width fails" -body {
    area_test::message reset w 0.5
} -result {devices.reset.w is 0.5 um, not one of the finger widths 0.42, 1, 2 and 4 um}

test area.minimum_length "a length under the kit's minimum fails, the minimum itself is drawn" -body {
    list [area_test::message switch_cut l 0.34] [area_test::message switch_cut l 0.35]
} -result {{devices.switch_cut.l is 0.34 um, under the 0.35 um minimum} accepted}

test area.length_grid "a length off the 10 nm grid fails" -body {
    area_test::message mirror_tail l 2.005
} -result {devices.mirror_tail.l is 2.005 um, off the 10 nm grid on which the layout draws lengths}

# Topologies

test area.first_cut "a record without a topology is the first cut's, which the layout does not draw" -body {
    area_test::refusal $area_test::first_cut
} -result {{KOWCOMPSIZER AREA} {topology.tail_cut is nor (the first cut's, as the record has no topology), and the layout draws tail_cut latch only}}

test area.clock_cell "the clock gated in the cell fails" -body {
    set record $area_test::record
    dict set record topology clock cell
    foreach group {enable_nand_n enable_nand_p reset_driver_n reset_driver_p} {
        dict set record devices $group [dict get $area_test::first_cut devices $group]
    }
    area_test::refusal $record
} -result {{KOWCOMPSIZER AREA} {topology.clock is cell, and the layout draws clock controller only}}

test area.nor_cut "the NOR cut fails" -body {
    set record $area_test::record
    dict set record topology tail_cut nor
    foreach group {nor_n nor_p} {
        dict set record devices $group [dict get $area_test::first_cut devices $group]
    }
    lindex [area_test::refusal $record] 1
} -result {topology.tail_cut is nor, and the layout draws tail_cut latch only}

test area.garbled_topology "a topology with a missing or unknown option fails naming it" -body {
    set missing $area_test::record
    dict unset missing topology clock
    set unknown $area_test::record
    dict set unknown topology nokit latch
    list [lindex [area_test::refusal $missing] 1] [lindex [area_test::refusal $unknown] 1]
} -result {{topology.clock is missing} {topology.nokit is not a known key}}

# Arrangements the layout script refuses

test area.fingers "a second finger where the layout draws one fails" -body {
    list [area_test::message latch_n nf 2] [area_test::message switch_cut nf 2]
} -result [list \
    "devices.latch_n.nf is 2, and the layout draws latch_n with one finger" \
    "devices.switch_cut.nf is 2, and the layout draws switch_cut with one finger"]

test area.equalize_fingers "an equalizer of two fingers fails" -body {
    area_test::message equalize nf 2
} -result {devices.equalize.nf is 2, and the layout draws equalize with one finger}

test area.mirror_rows "a one-finger mirror fails, because the layout splits it in two rows" -body {
    area_test::message mirror_tail nf 1
} -match glob -result {devices.mirror_tail.nf is 1, *}

test area.units "a pair of other than four units or of two fingers fails" -body {
    list [area_test::message pair units 3] [area_test::message pair nf 2]
} -result [list \
    "devices.pair.units is 3, and the layout draws four units per side" \
    "devices.pair.nf is 2, and the layout draws pair units with one finger"]

test area.short_latch "latch and reset lengths just under their limits fail, the limits are drawn" -body {
    list [area_test::message latch_n l 0.99] [area_test::message latch_n l 1] \
        [area_test::message latch_p l 0.4] [area_test::message latch_p l 0.41] \
        [area_test::message reset l 0.49] [area_test::message reset l 0.5]
} -result [list \
    "devices.latch_n.l is 0.99 um, and the layout needs 1 um or more so that the cross-coupled gate line keeps the met3 spacing" accepted \
    "devices.latch_p.l is 0.4 um, and the layout needs 0.41 um or more so that the latch drain clears the gate vias beside it" accepted \
    "devices.reset.l is 0.49 um, and the layout needs 0.5 um or more so that its gate contact clears the vdd line beside it" accepted]

test area.long_buffer "buffer_n just past its room beside the cut devices fails" -body {
    list [area_test::message buffer_n l 4.68] [area_test::message buffer_n l 4.69]
} -result {accepted {devices.buffer_n.l is 4.69 um, too long for its place beside the cut devices (switch_cut l 0.35)}}

cleanupTests
