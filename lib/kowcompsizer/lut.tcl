# Lookup tables: ngspice sweeps of the kit's lvt devices, and the lookup

namespace eval kowcompsizer::lut {
    variable format "kowcompsizer lookup table 1"

    variable devices {
        nfet_01v8_lvt {
            model sky130_fd_pr__nfet_01v8_lvt
            polarity n
            vsb {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
        }
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt
            polarity p
            vsb {0 0.15 0.3}
        }
    }

    variable corners {
        tt      {process tt temp 27}
        tt_cold {process tt temp 0}
        tt_hot  {process tt temp 85}
        ss_cold {process ss temp 0}
        ss_hot  {process ss temp 85}
        ff_cold {process ff temp 0}
        ff_hot  {process ff temp 85}
        sf_cold {process sf temp 0}
        sf_hot  {process sf temp 85}
        fs_cold {process fs temp 0}
        fs_hot  {process fs temp 85}
    }

    variable lengths {0.35 0.5 0.75 1 1.5 2 3 4}
    variable widths {0.42 1 2 4}
    variable vgs_sweep {-0.3 1.26 0.02}
    variable vds {
        0 0.005 0.01 0.02 0.05
        0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
        0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.26
    }

    # What ngspice gives for each device, as the table stores it. cgs and cgd
    # come out as derivatives of the gate charge and so are negative, and cdd
    # leaves out the drain junction, which is capbd.
    variable stored {id gm gds gmbs vth cgg cgs cgd cdd capbd}

    # What the lookup returns. Every one but vth scales with the fingers.
    variable quantities {id gm gds gmbs vth cgg cgs cgd cdd}

    # The sign-off's start-up file for sky130
    variable spiceinit {
        {set num_threads=1}
        {set ng_nomodcheck}
        {set norefvalue}
        {set numdgt=10}
        {set ngbehavior=hsa}
    }

    # Where the lookup finds the tables
    variable folder build/lut

    # Loaded tables by path: header dict, body bytes and index strides
    variable loaded

    # Per loaded table, the axes and strides that stored_at walks. What it
    # has found is kept for the next lookups: the brackets by path, axis and
    # value, and the body rows that were read and found finite, by path and
    # byte offset. Past keep entries all are dropped, which bounds a sizing
    # worker's memory.
    variable walks
    variable spans
    variable rows
    variable summers
    variable kept 0
    variable keep 100000

    # Closer than this to a grid value counts as on it (V and um). It only
    # absorbs rounding, because a switch that is fully on carries leakage
    # with picovolts across it.
    variable snap 1e-14
}

proc kowcompsizer::lut::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER LUT} $message
}

proc kowcompsizer::lut::number {value} {
    format %.10g $value
}

proc kowcompsizer::lut::vgs_grid {} {
    variable vgs_sweep
    lassign $vgs_sweep start stop step
    set count [expr {round(($stop - $start) / $step) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [number [expr {round(($start + $index * $step) * 1e6) / 1e6}]]
    }
    return $values
}

proc kowcompsizer::lut::grid {device} {
    variable devices
    variable lengths
    variable widths
    variable vds
    set bulk {}
    foreach value [dict get $devices $device vsb] {
        lappend bulk [number $value]
    }
    set drain {}
    foreach value $vds {
        lappend drain [number $value]
    }
    dict create l $lengths w $widths vsb $bulk vds $drain vgs [vgs_grid]
}

# Kit

proc kowcompsizer::lut::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc kowcompsizer::lut::kit_library {kit} {
    set root [pdk_root]
    set library [file join $root [kit_relative $kit]]
    if {![file isdirectory [file join $root $kit]]} {
        fail "kit $kit is not on this machine: no [file join $root $kit]"
    }
    if {![file isfile $library]} {
        fail "kit $kit has no combined model library: no $library"
    }
    return $library
}

# The model library of a kit as the tables' headers name it, relative to
# PDK_ROOT, so that the headers and the sizing record do not depend on where
# the kit is installed. The checksums in the header pin its content.
proc kowcompsizer::lut::kit_relative {kit} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $kit] || $kit in {. ..}} {
        fail "kit \"$kit\" is not a kit name"
    }
    file join $kit libs.tech combined sky130.lib.spice
}

# The library that a table's header names, under this PDK_ROOT
proc kowcompsizer::lut::header_library {header} {
    set relative [dict get $header kit]
    if {[file pathtype $relative] ne "relative" || ".." in [file split $relative]} {
        fail "the table's kit \"$relative\" is not a path under PDK_ROOT"
    }
    file join [pdk_root] $relative
}

# The files that one corner section of the library includes
proc kowcompsizer::lut::section_files {library process} {
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set inside 0
    set closed 0
    set files {}
    foreach line [split $text \n] {
        if {[regexp "^\\.lib\\s+$process\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp "^\\.endl\\s+$process\\s*\$" $line]} {
            set closed 1
            break
        } elseif {$inside && [regexp {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend files $name
        }
    }
    if {!$closed} {
        fail "$library: no section .lib $process"
    }
    if {![llength $files]} {
        fail "$library: section .lib $process includes no files"
    }
    return $files
}

# Checksums of the library and every file its corner section includes
proc kowcompsizer::lut::model_checksums {library process} {
    set folder [file dirname $library]
    set names [concat [list [file tail $library]] [section_files $library $process]]
    set paths {}
    foreach name $names {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            fail "$library: included file $name is missing"
        }
        lappend paths $path
    }
    set checksums [dict create]
    foreach line [split [string trim [exec sha256sum {*}$paths]] \n] {
        if {![regexp {^([0-9a-f]{64})\s+\*?(.+)$} $line -> sum path]} {
            fail "sha256sum printed \"$line\""
        }
        set name [string range $path [string length $folder/] end]
        dict set checksums $name $sum
    }
    if {[dict size $checksums] != [llength $names]} {
        fail "sha256sum gave [dict size $checksums] sums for [llength $names] files"
    }
    return $checksums
}

# The kit's sw_mm_vth0 of one model, from the files that a corner includes
proc kowcompsizer::lut::mismatch_coefficient {library process model} {
    set folder [file dirname $library]
    set found {}
    foreach name [section_files $library $process] {
        set channel [open [file join $folder $name] r]
        set text [read $channel]
        close $channel
        foreach {-> value} [regexp -all -inline -line \
                "^\\+?\\s*sw_mm_vth0_${model}\\s*=\\s*(\\S+)" $text] {
            lappend found $name $value
        }
    }
    if {[llength $found] != 2} {
        fail "$library, .lib $process: sw_mm_vth0_$model is defined\
            [expr {[llength $found] / 2}] times, not once"
    }
    lassign $found name value
    if {![string is double -strict $value] || !($value > 0 && $value < 1)} {
        fail "[file join $folder $name]: sw_mm_vth0_$model is \"$value\""
    }
    return [expr {double($value)}]
}

proc kowcompsizer::lut::write_spiceinit {folder} {
    variable spiceinit
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $spiceinit \n]
    close $channel
}

proc kowcompsizer::lut::simulator_version {} {
    if {[catch {exec ngspice -v 2>@1} text]} {
        if {![regexp {ngspice-\d+} $text]} {
            fail "ngspice -v failed: $text"
        }
    }
    if {![regexp {ngspice-(\d+)} $text version]} {
        fail "ngspice -v printed no version"
    }
    return $version
}

# Header

# The header that a table of this device and corner must carry, body size aside
proc kowcompsizer::lut::expected_header {device corner library checksums coefficient simulator} {
    variable format
    variable devices
    variable corners
    variable stored
    variable spiceinit
    set grid [grid $device]
    set columns {}
    foreach length [dict get $grid l] {
        foreach width [dict get $grid w] {
            lappend columns [list $length $width]
        }
    }
    dict create \
        format $format \
        tool "kowcompsizer [package present kowcompsizer]" \
        device $device \
        model [dict get $devices $device model] \
        polarity [dict get $devices $device polarity] \
        corner $corner \
        process [dict get $corners $corner process] \
        temp [dict get $corners $corner temp] \
        kit $library \
        model_files $checksums \
        sw_mm_vth0 $coefficient \
        simulator $simulator \
        options $spiceinit \
        grid $grid \
        order {vsb vds vgs} \
        devices $columns \
        stored $stored
}

proc kowcompsizer::lut::header_json {header} {
    package require json::write
    json::write indented 0
    json::write aligned 0
    set fields {}
    foreach key {format tool device model polarity corner process temp kit model_files
            sw_mm_vth0 simulator options grid order devices stored doubles} {
        set value [dict get $header $key]
        switch -- $key {
            temp - sw_mm_vth0 - doubles {
                set json $value
            }
            model_files {
                set members {}
                dict for {name sum} $value {
                    lappend members $name [json::write string $sum]
                }
                set json [json::write object {*}$members]
            }
            grid {
                set members {}
                foreach axis {l w vsb vds vgs} {
                    lappend members $axis [json::write array {*}[dict get $value $axis]]
                }
                set json [json::write object {*}$members]
            }
            devices {
                set json [json::write array {*}[lmap pair $value {json::write array {*}$pair}]]
            }
            options - order - stored {
                set json [json::write array {*}[lmap item $value {json::write string $item}]]
            }
            default {
                set json [json::write string $value]
            }
        }
        lappend fields $key $json
    }
    json::write object {*}$fields
}

# Number of doubles in a body, and the strides of its indices
proc kowcompsizer::lut::layout {header} {
    set grid [dict get $header grid]
    set group [llength [dict get $header stored]]
    set row [expr {1 + [llength [dict get $header devices]] * $group}]
    set vgs [llength [dict get $grid vgs]]
    set vds [llength [dict get $grid vds]]
    set vsb [llength [dict get $grid vsb]]
    dict create doubles [expr {$vsb * $vds * $vgs * $row}] \
        row $row group $group \
        vgs $row vds [expr {$vgs * $row}] vsb [expr {$vds * $vgs * $row}]
}

# Deck

proc kowcompsizer::lut::deck {header} {
    set device [dict get $header device]
    set model [dict get $header model]
    set grid [dict get $header grid]
    set lines [list "* $device lookup table sweep at [dict get $header corner],\
        written by kowcompsizer lut"]
    lappend lines ".lib \"[header_library $header]\" [dict get $header process]"
    lappend lines ".temp [dict get $header temp]"

    # The pfet's sources are wired so that their values are magnitudes
    if {[dict get $header polarity] eq "n"} {
        lappend lines "vgs g 0 dc 0" "vds d 0 dc 0" "vsb 0 b dc 0"
    } else {
        lappend lines "vgs 0 g dc 0" "vds 0 d dc 0" "vsb b 0 dc 0"
    }

    set saves {}
    set index 0
    foreach length [dict get $grid l] {
        set width_index 0
        foreach width [dict get $grid w] {
            set name x[format %02d $index]_[format %02d $width_index]
            lappend lines [join [list $name d g 0 b $model \
                {*}[kowcompsizer::views::device_parameters $width 1 $length]]]
            foreach quantity [dict get $header stored] {
                lappend saves "@m.$name.m$model\[$quantity\]"
            }
            incr width_index
        }
        incr index
    }
    foreach {first second third fourth} $saves {
        lappend lines ".save [string trim "$first $second $third $fourth"]"
    }

    lassign [list [lindex [dict get $grid vgs] 0] [lindex [dict get $grid vgs] end]] start stop
    set step [expr {([lindex [dict get $grid vgs] 1] - $start)}]
    lappend lines .control "set filetype=binary" "set appendwrite" \
        "foreach bulk [dict get $grid vsb]" \
        "  alter vsb dc = \$bulk" \
        "  foreach drain [dict get $grid vds]" \
        "    alter vds dc = \$drain" \
        "    dc vgs $start $stop [number $step]" \
        "    write sweep.raw" \
        "    destroy all" \
        "  end" \
        "end" \
        .endc .end
    return [join $lines \n]\n
}

# Raw file

# Read ngspice's binary raw file of the deck above into one table body. Every
# plot must hold the sweep and then, device by device, the stored quantities
# in one order, which the header then records.
proc kowcompsizer::lut::read_raw {path header} {
    set grid [dict get $header grid]
    set vgs [dict get $grid vgs]
    set stored [dict get $header stored]
    set device_count [llength [dict get $header devices]]
    set expected_plots [expr {[llength [dict get $grid vsb]] * [llength [dict get $grid vds]]}]
    set width_count [llength [dict get $grid w]]

    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path rb]
    set body {}
    set names {}
    set order {}
    set plots 0
    try {
        while {[gets $channel line] >= 0} {
            if {![string match "Title:*" $line]} {
                fail "$path: plot [expr {$plots + 1}] starts with \"$line\""
            }
            set variables {}
            set count -1
            set points -1
            while {1} {
                if {[gets $channel line] < 0} {
                    fail "$path: plot [expr {$plots + 1}] ends in its header"
                }
                if {$line eq "Binary:"} {
                    break
                }
                if {[regexp {^No\. Variables:\s*(\d+)$} $line -> count]} {
                    continue
                }
                if {[regexp {^No\. Points:\s*(\d+)$} $line -> points]} {
                    continue
                }
                if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
                    fail "$path: plot [expr {$plots + 1}] has flags $flags"
                }
                if {[regexp {^\t(\d+)\t(\S+)\t} $line -> number name]} {
                    lappend variables $name
                }
            }
            if {$count != [llength $variables] || $count != 1 + $device_count * [llength $stored]} {
                fail "$path: plot [expr {$plots + 1}] has $count variables, not\
                    [expr {1 + $device_count * [llength $stored]}]"
            }
            if {$points != [llength $vgs]} {
                fail "$path: plot [expr {$plots + 1}] has $points points, not [llength $vgs]"
            }
            if {$plots == 0} {
                set names $variables
                set order [column_order $path $variables $stored $device_count $width_count]
            } elseif {$variables ne $names} {
                fail "$path: plot [expr {$plots + 1}] lists other variables than plot 1"
            }

            set size [expr {$count * $points * 8}]
            set block [read $channel $size]
            if {[string length $block] != $size} {
                fail "$path: plot [expr {$plots + 1}] is cut short"
            }
            for {set point 0} {$point < $points} {incr point} {
                binary scan $block @[expr {$point * $count * 8}]q sweep
                if {abs($sweep - [lindex $vgs $point]) > 1e-9} {
                    fail "$path: plot [expr {$plots + 1}] point $point sweeps $sweep,\
                        not [lindex $vgs $point]"
                }
            }
            check_finite $path $block [expr {$plots + 1}]
            append body $block
            incr plots

            # The binary section ends without a newline
        }
    } finally {
        close $channel
    }
    if {$plots != $expected_plots} {
        fail "$path: $plots plots, not $expected_plots"
    }
    return [list $body $order]
}

# Column layout from the raw file's names: which quantity sits where in a
# device's group, checked to be the same for every device and in grid order
proc kowcompsizer::lut::column_order {path variables stored device_count width_count} {
    set group [llength $stored]
    set order {}
    for {set device 0} {$device < $device_count} {incr device} {
        set quantities {}
        for {set offset 0} {$offset < $group} {incr offset} {
            set name [lindex $variables [expr {1 + $device * $group + $offset}]]
            if {![regexp {^(?:[iv]\()?@m\.x(\d+)_(\d+)\.m\w+\[(\w+)\]\)?$} $name -> length width quantity]} {
                fail "$path: unexpected variable $name"
            }
            if {[scan $length %d] * $width_count + [scan $width %d] != $device} {
                fail "$path: variable $name is out of grid order"
            }
            lappend quantities $quantity
        }
        if {$device == 0} {
            set order $quantities
        } elseif {$quantities ne $order} {
            fail "$path: device [expr {$device + 1}] lists its quantities as $quantities, not $order"
        }
    }
    if {[lsort $order] ne [lsort $stored]} {
        fail "$path: stored quantities $order, not $stored"
    }
    return $order
}

proc kowcompsizer::lut::check_finite {path bytes where} {
    binary scan $bytes q* values
    set index 0
    foreach value $values {
        if {!($value > -1e30 && $value < 1e30)} {
            fail "$path: plot $where holds $value at double $index"
        }
        incr index
    }
}

# Table files: one line of JSON, then the body as little-endian doubles

proc kowcompsizer::lut::write_table {path header body} {
    set layout [layout $header]
    if {[string length $body] != 8 * [dict get $layout doubles]} {
        fail "$path: body of [string length $body] bytes, not [expr {8 * [dict get $layout doubles]}]"
    }
    dict set header doubles [dict get $layout doubles]
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary wb]
    try {
        puts -nonewline $channel [header_json $header]\n
        puts -nonewline $channel $body
    } finally {
        close $channel
    }
    file rename -force $temporary $path
}

proc kowcompsizer::lut::read_header {path} {
    package require json
    if {![file isfile $path]} {
        fail "$path: no such table"
    }
    set channel [open $path rb]
    try {
        set line [gets $channel]
        set offset [tell $channel]
    } finally {
        close $channel
    }
    if {[catch {json::json2dict $line} header] || [catch {dict size $header}]} {
        fail "$path: the header does not parse"
    }
    set required {format tool device model polarity corner process temp kit model_files
        sw_mm_vth0 simulator options grid order devices stored doubles}
    foreach key $required {
        if {![dict exists $header $key]} {
            fail "$path: the header has no $key"
        }
    }
    variable format
    if {[dict get $header format] ne $format} {
        fail "$path: format \"[dict get $header format]\", not \"$format\""
    }
    check_header $path $header
    return [list $header $offset]
}

# The header's own consistency, so that the index arithmetic can trust it
proc kowcompsizer::lut::check_header {path header} {
    variable quantities
    set grid [dict get $header grid]
    foreach axis {l w vsb vds vgs} {
        if {![dict exists $grid $axis]} {
            fail "$path: the header's grid has no $axis"
        }
        set values [dict get $grid $axis]
        if {[llength $values] < 2} {
            fail "$path: the grid's $axis has fewer than two values"
        }
        set previous ""
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$path: the grid's $axis holds \"$value\""
            }
            if {$previous ne "" && $value <= $previous} {
                fail "$path: the grid's $axis does not rise at $value"
            }
            set previous $value
        }
    }
    set stored [dict get $header stored]
    foreach quantity [concat $quantities capbd] {
        if {[llength [lsearch -all -exact $stored $quantity]] != 1} {
            fail "$path: the header stores $quantity [llength [lsearch -all -exact $stored $quantity]] times"
        }
    }
    if {[dict get $header order] ne {vsb vds vgs}} {
        fail "$path: body order [dict get $header order], not vsb vds vgs"
    }
    set expected {}
    foreach length [dict get $grid l] {
        foreach width [dict get $grid w] {
            lappend expected [list $length $width]
        }
    }
    if {[dict get $header devices] ne $expected} {
        fail "$path: the header's devices do not follow its grid of l and w"
    }
    if {[dict get $header doubles] != [dict get [layout $header] doubles]} {
        fail "$path: the header counts [dict get $header doubles] doubles, the grid\
            [dict get [layout $header] doubles]"
    }
    if {[dict get $header polarity] ni {n p}} {
        fail "$path: polarity \"[dict get $header polarity]\""
    }
}

proc kowcompsizer::lut::load {path} {
    variable loaded
    if {[info exists loaded($path)]} {
        return $path
    }
    lassign [read_header $path] header offset
    set expected [expr {8 * [dict get $header doubles]}]
    set size [expr {[file size $path] - $offset}]
    if {$size != $expected} {
        fail "$path: body of $size bytes, the header says $expected"
    }
    set channel [open $path rb]
    try {
        seek $channel $offset
        set body [read $channel]
    } finally {
        close $channel
    }
    if {[string length $body] != $expected} {
        fail "$path: body of [string length $body] bytes read, the header says $expected"
    }
    set layout [layout $header]
    set columns {}
    foreach quantity [dict get $header stored] {
        lappend columns $quantity [lsearch -exact [dict get $header stored] $quantity]
    }
    dict set layout columns $columns
    set loaded($path) [list $header $layout $body]
    prepare $path
    return $path
}

proc kowcompsizer::lut::forget {} {
    variable loaded
    variable walks
    array unset loaded
    array unset walks
    forget_spans
}

# What stored_at needs of a table, in the order it uses it
proc kowcompsizer::lut::prepare {path} {
    variable loaded
    variable walks
    lassign $loaded($path) header layout
    set grid [dict get $header grid]
    set axes {}
    foreach key {l w vgs vds vsb} {
        lappend axes $key [dict get $grid $key]
    }
    set walks($path) [list $axes [dict get $layout group] [llength [dict get $grid w]] \
        [dict get $layout vsb] [dict get $layout vds] [dict get $layout vgs] [dict get $header stored]]
}

# Lookup

proc kowcompsizer::lut::table_path {device corner} {
    variable folder
    file join $folder $device.$corner.lut
}

proc kowcompsizer::lut::header {device corner} {
    variable loaded
    set path [load [table_path $device $corner]]
    lindex $loaded($path) 0
}

# Where a value falls on an axis: one index with weight 1, or two whose
# weights add to 1. Outside the axis is an error.
proc kowcompsizer::lut::bracket {path axis values value where} {
    variable snap
    if {![string is double -strict $value] || $value != $value} {
        fail "$path: $axis \"$value\" is not a number at $where"
    }
    set last [expr {[llength $values] - 1}]
    if {$value < [lindex $values 0] - $snap || $value > [lindex $values end] + $snap} {
        fail "$path: $axis $value is outside the table's [lindex $values 0] to\
            [lindex $values end] at $where"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    foreach index [list $low $high] {
        if {abs($value - [lindex $values $index]) <= $snap} {
            return [list $index 1.0]
        }
    }
    set fraction [expr {($value - [lindex $values $low]) / double([lindex $values $high] - [lindex $values $low])}]
    list $low [expr {1.0 - $fraction}] $high $fraction
}

proc kowcompsizer::lut::describe {point} {
    set words {}
    foreach key {l w vgs vds vsb} {
        if {[dict exists $point $key]} {
            lappend words "$key [dict get $point $key]"
        }
    }
    join $words ", "
}

# Every stored quantity of one finger, multilinear in l, w, vgs, vds and vsb.
# The products and sums are taken in the same order as in stored_at_direct,
# so that both give the same bits.
proc kowcompsizer::lut::stored_at {path point} {
    variable loaded
    variable walks
    variable spans
    variable rows
    variable kept
    variable keep
    if {![info exists walks($path)]} {
        prepare $path
    }
    lassign $walks($path) axes group width_count vsb_stride vds_stride vgs_stride stored

    # Brackets by axis and value, as bracket finds them
    set found {}
    foreach key {l w vgs vds vsb} {
        if {![dict exists $point $key]} {
            fail "$path: no $key given at [describe $point]"
        }
        set known [list $path $key [dict get $point $key]]
        if {![info exists spans($known)]} {
            if {$kept >= $keep} {
                forget_spans
            }
            set spans($known) [bracket $path $key [dict get $axes $key] [dict get $point $key] \
                [describe $point]]
            incr kept
        }
        lappend found $spans($known)
    }
    lassign $found span_l span_w span_vgs span_vds span_vsb

    # A device on the l and w grid has one column of weight 1.0, and a
    # product times 1.0 is the product, so its two loops are left out.
    if {[llength $span_l] == 2 && [llength $span_w] == 2
            && [lindex $span_l 1] == 1.0 && [lindex $span_w 1] == 1.0} {
        set column [expr {([lindex $span_l 0] * $width_count + [lindex $span_w 0]) * $group + 1}]
        set columns [list $column 1.0]
    } else {
        set columns {}
        foreach {length length_weight} $span_l {
            foreach {width width_weight} $span_w {
                lappend columns [expr {($length * $width_count + $width) * $group + 1}] \
                    [list $length_weight $width_weight]
            }
        }
    }

    # Rows and their weights in the order of stored_at_direct
    set weights {}
    set values {}
    foreach {bulk bulk_weight} $span_vsb {
        foreach {drain drain_weight} $span_vds {
            set outer [expr {$bulk_weight * $drain_weight}]
            foreach {gate gate_weight} $span_vgs {
                set middle [expr {$outer * $gate_weight}]
                set base [expr {$bulk * $vsb_stride + $drain * $vds_stride + $gate * $vgs_stride}]
                foreach {column pair} $columns {
                    if {$pair == 1.0} {
                        lappend weights $middle
                    } else {
                        lassign $pair length_weight width_weight
                        lappend weights [expr {$middle * $length_weight * $width_weight}]
                    }
                    set offset [expr {8 * ($base + $column)}]
                    if {![info exists rows($path,$offset)]} {
                        if {$kept >= $keep} {
                            forget_spans
                        }
                        set rows($path,$offset) [row $path $offset $group $stored $point]
                        incr kept
                    }
                    lappend values $rows($path,$offset)
                }
            }
        }
    }
    apply [summer [llength $weights]] $stored $weights $values
}

# One row of a table body, every value finite. max and min raise an error on
# a NaN, so both a NaN and a huge value are left to the value by value
# search, which names the quantity as stored_at_direct does.
proc kowcompsizer::lut::row {path offset group stored point} {
    variable loaded
    binary scan [lindex $loaded($path) 2] @${offset}q$group values
    if {[llength $values] != $group} {
        fail "$path: body ends before the point at [describe $point]"
    }
    if {[catch {expr {[tcl::mathfunc::max {*}$values] < 1e30
            && [tcl::mathfunc::min {*}$values] > -1e30}} finite] || !$finite} {
        foreach value $values quantity $stored {
            if {!($value > -1e30 && $value < 1e30)} {
                fail "$path: $quantity is $value at a grid point next to [describe $point]"
            }
        }
    }
    return $values
}

# A lambda that takes the quantities, weights and rows of a lookup and
# returns each quantity with its sum. A sum is written out as
# 0.0 + w0 * v0 + w1 * v1 ..., which expr adds from the left, as the loop of
# stored_at_direct does.
proc kowcompsizer::lut::summer {count} {
    variable summers
    if {![info exists summers($count)]} {
        set weights {}
        set rows {}
        set loops ""
        set terms ""
        for {set index 0} {$index < $count} {incr index} {
            lappend weights w$index
            lappend rows r$index
            append loops " v$index \$r$index"
            append terms " + \$w$index * \$v$index"
        }
        set body "lassign \$weights $weights\nlassign \$rows $rows\n"
        append body "concat {*}\[lmap quantity \$stored$loops {list \$quantity \[expr {0.0$terms}\]}\]"
        set summers($count) [list {stored weights rows} $body]
    }
    return $summers($count)
}

proc kowcompsizer::lut::forget_spans {} {
    variable spans
    variable rows
    variable kept
    array unset spans
    array unset rows
    set kept 0
}

# The lookup as first written, one dict and list step at a time. The tests
# hold stored_at to it.
proc kowcompsizer::lut::stored_at_direct {path point} {
    variable loaded
    lassign $loaded($path) header layout body
    set grid [dict get $header grid]
    set where [describe $point]
    foreach key {l w vgs vds vsb} {
        if {![dict exists $point $key]} {
            fail "$path: no $key given at $where"
        }
        set spans($key) [bracket $path $key [dict get $grid $key] [dict get $point $key] $where]
    }

    set group [dict get $layout group]
    set width_count [llength [dict get $grid w]]
    set sums [lrepeat $group 0.0]
    foreach {bulk bulk_weight} $spans(vsb) {
        foreach {drain drain_weight} $spans(vds) {
            foreach {gate gate_weight} $spans(vgs) {
                set base [expr {$bulk * [dict get $layout vsb] + $drain * [dict get $layout vds]
                    + $gate * [dict get $layout vgs] + 1}]
                foreach {length length_weight} $spans(l) {
                    foreach {width width_weight} $spans(w) {
                        set weight [expr {$bulk_weight * $drain_weight * $gate_weight
                            * $length_weight * $width_weight}]
                        set offset [expr {8 * ($base + ($length * $width_count + $width) * $group)}]
                        binary scan $body @${offset}q$group values
                        if {[llength $values] != $group} {
                            fail "$path: body ends before the point at $where"
                        }
                        set index 0
                        foreach value $values {
                            if {!($value > -1e30 && $value < 1e30)} {
                                fail "$path: [lindex [dict get $header stored] $index] is $value\
                                    at a grid point next to $where"
                            }
                            lset sums $index [expr {[lindex $sums $index] + $weight * $value}]
                            incr index
                        }
                    }
                }
            }
        }
    }
    set result {}
    foreach quantity [dict get $header stored] value $sums {
        lappend result $quantity $value
    }
    return $result
}

# The quantities of a device of nf fingers, with the capacitances as
# positive values and cdd with its drain junction
proc kowcompsizer::lut::at {device corner point} {
    variable quantities
    set path [load [table_path $device $corner]]
    set fingers 1
    if {[dict exists $point nf]} {
        set fingers [dict get $point nf]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail "$path: nf \"$fingers\" is not a whole number of fingers at [describe $point]"
        }
    }
    set raw [stored_at $path $point]
    set result {}
    foreach quantity $quantities {
        set value [dict get $raw $quantity]
        switch -- $quantity {
            cgs - cgd {
                set value [expr {-$value}]
            }
            cdd {
                set value [expr {$value + [dict get $raw capbd]}]
            }
        }
        if {$quantity ne "vth"} {
            set value [expr {$value * $fingers}]
        }
        dict set result $quantity $value
    }
    return $result
}

proc kowcompsizer::lut::lookup {device corner quantity point} {
    variable quantities
    if {$quantity ni $quantities} {
        fail "no quantity $quantity in the tables (they hold $quantities)"
    }
    dict get [at $device $corner $point] $quantity
}

# gm/ID form: the VGS at which gm/ID equals the target, at fixed l, w, vds and
# vsb. The crossing nearest strong inversion is taken. Within one VGS step id
# and gm are linear, so the crossing is solved exactly there.
proc kowcompsizer::lut::vgs_for_gmid {device corner gmid point} {
    set path [load [table_path $device $corner]]
    set where "gm/ID $gmid, [describe $point]"
    if {![string is double -strict $gmid] || !($gmid > 0)} {
        fail "$path: gm/ID \"$gmid\" is not a positive number"
    }
    set values [dict get [header $device $corner] grid vgs]
    set ratios {}
    set currents {}
    set gains {}
    foreach vgs $values {
        set probe [stored_at $path [dict replace $point vgs $vgs]]
        set id [dict get $probe id]
        if {!($id > 0)} {
            fail "$path: id is $id at vgs $vgs, so gm/ID has no value at $where"
        }
        lappend currents $id
        lappend gains [dict get $probe gm]
        lappend ratios [expr {[dict get $probe gm] / $id}]
    }
    for {set index [expr {[llength $values] - 1}]} {$index > 0} {incr index -1} {
        set upper [lindex $ratios $index]
        set lower [lindex $ratios [expr {$index - 1}]]
        if {$upper == $gmid} {
            return [lindex $values $index]
        }
        if {($lower - $gmid) * ($upper - $gmid) <= 0 && $lower != $upper} {
            set id0 [lindex $currents [expr {$index - 1}]]
            set id1 [lindex $currents $index]
            set gm0 [lindex $gains [expr {$index - 1}]]
            set gm1 [lindex $gains $index]
            set fraction [expr {($gmid * $id0 - $gm0) / (($gm1 - $gm0) - $gmid * ($id1 - $id0))}]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            return [expr {$v0 + $fraction * ($v1 - $v0)}]
        }
    }
    set largest [tcl::mathfunc::max {*}$ratios]
    set smallest [tcl::mathfunc::min {*}$ratios]
    fail "$path: gm/ID $gmid is outside the table's [format %.4g $smallest] to\
        [format %.4g $largest] at $where"
}

proc kowcompsizer::lut::at_gmid {device corner gmid point} {
    set vgs [vgs_for_gmid $device $corner $gmid $point]
    dict replace [at $device $corner [dict replace $point vgs $vgs]] vgs $vgs
}

# Building

proc kowcompsizer::lut::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
    set children [expr {[lindex $fields 13] + [lindex $fields 14]}]
    list [expr {$ticks / 100.0}] [expr {$children / 100.0}]
}

# Lines of an ngspice log that make the sweep worthless
proc kowcompsizer::lut::log_errors {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|not a valid .* line|^undefined parameter|unable to open|singular matrix|doAnalyses} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

proc kowcompsizer::lut::build {options} {
    variable devices
    variable corners
    variable folder
    set folder [dict get $options --out]
    set jobs [dict get $options --jobs]
    set processes 0
    if {$jobs eq ""} {
        set jobs [string trim [exec nproc]]
        incr processes
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error -errorcode {KOWCOMPSIZER USAGE} "--jobs \"$jobs\" is not a positive count"
    }
    set library [kit_library [dict get $options --kit]]
    set simulator [simulator_version]
    incr processes
    lassign [cpu_seconds] own_start children_start

    # What each table must be
    set wanted {}
    foreach device [dict keys $devices] {
        set model [dict get $devices $device model]
        foreach corner [dict keys $corners] {
            set process [dict get $corners $corner process]
            if {![info exists sums($process)]} {
                set sums($process) [model_checksums $library $process]
                incr processes
            }
            set coefficient [mismatch_coefficient $library $process $model]
            set header [expected_header $device $corner [kit_relative [dict get $options --kit]] \
                $sums($process) $coefficient $simulator]
            lappend wanted [list $device $corner $header]
        }
    }

    # Tables whose header still matches are kept
    set queue {}
    set total [llength $wanted]
    set done 0
    foreach item $wanted {
        lassign $item device corner header
        set path [table_path $device $corner]
        if {[current $path $header]} {
            incr done
            puts "kowcompsizer lut: $device.$corner up to date ($done of $total)"
        } else {
            lappend queue $item
        }
    }

    # Sweeps, each in its own folder, as many at once as --jobs
    variable running [dict create]
    variable failures {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue item]
            start $item
            incr processes
        }
        vwait kowcompsizer::lut::finished
        variable finished
        lassign $finished key outcome seconds
        incr done
        if {$outcome eq "ok"} {
            puts "kowcompsizer lut: $key built, [format %.1f $seconds] s of CPU ($done of $total)"
        } else {
            lappend failures $key $outcome
            puts "kowcompsizer lut: $key FAILED ($done of $total)"
        }
    }

    lassign [cpu_seconds] own_end children_end
    puts [format "kowcompsizer lut: %d tables in %s, %.1f s of CPU (ngspice and checksums %.1f s,\
        this process %.1f s), %d processes" $total $folder \
        [expr {$own_end - $own_start + $children_end - $children_start}] \
        [expr {$children_end - $children_start}] [expr {$own_end - $own_start}] $processes]
    if {[llength $failures]} {
        set lines {}
        foreach {key message} $failures {
            lappend lines "$key: $message"
        }
        fail [join $lines \n]
    }
    return 0
}

# A table is current when its header, written out again, reads exactly as the
# one wanted and its body is whole. The stored quantities come in the order
# ngspice sorts them, so only that they are the same ones is asked.
proc kowcompsizer::lut::current {path header} {
    if {[catch {read_header $path} result]} {
        return 0
    }
    lassign $result found offset
    dict set header doubles [dict get [layout $header] doubles]
    if {[dict size $found] != [dict size $header]
            || [lsort [dict get $found stored]] ne [lsort [dict get $header stored]]} {
        return 0
    }
    dict set header stored [dict get $found stored]
    if {[catch {header_json $found} written] || $written ne [header_json $header]} {
        return 0
    }
    expr {[file size $path] - $offset == 8 * [dict get $header doubles]}
}

proc kowcompsizer::lut::start {item} {
    variable folder
    variable running
    lassign $item device corner header
    set key $device.$corner
    set run [file join $folder run $key]
    file delete -force $run
    file mkdir $run
    write_spiceinit $run
    set channel [open [file join $run sweep.sp] w]
    puts -nonewline $channel [deck $header]
    close $channel

    # ngspice reads .spiceinit from its working folder, and HOME may be empty
    set here [pwd]
    cd $run
    try {
        set pipe [open [list |env HOME=[pwd] SPICE_USERINIT_DIR=[pwd] ngspice -b sweep.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    dict set running $key [list $pipe $run $header ""]
    fileevent $pipe readable [list kowcompsizer::lut::collect $key]
}

proc kowcompsizer::lut::collect {key} {
    variable running
    variable finished
    lassign [dict get $running $key] pipe run header output
    append output [read $pipe]
    if {![eof $pipe]} {
        dict set running $key [list $pipe $run $header $output]
        return
    }

    # Children's CPU time grows when the child is reaped, inside close
    fconfigure $pipe -blocking 1
    lassign [cpu_seconds] -> children_before
    set status [catch {close $pipe} message]
    lassign [cpu_seconds] -> children_after
    dict unset running $key
    set seconds [expr {$children_after - $children_before}]
    set log [file join $run ngspice.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    try {
        if {$status} {
            fail "ngspice failed ($message), see $log"
        }
        set bad [log_errors $log]
        if {[llength $bad]} {
            fail "$log: [lindex $bad 0]"
        }
        set raw [file join $run sweep.raw]
        lassign [read_raw $raw $header] body order
        dict set header stored $order
        write_table [table_path {*}[split $key .]] $header $body
        file delete $raw
        set finished [list $key ok $seconds]
    } on error {message} {
        set finished [list $key $message $seconds]
    }
}
