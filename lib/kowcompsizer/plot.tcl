# gm/ID and ID/W curves from the lookup tables, drawn with gnuplot

namespace eval kowcompsizer::plot {
    variable defaults {
        --corner tt --vds 0.6 --vsb 0 --w 1 --tables build/lut --out build/plots
    }

    # Every PNG starts with these eight bytes
    variable signature "\x89PNG\r\n\x1a\n"

    variable terminal "pngcairo size 900,640 noenhanced font \"sans,11\""
}

proc kowcompsizer::plot::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER PLOT} $message
}

proc kowcompsizer::plot::usage_error {message} {
    return -code error -errorcode {KOWCOMPSIZER USAGE} $message
}

# Decimal numbers only, because Tcl would read 010 as octal and 0x10 as hex
proc kowcompsizer::plot::decimal {name text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
            || [scan $text %g value] != 1 || !(abs($value) < 1e300)} {
        usage_error "$name \"$text\" is not a number"
    }
    return $value
}

# Pin names as the table holds them, since the pfet's are magnitudes
proc kowcompsizer::plot::pins {polarity} {
    if {$polarity eq "p"} {
        return {gate VSG drain VSD bulk VBS}
    }
    return {gate VGS drain VDS bulk VSB}
}

# Curves of one device, one per L of its grid, as {length points skipped}
# with each point {vgs gm/id id/w}. Points where id <= 0 have no gm/ID and
# no place on a log axis, so they are left out and counted.
proc kowcompsizer::plot::curves {device corner vds vsb width} {
    set header [kowcompsizer::lut::header $device $corner]
    set curves {}
    foreach length [dict get $header grid l] {
        set points {}
        set skipped 0
        foreach vgs [dict get $header grid vgs] {
            set values [kowcompsizer::lut::at $device $corner \
                [list l $length w $width vgs $vgs vds $vds vsb $vsb]]
            set id [dict get $values id]
            if {!($id > 0)} {
                incr skipped
                continue
            }
            lappend points [list $vgs [expr {[dict get $values gm] / $id}] [expr {$id / $width}]]
        }
        if {![llength $points]} {
            fail "[kowcompsizer::lut::table_path $device $corner]: id <= 0 at every\
                VGS for L $length, so there is no curve to draw"
        }
        lappend curves [list $length $points $skipped]
    }
    return $curves
}

proc kowcompsizer::plot::data_text {header curves} {
    set blocks {}
    foreach curve $curves {
        lassign $curve length points skipped
        set lines [list "# L $length um, points left out for id <= 0: $skipped"]
        foreach point $points {
            lassign $point vgs gmid idw
            lappend lines [format "%-8s %-12.6g %.6e" $vgs $gmid $idw]
        }
        lappend blocks [join $lines \n]
    }

    # Two blank lines end a block, which gnuplot then counts as one index
    set device [dict get $header device]
    set corner [dict get $header corner]
    set gate [dict get [pins [dict get $header polarity]] gate]
    set path [kowcompsizer::lut::table_path $device $corner]
    return "# $device at $corner from $path\n# one block per L, columns $gate (V),\
        gm/ID (1/V) and ID/W (A/um)\n[join $blocks \n\n\n]\n"
}

proc kowcompsizer::plot::script_text {stem header curves vds vsb width} {
    variable terminal
    set names [pins [dict get $header polarity]]
    set gate [dict get $names gate]
    set title "[dict get $header device], [dict get $header corner],\
        [dict get $names drain] $vds V, [dict get $names bulk] $vsb V, W $width um per finger"

    set series {}
    set block 0
    foreach curve $curves {
        lappend series [list $block "L [lindex $curve 0] um"]
        incr block
    }

    set lines [list "# gnuplot script of $stem, run from this folder" \
        "set terminal $terminal" \
        "set grid" \
        "set xlabel \"$gate (V)\"" \
        "set title \"$title\""]

    # gm/ID
    lappend lines "" \
        "set output \"$stem.gmid.png\"" \
        "set ylabel \"gm/ID (1/V)\"" \
        "set key top right"
    lappend lines [plot_line $stem.dat 2 $series]

    # ID/W
    lappend lines "" \
        "set output \"$stem.idw.png\"" \
        "set ylabel \"ID/W (A/um)\"" \
        "set logscale y" \
        "set format y \"%.0e\"" \
        "set key bottom right"
    lappend lines [plot_line $stem.dat 3 $series]
    lappend lines "unset output"
    return [join $lines \n]\n
}

proc kowcompsizer::plot::plot_line {data column series} {
    set parts {}
    foreach item $series {
        lassign $item block label
        lappend parts "\"$data\" index $block using 1:$column with lines linewidth 2 title \"$label\""
    }
    return "plot [join $parts ", \\\n     "]"
}

proc kowcompsizer::plot::write_text {path text} {
    set channel [open $path w]
    try {
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc kowcompsizer::plot::check_png {path} {
    variable signature
    if {![file isfile $path]} {
        fail "gnuplot exited 0 but did not write $path"
    }
    if {[file size $path] == 0} {
        fail "gnuplot wrote an empty $path"
    }
    set channel [open $path rb]
    set start [read $channel 8]
    close $channel
    if {$start ne $signature} {
        fail "$path is not a PNG"
    }
}

# Run one script in its own folder, so that it names its files without a path
proc kowcompsizer::plot::run_gnuplot {program folder script} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$program $script < /dev/null 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status} {
        regsub {\n?child process exited abnormally$} $output "" output
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            fail "gnuplot exited [lindex [dict get $options -errorcode] 2] on\
                [file join $folder $script]:\n[string trim $output]"
        }
        fail "gnuplot failed on [file join $folder $script]: [string trim $output]"
    }

    # Warnings do not change the exit status, so they are passed on
    foreach line [split [string trim $output] \n] {
        if {$line ne ""} {
            puts stderr "kowcompsizer plot: gnuplot: $line"
        }
    }
}

proc kowcompsizer::plot::command {arguments} {
    variable defaults
    set options [kowcompsizer::options $arguments $defaults]

    # Option values
    set corner [dict get $options --corner]
    if {![dict exists $kowcompsizer::lut::corners $corner]} {
        usage_error "unknown corner \"$corner\" (known: [dict keys $kowcompsizer::lut::corners])"
    }
    foreach name {--vds --vsb --w} {
        set value($name) [decimal $name [dict get $options $name]]
    }
    if {$value(--vds) == 0} {
        usage_error "--vds is 0, where no drain current flows and gm/ID and ID/W\
            have no value; give a VDS above 0"
    }
    set program [auto_execok gnuplot]
    if {$program eq ""} {
        fail "gnuplot is not on PATH (Debian package gnuplot-nox)"
    }

    # A relative PATH entry would break once gnuplot runs in the out folder
    set program [lreplace $program 0 0 [file normalize [lindex $program 0]]]

    set kowcompsizer::lut::folder [dict get $options --tables]
    set folder [dict get $options --out]
    file mkdir $folder

    foreach device [dict keys $kowcompsizer::lut::devices] {
        set header [kowcompsizer::lut::header $device $corner]
        set curves [curves $device $corner $value(--vds) $value(--vsb) $value(--w)]

        set stem $device.$corner
        set pictures [list [file join $folder $stem.gmid.png] [file join $folder $stem.idw.png]]
        file delete {*}$pictures
        write_text [file join $folder $stem.dat] [data_text $header $curves]
        write_text [file join $folder $stem.gp] [script_text $stem $header $curves \
            [format %g $value(--vds)] [format %g $value(--vsb)] [format %g $value(--w)]]
        run_gnuplot $program $folder $stem.gp

        foreach path $pictures {
            check_png $path
            puts "kowcompsizer plot: wrote $path"
        }
    }
    return 0
}
