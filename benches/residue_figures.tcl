#!/usr/bin/env tclsh
# Wrong decisions of the residue bench: every decision of every conversion is
# judged as the dynamic bench judges its own, against the sign of the residue
# at the source when clk rises.

source [file join [file dirname [info script]] dynamic_figures.tcl]

namespace eval residue {
    # Decisions of a conversion
    variable per_conversion 8
}

proc residue::figures {path} {
    variable per_conversion
    upvar #0 dynamic::wave wave
    dynamic::read_waveforms $path
    set vdd [dynamic::supply_voltage]
    set half [expr {0.5 * $vdd}]

    set en_rises [dynamic::crossings en $half rise]
    if {![llength $en_rises]} {
        dynamic::problem "en never rises"
    }
    set clk_falls [dynamic::crossings clk $half fall]
    set clk_rises [dynamic::crossings clk $half rise]
    foreach t0 [dynamic::between $clk_rises -Inf [lindex $en_rises 0]] {
        dynamic::problem [format "clk rises at %.6g ns with en low" [expr {$t0 * 1e9}]]
    }

    # Decisions, grouped by the en rise that starts their conversion
    set table [format "%-10s  %-8s  %-12s  %-11s  %-6s  %s\n" conversion decision t0_ns residue_mv winner result]
    set wrong 0
    set total 0
    set conversion 0
    foreach start $en_rises {
        incr conversion
        set next [lindex [dynamic::between $en_rises [expr {$start + 1e-12}] Inf] 0]
        if {$next eq ""} {
            set next Inf
        }
        set number 0
        foreach t0 [dynamic::between $clk_rises $start $next] {
            if {[dynamic::interpolate $wave(en) $t0] <= $half} {
                dynamic::problem [format "clk rises at %.6g ns with en low" [expr {$t0 * 1e9}]]
            }
            set t1 [lindex [dynamic::between $clk_falls $t0 Inf] 0]
            if {$t1 eq ""} {
                dynamic::problem [format "clk rise at %.6g ns has no following fall" [expr {$t0 * 1e9}]]
            }
            set residue [dynamic::interpolate $wave(vid) $t0]
            if {$residue > 0} {
                set winner outp
                set outcome [dynamic::judge $t0 $t1 outp outn $vdd]
            } elseif {$residue < 0} {
                set winner outn
                set outcome [dynamic::judge $t0 $t1 outn outp $vdd]
            } else {
                dynamic::problem [format "the residue is exactly zero at the decision at %.6g ns" [expr {$t0 * 1e9}]]
            }
            lassign $outcome status detail
            if {$status eq "ok"} {
                set result ok
            } else {
                set result $detail
                incr wrong
            }
            append table [format "%-10d  %-8d  %-12.8g  %-11.5g  %-6s  %s\n" \
                $conversion [incr number] [expr {$t0 * 1e9}] [expr {$residue * 1e3}] $winner $result]
            incr total
        }
        if {$number != $per_conversion} {
            dynamic::problem [format "conversion %d from %.6g ns has %d decisions, not %d" \
                $conversion [expr {$start * 1e9}] $number $per_conversion]
        }
    }
    set channel [open [file join [file dirname $path] residue_decisions.txt] w]
    puts -nonewline $channel $table
    close $channel
    list $wrong $total
}

proc residue::main {arguments} {
    global env
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh benches/residue_figures.tcl ?waveform file?"
        exit 1
    }
    if {[llength $arguments]} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) residue.txt]
    } else {
        puts stderr "residue_figures: SIGNOFF_DIR is not set and no file was given"
        exit 1
    }

    # A failed run must not leave an older table behind
    file delete [file join [file dirname $path] residue_decisions.txt]
    if {[catch {figures $path} result options]} {
        if {[dict get $options -errorcode] eq {DYNAMIC PROBLEM}} {
            puts stderr "residue_figures: $path: $result"
        } else {
            puts stderr "residue_figures: $path: [dict get $options -errorinfo]"
        }
        exit 1
    }
    lassign $result wrong total
    puts [format "decisions = %d" $total]
    puts [format "wrong_decisions = %d" $wrong]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    residue::main $argv
}
