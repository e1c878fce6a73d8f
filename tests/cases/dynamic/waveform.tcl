# Synthetic waveforms for the dynamic bench, in the wrdata layout of dynamic.sp

# dynamic_waveform::write takes a path and a dict over these defaults, in s,
# A, C and fractions of vdd. supply, clock_current and the edge charges are
# what the sources deliver, so the file holds them negated as ngspice would
# (a negative supply gives a positive i(vdd)). clock is on, off or a list of
# the periods, counted from 0, that get a pulse. extra_pulses is a list of
# {rise fall} times of further clk pulses, which carry no decision and no
# clock charge. ripple is {time relative}.
#
# Every rising clk or en edge delivers its charge as a triangle between 10 %
# and 90 % of the edge, and every falling edge takes the same charge back.
namespace eval dynamic_waveform {
    variable defaults {
        vdd 1.2  period 1.25e-6  edge 2e-9  step 10e-9  tail 20e-9  end {}
        conversions 2  en_start high  clock on  clock_delay 0
        decisions {}  warmup 100e-9  conversion_decisions {}  extra_pulses {}
        supply 1e-6  reference 0  clock_charge 0  enable_charge 0  clock_current 0
        ripple {}
        columns {time v(clk) v(en) v(outp) v(outn) v(vid) v(vdd) i(vdd) i(vclk) i(ven) i(vmeter) v(ibias)}
    }

    # decisions holds one entry for each compare period of the last
    # conversion, and earlier conversions use warmup. conversion_decisions
    # maps a conversion, counted from 1, to a list like decisions, which is
    # used there instead. An entry is a bare tdec
    # (from clk rising through vdd/2 to the output crossing it) or a dict over
    # these. vid defaults to +1 mV and -1 mV in turn, and rises is winner,
    # loser, both or none. ramp is the time of a full 0 to vdd edge centred on
    # the vdd/2 crossing. The rest shape the end of the evaluate phase:
    #   sag      winner drops to this level 20 ns before clk falls
    #   bump     loser rises to this level 20 ns before clk falls
    #   release  winner starts its fall edge this long before clk falls
    #   glitch   loser starts a full rise edge this long before clk falls
    #   shadow   {level back}, loser follows the winner up to level at its
    #            vdd/2 crossing and is back at 0 after back
    variable decision_defaults {
        tdec 100e-9  rises winner  top 1.0  ramp 2e-9  sag {}  bump {}
        release 0  glitch {}  shadow {}
    }
}

proc dynamic_waveform::write {path {description {}}} {
    variable defaults
    set d [dict merge $defaults $description]
    dict with d {}

    set periods [expr {9 * $conversions}]
    if {$end eq ""} {
        set end [expr {$periods * $period + $tail}]
    }

    # clk and the decisions it times
    set clk {0 0}
    set clock_edges {}
    set outp {0 0}
    set outn {0 0}
    set vid {0 0}
    set previous_vid 0.0
    set compare 0
    for {set p 0} {$p < $periods} {incr p} {
        set start [expr {$p * $period}]
        set rise [expr {$start + $period / 2 + $clock_delay}]
        set fall [expr {$start + $period + $clock_delay}]
        set pulsed [expr {$clock eq "on" || ($clock ne "off" && $p in $clock)}]
        if {$pulsed} {
            lappend clk $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
            lappend clock_edges rise $rise fall $fall
        }

        if {$p % 9 == 0} {
            set value 0.0
        } else {
            set entry [decision_entry $p $periods $decisions $warmup $conversion_decisions]
            set value [expr {[dict exists $entry vid] ? [dict get $entry vid] : ($compare % 2 ? -1e-3 : 1e-3)}]
            incr compare
            if {$pulsed} {
                add_decision $entry $value [expr {$rise + $edge / 2}] [expr {$fall + $edge / 2}] $vdd $edge
            }
        }
        lappend vid $start $previous_vid [expr {$start + $edge}] $value
        set previous_vid $value
    }
    if {[llength $extra_pulses]} {
        foreach pulse $extra_pulses {
            lassign $pulse rise fall
            lappend clk $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
        }
        set clk [lsort -real -stride 2 -index 0 $clk]
    }

    # en
    set en_edges {}
    if {$en_start eq "high"} {
        set en [list 0 $vdd $edge 0]
        lappend en_edges fall 0
    } else {
        set en {0 0}
    }
    for {set c 0} {$c < $conversions} {incr c} {
        set rise [expr {(9 * $c + 1) * $period}]
        set fall [expr {9 * ($c + 1) * $period}]
        lappend en $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
        lappend en_edges rise $rise fall $fall
    }

    # Currents
    set supply_current [list 0 [expr {-$supply}] $end [expr {-$supply}]]
    set meter_current [list 0 $reference $end $reference]
    set clock_current [pulses [expr {-$clock_current}] $clock_charge $clock_edges $edge $end]
    set enable_current [pulses 0.0 $enable_charge $en_edges $edge $end]

    set supply_voltage [list 0 $vdd]
    if {$ripple ne ""} {
        lassign $ripple time relative
        lappend supply_voltage [expr {$time - 1e-9}] $vdd $time [expr {$vdd * (1 + $relative)}] [expr {$time + 1e-9}] $vdd
    }
    lappend supply_voltage $end $vdd

    set signals [dict create \
        time {} v(clk) $clk v(en) $en v(outp) $outp v(outn) $outn v(vid) $vid \
        v(vdd) $supply_voltage i(vdd) $supply_current i(vclk) $clock_current \
        i(ven) $enable_current i(vmeter) $meter_current v(ibias) [list 0 0.33 $end 0.33]]

    # Sample grid holds every breakpoint, so the linear interpolation of the
    # script sees the exact waveform.
    set grid {}
    for {set k 0} {$k * $step <= $end} {incr k} {
        lappend grid [expr {$k * $step}]
    }
    dict for {name points} $signals {
        foreach {time value} $points {
            if {$time >= 0 && $time <= $end} {
                lappend grid $time
            }
        }
    }
    set grid [lsort -real -unique [lmap time $grid {format %.10e $time}]]

    set table {}
    foreach name $columns {
        if {$name eq "time"} {
            lappend table $grid
        } else {
            lappend table [sample [dict get $signals $name] $grid]
        }
    }

    set channel [open $path w]
    puts $channel [join [lmap name $columns {format " %-17s" $name}] ""]
    for {set row 0} {$row < [llength $grid]} {incr row} {
        puts $channel [join [lmap column $table {format " %.10e " [lindex $column $row]}] ""]
    }
    close $channel
}

proc dynamic_waveform::decision_entry {p periods decisions warmup conversion_decisions} {
    variable decision_defaults
    set entry $warmup
    set conversion [expr {$p / 9 + 1}]
    if {[dict exists $conversion_decisions $conversion]} {
        set entry [lindex [dict get $conversion_decisions $conversion] [expr {$p % 9 - 1}]]
    } elseif {$p > $periods - 9} {
        set entry [lindex $decisions [expr {$p - ($periods - 9) - 1}]]
    }
    if {[llength $entry] == 1} {
        set entry [list tdec $entry]
    }
    dict merge $decision_defaults $entry
}

# Output ramps for one evaluate half period from t0 to t1
proc dynamic_waveform::add_decision {entry value t0 t1 vdd edge} {
    dict with entry {}
    if {$value < 0} {
        set winner outn
        set loser outp
    } else {
        set winner outp
        set loser outn
    }
    set tw [expr {$t0 + $tdec}]
    switch -- $rises {
        winner {
            upvar 1 $winner rising
            lappend rising {*}[ramp $tw [expr {$t1 - $release}] $ramp $top $sag $vdd $edge]
            if {$shadow ne ""} {
                upvar 1 $loser other
                lassign $shadow level back
                lappend other [expr {$tw - $ramp / 2}] 0 $tw [expr {$level * $vdd}] [expr {$tw + $back}] 0
            }
            if {$glitch ne ""} {
                upvar 1 $loser other
                set start [expr {$t1 - $glitch}]
                lappend other $start 0 [expr {$start + $edge}] $vdd [expr {$start + 2 * $edge}] 0
            }
            if {$bump ne ""} {
                upvar 1 $loser other
                lappend other [expr {$t1 - 20e-9}] 0 [expr {$t1 - 19e-9}] [expr {$bump * $vdd}] \
                    $t1 [expr {$bump * $vdd}] [expr {$t1 + $edge}] 0
            }
        }
        loser {
            upvar 1 $loser rising
            lappend rising {*}[ramp $tw $t1 $ramp $top $sag $vdd $edge]
        }
        both {
            upvar 1 $winner rising $loser other
            lappend rising {*}[ramp $tw $t1 $ramp $top $sag $vdd $edge]
            lappend other {*}[ramp [expr {$tw + 10e-9}] $t1 $ramp $top $sag $vdd $edge]
        }
        none {}
    }
}

# Rising output that starts its fall edge at release
proc dynamic_waveform::ramp {tw release ramp top sag vdd edge} {
    set start [expr {$tw - $ramp / 2}]
    set reached [expr {$start + $top * $ramp}]
    if {$reached < $release} {
        set points [list $start 0 $reached [expr {$top * $vdd}]]
        if {$sag ne ""} {
            lappend points [expr {$release - 20e-9}] [expr {$top * $vdd}] \
                [expr {$release - 19e-9}] [expr {$sag * $vdd}] $release [expr {$sag * $vdd}]
        } else {
            lappend points $release [expr {$top * $vdd}]
        }
    } else {
        set points [list $start 0 $release [expr {$vdd * ($release - $start) / $ramp}]]
    }
    lappend points [expr {$release + $edge}] 0
}

# Triangles of the given charge inside each edge, delivered on rises
proc dynamic_waveform::pulses {base charge edges edge end} {
    set height [expr {2 * $charge / (0.8 * $edge)}]
    set points [list 0 $base]
    foreach {direction time} $edges {
        set peak [expr {$direction eq "rise" ? $base - $height : $base + $height}]
        lappend points [expr {$time + 0.1 * $edge}] $base [expr {$time + 0.5 * $edge}] $peak \
            [expr {$time + 0.9 * $edge}] $base
    }
    lappend points $end $base
}

proc dynamic_waveform::sample {points grid} {
    set count [expr {[llength $points] / 2}]
    set j 0
    set values {}
    foreach time $grid {
        while {$j + 1 < $count && [lindex $points [expr {2 * ($j + 1)}]] <= $time} {
            incr j
        }
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 3}]] t0 v0 t1 v1
        if {$j + 1 >= $count || $time < $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}
