# Lookup tables: the lookup on small tables written here, the raw-file
# reader, and the tables of make lut against direct .op runs

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer
source [file join $root tests synthetic_tables.tcl]

namespace eval lut_test {
    variable work [file join $::root build test work lut]
    variable tables [file join $::root build lut]
    variable stored $synthetic_tables::stored
    variable grid {
        l {0.5 1 2}
        w {1 2}
        vsb {0 0.5}
        vds {0 0.3 0.6}
        vgs {0 0.2 0.4 0.6}
    }
    variable kt_q_27c [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    file delete -force $work
    file mkdir $work
}

proc lut_test::header {} {
    variable grid
    synthetic_tables::header nfet_01v8_lvt n $grid
}

# Stored values that differ at every grid point, rising along every axis
# unless the sign is -1, where they fall
proc lut_test::value {sign quantity length width bulk drain gate} {
    variable stored
    set q [lsearch -exact $stored $quantity]
    set base [expr {1.0 + 3 * $length + 5 * $width + 7 * $bulk + 11 * $drain + 13 * $gate}]
    if {$sign < 0} {
        set base [expr {200.0 - $base}]
    }
    expr {($q + 1) * pow($base, 1.5) * 1e-6}
}

# A synthetic table as folder/nfet_01v8_lvt.tt.lut, made current for the lookup
proc lut_test::table {name {generator {lut_test::value 1}} {header ""}} {
    variable work
    if {$header eq ""} {
        set header [header]
    }
    set folder [file join $work $name]
    file mkdir $folder
    set path [file join $folder nfet_01v8_lvt.tt.lut]
    kowcompsizer::lut::write_table $path $header [synthetic_tables::body $header $generator]
    use $folder
    return $path
}

proc lut_test::use {folder} {
    kowcompsizer::lut::forget
    set kowcompsizer::lut::folder $folder
}

proc lut_test::grid_value {axis index} {
    variable grid
    lindex [dict get $grid $axis] $index
}

proc lut_test::point {args} {
    dict merge {l 1 w 1 vgs 0.2 vds 0.3 vsb 0} $args
}

proc lut_test::fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "KOWCOMPSIZER"} {
        return "not the tool's error: $message"
    }
    if {![string match $pattern $message]} {
        return "message: $message"
    }
    return ok
}

proc lut_test::close_to {a b {relative 1e-12}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-300)}
}

# Grid points

test lut.grid-point {on a grid point every quantity is the stored value} -body {
    lut_test::table grid
    set result {}
    foreach {l li} {0.5 0 2 2} {w wi} {1 0 2 1} {vgs gi} {0 0 0.6 3} {vds di} {0.3 1 0.6 2} {vsb bi} {0 0 0.5 1} {
        set found [kowcompsizer::lut::at nfet_01v8_lvt tt [list l $l w $w vgs $vgs vds $vds vsb $vsb]]
        foreach quantity {id gm gds gmbs vth cgg} {
            lappend result [expr {[dict get $found $quantity] == [lut_test::value 1 $quantity $li $wi $bi $di $gi]}]
        }
        lappend result [expr {[dict get $found cgs] == -[lut_test::value 1 cgs $li $wi $bi $di $gi]}]
        lappend result [expr {[dict get $found cdd] == [lut_test::value 1 cdd $li $wi $bi $di $gi]
            + [lut_test::value 1 capbd $li $wi $bi $di $gi]}]
    }
    lsort -unique $result
} -result 1

test lut.lookup-quantity {one quantity, and an unknown one fails} -body {
    lut_test::table grid
    list [expr {[kowcompsizer::lut::lookup nfet_01v8_lvt tt gm [lut_test::point]]
        == [lut_test::value 1 gm 1 0 0 1 1]}] \
        [lut_test::fails {kowcompsizer::lut::lookup nfet_01v8_lvt tt gain [lut_test::point]} "no quantity gain*"]
} -result {1 ok}

# Halfway, and unequal neighbours in both orders

foreach axis {l w vgs vds vsb} low_index {0 0 1 1 0} {
    foreach sign {1 -1} order {rising falling} {
        test lut.halfway-$axis-$order "halfway along $axis gives the mean ($order values)" -body {
            lut_test::table $order [list lut_test::value $sign]
            set indices [dict create l 1 w 0 vgs 1 vds 1 vsb 0]
            set below [dict set indices $axis $low_index]
            set above [dict set indices $axis [expr {$low_index + 1}]]
            set low [lut_test::grid_value $axis $low_index]
            set high [lut_test::grid_value $axis [expr {$low_index + 1}]]
            set point [lut_test::point $axis [expr {($low + $high) / 2.0}]]
            set result {}
            foreach quantity {id gm vth} {
                set a [lut_test::value $sign $quantity [dict get $below l] [dict get $below w] \
                    [dict get $below vsb] [dict get $below vds] [dict get $below vgs]]
                set b [lut_test::value $sign $quantity [dict get $above l] [dict get $above w] \
                    [dict get $above vsb] [dict get $above vds] [dict get $above vgs]]
                set found [kowcompsizer::lut::lookup nfet_01v8_lvt tt $quantity $point]
                lappend result [lut_test::close_to $found [expr {($a + $b) / 2}]] \
                    [expr {$sign > 0 ? $a < $b : $a > $b}]

                # A quarter of the way the nearer value weighs three times as much
                set quarter [lut_test::point $axis [expr {$low + ($high - $low) / 4.0}]]
                set found [kowcompsizer::lut::lookup nfet_01v8_lvt tt $quantity $quarter]
                lappend result [lut_test::close_to $found [expr {0.75 * $a + 0.25 * $b}]]
            }
            lsort -unique $result
        } -result 1
    }
}

# Just outside each end of each axis

foreach axis {l w vgs vds vsb} {
    foreach end {low high} {
        test lut.outside-$axis-$end "just past the $end end of $axis fails, naming file and point" -body {
            set path [lut_test::table outside]
            set values [dict get $lut_test::grid $axis]
            set edge [expr {$end eq "low" ? [lindex $values 0] : [lindex $values end]}]
            set past [expr {$end eq "low" ? $edge - 1e-6 : $edge + 1e-6}]
            list \
                [lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point $axis $past]} \
                    "$path: $axis $past is outside the table's *at *$axis $past*"] \
                [expr {[catch {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point $axis $edge]}] == 0}]
        } -result {ok 1}
    }
}

test lut.not-a-number {a request that is not a number fails} -body {
    set path [lut_test::table outside]
    list [lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vds 0.3V]} "$path: vds \"0.3V\" is not a number*"] \
        [lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vds NaN]} "$path: vds \"NaN\" is not a number*"] \
        [lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt {l 1 w 1 vgs 0.2 vds 0.3}} "$path: no vsb given*"]
} -result {ok ok ok}

# Fingers

test lut.fingers {nf scales every quantity but vth} -body {
    lut_test::table grid
    set one [kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vgs 0.3]]
    set four [kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vgs 0.3 nf 4]]
    set result {}
    foreach quantity $kowcompsizer::lut::quantities {
        set factor [expr {$quantity eq "vth" ? 1 : 4}]
        lappend result [lut_test::close_to [dict get $four $quantity] [expr {$factor * [dict get $one $quantity]}]]
    }
    list [lsort -unique $result] \
        [lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point nf 0]} "*nf \"0\" is not a whole number*"] \
        [lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point nf 1.5]} "*nf \"1.5\" is not a whole number*"]
} -result {1 ok ok}

# gm/ID form

# id rises along VGS and gm follows the pattern given, so that gm/ID can be
# made to cross a target twice
proc lut_test::gmid_value {currents gains quantity length width bulk drain gate} {
    switch -- $quantity {
        id {
            return [lindex $currents $gate]
        }
        gm {
            return [lindex $gains $gate]
        }
        default {
            return 1e-15
        }
    }
}

test lut.gmid-nearest-strong-inversion {of two crossings the one at higher VGS is taken} -body {
    lut_test::table gmid [list lut_test::gmid_value {1 2 4 8} {10 30 40 20}]
    set vgs [kowcompsizer::lut::vgs_for_gmid nfet_01v8_lvt tt 12 [lut_test::point]]
    set check [kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vgs $vgs]]
    list [expr {$vgs > 0.2 && $vgs < 0.4}] [lut_test::close_to [expr {[dict get $check gm] / [dict get $check id]}] 12 1e-9]
} -result {1 1}

test lut.gmid-nearest-strong-inversion-mirrored {the same with the peak at the other side} -body {
    lut_test::table gmid [list lut_test::gmid_value {1 2 4 8} {2.5 20 60 80}]
    set vgs [kowcompsizer::lut::vgs_for_gmid nfet_01v8_lvt tt 12 [lut_test::point]]
    set check [kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vgs $vgs]]
    list [expr {$vgs > 0.4 && $vgs < 0.6}] [lut_test::close_to [expr {[dict get $check gm] / [dict get $check id]}] 12 1e-9]
} -result {1 1}

test lut.gmid-out-of-range {a gm/ID that the column never reaches fails} -body {
    set path [lut_test::table gmid [list lut_test::gmid_value {1 2 4 8} {10 30 40 20}]]
    list [lut_test::fails {kowcompsizer::lut::vgs_for_gmid nfet_01v8_lvt tt 16 [lut_test::point]} "$path: gm/ID 16 is outside the table's 2.5 to 15 at *"] \
        [lut_test::fails {kowcompsizer::lut::vgs_for_gmid nfet_01v8_lvt tt 2 [lut_test::point]} "$path: gm/ID 2 is outside*"] \
        [lut_test::fails {kowcompsizer::lut::vgs_for_gmid nfet_01v8_lvt tt 0 [lut_test::point]} "$path: gm/ID \"0\" is not a positive number"]
} -result {ok ok ok}

test lut.gmid-no-current {gm/ID where id is zero fails rather than dividing} -body {
    set path [lut_test::table gmid [list lut_test::gmid_value {0 2 4 8} {10 30 40 20}]]
    lut_test::fails {kowcompsizer::lut::vgs_for_gmid nfet_01v8_lvt tt 5 [lut_test::point]} "$path: id is 0* at vgs 0,*"
} -result ok

# Broken tables

test lut.missing-table {a missing table fails, naming the file} -body {
    lut_test::use [file join $lut_test::work empty]
    lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]} \
        "[file join $lut_test::work empty nfet_01v8_lvt.tt.lut]: no such table"
} -result ok

proc lut_test::rewrite {path header_line body} {
    set channel [open $path wb]
    puts -nonewline $channel $header_line\n$body
    close $channel
}

proc lut_test::parts {path} {
    set channel [open $path rb]
    set line [gets $channel]
    set body [read $channel]
    close $channel
    list $line $body
}

test lut.garbled-header {a header that does not parse fails, naming the file} -body {
    set path [lut_test::table garbled]
    lassign [lut_test::parts $path] line body
    lut_test::rewrite $path [string range $line 0 end-40] $body
    lut_test::use [file dirname $path]
    lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]} "$path: the header does not parse"
} -result ok

test lut.header-without-grid {a header without its grid fails} -body {
    set path [lut_test::table nogrid]
    lassign [lut_test::parts $path] line body
    lut_test::rewrite $path [string map {\"grid\": \"mesh\":} $line] $body
    lut_test::use [file dirname $path]
    lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]} "$path: the header has no grid"
} -result ok

test lut.header-other-format {a header of another format fails} -body {
    set path [lut_test::table format]
    lassign [lut_test::parts $path] line body
    lut_test::rewrite $path [string map {"lookup table 1" "lookup table 0"} $line] $body
    lut_test::use [file dirname $path]
    lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]} "$path: format*"
} -result ok

test lut.truncated-body {a body cut short fails, naming the file} -body {
    set path [lut_test::table truncated]
    lassign [lut_test::parts $path] line body
    lut_test::rewrite $path $line [string range $body 0 end-8]
    lut_test::use [file dirname $path]
    lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]} "$path: body of * bytes, the header says *"
} -result ok

test lut.long-body {a body longer than the header says fails too} -body {
    set path [lut_test::table long]
    lassign [lut_test::parts $path] line body
    lut_test::rewrite $path $line $body[binary format q 0]
    lut_test::use [file dirname $path]
    lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]} "$path: body of * bytes, the header says *"
} -result ok

proc lut_test::nan_at_one_point {quantity length width bulk drain gate} {
    if {$quantity eq "gm" && $length == 1 && $width == 0 && $bulk == 0 && $drain == 1 && $gate == 2} {
        return NaN
    }
    lut_test::value 1 $quantity $length $width $bulk $drain $gate
}

test lut.nan {a NaN fails at the points beside it, naming file and point} -body {
    set path [lut_test::table nan lut_test::nan_at_one_point]
    list \
        [lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vgs 0.3]} \
            "$path: gm is NaN at a grid point next to l 1, w 1, vgs 0.3, vds 0.3, vsb 0"] \
        [expr {[catch {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point vgs 0.1]}] == 0}]
} -result {ok 1}

# Kept brackets and rows

proc lut_test::same {path point} {
    kowcompsizer::lut::load $path
    set fast [catch {kowcompsizer::lut::stored_at $path $point} fast_result]
    set direct [catch {kowcompsizer::lut::stored_at_direct $path $point} direct_result]
    expr {$fast == $direct && $fast_result eq $direct_result}
}

test lut.kept-equals-direct {the lookup with kept brackets and rows gives the bits of the direct one, on and off the grid} -body {
    set path [lut_test::table kept]
    kowcompsizer::lut::load $path
    expr {srand(11)}
    set result {}
    foreach repeat {1 2} {
        foreach l {0.5 1 2 0.75 1.9} {
            foreach w {1 2 1.3} {
                foreach vgs {0 0.4 0.13 0.6} {
                    set point [list l $l w $w vgs $vgs vds [expr {0.6 * rand()}] vsb [expr {0.5 * rand()}]]
                    lappend result [lut_test::same $path $point]
                    lappend result [lut_test::same $path [dict replace $point vds 0.3 vsb 0.5]]
                }
            }
        }
    }
    lsort -unique $result
} -result 1

test lut.kept-unequal {points apart by one step of the last digit never share a kept entry, in either order} -body {
    set path [lut_test::table kept]
    kowcompsizer::lut::load $path
    set low {l 1 w 1 vgs 0.25 vds 0.3 vsb 0.1}
    set high [dict replace $low vgs [expr {0.25 + 2.8e-17}] vsb [expr {0.1 + 1.4e-17}]]
    set result {}
    foreach order [list [list $low $high] [list $high $low]] {
        kowcompsizer::lut::forget_spans
        foreach point $order {
            lappend result [lut_test::same $path $point]
        }
    }
    lappend result [expr {[kowcompsizer::lut::stored_at $path $low] ne [kowcompsizer::lut::stored_at $path $high]}]
} -result {1 1 1 1 1}

test lut.kept-failures {outside the grid and garbled values fail as in the direct lookup, also once nearby points are kept} -body {
    set path [lut_test::table kept]
    kowcompsizer::lut::load $path
    kowcompsizer::lut::stored_at $path {l 2 w 2 vgs 0.6 vds 0.6 vsb 0.5}
    kowcompsizer::lut::stored_at $path {l 0.5 w 1 vgs 0 vds 0 vsb 0}
    set result {}
    foreach point {
        {l 2 w 2 vgs 0.6000001 vds 0.6 vsb 0.5}
        {l 0.5 w 1 vgs 0 vds -0.0000001 vsb 0}
        {l 2.1 w 2 vgs 0.6 vds 0.6 vsb 0.5}
        {l 2 w 2 vgs 0.6 vds 0.6V vsb 0.5}
        {l 2 w 2 vgs NaN vds 0.6 vsb 0.5}
        {l 2 w 2 vgs 0.6 vds 0.6}
    } {
        lappend result [catch {kowcompsizer::lut::stored_at $path $point}] [lut_test::same $path $point]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test lut.kept-nan {a NaN fails at every lookup beside it, also after a good one nearby} -body {
    set path [lut_test::table kept_nan lut_test::nan_at_one_point]
    kowcompsizer::lut::load $path
    set good [lut_test::point vgs 0.1]
    set bad [lut_test::point vgs 0.3]
    list [catch {kowcompsizer::lut::stored_at $path $good}] \
        [lut_test::fails {kowcompsizer::lut::stored_at $path $bad} \
            "$path: gm is NaN at a grid point next to l 1, w 1, vgs 0.3, vds 0.3, vsb 0"] \
        [lut_test::fails {kowcompsizer::lut::stored_at $path $bad} \
            "$path: gm is NaN at a grid point next to l 1, w 1, vgs 0.3, vds 0.3, vsb 0"] \
        [lut_test::same $path $bad]
} -result {0 ok ok 1}

test lut.kept-dropped {kept entries past the limit are dropped and the lookups still agree} -body {
    set path [lut_test::table kept]
    set saved $kowcompsizer::lut::keep
    set kowcompsizer::lut::keep 5
    try {
        set result {}
        foreach vgs {0.05 0.15 0.25 0.35 0.45} {
            lappend result [lut_test::same $path [lut_test::point vgs $vgs vds 0.45]]
        }
        lappend result [expr {$kowcompsizer::lut::kept <= 5}]
    } finally {
        set kowcompsizer::lut::keep $saved
    }
    lsort -unique $result
} -result 1

test lut.kept-missing-table {a forgotten table that has gone missing fails, naming the file} -body {
    set path [lut_test::table kept]
    kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]
    file delete $path
    kowcompsizer::lut::forget
    lut_test::fails {kowcompsizer::lut::at nfet_01v8_lvt tt [lut_test::point]} "$path: no such table"
} -result ok

# Staleness

test lut.current {a table is current only with the same header and a whole body} -body {
    set header [lut_test::header]
    set path [lut_test::table current lut_test::value\ 1 $header]
    set result [kowcompsizer::lut::current $path $header]
    lappend result [kowcompsizer::lut::current $path [dict set header model_files {sky130.lib.spice 4567}]]
    set header [lut_test::header]
    lappend result [kowcompsizer::lut::current $path [dict set header tool "kowcompsizer 9"]]
    set header [lut_test::header]
    lappend result [kowcompsizer::lut::current $path [dict set header grid vds {0 0.3 0.65}]]
    set header [lut_test::header]
    lappend result [kowcompsizer::lut::current $path [dict set header sw_mm_vth0 0.006]]
    lassign [lut_test::parts $path] line body
    lut_test::rewrite $path $line [string range $body 0 end-8]
    lappend result [kowcompsizer::lut::current $path [lut_test::header]]
    lut_test::rewrite $path "\{" $body
    lappend result [kowcompsizer::lut::current $path [lut_test::header]]
    lappend result [kowcompsizer::lut::current $path.missing [lut_test::header]]
} -result {1 0 0 0 0 0 0 0}

# ngspice raw files as the sweep writes them

proc lut_test::raw {path header args} {
    set options [dict merge {plots -1 sweep_error 0 nan 0 cut 0 flags real swap 0} $args]
    set grid [dict get $header grid]
    set names {}
    set length 0
    foreach -> [dict get $grid l] {
        set width 0
        foreach -> [dict get $grid w] {
            foreach quantity [dict get $header stored] {
                set name "@m.x[format %02d $length]_[format %02d $width].msky130_fd_pr__nfet_01v8_lvt\[$quantity\]"
                if {$quantity eq "id"} {
                    set name i($name)
                }
                lappend names $name
            }
            incr width
        }
        incr length
    }
    if {[dict get $options swap]} {
        set names [lreplace $names 0 1 [lindex $names 1] [lindex $names 0]]
    }
    set body [synthetic_tables::body $header {lut_test::value 1}]
    set row [expr {1 + [llength $names]}]
    set points [llength [dict get $grid vgs]]
    set plots [expr {[llength [dict get $grid vsb]] * [llength [dict get $grid vds]]}]
    if {[dict get $options plots] >= 0} {
        set plots [dict get $options plots]
    }
    set text ""
    for {set plot 0} {$plot < $plots} {incr plot} {
        append text "Title: * test\nDate: today\nPlotname: DC transfer characteristic\n"
        append text "Flags: [dict get $options flags]\nNo. Variables: $row\nNo. Points: $points\nVariables:\n"
        append text "\t0\tv(v-sweep)\tvoltage\n"
        set index 1
        foreach name $names {
            append text "\t$index\t$name\tnotype\n"
            incr index
        }
        append text "Binary:\n"
        set block [string range $body [expr {$plot * $row * $points * 8}] [expr {($plot + 1) * $row * $points * 8 - 1}]]
        if {[dict get $options sweep_error] && $plot == 1} {
            set block [binary format q 0.25][string range $block 8 end]
        }
        if {[dict get $options nan] && $plot == 1} {
            set block [string range $block 0 15][binary format q NaN][string range $block 24 end]
        }
        if {[dict get $options cut] && $plot == $plots - 1} {
            set block [string range $block 0 end-8]
        }
        append text $block
    }
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $body
}

test lut.raw-reads {a raw file of the sweep reads into the table body} -body {
    set path [file join $lut_test::work sweep.raw]
    set header [lut_test::header]
    set body [lut_test::raw $path $header]
    lassign [kowcompsizer::lut::read_raw $path $header] read order
    list [expr {$read eq $body}] [expr {$order eq [dict get $header stored]}]
} -result {1 1}

foreach {name options pattern} {
    missing-plot {plots 5} "*: 5 plots, not 6"
    extra-plot {plots 7} "*: plot 7 is cut short"
    sweep {sweep_error 1} "*: plot 2 point 0 sweeps 0.25, not 0"
    nan {nan 1} "*: plot 2 holds NaN at double 2"
    cut {cut 1} "*: plot 6 is cut short"
    complex {flags complex} "*: plot 1 has flags complex"
    order {swap 1} "*: device 2 lists its quantities as id gm *, not gm id *"
} {
    test lut.raw-$name "a raw file with a fault ($name) fails" -body {
        set path [file join $lut_test::work raw-$name.raw]
        lut_test::raw $path [lut_test::header] {*}$options
        lut_test::fails {kowcompsizer::lut::read_raw $path [lut_test::header]} "$path$pattern"
    } -result ok
}

test lut.raw-missing {a missing raw file fails} -body {
    set path [file join $lut_test::work none.raw]
    lut_test::fails {kowcompsizer::lut::read_raw $path [lut_test::header]} "$path is missing"
} -result ok

# Kit

test lut.nokit {a kit that is not on this machine fails and writes nothing} -body {
    set out [file join $lut_test::work nokit]
    set status [catch {exec [info nameofexecutable] [file join $::root bin kowcompsizer] lut --kit nokit --out $out} message]
    list $status [string match "*kowcompsizer lut: kit nokit is not on this machine*" $message] [file exists $out]
} -result {1 1 0}

test lut.mismatch-coefficients {sw_mm_vth0 of both lvt devices is read from the kit} -body {
    set library [kowcompsizer::lut::kit_library sky130A]
    list [kowcompsizer::lut::mismatch_coefficient $library tt sky130_fd_pr__nfet_01v8_lvt] \
        [kowcompsizer::lut::mismatch_coefficient $library ff sky130_fd_pr__pfet_01v8_lvt] \
        [lut_test::fails {kowcompsizer::lut::mismatch_coefficient $library tt sky130_fd_pr__nokit_fet} "*defined 0 times*"] \
        [lut_test::fails {kowcompsizer::lut::section_files $library nokit} "*no section .lib nokit"]
} -result {0.005456 0.01089 ok ok}

test lut.deck {the sweep deck wires the pfet for magnitudes and ends VGS on 1.26 V} -body {
    set header [kowcompsizer::lut::expected_header pfet_01v8_lvt ff_hot \
        [kowcompsizer::lut::kit_relative sky130A] {} 0.01 ngspice-45]
    set deck [kowcompsizer::lut::deck $header]
    list [string match "*\n.lib \"[kowcompsizer::lut::kit_library sky130A]\" ff\n*" $deck] \
        [regexp -line {^vgs 0 g dc 0$} $deck] [regexp -line {^vsb b 0 dc 0$} $deck] \
        [regexp -line {^\.temp 85$} $deck] [regexp -line {^\s+dc vgs -0.3 1.26 0.02$} $deck] \
        [regexp -line {^\s+foreach drain 0 0.005 0.01 0.02 0.05 0.1 .* 1.2 1.26$} $deck] \
        [llength [regexp -all -inline -line {^x\d+_\d+ } $deck]] [lindex [dict get $header grid vgs] end]
} -result {1 1 1 1 1 1 32 1.26}

# The tables of make lut

proc lut_test::use_built {} {
    variable tables
    use $tables
}

test lut.built-tables {all 22 tables load, with the kit's coefficients in their headers} -body {
    lut_test::use_built
    set result {}
    foreach device [dict keys $kowcompsizer::lut::devices] {
        foreach corner [dict keys $kowcompsizer::lut::corners] {
            set header [kowcompsizer::lut::header $device $corner]
            lappend result [dict get $header sw_mm_vth0]
            kowcompsizer::lut::forget
        }
    }
    list [llength $result] [lsort -unique $result]
} -result {22 {0.005456 0.01089}}

# The headers name the kit's library under PDK_ROOT, so a table built under
# one spelling of the kit's root is current and simulates under another
test lut.kit-relative {the headers name the library relative to PDK_ROOT, and it resolves under another spelling} -body {
    lut_test::use_built
    set header [kowcompsizer::lut::header nfet_01v8_lvt tt]
    set kept [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set kit_root [file normalize [kowcompsizer::lut::pdk_root]]
    set link [file join $lut_test::work pdk]
    file delete $link
    file link -symbolic $link $kit_root
    try {
        set ::env(PDK_ROOT) $link/
        set other [kowcompsizer::lut::header_library $header]
    } finally {
        if {$kept eq ""} {
            unset -nocomplain ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $kept
        }
    }
    list [dict get $header kit] [expr {[kowcompsizer::lut::header_library $header] eq [kowcompsizer::lut::kit_library sky130A]}] \
        [file isfile $other] [string first $kit_root $other] \
        [expr {[kowcompsizer::lut::current [kowcompsizer::lut::table_path nfet_01v8_lvt tt] $header]}]
} -result {sky130A/libs.tech/combined/sky130.lib.spice 1 1 -1 1}

test lut.kit-outside {a header whose kit is an absolute path or climbs out of PDK_ROOT fails} -body {
    set header [dict create kit /opt/nokit/sky130.lib.spice]
    list [lut_test::fails {kowcompsizer::lut::header_library $header} "*is not a path under PDK_ROOT"] \
        [lut_test::fails {kowcompsizer::lut::header_library [dict create kit ../sky130A/libs.tech/combined/sky130.lib.spice]} \
            "*is not a path under PDK_ROOT"] \
        [lut_test::fails {kowcompsizer::lut::kit_relative ..} "*is not a kit name"]
} -result {ok ok ok}

# Direct .op of one device per line of points, parallel devices on shared
# nodes. Returns id and gm of each as ngspice prints them.
proc lut_test::direct_op {name process temp polarity devices vgs vds vsb} {
    variable work
    set folder [file join $work op-$name]
    file mkdir $folder
    kowcompsizer::lut::write_spiceinit $folder
    set model [expr {$polarity eq "n" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8_lvt"}]
    set lines [list "* direct operating point, $name"]
    lappend lines ".lib \"[kowcompsizer::lut::kit_library sky130A]\" $process" ".temp $temp"
    if {$polarity eq "n"} {
        lappend lines "vgs g 0 dc $vgs" "vds d 0 dc $vds" "vsb 0 b dc $vsb"
    } else {
        lappend lines "vgs 0 g dc $vgs" "vds 0 d dc $vds" "vsb b 0 dc $vsb"
    }
    set prints {}
    set index 0
    foreach {length width} $devices {
        lappend lines [join [list xd$index d g 0 b $model {*}[kowcompsizer::views::device_parameters $width 1 $length]]]
        lappend prints "@m.xd$index.m$model\[id\]" "@m.xd$index.m$model\[gm\]"
        incr index
    }
    lappend lines .control op "print [join $prints]" .endc .end
    set channel [open [file join $folder op.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec env HOME=[pwd] ngspice -b op.sp 2>@1]
    } finally {
        cd $here
    }
    set values {}
    foreach print $prints {
        set pattern "^[string map {. \\. [ \\[ ] \\] ( \\( ) \\)} $print] = (\\S+)"
        if {![regexp -line -nocase $pattern $output -> value]} {
            error "no value of $print in the .op output"
        }
        lappend values $value
    }
    return $values
}

proc lut_test::record {line} {
    variable work
    set channel [open [file join $work compare.txt] a]
    puts $channel $line
    close $channel
}

proc lut_test::agree {name device corner devices point direct limit} {
    set result {}
    foreach {length width} $devices {id gm} $direct {
        set found [kowcompsizer::lut::at $device $corner [dict merge $point [list l $length w $width]]]
        foreach quantity {id gm} value [list $id $gm] {
            set error [expr {abs([dict get $found $quantity] / $value - 1)}]
            record [format "%s %s l %s w %s %s: table %.5g, .op %.5g, %.2f %%" $name $corner $length $width \
                $quantity [dict get $found $quantity] $value [expr {100 * $error}]]
            lappend result [expr {$error <= $limit}]
        }
    }
    lsort -unique $result
}

# Design review finding 1: the latch nfets' sources, the off stack and 1.26 V
foreach {corner process temp} {tt tt 27 ff_hot ff 85} {
    test lut.finding-1-$corner "vsb 0.7 V, vgs -0.1 V and vds 1.26 V agree with .op within 2 % at $corner" -body {
        lut_test::use_built
        set devices {1 2 0.35 0.42 4 4}
        set direct [lut_test::direct_op finding1-$corner $process $temp n $devices -0.1 1.26 0.7]
        lut_test::agree finding-1 nfet_01v8_lvt $corner $devices {vgs -0.1 vds 1.26 vsb 0.7} $direct 0.02
    } -result 1
}

# Off the grid in VGS, VDS and VSB, against .op. Linear interpolation between
# 20 mV steps of an exponential reads a few percent high in weak inversion,
# so the bar is 10 %, which still catches a factor of 2 or a swapped axis.
test lut.off-grid-nfet {an nfet point between grid values agrees with .op within 10 %} -body {
    lut_test::use_built
    set devices {1 2 0.5 1}
    set direct [lut_test::direct_op offgrid-n tt 27 n $devices 0.51 0.33 0.25]
    lut_test::agree off-grid nfet_01v8_lvt tt $devices {vgs 0.51 vds 0.33 vsb 0.25} $direct 0.10
} -result 1

test lut.off-grid-pfet {a pfet point between grid values agrees with .op within 10 %} -body {
    lut_test::use_built
    set devices {1 1 2 0.42}
    set direct [lut_test::direct_op offgrid-p tt 27 p $devices 0.63 0.47 0.2]
    lut_test::agree off-grid pfet_01v8_lvt tt $devices {vgs 0.63 vds 0.47 vsb 0.2} $direct 0.10
} -result 1

# Weak inversion: gm/ID against 1/(n kT/q), with n from the slope of ln(id)
# between the grid points 20 mV either side
test lut.weak-inversion {gm/ID in weak inversion matches 1/(n kT/q) within 5 %} -body {
    lut_test::use_built
    set point {l 1 w 2 vds 0.6 vsb 0}
    set below [kowcompsizer::lut::lookup nfet_01v8_lvt tt id [dict merge $point {vgs 0.18}]]
    set above [kowcompsizer::lut::lookup nfet_01v8_lvt tt id [dict merge $point {vgs 0.22}]]
    set at [kowcompsizer::lut::at nfet_01v8_lvt tt [dict merge $point {vgs 0.2}]]
    set slope [expr {0.04 / log10($above / $below)}]
    set n [expr {0.04 / log($above / $below) / $lut_test::kt_q_27c}]
    set hand [expr {1 / ($n * $lut_test::kt_q_27c)}]
    set table [expr {[dict get $at gm] / [dict get $at id]}]
    lut_test::record [format "weak inversion tt l 1 w 2 vds 0.6 vsb 0 vgs 0.2: slope %.1f mV/decade, n %.3f, hand %.2f /V, table %.2f /V, %.2f %%, vth %.3f V" \
        [expr {1000 * $slope}] $n $hand $table [expr {100 * ($table / $hand - 1)}] [dict get $at vth]]
    list [expr {abs($table / $hand - 1) <= 0.05}] [expr {[dict get $at vth] - 0.2 > 0.15}]
} -result {1 1}

# The inversion gives back the VGS a gm/ID was read at, on and off the grid
test lut.gmid-round-trip {gm/ID read at a VGS inverts to the same VGS} -body {
    lut_test::use_built
    set result {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach vgs {0.3 0.45 0.613 0.8 1.1} {
            set point {l 0.5 w 1 vds 0.6 vsb 0}
            set at [kowcompsizer::lut::at $device ss_cold [dict merge $point [list vgs $vgs]]]
            set gmid [expr {[dict get $at gm] / [dict get $at id]}]
            set back [kowcompsizer::lut::vgs_for_gmid $device ss_cold $gmid $point]
            lappend result [expr {abs($back - $vgs) < 1e-9}]
        }
    }
    lsort -unique $result
} -result 1

kowcompsizer::lut::forget
cleanupTests
