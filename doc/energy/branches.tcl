#!/usr/bin/env tclsh
# Energy per decision of comparator_800k by supply branch, from the dynamic bench on the schematic

namespace eval branches {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage "usage: tclsh doc/energy/branches.tcl \[--points CORNER:SCALE,...\] \[--out FOLDER\] \[--jobs N\]"
    variable defaults {--points tt:0.8,tt:1.2,ff_hot:0.8,ff_hot:1.2 --out build/energy --jobs 2}

    variable cell comparator_800k
    variable kit sky130A
    variable bench benches/dynamic.sp
    variable limits signoff/comparator_800k.limits.toml
    variable netlists {
        build/views/comparator_800k/comparator_800k.spice
        design/comparator_800k/comparator_800k.spice
    }

    # pfets metered together, each group on its own 0 V source from vdd,
    # taken from the model's branches after the package is loaded
    variable groups
    variable rows

    # Sum of the branches against the bench's total, and the model against the measurement
    variable agreement 0.01
    variable tolerance 0.2
}

set auto_path [linsert $auto_path 0 [file join $branches::root lib]]
package require kowcompsizer
package require json::write
# The record whose topology gives the groups, which a test may name before
# it sources this file
if {![info exists branches::record]} {
    set branches::record [file join $branches::root design comparator_800k sizing.json]
}
set branches::present [kowcompsizer::model::branches_of [kowcompsizer::topology::of \
    [kowcompsizer::record::load $branches::record]]]
set branches::rows [dict keys $branches::present]
set branches::groups [dict filter $branches::present script {branch devices} {
    expr {[llength $devices] > 0}
}]
source [file join $branches::root benches dynamic_figures.tcl]

proc branches::fail {message} {
    return -code error -errorcode {BRANCHES PROBLEM} $message
}

proc branches::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    kowcompsizer::read_text $path
}

proc branches::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A path under the project's root as seen from there
proc branches::shown {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc branches::meter {branch} {
    return vmeter_$branch
}

proc branches::node {branch} {
    return vdd_$branch
}

# The wrdata column of a branch meter inside the bench's instance of the cell
proc branches::vector {instance branch} {
    return "i(v.$instance.[meter $branch])"
}

# Netlist

# Every pfet of the cell gets its source and bulk, where they are on vdd,
# moved to the node of its branch, and the meters go in just before .ends.
proc branches::rewrite_netlist {text cell} {
    variable groups
    set branch_of [dict create]
    dict for {branch members} $groups {
        foreach name $members {
            dict set branch_of $name $branch
        }
    }

    set lines [split $text \n]
    set start -1
    set end -1
    set index 0
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {$start < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set start $index
            set ports [lrange $words 2 end]
        } elseif {$start >= 0 && [lindex $words 0] eq ".ends"} {
            set end $index
            break
        }
        incr index
    }
    if {$start < 0} {
        fail "no .subckt $cell"
    }
    if {$end < 0} {
        fail ".subckt $cell has no .ends"
    }
    if {"vdd" ni $ports} {
        fail ".subckt $cell has no port vdd"
    }

    set found [dict create]
    set nodes {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        set first [string index [string trimleft $line] 0]
        if {$first eq "" || $first eq "*"} {
            continue
        }
        set number [expr {$index + 1}]
        if {$first eq "+"} {
            fail "line $number: continued lines are not handled"
        }
        if {$first eq "."} {
            fail "line $number: [lindex $line 0] inside .subckt $cell"
        }

        # Name, nodes, model, parameters
        set spans [regexp -all -indices -inline {\S+} $line]
        set words [lmap span $spans {string tolower [string range $line {*}$span]}]
        set count [llength $words]
        for {set model 1} {$model < $count} {incr model} {
            if {[string first = [lindex $words $model]] >= 0} {
                break
            }
        }
        incr model -1
        set name [lindex $words 0]
        set terminals [lrange $words 1 $model-1]
        lappend nodes {*}$terminals
        if {![string match *pfet* [lindex $words $model]]} {
            continue
        }

        if {![dict exists $branch_of $name]} {
            fail "pfet $name is in no branch"
        }
        set branch [dict get $branch_of $name]
        if {[llength $terminals] != 4} {
            fail "pfet $name has [llength $terminals] nodes, not drain, gate, source and bulk"
        }
        lassign $terminals drain gate source bulk
        if {$drain eq "vdd" || $gate eq "vdd"} {
            fail "pfet $name has its drain or gate on vdd, where no branch meter sees it"
        }
        if {$source ne "vdd" && $bulk ne "vdd"} {
            fail "pfet $name has neither source nor bulk on vdd"
        }
        if {[dict exists $found $name]} {
            fail "pfet $name is in the netlist twice"
        }
        dict set found $name $branch

        # Bulk first, so that the source's span still holds
        foreach position {4 3} terminal [list $bulk $source] {
            if {$terminal eq "vdd"} {
                lassign [lindex $spans $position] first_character last_character
                set line [string replace $line $first_character $last_character [node $branch]]
            }
        }
        lset lines $index $line
    }

    dict for {name branch} $branch_of {
        if {![dict exists $found $name]} {
            fail "instance $name of branch $branch is not in the netlist"
        }
    }
    foreach branch [dict keys $groups] {
        if {[node $branch] in $nodes || [node $branch] in $ports} {
            fail "node [node $branch] is already in the netlist"
        }
    }

    set meters [lmap branch [dict keys $groups] {
        format "%s vdd %s 0" [meter $branch] [node $branch]
    }]
    join [linsert $lines $end {*}$meters] \n
}

# Deck

# The corner's model cards as the sign-off writes them: the kit's section for
# the process, with the passive corner swapped in where the corner names one
proc branches::model_lines {library process res cap} {
    set folder [file dirname $library]
    set inside 0
    set closed 0
    set lines {}
    foreach line [split [read_text $library] \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process}]
            continue
        }
        switch -- $first {
            .endl {
                set closed 1
                break
            }
            .include {
                lappend lines ".include [file join $folder [lindex $words 1]]"
            }
            .lib {
                fail "$library: section $process calls another section, which is not handled"
            }
            default {
                if {[string index $line 0] eq "."} {
                    lappend lines $line
                }
            }
        }
    }
    if {!$closed} {
        fail "$library: no section .lib $process"
    }
    if {![llength $lines]} {
        fail "$library: section $process is empty"
    }

    if {($res eq "typ") != ($cap eq "typ")} {
        fail "res $res and cap $cap: both are typical or neither"
    }
    set text [join $lines \n]
    if {$res ne "typ"} {
        if {[string first res_nom $text] < 0} {
            fail "$library: section $process names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    set lines [split $text \n]
    foreach line $lines {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file isfile $path]} {
            fail "$library: section $process includes $path, which is missing"
        }
    }
    return $lines
}

# The bench after its title line, with its parameter file written in and the
# meters added to its wrdata line
proc branches::bench_parts {path root cell} {
    variable groups
    set lines [lrange [split [string trimright [read_text $path] \n] \n] 1 end]
    set body {}
    set instance {}
    set wrdata {}
    set number 1
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".end"} {
            break
        }
        switch -- $first {
            .include {
                if {[llength $words] != 2} {
                    fail "$path:$number: .include takes one file"
                }
                set included [string trim [lindex $words 1] {"'}]
                if {[file pathtype $included] ne "absolute"} {
                    set included [file join $root $included]
                }
                lappend body {*}[split [string trimright [read_text $included] \n] \n]
                continue
            }
            .lib {
                fail "$path:$number: the bench loads models of its own"
            }
            wrdata {
                if {$wrdata ne ""} {
                    fail "$path:$number: a second wrdata line"
                }
                if {[llength $words] < 3} {
                    fail "$path:$number: wrdata without vectors"
                }
                set wrdata [list [llength $body] [lindex $words 1]]
            }
        }
        if {[string match x* $first] && [string equal -nocase [lindex $words end] $cell]} {
            if {$instance ne ""} {
                fail "$path:$number: a second instance of $cell"
            }
            set instance $first
        }
        lappend body $line
    }
    if {$instance eq ""} {
        fail "$path: no instance of $cell"
    }
    if {$wrdata eq ""} {
        fail "$path: no wrdata line"
    }

    lassign $wrdata index file
    set line [string trimright [lindex $body $index]]
    foreach branch [dict keys $groups] {
        append line " " [vector $instance $branch]
    }
    lset body $index $line
    dict create lines $body instance $instance file $file
}

proc branches::deck {title models corner scale parts} {
    set settings [list ".option seed=1" ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" ".param ibias_scale=$scale"]
    set parameters [lmap line $models {
        if {[string match -nocase .param* $line]} {set line} else continue
    }]
    set lines [list "* $title" {*}$models {*}$settings ".include cells.spice" \
        {*}[dict get $parts lines] {*}[lrange $settings 2 end] {*}$parameters .end]
    return [join $lines \n]\n
}

# Runs

proc branches::start {key folder} {
    variable running
    set here [pwd]
    cd $folder
    try {
        set pipe [open [list |env HOME=[pwd] SPICE_USERINIT_DIR=[pwd] \
            /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b branches.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    dict set running $key [list $pipe $folder ""]
    fileevent $pipe readable [list branches::collect $key]
}

proc branches::collect {key} {
    variable running
    variable finished
    lassign [dict get $running $key] pipe folder output
    append output [read $pipe]
    if {![eof $pipe]} {
        dict set running $key [list $pipe $folder $output]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict unset running $key
    set log [file join $folder ngspice.log]
    write_text $log $output
    try {
        if {$status} {
            fail "ngspice failed ($message), see $log"
        }
        set bad [kowcompsizer::lut::log_errors $log]
        if {[llength $bad]} {
            fail "$log: [lindex $bad 0]"
        }
        set finished [list $key ok [cpu_seconds [file join $folder cpu.txt]]]
    } on error {message} {
        set finished [list $key $message {}]
    }
}

proc branches::cpu_seconds {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [lindex $lines end] -> user system]} {
        fail "$path: no CPU time in \"[lindex $lines end]\""
    }
    expr {$user + $system}
}

proc branches::run_all {folders jobs} {
    variable running [dict create]
    variable finished
    set queue [dict keys $folders]
    set outcomes [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue key]
            start $key [dict get $folders $key]
        }
        vwait branches::finished
        lassign $finished key outcome seconds
        dict set outcomes $key [list $outcome $seconds]
        if {$outcome eq "ok"} {
            puts [format "branches: %s ran, %.1f s of CPU" $key $seconds]
        } else {
            puts "branches: $key FAILED: $outcome"
        }
    }
    return $outcomes
}

# Integration

# The bench's columns and the meters, read by the bench's own reader
proc branches::with_meters {instance script} {
    variable groups
    set saved $dynamic::columns
    try {
        foreach branch [dict keys $groups] {
            dict set dynamic::columns $branch [vector $instance $branch]
        }
        uplevel 1 $script
    } finally {
        set dynamic::columns $saved
    }
}

proc branches::read_waveforms {path instance} {
    with_meters $instance [list dynamic::read_waveforms $path]
}

# Charge through each branch meter between two times, in C
proc branches::charges {low high} {
    variable groups
    set result [dict create]
    foreach branch [dict keys $groups] {
        dict set result $branch [dynamic::integral $dynamic::wave($branch) $low $high]
    }
    return $result
}

# Energies per decision in fJ, over the window and decisions of the bench
proc branches::measure {path instance} {
    lassign [with_meters $instance [list dynamic::figures $path]] tdec bench_fj
    set vdd [dynamic::supply_voltage]
    set half [expr {0.5 * $vdd}]

    set en_falls [dynamic::crossings en $half fall]
    lassign [lrange $en_falls end-1 end] low high
    set decisions 0
    foreach t0 [dynamic::crossings clk $half rise] {
        if {$t0 < $low || $t0 > $high || [dynamic::interpolate $dynamic::wave(en) $t0] <= $half} {
            continue
        }
        incr decisions
    }
    set scale [expr {1e15 / $decisions}]

    set total [expr {[dynamic::window_energy $vdd $low $high] * $scale}]
    if {abs($total - $bench_fj) > 1e-9 * abs($bench_fj)} {
        fail "$path: window energy $total fJ is not the bench's $bench_fj fJ"
    }

    set energies [dict create]
    dict for {branch charge} [charges $low $high] {
        dict set energies $branch [expr {$vdd * $charge * $scale}]
    }
    set reference [lmap v $dynamic::wave(vdd) i $dynamic::wave(meter) {expr {$v * $i}}]
    dict set energies bias [expr {[dynamic::integral $reference $low $high] * $scale}]
    dict set energies inputs [expr {$vdd * $scale
        * ([dynamic::driven_charge clk clock $vdd $low $high]
        + [dynamic::driven_charge en enable $vdd $low $high])}]

    set sum 0.0
    foreach value [dict values $energies] {
        set sum [expr {$sum + $value}]
    }
    dict create energies $energies sum $sum bench $bench_fj other [expr {$bench_fj - $sum}] \
        vdd $vdd window [list $low $high] decisions $decisions right [right_decisions $path] \
        tdec_ns $tdec
}

# Decisions that the bench's table marks ok
proc branches::right_decisions {path} {
    set table [file join [file dirname $path] dynamic_decisions.txt]
    set count 0
    foreach row [lrange [split [string trim [read_text $table]] \n] 1 end] {
        if {[lindex $row end] eq "ok"} {
            incr count
        }
    }
    return $count
}

proc branches::check_agreement {sum bench} {
    variable agreement
    if {abs($bench - $sum) > $agreement * abs($bench)} {
        fail [format "sum of the branches %.6g fJ is %.2f %% off the bench's %.6g fJ" \
            $sum [expr {100.0 * ($sum - $bench) / $bench}] $bench]
    }
}

# Model

# Measured and predicted energies in fJ side by side, with the model's error
# against the meter and whether it is off by more than the tolerance
proc branches::compare {measured predicted} {
    variable rows
    variable tolerance
    set result [dict create]
    foreach row $rows {
        if {![dict exists $predicted $row]} {
            fail "the model gives no energy for $row"
        }
        set m [dict get $measured $row]
        set p [dict get $predicted $row]
        if {![string is double -strict $p] || $p <= 0} {
            fail "the model gives $p fJ for $row"
        }
        if {![string is double -strict $m] || $m <= 0} {
            fail "the meter gives $m fJ for $row"
        }
        set error [expr {($p - $m) / $m}]
        dict set result $row [dict create measured $m predicted $p error $error \
            off [expr {abs($error) > $tolerance}]]
    }
    return $result
}

# The model's record and its branches in fJ at each point, or an empty dict
# without the model
proc branches::predictions {points} {
    if {![llength [info commands ::kowcompsizer::model::predict]]} {
        return {}
    }

    # The study runs the schematic, so the model goes without wiring
    if {[catch {::kowcompsizer::model::predict} prediction]} {
        fail "kowcompsizer::model::predict failed: $prediction"
    }
    set result [dict create record [expr {[dict exists $prediction record] ? [dict get $prediction record] : "default"}]]
    foreach {key corner scale} $points {
        if {![dict exists $prediction corners $corner points]} {
            fail "the model has no corner $corner"
        }
        set found {}
        dict for {level point} [dict get $prediction corners $corner points] {
            if {[string is double -strict $level] && abs($level - $scale) < 1e-9} {
                set found $point
            }
        }
        if {$found eq ""} {
            fail "the model has no point at $scale of the bias at $corner"
        }
        if {![dict exists $found energy]} {
            fail "the model's point at $key has no energy"
        }
        set energies [dict create]
        dict for {branch joules} [dict get $found energy] {
            if {![string is double -strict $joules]} {
                fail "the model gives \"$joules\" for $branch at $key"
            }
            dict set energies $branch [expr {$joules * 1e15}]
        }
        dict set result energies $key $energies
    }
    return $result
}

# Reports

proc branches::number {value} {
    format %.6g $value
}

proc branches::write_json {path context results comparisons} {
    variable rows
    json::write indented 1
    json::write aligned 0
    set points {}
    dict for {key result} $results {
        set energies [json::write object {*}[concat {*}[lmap row $rows {
            list $row [number [dict get $result energies $row]]
        }]]]
        set members [list \
            corner [json::write string [dict get $result corner]] \
            ibias_scale [dict get $result scale] \
            process [json::write string [dict get $result process]] \
            vdd [dict get $result vdd] \
            temp [dict get $result temp] \
            run [json::write string [dict get $result run]] \
            cpu_s [format %.2f [dict get $result cpu]] \
            window_ns [json::write array {*}[lmap time [dict get $result window] {number [expr {$time * 1e9}]}]] \
            decisions [dict get $result decisions] \
            decisions_right [dict get $result right] \
            tdec_ns [number [dict get $result tdec_ns]] \
            energy_fj $energies \
            sum_fj [number [dict get $result sum]] \
            bench_fj [number [dict get $result bench]] \
            other_fj [number [dict get $result other]]]
        if {[dict exists $comparisons $key]} {
            set compared [dict get $comparisons $key]
            lappend members predicted_fj [json::write object {*}[concat {*}[lmap row $rows {
                list $row [number [dict get $compared $row predicted]]
            }]]]
            lappend members error [json::write object {*}[concat {*}[lmap row $rows {
                list $row [number [dict get $compared $row error]]
            }]]]
            lappend members off [json::write array {*}[lmap row $rows {
                if {[dict get $compared $row off]} {json::write string $row} else continue
            }]]
        }
        lappend points [json::write object {*}$members]
    }
    foreach field {model model_problem} {
        set $field null
        if {[dict get $context $field] ne ""} {
            set $field [json::write string [dict get $context $field]]
        }
    }
    write_text $path [json::write object \
        cell [json::write string [dict get $context cell]] \
        bench [json::write string [dict get $context bench]] \
        netlist [json::write string [dict get $context netlist]] \
        limits [json::write string [dict get $context limits]] \
        unit [json::write string "fJ per decision"] \
        model $model \
        model_problem $model_problem \
        points [json::write array {*}$points]]\n
}

proc branches::write_table {path context results comparisons} {
    variable rows
    variable tolerance
    set keys [dict keys $results]
    set lines [list "# Energy per decision of [dict get $context cell] by supply branch" ""]
    lappend lines "Each run is the dynamic bench ([dict get $context bench]) on the schematic\
        ([dict get $context netlist]) with every pfet group on its own 0 V meter from vdd.\
        Energies are in fJ per decision over the last conversion, between the last two falls of en,\
        as the bench counts them. The bias row is the reference's own supply, and the inputs row\
        is the charge that the clk and en sources deliver while high, times vdd." ""

    set header "| Branch |"
    set rule "|---|"
    foreach key $keys {
        append header " [dict get $results $key corner] [dict get $results $key scale] |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach {label field} [concat [concat {*}[lmap row $rows {list $row $row}]] \
            {"sum of the branches" sum "bench total" bench other other}] {
        set line "| $label |"
        foreach key $keys {
            if {$field in $rows} {
                set value [dict get $results $key energies $field]
            } else {
                set value [dict get $results $key $field]
            }
            append line [format " %.1f |" $value]
        }
        lappend lines $line
    }

    lappend lines "" "| Run | Corner | CPU (s) | Decisions right | tdec (ns) |" "|---|---|---|---|---|"
    foreach key $keys {
        set result [dict get $results $key]
        lappend lines [format "| %s | %s, %s V, %s C | %.1f | %d of %d | %.1f |" \
            [dict get $result run] [dict get $result process] [dict get $result vdd] \
            [dict get $result temp] [dict get $result cpu] [dict get $result right] \
            [dict get $result decisions] [dict get $result tdec_ns]]
    }

    lappend lines ""
    if {[dict get $context model_problem] ne ""} {
        lappend lines "The comparison with the model failed, so this table holds the measured\
            energies alone: [dict get $context model_problem]"
    } elseif {[dict get $context model] eq ""} {
        lappend lines "kowcompsizer::model::predict was not loaded, so this table holds\
            the measured energies alone."
    } else {
        lappend lines "The model is [dict get $context model]. The error is the predicted energy's,\
            (predicted - measured) / measured, and a branch whose prediction is more than\
            [expr {round($tolerance * 100)}] % off its meter is marked off."
        foreach key $keys {
            lappend lines "" "### [dict get $results $key corner] at [dict get $results $key scale] of the bias" "" \
                "| Branch | Measured (fJ) | Predicted (fJ) | Error | |" "|---|---|---|---|---|"
            dict for {row compared} [dict get $comparisons $key] {
                lappend lines [format "| %s | %.1f | %.1f | %+.0f %% | %s |" $row \
                    [dict get $compared measured] [dict get $compared predicted] \
                    [expr {100 * [dict get $compared error]}] [expr {[dict get $compared off] ? "off" : ""}]]
            }
        }
    }
    write_text $path [join $lines \n]\n
    return [join $lines \n]
}

# Command line

proc branches::options {arguments} {
    variable defaults
    variable usage
    set options $defaults
    if {[llength $arguments] % 2} {
        return -code error -errorcode {BRANCHES USAGE} $usage
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            return -code error -errorcode {BRANCHES USAGE} "unknown option $name\n$usage"
        }
        dict set options $name $value
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error -errorcode {BRANCHES USAGE} "--jobs \"$jobs\" is not a positive count"
    }
    return $options
}

# Points as key, corner and scale, checked against the limits' corners
proc branches::points {text corners} {
    set points {}
    foreach item [split $text ,] {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*):([0-9]+(?:\.[0-9]+)?)$} $item -> corner scale]} {
            fail "point \"$item\" is not CORNER:SCALE"
        }
        if {![dict exists $corners $corner]} {
            fail "corner $corner is not in the limits (there are: [join [dict keys $corners] {, }])"
        }
        if {$scale <= 0} {
            fail "point $item: the bias scale must be above 0"
        }
        set scale [format %g $scale]
        set key ${corner}_$scale
        if {$key in $points} {
            fail "point $item is given twice"
        }
        lappend points $key $corner $scale
    }
    if {![llength $points]} {
        fail "no points"
    }
    return $points
}

proc branches::main {arguments} {
    variable root
    variable cell
    variable kit
    variable bench
    variable limits
    variable netlists

    set options [options $arguments]
    set out [file normalize [dict get $options --out]]
    file mkdir $out
    file delete [file join $out branches.json] [file join $out branches.md]

    # Corners of the limits
    set corners [dict create]
    foreach row [dict get [kowcompsizer::spec::limits [file join $root $limits]] corner] {
        dict set corners [dict get $row name] $row
    }
    set points [points [dict get $options --points] $corners]

    # Netlist with the meters, and the bench around it
    set netlist {}
    foreach candidate $netlists {
        if {[file isfile [file join $root $candidate]]} {
            set netlist $candidate
            break
        }
    }
    if {$netlist eq ""} {
        fail "no netlist of $cell: neither of [join $netlists { nor }]"
    }
    set cells "* $cell from $netlist, pfets on branch meters by doc/energy/branches.tcl\n"
    append cells [rewrite_netlist [read_text [file join $root $netlist]] $cell]
    set parts [bench_parts [file join $root $bench] $root $cell]
    set library [kowcompsizer::lut::kit_library $kit]

    # One folder and deck for each point
    set folders [dict create]
    foreach {key corner scale} $points {
        set row [dict get $corners $corner]
        set res [expr {[dict exists $row res] ? [dict get $row res] : "typ"}]
        set cap [expr {[dict exists $row cap] ? [dict get $row cap] : "typ"}]
        set title "$cell energy branches at $corner ([dict get $row process], [dict get $row vdd] V,\
            [dict get $row temp] C, res $res, cap $cap), ibias_scale $scale"
        set folder [file join $out $key]
        file delete -force $folder
        file mkdir $folder
        kowcompsizer::lut::write_spiceinit $folder
        write_text [file join $folder cells.spice] $cells
        write_text [file join $folder branches.sp] [deck $title \
            [model_lines $library [dict get $row process] $res $cap] $row $scale $parts]
        dict set folders $key $folder
    }

    set outcomes [run_all $folders [dict get $options --jobs]]
    set problems {}
    set results [dict create]
    foreach {key corner scale} $points {
        lassign [dict get $outcomes $key] outcome seconds
        if {$outcome ne "ok"} {
            lappend problems "$key: $outcome"
            continue
        }
        set folder [dict get $folders $key]
        if {[catch {measure [file join $folder [dict get $parts file]] [dict get $parts instance]} result]} {
            lappend problems "$key: $result"
            continue
        }
        set row [dict get $corners $corner]
        dict set results $key [dict merge $result [dict create corner $corner scale $scale \
            process [dict get $row process] vdd [dict get $row vdd] temp [dict get $row temp] \
            run [shown [dict get $folders $key]] cpu $seconds]]
    }
    if {[llength $problems]} {
        fail [join $problems \n]
    }

    # Model
    set context [dict create cell $cell bench $bench netlist $netlist limits $limits model {} model_problem {}]
    set comparisons [dict create]
    try {
        set predicted [predictions $points]
        if {[dict size $predicted]} {
            dict for {key energies} [dict get $predicted energies] {
                dict set comparisons $key [compare [dict get $results $key energies] $energies]
            }
            dict set context model "kowcompsizer::model::predict without wiring,\
                record [dict get $predicted record]"
        }
    } on error {message} {
        lappend problems "model: $message"
        dict set context model_problem $message
        set comparisons [dict create]
    }

    foreach key [dict keys $results] {
        if {[catch {check_agreement [dict get $results $key sum] [dict get $results $key bench]} message]} {
            lappend problems "$key: $message"
        }
    }

    write_json [file join $out branches.json] $context $results $comparisons
    puts [write_table [file join $out branches.md] $context $results $comparisons]
    puts "branches: wrote [file join $out branches.json] and [file join $out branches.md]"
    if {[llength $problems]} {
        fail [join $problems \n]
    }
    return 0
}

# Sourced by the tests for its procedures, run as a script by make energy-study
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [branches::main $argv]
    } trap {BRANCHES USAGE} message {
        puts stderr "branches: $message"
        exit 2
    } trap {BRANCHES PROBLEM} message {
        puts stderr "branches: [string map [list \n "\nbranches: "] $message]"
        exit 1
    } trap {DYNAMIC PROBLEM} message {
        puts stderr "branches: $message"
        exit 1
    } trap {KOWCOMPSIZER} message {
        puts stderr "branches: $message"
        exit 1
    }
}
