#!/usr/bin/env tclsh
# Decision time and energy per decision from the dynamic bench

namespace eval dynamic {
    variable columns {
        time time  clk v(clk)  en v(en)  outp v(outp)  outn v(outn)  vid v(vid)
        vdd v(vdd)  supply i(vdd)  clock i(vclk)  enable i(ven)  meter i(vmeter)
    }
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable wave
}

proc dynamic::problem {message} {
    return -code error -errorcode {DYNAMIC PROBLEM} $message
}

# Input file

proc dynamic::read_waveforms {path} {
    variable columns
    variable wave
    array unset wave

    if {![file isfile $path]} {
        problem "file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text \n]

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} {
        problem "no header line"
    }
    set count [llength $names]
    set variables {}
    for {set index 0} {$index < $count} {incr index} {
        lappend variables column$index
    }
    set keys {}
    set stored {}
    dict for {key name} $columns {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            problem "missing column $name"
        }
        lappend keys $key
        lappend stored column$index
        set wave($key) {}
    }
    set lines [lrange $lines 1 end]
    if {![llength $lines]} {
        problem "no data lines"
    }

    # Whole-file checks first, line by line only to name a bad line
    set body [string range $text [string first \n $text]+1 end]
    if {![regexp {^[-+.0-9eE \t\r\n]*$} $body]} {
        find_bad_line $lines $count
    }
    if {[regexp {[eE]\+?[0-9]{3}} $body]} {
        find_bad_line $lines $count
    }

    # A token such as 1.2.3 scans as two numbers, so the word count is
    # checked as well.
    set format "[string repeat %g $count]%s"
    set row 1
    foreach line $lines {
        incr row
        if {[llength $line] != $count || [scan $line $format {*}$variables rest] != $count} {
            problem "line $row: expected $count numbers"
        }
        foreach key $keys variable $stored {
            lappend wave($key) [set $variable]
        }
    }

    set previous [lindex $wave(time) 0]
    set row 1
    foreach time $wave(time) {
        incr row
        if {$time < $previous} {
            problem "line $row: time goes backwards"
        }
        set previous $time
    }
}

proc dynamic::find_bad_line {lines count} {
    variable number
    set pattern "^\\s*${number}(?:\\s+${number}){[expr {$count - 1}]}\\s*\$"
    set row 1
    foreach line $lines {
        incr row
        if {[regexp -nocase {nan|inf} $line]} {
            problem "line $row: NaN or inf"
        }
        if {![regexp $pattern $line]} {
            problem "line $row: expected $count numbers"
        }
        foreach value [scan $line [string repeat %g $count]] {
            if {abs($value) > 1.7976931348623157e308} {
                problem "line $row: number out of range"
            }
        }
    }
}

proc dynamic::supply_voltage {} {
    variable wave
    set vdd [lindex $wave(vdd) 0]
    if {$vdd <= 0} {
        problem "v(vdd) is $vdd, must be above 0"
    }
    set row 1
    foreach value $wave(vdd) {
        incr row
        if {abs($value - $vdd) > 1e-6 * $vdd} {
            problem "line $row: v(vdd) is $value, not constant at $vdd"
        }
    }
    return $vdd
}

# Waveform helpers

# A rising crossing goes from below the threshold to at or above it, a falling
# one from at or above to below, so the two always alternate.
proc dynamic::crossings {name threshold direction {first 1} {last end}} {
    variable wave
    set times [lrange $wave(time) $first-1 $last]
    set values [lrange $wave($name) $first-1 $last]
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$direction eq "rise"} {
        foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
            if {$v0 < $threshold && $v1 >= $threshold} {
                lappend found [expr {$t0 + ($threshold - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            }
            set t0 $t1
            set v0 $v1
        }
    } elseif {$direction eq "fall"} {
        foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
            if {$v0 >= $threshold && $v1 < $threshold} {
                lappend found [expr {$t0 + ($threshold - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            }
            set t0 $t1
            set v0 $v1
        }
    } else {
        error "crossings: direction must be rise or fall, not $direction"
    }
    return $found
}

proc dynamic::between {times low high} {
    lmap time $times {
        if {$time > $low && $time < $high} {set time} else continue
    }
}

proc dynamic::last_at_or_before {time} {
    variable wave
    lsearch -bisect -real $wave(time) $time
}

proc dynamic::interpolate {values time} {
    variable wave
    set last [expr {[llength $wave(time)] - 1}]
    set i [last_at_or_before $time]
    if {$i < 0} {
        set i 0
    }
    if {$i >= $last} {
        return [lindex $values $last]
    }
    set t0 [lindex $wave(time) $i]
    set t1 [lindex $wave(time) $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

proc dynamic::integral {values low high} {
    variable wave
    set last [last_at_or_before $high]
    set previous_time $low
    set previous_value [interpolate $values $low]
    set sum 0.0
    for {set k [expr {[last_at_or_before $low] + 1}]} {$k <= $last} {incr k} {
        set time [lindex $wave(time) $k]
        if {$time >= $high} {
            break
        }
        set value [lindex $values $k]
        set sum [expr {$sum + 0.5 * ($time - $previous_time) * ($value + $previous_value)}]
        set previous_time $time
        set previous_value $value
    }
    expr {$sum + 0.5 * ($high - $previous_time) * ([interpolate $values $high] + $previous_value)}
}

# A source is driven high from its rise through 1 % of vdd to its fall
# through 99 %, so the charge it takes back on the falling edge is left out.
proc dynamic::high_intervals {name vdd} {
    variable wave
    set low [expr {0.01 * $vdd}]
    set high [expr {0.99 * $vdd}]
    set intervals {}
    set start {}
    set t0 [lindex $wave(time) 0]
    set v0 [lindex $wave($name) 0]
    if {$v0 >= $low} {
        set start $t0
    }
    foreach t1 [lrange $wave(time) 1 end] v1 [lrange $wave($name) 1 end] {
        if {$start eq ""} {
            if {$v0 < $low && $v1 >= $low} {
                set start [expr {$t0 + ($low - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            }
        } elseif {$v0 >= $high && $v1 < $high} {
            lappend intervals [list $start [expr {$t0 + ($high - $v0) / ($v1 - $v0) * ($t1 - $t0)}]]
            set start {}
        }
        set t0 $t1
        set v0 $v1
    }
    if {$start ne ""} {
        lappend intervals [list $start $t0]
    }
    return $intervals
}

proc dynamic::driven_charge {source current vdd low high} {
    variable wave
    set delivered [lmap i $wave($current) {expr {-$i}}]
    set charge 0.0
    foreach interval [high_intervals $source $vdd] {
        lassign $interval start end
        set start [expr {max($start, $low)}]
        set end [expr {min($end, $high)}]
        if {$start < $end} {
            set charge [expr {$charge + [integral $delivered $start $end]}]
        }
    }
    return $charge
}

# Energy from the supply, the reference and the driven edges of clk and en
proc dynamic::window_energy {vdd low high} {
    variable wave
    set supply [lmap v $wave(vdd) i $wave(supply) {expr {-$v * $i}}]
    set reference [lmap v $wave(vdd) i $wave(meter) {expr {$v * $i}}]
    expr {[integral $supply $low $high] + [integral $reference $low $high]
        + $vdd * [driven_charge clk clock $vdd $low $high]
        + $vdd * [driven_charge en enable $vdd $low $high]}
}

# One decision

proc dynamic::judge {t0 t1 winner loser vdd} {
    variable wave
    set first [expr {[last_at_or_before $t0] + 1}]
    set last [expr {min([last_at_or_before $t1] + 1, [llength $wave(time)] - 1)}]
    set half [expr {0.5 * $vdd}]

    set winner_rises [between [crossings $winner $half rise $first $last] $t0 $t1]
    set loser_rises [between [crossings $loser $half rise $first $last] $t0 $t1]
    if {[llength $loser_rises] && [llength $winner_rises]} {
        return {fail "both outputs crossed half supply"}
    } elseif {[llength $loser_rises]} {
        return {fail "wrong output crossed half supply"}
    } elseif {![llength $winner_rises]} {
        return {fail "no output crossed half supply"}
    }
    set tw [lindex $winner_rises 0]

    set top [expr {0.9 * $vdd}]
    set bottom [expr {0.1 * $vdd}]
    set reached [between [crossings $winner $top rise $first $last] $t0 $t1]
    if {![llength $reached]} {
        return {fail "winner below 0.9 vdd until clk fell"}
    }
    set t90 [lindex $reached 0]

    # Held at the rails from t90 until clk falls. The winner is exactly at
    # 0.9 vdd at t90, so only the loser is checked there.
    set winner_low [interpolate $wave($winner) $t1]
    set loser_high [expr {max([interpolate $wave($loser) $t90], [interpolate $wave($loser) $t1])}]
    for {set k [expr {[last_at_or_before $t90] + 1}]} {$k < $last} {incr k} {
        set time [lindex $wave(time) $k]
        if {$time <= $t90 || $time >= $t1} {
            continue
        }
        set winner_low [expr {min($winner_low, [lindex $wave($winner) $k])}]
        set loser_high [expr {max($loser_high, [lindex $wave($loser) $k])}]
    }
    if {$winner_low < $top} {
        return {fail "winner fell below 0.9 vdd before clk fell"}
    }
    if {$loser_high > $bottom} {
        return {fail "loser rose above 0.1 vdd before clk fell"}
    }
    return [list ok [expr {$tw - $t0}]]
}

# Figures

proc dynamic::figures {path} {
    variable wave
    read_waveforms $path
    set vdd [supply_voltage]
    set half [expr {0.5 * $vdd}]

    # Measured conversion between the last two en falls
    set en_falls [crossings en $half fall]
    if {[llength $en_falls] < 3} {
        problem "fewer than three en falls (found [llength $en_falls])"
    }
    lassign [lrange $en_falls end-1 end] ta tb

    # Decisions
    set clk_falls [crossings clk $half fall]
    set decisions {}
    foreach t0 [crossings clk $half rise] {
        if {$t0 < $ta || $t0 > $tb || [interpolate $wave(en) $t0] <= $half} {
            continue
        }
        set t1 [lindex [between $clk_falls $t0 Inf] 0]
        if {$t1 eq ""} {
            problem [format "clk rise at %.6g ns has no following fall" [expr {$t0 * 1e9}]]
        }
        set vid [interpolate $wave(vid) $t0]
        if {$vid > 0} {
            set outcome [judge $t0 $t1 outp outn $vdd]
            set winner outp
        } elseif {$vid < 0} {
            set outcome [judge $t0 $t1 outn outp $vdd]
            set winner outn
        } else {
            problem [format "v(vid) is exactly zero at the decision at %.6g ns" [expr {$t0 * 1e9}]]
        }
        lassign $outcome status detail
        if {$status eq "ok"} {
            lappend decisions [list $t0 $winner $detail ok]
        } else {
            lappend decisions [list $t0 $winner [expr {$t1 - $t0}] $detail]
        }
    }
    if {![llength $decisions]} {
        problem "no decision in the window"
    }

    set energy [window_energy $vdd $ta $tb]

    # Decision table
    set table [format "%-8s  %-12s  %-6s  %-10s  %s\n" decision t0_ns winner tdec_ns result]
    set slowest -Inf
    set number 0
    foreach decision $decisions {
        lassign $decision t0 winner tdec result
        set slowest [expr {max($slowest, $tdec)}]
        append table [format "%-8d  %-12.8g  %-6s  %-10.6g  %s\n" \
            [incr number] [expr {$t0 * 1e9}] $winner [expr {$tdec * 1e9}] $result]
    }
    set channel [open [file join [file dirname $path] dynamic_decisions.txt] w]
    puts -nonewline $channel $table
    close $channel

    list [expr {$slowest * 1e9}] [expr {$energy / [llength $decisions] * 1e15}]
}

proc dynamic::main {arguments} {
    global env
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh benches/dynamic_figures.tcl ?waveform file?"
        exit 1
    }
    if {[llength $arguments]} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) dynamic.txt]
    } else {
        puts stderr "dynamic_figures: SIGNOFF_DIR is not set and no file was given"
        exit 1
    }

    # A failed run must not leave an older table behind
    file delete [file join [file dirname $path] dynamic_decisions.txt]
    if {[catch {figures $path} result options]} {
        if {[dict get $options -errorcode] eq {DYNAMIC PROBLEM}} {
            puts stderr "dynamic_figures: $path: $result"
        } else {
            puts stderr "dynamic_figures: $path: [dict get $options -errorinfo]"
        }
        exit 1
    }
    lassign $result tdec energy
    puts [format "tdec_ns = %.6g" $tdec]
    puts [format "energy_fj = %.6g" $energy]
}

# Sourced by studies for its procedures, run as a script by the sign-off
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dynamic::main $argv
}
