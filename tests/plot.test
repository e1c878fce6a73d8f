# kowcompsizer plot on small tables written here

package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
package require kowcompsizer
source [file join $root tests synthetic_tables.tcl]

namespace eval plot_test {
    variable work [file join build test work plot]
    variable tables [file join $work tables]
    variable grid {
        l {0.5 1}
        w {1 2}
        vsb {0 0.5}
        vds {0 0.6}
        vgs {0 0.2 0.4 0.6}
    }
    variable signature "\x89PNG\r\n\x1a\n"
    file delete -force $work
    file mkdir $work
}

proc plot_test::read_text {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc plot_test::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Synthetic device: no current at VDS 0, and none at VGS 0 for L 1 so that
# one point has to be left out of the plots
proc plot_test::values {length width bulk drain gate} {
    set id [expr {$width * 1e-6 * exp(10 * $gate) / $length}]
    if {$drain == 0 || ($length == 1 && $gate == 0)} {
        set id 0.0
    }
    set gmid [expr {(30 - 40 * $gate + $length) / (1 + $bulk)}]
    dict create id $id gm [expr {$id * $gmid}] gds 1e-6 gmbs 2e-6 vth 0.4 \
        cgg 1e-15 cgs -5e-16 cgd -2e-16 cdd 1e-16 capbd 1e-16
}

# The synthetic device's values at grid indices, for synthetic_tables::body
proc plot_test::value_at {quantity length width bulk drain gate} {
    variable grid
    set point [values [lindex [dict get $grid l] $length] [lindex [dict get $grid w] $width] \
        [lindex [dict get $grid vsb] $bulk] [lindex [dict get $grid vds] $drain] \
        [lindex [dict get $grid vgs] $gate]]
    dict get $point $quantity
}

proc plot_test::table {device polarity} {
    variable tables
    variable grid
    set header [synthetic_tables::header $device $polarity $grid]
    kowcompsizer::lut::write_table [file join $tables $device.tt.lut] $header \
        [synthetic_tables::body $header plot_test::value_at]
}

plot_test::table nfet_01v8_lvt n
plot_test::table pfet_01v8_lvt p

# Run the tool as {exit_code stdout stderr}, with PATH set when one is given
proc plot_test::kowcompsizer {path args} {
    variable work
    set output [file join $work stdout.txt]
    set errors [file join $work stderr.txt]
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    try {
        set status [catch {
            exec [info nameofexecutable] [file join $::root bin kowcompsizer] plot {*}$args \
                > $output 2> $errors
        } message options]
    } finally {
        set ::env(PATH) $saved
    }
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $message
        }
    }
    return [list $code [read_text $output] [read_text $errors]]
}

# Plot the synthetic tables into a fresh folder of the work folder
proc plot_test::plot {name args} {
    variable work
    variable tables
    set out [file join $work $name]
    file delete -force $out
    kowcompsizer "" --tables $tables --out $out {*}$args
}

# A folder holding one gnuplot stand-in, a shell script of the given body
proc plot_test::stub {name body} {
    variable work
    set folder [file join $work $name]
    file delete -force $folder
    write_text [file join $folder gnuplot] "#!/bin/sh\n$body\n"
    file attributes [file join $folder gnuplot] -permissions 0755
    return $folder
}

proc plot_test::pngs {folder} {
    lsort [glob -nocomplain -tails -directory $folder *.png]
}

# Rows of one L's block in a data file
proc plot_test::block {path length} {
    set rows {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^# L (\S+) um} $line -> found]} {
            set inside [expr {$found == $length}]
        } elseif {$inside && [llength $line] == 3} {
            lappend rows $line
        }
    }
    return $rows
}

proc plot_test::row {path length vgs} {
    foreach row [block $path $length] {
        if {[lindex $row 0] == $vgs} {
            return $row
        }
    }
    error "$path has no row for L $length at VGS $vgs"
}

# Written files
test plot.written "both devices give two PNGs each, and one line per PNG" -body {
    lassign [plot_test::plot written] code output errors
    set out $plot_test::work/written
    set starts {}
    foreach name [plot_test::pngs $out] {
        set path [file join $out $name]
        lappend starts [expr {[file size $path] > 0
            && [string range [plot_test::read_text $path] 0 7] eq $plot_test::signature}]
    }
    list $code $errors [plot_test::pngs $out] $starts $output
} -result [list 0 {} \
    {nfet_01v8_lvt.tt.gmid.png nfet_01v8_lvt.tt.idw.png pfet_01v8_lvt.tt.gmid.png pfet_01v8_lvt.tt.idw.png} \
    {1 1 1 1} \
    "kowcompsizer plot: wrote build/test/work/plot/written/nfet_01v8_lvt.tt.gmid.png
kowcompsizer plot: wrote build/test/work/plot/written/nfet_01v8_lvt.tt.idw.png
kowcompsizer plot: wrote build/test/work/plot/written/pfet_01v8_lvt.tt.gmid.png
kowcompsizer plot: wrote build/test/work/plot/written/pfet_01v8_lvt.tt.idw.png
"]

test plot.kept "the data file and gnuplot script stay beside the PNGs and re-plot them" -body {
    set out $plot_test::work/kept
    plot_test::plot kept
    file delete {*}[glob -directory $out *.png]
    cd $out
    try {
        exec gnuplot nfet_01v8_lvt.tt.gp
    } finally {
        cd $root
    }
    list [lsort [glob -tails -directory $out *]]
} -result {{nfet_01v8_lvt.tt.dat nfet_01v8_lvt.tt.gmid.png nfet_01v8_lvt.tt.gp nfet_01v8_lvt.tt.idw.png pfet_01v8_lvt.tt.dat pfet_01v8_lvt.tt.gp}}

test plot.gmid "gm/ID and ID/W in the data file equal gm/id and id/w of the table" -body {
    lassign [plot_test::plot values --vsb 0.5 --w 2] code
    set row [plot_test::row $plot_test::work/values/nfet_01v8_lvt.tt.dat 0.5 0.4]
    list $code [lindex $row 1] [lindex $row 2]
} -result [list 0 \
    [format %.6g [expr {(30 - 40 * 0.4 + 0.5) / 1.5}]] \
    [format %.6e [expr {1e-6 * exp(4.0) / 0.5}]]]

test plot.skipped "a point where id is 0 is left out and counted" -body {
    lassign [plot_test::plot skipped] code
    set path $plot_test::work/skipped/nfet_01v8_lvt.tt.dat
    list $code [lmap row [plot_test::block $path 1] {lindex $row 0}] \
        [regexp -line {^# L 1 um, points left out for id <= 0: 1$} [plot_test::read_text $path]]
} -result {0 {0.2 0.4 0.6} 1}

test plot.titles "titles name device, corner, drain and bulk voltage and W, as magnitudes for the pfet" -body {
    plot_test::plot titles --vds 0.3 --vsb 0.25
    lmap device {nfet_01v8_lvt pfet_01v8_lvt} {
        regexp -line -inline {^set title .*$} \
            [plot_test::read_text $plot_test::work/titles/$device.tt.gp]
    }
} -result {{{set title "nfet_01v8_lvt, tt, VDS 0.3 V, VSB 0.25 V, W 1 um per finger"}}\
    {{set title "pfet_01v8_lvt, tt, VSD 0.3 V, VBS 0.25 V, W 1 um per finger"}}}

# Refused runs
test plot.missing-table "a corner without its table fails, naming the file" -body {
    lassign [plot_test::plot missing --corner tt_hot] code output errors
    list $code $errors [plot_test::pngs $plot_test::work/missing]
} -result {1 {kowcompsizer plot: build/test/work/plot/tables/nfet_01v8_lvt.tt_hot.lut: no such table
} {}}

test plot.outside-grid "a VDS beyond the table is left to the lookup, which refuses it" -body {
    lassign [plot_test::plot outside --vds 0.9] code output errors
    list $code [string match "kowcompsizer plot: build/test/work/plot/tables/nfet_01v8_lvt.tt.lut:\
        vds 0.9 is outside the table's 0 to 0.6 at *" $errors]
} -result {1 1}

test plot.vds-zero "--vds 0 fails instead of drawing empty plots" -body {
    lassign [plot_test::plot vds-zero --vds 0] code output errors
    list $code [lindex [split $errors \n] 0] [file exists $plot_test::work/vds-zero]
} -result {2 {kowcompsizer plot: --vds is 0, where no drain current flows and gm/ID and ID/W have no value; give a VDS above 0} 0}

test plot.unknown-corner "an unknown corner fails with the known ones" -body {
    lassign [plot_test::plot corner --corner tt_warm] code output errors
    list $code [lindex [split $errors \n] 0]
} -result {2 {kowcompsizer plot: unknown corner "tt_warm" (known: tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot)}}

foreach {option value} {--vds 0.6V --vsb "" --w NaN --vds Inf --vsb 0,5 --w 0x1 --vds 1e999} {
    test plot.garbled.[string trimleft $option -]=$value "$option \"$value\" is not taken as a number" -body {
        lassign [plot_test::plot garbled $option $value] code output errors
        list $code [lindex [split $errors \n] 0]
    } -result [list 2 "kowcompsizer plot: $option \"$value\" is not a number"]
}

test plot.unknown-option "an option plot does not have is refused" -body {
    lassign [plot_test::plot option --kit nokit] code output errors
    list $code [lindex [split $errors \n] 0]
} -result {2 {kowcompsizer plot: unknown option "--kit"}}

# gnuplot faults. An empty PATH hides gnuplot, while tclsh is run by its full path.
test plot.no-gnuplot "without gnuplot on PATH the run fails and writes no PNG" -body {
    set empty [plot_test::stub no-gnuplot-path ""]
    file delete $empty/gnuplot
    set out $plot_test::work/no-gnuplot
    file delete -force $out
    lassign [plot_test::kowcompsizer $empty --tables $plot_test::tables --out $out] code output errors
    list $code $errors [plot_test::pngs $out]
} -result {1 {kowcompsizer plot: gnuplot is not on PATH (Debian package gnuplot-nox)
} {}}

test plot.gnuplot-fails "gnuplot exiting non-zero fails the run with its output" -body {
    set folder [plot_test::stub failing-gnuplot {echo "line 3: unknown terminal" >&2; exit 3}]
    set out $plot_test::work/failing
    lassign [plot_test::kowcompsizer $folder:$env(PATH) --tables $plot_test::tables --out $out] \
        code output errors
    list $code $output $errors
} -result {1 {} {kowcompsizer plot: gnuplot exited 3 on build/test/work/plot/failing/nfet_01v8_lvt.tt.gp:
kowcompsizer plot: line 3: unknown terminal
}}

test plot.no-png "gnuplot exiting 0 without a PNG fails the run" -body {
    set folder [plot_test::stub silent-gnuplot {exit 0}]
    set out $plot_test::work/silent
    lassign [plot_test::kowcompsizer $folder:$env(PATH) --tables $plot_test::tables --out $out] \
        code output errors
    list $code $output $errors
} -result {1 {} {kowcompsizer plot: gnuplot exited 0 but did not write build/test/work/plot/silent/nfet_01v8_lvt.tt.gmid.png
}}

test plot.not-png "a file without the PNG signature fails the run" -body {
    set folder [plot_test::stub text-gnuplot {echo text > nfet_01v8_lvt.tt.gmid.png; echo text > nfet_01v8_lvt.tt.idw.png}]
    set out $plot_test::work/text
    lassign [plot_test::kowcompsizer $folder:$env(PATH) --tables $plot_test::tables --out $out] \
        code output errors
    list $code $output $errors
} -result {1 {} {kowcompsizer plot: build/test/work/plot/text/nfet_01v8_lvt.tt.gmid.png is not a PNG
}}

test plot.empty-png "an empty PNG fails the run" -body {
    set folder [plot_test::stub empty-gnuplot {: > nfet_01v8_lvt.tt.gmid.png; : > nfet_01v8_lvt.tt.idw.png}]
    set out $plot_test::work/empty
    lassign [plot_test::kowcompsizer $folder:$env(PATH) --tables $plot_test::tables --out $out] \
        code output errors
    list $code $output $errors
} -result {1 {} {kowcompsizer plot: gnuplot wrote an empty build/test/work/plot/empty/nfet_01v8_lvt.tt.gmid.png
}}

cleanupTests
