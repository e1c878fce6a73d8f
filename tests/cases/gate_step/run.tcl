# Synthetic run folders of the dynamic bench for doc/startup/gate_step.tcl

# gate_step_case::write takes a run folder and a dict over these defaults, in
# s and V. The file holds two conversions as dynamic.sp runs them. The gate
# sits at gate, sags by sag between en rising and the first evaluate edge of
# the last conversion, and at each of its edges steps by the next entry of
# steps once clk is up, for hold. decisions gives tdec in ns for the table,
# each a bare number or {tdec result}. table, when given, is written instead.
namespace eval gate_step_case {
    variable defaults {
        vdd 1.2  period 1.25e-6  edge 2e-9  grid 10e-9  tail 20e-9
        en_start high
        gate 0.3  sag 0.002  steps {0.04 0.03 0.03 0.03 0.03 0.03 0.03 0.03}  hold 50e-9
        decisions {75 60 60 60 60 60 60 60}  table {}
        columns {time v(clk) v(en) v(vdd) v(ibias)}
    }
}

proc gate_step_case::write {folder {description {}}} {
    variable defaults
    set d [dict merge $defaults $description]
    dict with d {}
    file mkdir $folder
    set end [expr {18 * $period + $tail}]

    # en and clk
    if {$en_start eq "high"} {
        set en [list 0 $vdd $edge 0]
    } else {
        set en {0 0}
    }
    set clk {0 0}
    set rises {}
    foreach conversion {0 1} {
        set first [expr {9 * $conversion + 1}]
        lappend en [expr {$first * $period}] 0 [expr {$first * $period + $edge}] $vdd \
            [expr {($first + 8) * $period}] $vdd [expr {($first + 8) * $period + $edge}] 0
        for {set p $first} {$p < $first + 8} {incr p} {
            set rise [expr {($p + 0.5) * $period}]
            set fall [expr {($p + 1) * $period}]
            lappend clk $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
            if {$conversion == 1} {
                lappend rises $rise
            }
        }
    }

    # Gate
    set low [expr {$gate - $sag}]
    set ibias [list 0 $gate [expr {10 * $period + $edge}] $gate [lindex $rises 0] $low]
    foreach rise $rises step $steps {
        set top [expr {$low + $step}]
        lappend ibias [expr {$rise + $edge}] $low [expr {$rise + 2 * $edge}] $top \
            [expr {$rise + $hold}] $top [expr {$rise + $hold + $edge}] $low
    }
    lappend ibias $end $low

    set signals [dict create time {} v(clk) $clk v(en) $en v(vdd) [list 0 $vdd $end $vdd] v(ibias) $ibias]

    # Every breakpoint is on the grid, so interpolation sees the exact waveform
    set times {}
    for {set k 0} {$k * $grid <= $end} {incr k} {
        lappend times [expr {$k * $grid}]
    }
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique [lmap time $times {format %.10e $time}]]

    set data [lmap name $columns {
        if {$name eq "time"} {set times} else {sample [dict get $signals $name] $times}
    }]
    set channel [open [file join $folder dynamic.txt] w]
    puts $channel [join [lmap name $columns {format " %-17s" $name}] ""]
    for {set row 0} {$row < [llength $times]} {incr row} {
        puts $channel [join [lmap column $data {format " %.10e " [lindex $column $row]}] ""]
    }
    close $channel

    # Decision table in the layout of dynamic_figures.tcl
    if {$table eq ""} {
        set table [format "%-8s  %-12s  %-6s  %-10s  %s\n" decision t0_ns winner tdec_ns result]
        set number 0
        foreach rise $rises entry $decisions {
            lassign $entry tdec result
            if {$result eq ""} {
                set result ok
            }
            set winner [expr {$number % 2 ? "outn" : "outp"}]
            append table [format "%-8d  %-12.8g  %-6s  %-10.6g  %s\n" \
                [incr number] [expr {($rise + $edge / 2) * 1e9}] $winner $tdec $result]
        }
    }
    set channel [open [file join $folder dynamic_decisions.txt] w]
    puts -nonewline $channel $table
    close $channel
    return $folder
}

proc gate_step_case::sample {points times} {
    set count [expr {[llength $points] / 2}]
    set j 0
    lmap time $times {
        while {$j + 1 < $count && [lindex $points [expr {2 * ($j + 1)}]] <= $time} {
            incr j
        }
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 3}]] t0 v0 t1 v1
        if {$j + 1 >= $count || $time <= $t0} {
            set v0
        } else {
            expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
        }
    }
}
