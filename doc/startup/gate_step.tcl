#!/usr/bin/env tclsh
# Held mirror gate at each evaluate edge of the dynamic bench's measured conversion

namespace eval gate_step {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage "usage: tclsh doc/startup/gate_step.tcl \[--out FILE\] FOLDER ?FOLDER ...?"
    variable out build/startup/gate_step.md

    variable waveforms dynamic.txt
    variable decisions dynamic_decisions.txt
    variable columns {time time clk v(clk) en v(en) vdd v(vdd) gate v(ibias)}

    # Gate read this long after clk crosses half supply
    variable settle 20e-9

    # The decision table prints t0 with 8 digits, 0.01 ns at the idle bench's 110 us
    variable tolerance_ns 0.05
}

source [file join $gate_step::root benches dynamic_figures.tcl]

proc gate_step::fail {message} {
    return -code error -errorcode {GATE_STEP PROBLEM} $message
}

proc gate_step::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Runs

# A run folder is named CORNER_ibias_scale_SCALE inside a folder named after
# its bench, as the sign-off lays them out.
proc gate_step::run_name {folder} {
    if {![regexp {^(.+)_ibias_scale_([^_]+)$} [file tail $folder] -> corner scale]
            || ![string is double -strict $scale]} {
        fail "[shown $folder]: folder name is not CORNER_ibias_scale_SCALE"
    }
    list [file tail [file dirname $folder]] $corner $scale
}

proc gate_step::is_run {folder} {
    variable waveforms
    expr {[file exists [file join $folder $waveforms]]
        || [regexp {_ibias_scale_[^_]+$} [file tail $folder]]}
}

proc gate_step::search {folder} {
    if {[is_run $folder]} {
        return [list $folder]
    }
    set found {}
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[search $child]
    }
    return $found
}

proc gate_step::find_runs {arguments} {
    set runs {}
    foreach argument $arguments {
        if {![file isdirectory $argument]} {
            fail "$argument: no such folder"
        }
        set found [search [file normalize $argument]]
        if {![llength $found]} {
            fail "$argument: no run folder in or below it"
        }
        lappend runs {*}$found
    }

    set seen [dict create]
    foreach folder [lsort -unique $runs] {
        set key [run_name $folder]
        if {[dict exists $seen $key]} {
            fail "two runs of [lindex $key 0] at [lindex $key 1] and ibias_scale\
                [lindex $key 2]: [shown [dict get $seen $key]] and [shown $folder]"
        }
        dict set seen $key $folder
    }
    return $seen
}

# Inputs

proc gate_step::read_waveforms {path} {
    variable columns
    set saved $dynamic::columns
    set dynamic::columns $columns
    try {
        dynamic::read_waveforms $path
    } trap {DYNAMIC PROBLEM} message {
        fail "[shown $path]: $message"
    } finally {
        set dynamic::columns $saved
    }
}

# Rows of the table that dynamic_figures.tcl writes, as {t0_ns winner tdec_ns result}
proc gate_step::read_decisions {path} {
    if {![file isfile $path]} {
        fail "[shown $path]: file not found"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {decision t0_ns winner tdec_ns result}} {
        fail "[shown $path]: line 1: expected the header decision t0_ns winner tdec_ns result"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^\s*([0-9]+)\s+(\S+)\s+(outp|outn)\s+(\S+)\s+(\S.*?)\s*$} $line \
                -> decision t0 winner tdec result]
                || ![string is double -strict $t0] || ![string is double -strict $tdec]} {
            fail "[shown $path]: line $number: expected a decision, t0_ns, winner, tdec_ns and result"
        }
        lappend rows [list $t0 $winner $tdec $result]
    }
    if {![llength $rows]} {
        fail "[shown $path]: no decisions"
    }
    return $rows
}

# One run

# Time at which a signal starts the rising edge that crosses half supply at
# t_half, taken at 1 % of vdd
proc gate_step::edge_start {name t_half vdd} {
    set starts [dynamic::between [dynamic::crossings $name [expr {0.01 * $vdd}] rise] -Inf $t_half]
    if {![llength $starts]} {
        fail [format "%s rising at %.6g ns has no start below 1 %% of vdd" $name [expr {$t_half * 1e9}]]
    }
    lindex $starts end
}

proc gate_step::measure {folder} {
    variable waveforms
    variable decisions
    variable settle
    variable tolerance_ns

    set path [file join $folder $waveforms]
    read_waveforms $path
    try {
        set vdd [dynamic::supply_voltage]
    } trap {DYNAMIC PROBLEM} message {
        fail "[shown $path]: $message"
    }
    set half [expr {0.5 * $vdd}]
    set end [lindex $dynamic::wave(time) end]

    try {
        # Measured conversion between the last two en falls
        set en_falls [dynamic::crossings en $half fall]
        if {[llength $en_falls] < 3} {
            fail "fewer than three en falls (found [llength $en_falls])"
        }
        lassign [lrange $en_falls end-1 end] ta tb
        set en_rises [dynamic::between [dynamic::crossings en $half rise] $ta $tb]
        if {[llength $en_rises] != 1} {
            fail "[llength $en_rises] en rises in the measured conversion, expected one"
        }
        set en_rise [lindex $en_rises 0]
        set gate_at_en [dynamic::interpolate $dynamic::wave(gate) [edge_start en $en_rise $vdd]]

        # Evaluate edges
        set edges {}
        foreach t0 [dynamic::between [dynamic::crossings clk $half rise] $ta $tb] {
            if {[dynamic::interpolate $dynamic::wave(en) $t0] <= $half} {
                continue
            }
            set after [expr {$t0 + $settle}]
            if {$after > $end} {
                fail [format "file ends before %.6g ns after the clk rise at %.6g ns" \
                    [expr {$settle * 1e9}] [expr {$t0 * 1e9}]]
            }
            lappend edges [list $t0 \
                [dynamic::interpolate $dynamic::wave(gate) [edge_start clk $t0 $vdd]] \
                [dynamic::interpolate $dynamic::wave(gate) $after]]
        }
        if {![llength $edges]} {
            fail "no evaluate edge in the measured conversion"
        }
    } trap {GATE_STEP PROBLEM} message {
        fail "[shown $path]: $message"
    }

    # First decision after en rises, which must sit on the first edge
    set table [file join $folder $decisions]
    set first {}
    foreach row [lsort -real -index 0 [read_decisions $table]] {
        if {[lindex $row 0] > $en_rise * 1e9} {
            set first $row
            break
        }
    }
    if {$first eq ""} {
        fail [format "%s: no decision after en rises at %.6g ns" [shown $table] [expr {$en_rise * 1e9}]]
    }
    set edge_ns [expr {[lindex $edges 0 0] * 1e9}]
    if {abs([lindex $first 0] - $edge_ns) > $tolerance_ns} {
        fail [format "%s: first decision at %s ns, but the first evaluate edge of %s is at %.8g ns" \
            [shown $table] [lindex $first 0] [shown $path] $edge_ns]
    }

    dict create gate_at_en $gate_at_en edges $edges first $first
}

# Step of the largest magnitude, with its sign
proc gate_step::largest_step {edges} {
    set largest 0.0
    foreach edge $edges {
        lassign $edge t0 before after
        set step [expr {$after - $before}]
        if {abs($step) > abs($largest)} {
            set largest $step
        }
    }
    return $largest
}

# Table

proc gate_step::table {results} {
    variable settle
    set lines [list "# Held mirror gate at the evaluate edges" ""]
    lappend lines "The first table has a row for each run of the dynamic bench (or of a bench\
        that writes the same file, such as idle), the second a row for each evaluate edge.\
        Each run is read from its dynamic.txt and from the decision table that\
        dynamic_figures.tcl writes beside it, over the measured conversion between the last\
        two falls of en. The gate is v(ibias) where en or clk starts to rise (1 % of vdd),\
        and the gate after an edge is v(ibias) [format %g [expr {$settle * 1e9}]] ns after\
        clk crosses half supply. The step is the difference of the two." ""

    lappend lines "| Bench | Corner | ibias_scale | Gate at en rise (mV) | First decision (ns) | Result | Largest step (mV) |" \
        "|---|---|---|---|---|---|---|"
    foreach key [lsort -dictionary [dict keys $results]] {
        lassign $key bench corner scale
        set result [dict get $results $key]
        lassign [dict get $result first] t0 winner tdec outcome
        lappend lines [format "| %s | %s | %s | %.2f | %.1f | %s | %+.3f |" $bench $corner $scale \
            [expr {[dict get $result gate_at_en] * 1e3}] $tdec $outcome \
            [expr {[largest_step [dict get $result edges]] * 1e3}]]
    }

    lappend lines "" "| Bench | Corner | ibias_scale | Edge | clk rise (ns) | Gate before (mV) | Gate after (mV) | Step (mV) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach key [lsort -dictionary [dict keys $results]] {
        lassign $key bench corner scale
        set number 0
        foreach edge [dict get $results $key edges] {
            lassign $edge t0 before after
            lappend lines [format "| %s | %s | %s | %d | %.1f | %.2f | %.2f | %+.3f |" \
                $bench $corner $scale [incr number] [expr {$t0 * 1e9}] \
                [expr {$before * 1e3}] [expr {$after * 1e3}] [expr {($after - $before) * 1e3}]]
        }
    }

    lappend lines "" "Runs read:" ""
    foreach key [lsort -dictionary [dict keys $results]] {
        lappend lines "- [shown [dict get $results $key folder]]"
    }
    join $lines \n
}

proc gate_step::main {arguments} {
    variable root
    variable out
    variable usage

    set path [file join $root $out]
    if {[lindex $arguments 0] eq "--out"} {
        if {[llength $arguments] < 2} {
            return -code error -errorcode {GATE_STEP USAGE} $usage
        }
        set path [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
        return -code error -errorcode {GATE_STEP USAGE} $usage
    }

    # A failed run must not leave an older table behind
    file delete $path

    set results [dict create]
    dict for {key folder} [find_runs $arguments] {
        dict set results $key [dict merge [measure $folder] [dict create folder $folder]]
    }

    set text [table $results]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts $text
    puts "gate_step: wrote [shown $path]"
    return 0
}

# Sourced by the tests for its procedures, run as a script from the project root
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [gate_step::main $argv]
    } trap {GATE_STEP USAGE} message {
        puts stderr $message
        exit 2
    } trap {GATE_STEP PROBLEM} message {
        puts stderr "gate_step: $message"
        exit 1
    }
}
