# Cell area from the sizing record

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer
if {[info procs ::kowcompsizer::area::box] eq ""} {
    source [file join $kowcompsizer::home area.tcl]
}

namespace eval area_test {
    variable record [kowcompsizer::record::load tests/cases/comparator_800k/sizing.json]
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

proc area_test::rounded {numbers} {
    lmap number $numbers {format %.3f $number}
}

# Error message of a box that must fail, or "accepted"
proc area_test::refusal {record} {
    if {[catch {kowcompsizer::area::box $record} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return accepted
}

# Drawn sizes
# Each record below was drawn by layout/comparator.tcl (unchanged since
# 79c1387) with Magic 8.3.629, run on a copy of the script outside the tree,
# and the figures are the SIZE line of the LEF from that run. The committed
# record gave 33.450 x 32.490 um there, as in the sign-off run at 79c1387
# (area_um2 = 1086.8).

test area.committed "the committed record comes out at the drawn size" -body {
    set box [kowcompsizer::area::box $area_test::record]
    list [area_test::size $area_test::record] [format %.1f [dict get $box area_um2]]
} -result {{33.450 x 32.490} 1086.8}

test area.drawn "changed records come out at their drawn sizes" -body {
    set wrong {}
    foreach {changes drawn} {
        {pair w 4}                                 {33.450 x 36.490}
        {pair l 1}                                 {27.800 x 32.490}
        {mirror_tail nf 21}                        {33.450 x 32.490}
        {mirror_tail nf 23}                        {34.555 x 32.490}
        {mirror_tail nf 27}                        {36.960 x 32.490}
        {mirror_tail w 0.42 switch_tail_en w 4}    {33.450 x 26.315}
        {latch_n l 2 latch_p l 2}                  {33.450 x 32.490}
        {nor_n w 1}                                {33.450 x 32.490}
        {nor_n w 2}                                {33.450 x 32.550}
        {reset_driver_p l 8}                       {33.565 x 32.490}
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

# Footprints
# A pfet with w 0.42, l 2 and its gate contact on top, worked by hand:
# along x, half the 2 um channel, the 0.29 um diffusion end and the 0.18 um
# well, 1.47 um. Below, half the width, the 0.13 um poly cap and the well,
# 0.52 um. Above, half the width and the 0.50 um gate contact with its
# well, 0.71 um. Magic drew that cell as -1.47 -0.70 1.47 0.53 around a
# channel centred at y = -0.18.

test area.footprint_pfet "hand-worked pfet footprint" -body {
    area_test::rounded [kowcompsizer::area::footprint p 0.42 2 1 0 0 top]
} -result {-1.470 -0.520 1.470 0.710}

test area.footprint_fingers "ten fingers of the mirror, as Magic drew them" -body {
    area_test::rounded [kowcompsizer::area::footprint n 4 2 10 0 0 none]
} -result {-11.595 -2.130 11.595 2.130}

test area.footprint_grid "a device is placed on the 5 nm grid first" -body {
    area_test::rounded [kowcompsizer::area::footprint n 1 1 1 0.0024 0.0026 bottom]
} -result {-0.790 -0.935 0.790 0.635}

# Growth

test area.wider_pair "a wider pair makes the cell taller, not wider" -body {
    set before [kowcompsizer::area::box $area_test::record]
    set after [kowcompsizer::area::box [area_test::changed pair w 4]]
    list [expr {[dict get $after height_um] > [dict get $before height_um]}] \
        [expr {[dict get $after width_um] == [dict get $before width_um]}]
} -result {1 1}

test area.longer_pair "a longer pair makes the cell wider" -body {
    set before [kowcompsizer::area::box [area_test::changed pair l 2]]
    set after [kowcompsizer::area::box $area_test::record]
    expr {[dict get $after width_um] > [dict get $before width_um]}
} -result 1

test area.longer_driver "a reset driver long enough to leave the ring widens the cell" -body {
    set inside [area_test::changed reset_driver_p l 7]
    set before [kowcompsizer::area::box $inside]
    set after [kowcompsizer::area::box [area_test::changed reset_driver_p l 8]]
    list [area_test::size $inside] [expr {[dict get $after width_um] > [dict get $before width_um]}]
} -result {{33.450 x 32.490} 1}

test area.edges "the greatest of ring and devices sets each edge, in either order" -body {
    # ring east of the mirror, then the mirror's bias switches east of the ring
    set ring [kowcompsizer::area::box [area_test::changed mirror_tail nf 21]]
    set mirror [kowcompsizer::area::box [area_test::changed mirror_tail nf 23]]
    # ring over the logic nfets, then the nfets over the ring
    set low [kowcompsizer::area::box [area_test::changed nor_n w 1]]
    set high [kowcompsizer::area::box [area_test::changed nor_n w 2]]
    list [dict get $ring width_um] [dict get $mirror width_um] \
        [dict get $low height_um] [dict get $high height_um]
} -result {33.45 34.555 32.49 32.55}

# Bad records

test area.missing_key "a missing size fails naming its key" -body {
    set record $area_test::record
    dict unset record devices latch_p l
    area_test::refusal $record
} -result {{KOWCOMPSIZER AREA} {devices.latch_p.l is missing}}

test area.missing_group "a missing group fails naming its width" -body {
    set record $area_test::record
    dict unset record devices mirror_diode
    area_test::refusal $record
} -result {{KOWCOMPSIZER AREA} {devices.mirror_diode.w is missing}}

test area.missing_devices "a record without devices fails" -body {
    area_test::refusal [dict remove $area_test::record devices]
} -result {{KOWCOMPSIZER AREA} {devices is missing from the record}}

test area.not_number "a width that is not a number fails naming its key" -body {
    area_test::refusal [area_test::changed pair w 2um]
} -result {{KOWCOMPSIZER AREA} {devices.pair.w is not a positive number (2um)}}

test area.not_finite "an infinite length fails naming its key" -body {
    area_test::refusal [area_test::changed nor_p l Inf]
} -result {{KOWCOMPSIZER AREA} {devices.nor_p.l is not a positive number (Inf)}}

test area.zero_length "a zero length fails naming its key" -body {
    area_test::refusal [area_test::changed reset l 0]
} -result {{KOWCOMPSIZER AREA} {devices.reset.l is not a positive number (0)}}

test area.fractional_fingers "a fractional finger count fails naming its key" -body {
    area_test::refusal [area_test::changed mirror_tail nf 19.5]
} -result {{KOWCOMPSIZER AREA} {devices.mirror_tail.nf is not a positive integer (19.5)}}

# Arrangements the layout script refuses

test area.fingers "a second finger where the layout draws one fails" -body {
    area_test::refusal [area_test::changed latch_n nf 2]
} -result {{KOWCOMPSIZER AREA} {devices.latch_n.nf is 2, and the layout draws latch_n with one finger}}

test area.mirror_rows "a one-finger mirror fails, because the layout splits it in two rows" -body {
    lindex [area_test::refusal [area_test::changed mirror_tail nf 1]] 1
} -match glob -result {devices.mirror_tail.nf is 1, *}

test area.units "a pair of other than four units fails" -body {
    lindex [area_test::refusal [area_test::changed pair units 3]] 1
} -match glob -result {devices.pair.units is 3, *}

test area.stacked_lengths "unequal lengths of stacked devices fail, in both orders" -body {
    list [lindex [area_test::refusal [area_test::changed latch_p l 2]] 1] \
        [lindex [area_test::refusal [area_test::changed buffer_n l 2]] 1]
} -result [list \
    "devices.latch_p.l differs from devices.latch_n.l, and the layout stacks latch_p over latch_n with equal lengths" \
    "devices.buffer_p.l differs from devices.buffer_n.l, and the layout stacks buffer_p over buffer_n with equal lengths"]

cleanupTests
