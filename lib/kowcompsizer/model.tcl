# Latch model: the comparator's figures at every table corner, from the lookup tables

namespace eval kowcompsizer::model {
    variable scales {0.8 1.0 1.2}

    # Energy branches and the pfets that draw from vdd in each
    variable branches {
        buffers      {xbuf_pp xbuf_pn}
        reset        {xreset_lp xreset_ln xequalize}
        clock_gating {xnand_p1 xnand_p2 xrst_p}
        latch        {xlatch_pp xlatch_pn}
        nor          {xnor_p1 xnor_p2}
        bias         {}
        inputs       {}
    }

    # Figures of a point, in print order, with their print unit and scale
    variable figures {
        tail_a           {nA 1e9}
        tail_v           {V 1}
        pair_vgs_v       {V 1}
        gm_pair_s        {uS 1e6}
        t_integration_s  {ns 1e9}
        gain_integration {{} 1}
        t_regeneration_s {ns 1e9}
        tdec_s           {ns 1e9}
        offset_sigma_v   {mV 1e3}
        energy_j         {fJ 1e15}
        leak_lp_a        {nA 1e9}
        leak_ln_a        {nA 1e9}
    }

    # Input step of the decision-time figure
    variable step_v 1e-3

    # Longest idle with en low after which the controller starts a
    # conversion without its warm-up
    variable idle_s 100e-6

    # Solver tolerances, in volts and in decades of current
    variable tolerance_v 1e-7
    variable tolerance_decades 1e-6

    # State of one evaluation: the cell's devices, its topology, the corner
    # and its lookups, by table point and by device and terminal voltages
    variable cell
    variable topology
    variable corner
    variable memo
    variable results

    # The two half stacks of the latch cut are solved as one, which is exact
    # at the symmetric frozen point, so their middle nets are one net here
    variable alias {cut_n cut_p}

    # Groups whose sources sit further from their body than the tables
    # reach. The equaliser's ends are the integration nodes, up to 1.26 V
    # below its n-well, and the pfet tables end at 0.3 V of body bias. It is
    # looked up at the tables' last body bias, which overstates its junction
    # capacitance a little and its current in the reset, and it does not
    # bound the solves of the integration nodes.
    variable unbounded {equalize}
}

# Branches of a topology that have devices in it, with the bias and the inputs
proc kowcompsizer::model::branches_of {topology} {
    variable branches
    set names {}
    foreach {name group type drain gate source body} [kowcompsizer::topology::instances_of $topology] {
        lappend names $name
    }
    set kept [dict create]
    dict for {branch devices} $branches {
        set present {}
        foreach device $devices {
            if {$device in $names} {
                lappend present $device
            }
        }
        if {![llength $devices] || [llength $present]} {
            dict set kept $branch $present
        }
    }
    return $kept
}

proc kowcompsizer::model::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER MODEL} $message
}

# Devices of the record on the topology's instances

proc kowcompsizer::model::load_cell {record} {
    variable cell
    variable topology
    variable alias
    variable results
    array unset results
    set cell [dict create]
    set topology [kowcompsizer::topology::of $record]
    set devices [dict get $record devices]
    foreach {name group type drain gate source bulk} [kowcompsizer::topology::instances_of $topology] {
        set size [dict get $devices $group]
        set nets [dict create d $drain g $gate s $source b $bulk]
        dict set cell $name [dict merge [dict create group $group type $type] $nets \
            [dict map {terminal net} $nets {
                expr {[dict exists $alias $net] ? [dict get $alias $net] : $net}
            }] \
            [dict create nets $nets w [dict get $size w] l [dict get $size l] nf [dict get $size nf]]]
    }
    return $cell
}

# Net of the clock switch's and the reset pfets' gates
proc kowcompsizer::model::reset_net {} {
    variable topology
    expr {[dict get $topology clock] eq "cell" ? "rst" : "clk"}
}

# Series chain from the tail node to vss, optionally from the latch nodes
proc kowcompsizer::model::tail_chain {{from_latch 0}} {
    variable topology
    set chain {}
    if {$from_latch} {
        lappend chain {{xlatch_np xlatch_nn} dip} {{xpair_p1 xpair_p2 xpair_p3 xpair_p4} tail}
    } else {
        lappend chain {{xpair_p1 xpair_p2 xpair_p3 xpair_p4 xpair_n1 xpair_n2 xpair_n3 xpair_n4} tail}
    }
    lappend chain {xsw_clk tail_a}
    if {[dict get $topology tail_cut] eq "nor"} {
        lappend chain {xsw_cut tail_b}
    } else {
        lappend chain {{xcut_p1 xcut_n1} cut_p} {{xcut_p2 xcut_n2} tail_b}
    }
    lappend chain {xmirror_tail tail_s} {xsw_tail_en vss}
}

# Static gates that a topology has, of those named
proc kowcompsizer::model::gates_of {names} {
    variable topology
    set gates {}
    foreach name $names {
        if {$name in {rst_b rst} && [dict get $topology clock] ne "cell"} {
            continue
        }
        if {$name eq "go" && [dict get $topology tail_cut] ne "nor"} {
            continue
        }
        lappend gates $name
    }
    return $gates
}

# One device at the node voltages: the current from drain to source through
# the channel (negative for a conducting pfet), gm, gds and the capacitances
# seen at its gate, drain and source.
proc kowcompsizer::model::device {name nodes} {
    variable cell
    variable corner
    variable memo
    variable results
    variable unbounded

    set device [dict get $cell $name]
    foreach terminal {d g s b} {
        set volts($terminal) [dict get $nodes [dict get $device $terminal]]
    }

    # The result depends on nothing but the device's entry, the corner and
    # the four voltages. Instances with equal entries (the pair's units)
    # share it.
    set known [list $corner $device $volts(d) $volts(g) $volts(s) $volts(b)]
    if {[info exists results($known)]} {
        return $results($known)
    }
    set type [dict get $device type]

    # A device conducts either way, so the higher-potential end of an nfet
    # (the lower of a pfet) is taken as its drain.
    set sign 1
    if {($type eq "nfet" && $volts(d) < $volts(s)) || ($type eq "pfet" && $volts(d) > $volts(s))} {
        set sign -1
        lassign [list $volts(d) $volts(s)] volts(s) volts(d)
    }
    if {$type eq "nfet"} {
        set vgs [expr {$volts(g) - $volts(s)}]
        set vds [expr {$volts(d) - $volts(s)}]
        set vsb [expr {max(0.0, $volts(s) - $volts(b))}]
        set table nfet_01v8_lvt
    } else {
        set vgs [expr {$volts(s) - $volts(g)}]
        set vds [expr {$volts(s) - $volts(d)}]
        set vsb [expr {max(0.0, $volts(b) - $volts(s))}]
        set table pfet_01v8_lvt
    }
    if {[dict get $device group] in $unbounded} {
        set vsb [expr {min($vsb, [lindex [dict get $kowcompsizer::lut::devices $table vsb] end])}]
    }
    set finger [dict get $device w]
    set length [dict get $device l]
    set fingers [dict get $device nf]

    # A gate driven further below its source than the table reaches is
    # taken at the table's edge, where the device is already deep off
    set vgs [expr {max($vgs, [lindex $kowcompsizer::lut::vgs_sweep 0])}]

    set key [list $corner $table $finger $length $vgs $vds $vsb]
    if {![info exists memo($key)]} {
        set point [dict create l $length w $finger vgs $vgs vds $vds vsb $vsb]
        set path [kowcompsizer::lut::load [kowcompsizer::lut::table_path $table $corner]]
        if {[catch {kowcompsizer::lut::stored_at $path $point} raw]} {
            fail "$name ([dict get $device group]) at $corner: $raw"
        }
        set memo($key) $raw
    }
    set raw $memo($key)

    # Junctions scale with the diffusion regions, the rest with the fingers
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    set junction [dict get $raw capbd]
    set current [expr {$sign * $fingers * [dict get $raw id]}]
    if {$type eq "pfet"} {
        set current [expr {-$current}]
    }
    set drain_junction [expr {$junction * ($sign > 0 ? $drains : $sources)}]
    set source_junction [expr {$junction * ($sign > 0 ? $sources : $drains)}]
    set cgs [expr {-$fingers * [dict get $raw cgs]}]
    set cgd [expr {-$fingers * [dict get $raw cgd]}]
    if {$sign < 0} {
        lassign [list $cgs $cgd] cgd cgs
    }
    set results($known) [dict create \
        flow $current \
        id [expr {abs($current)}] \
        gm [expr {$fingers * [dict get $raw gm]}] \
        gds [expr {$fingers * [dict get $raw gds]}] \
        vth [dict get $raw vth] \
        cgg [expr {$fingers * [dict get $raw cgg]}] \
        cgs $cgs cgd $cgd \
        cdd [expr {$fingers * [dict get $raw cdd] + $drain_junction}] \
        css [expr {$cgs + $source_junction}]]
}

# Current into a net through the devices of a list
proc kowcompsizer::model::into {net names nodes} {
    variable cell
    set total 0.0
    foreach name $names {
        set device [dict get $cell $name]
        if {[dict get $device s] eq $net} {
            set total [expr {$total + [dict get [device $name $nodes] flow]}]
        } elseif {[dict get $device d] eq $net} {
            set total [expr {$total - [dict get [device $name $nodes] flow]}]
        }
    }
    return $total
}

# Root of an increasing function between two bounds, by regula falsi with the
# Illinois step. The function is a command prefix that takes x. The bound
# below the root is returned, because a chain solved there can still pass
# its current.
proc kowcompsizer::model::root {function low high tolerance} {
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low > 0 || $f_high < 0} {
        return -code error -errorcode {KOWCOMPSIZER MODEL BRACKET} \
            "no root between $low ($f_low) and $high ($f_high)"
    }
    set side 0
    for {set step 0} {$step < 200} {incr step} {
        if {$high - $low <= $tolerance} {
            break
        }
        set x [expr {$f_high == $f_low ? 0.5 * ($low + $high)
            : $low - $f_low * ($high - $low) / ($f_high - $f_low)}]
        if {!($x > $low && $x < $high)} {
            set x [expr {0.5 * ($low + $high)}]
        }
        set f_x [{*}$function $x]
        if {$f_x == 0} {
            return $x
        }
        if {$f_x < 0} {
            set low $x
            set f_low $f_x
            if {$side < 0} {
                set f_high [expr {0.5 * $f_high}]
            }
            set side -1
        } else {
            set high $x
            set f_high $f_x
            if {$side > 0} {
                set f_low [expr {0.5 * $f_low}]
            }
            set side 1
        }
    }
    return $low
}

proc kowcompsizer::model::log_ratio {current target} {
    if {$current <= 0} {
        return -200.0
    }
    expr {log10($current) - log10($target)}
}

# Series chains. A chain is a list of segments from the top, each a list of
# devices and the net below them. The nets above the first segment and below
# the last are known.

# The voltage of the net above a segment at which it passes the current
proc kowcompsizer::model::above {names net below current nodes ceiling} {
    variable tolerance_v
    set floor [dict get $nodes $below]
    lassign [table_bounds $net $nodes] lowest highest
    set floor [expr {max($floor, $lowest)}]
    set ceiling [expr {min($ceiling, $highest)}]
    if {$ceiling <= $floor} {
        return ""
    }

    # The step across the segment is searched in decades, because a device
    # that is fully on passes a leakage current with nanovolts across it
    set function [list apply {{names net below current nodes floor decade} {
        dict set nodes $net [expr {$floor + 10.0 ** $decade}]
        kowcompsizer::model::log_ratio [kowcompsizer::model::into $below $names $nodes] $current
    }} $names $net $below $current $nodes $floor]
    set smallest -15.0
    set largest [expr {log10($ceiling - $floor)}]
    if {[{*}$function $largest] < 0} {
        return ""
    }

    # Only while a chain's current is being searched can the segment pass
    # more than asked even at the lowest voltage the tables allow
    if {[{*}$function $smallest] > 0} {
        return [expr {$floor + 10.0 ** $smallest}]
    }
    set decade [root $function $smallest $largest 1e-9]
    expr {$floor + 10.0 ** $decade}
}

# The range of a net that the tables' body-bias and gate axes allow for
# every device whose source it is
proc kowcompsizer::model::table_bounds {net nodes} {
    variable cell
    variable unbounded
    set lowest -Inf
    set highest Inf
    dict for {name device} $cell {
        if {[dict get $device s] ne $net || ![dict exists $nodes [dict get $device b]]
            || [dict get $device group] in $unbounded} {
            continue
        }
        set bulk [dict get $nodes [dict get $device b]]
        set table [expr {[dict get $device type] eq "nfet" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
        set limit [lindex [dict get $kowcompsizer::lut::devices $table vsb] end]
        set gate [dict get $device g]
        set below_gate [expr {-[lindex $kowcompsizer::lut::vgs_sweep 0]}]
        if {[dict get $device type] eq "nfet"} {
            set highest [expr {min($highest, $bulk + $limit)}]
            if {$gate ne $net && [dict exists $nodes $gate]} {
                set highest [expr {min($highest, [dict get $nodes $gate] + $below_gate)}]
            }
        } else {
            set lowest [expr {max($lowest, $bulk - $limit)}]
            if {$gate ne $net && [dict exists $nodes $gate]} {
                set lowest [expr {max($lowest, [dict get $nodes $gate] - $below_gate)}]
            }
        }
    }
    list $lowest $highest
}

# Node voltages of the chain for a given current, from the bottom up, or an
# empty string when the chain cannot pass it. With top, the net above the
# first segment is solved too.
proc kowcompsizer::model::chain_nodes {chain current nodes ceiling {top ""}} {
    set count [llength $chain]
    set last [expr {$top eq "" ? 1 : 0}]
    for {set index [expr {$count - 1}]} {$index >= $last} {incr index -1} {
        lassign [lindex $chain $index] names below
        set net [expr {$index > 0 ? [lindex $chain $index-1 1] : $top}]
        set volts [above $names $net $below $current $nodes $ceiling]
        if {$volts eq ""} {
            return ""
        }
        dict set nodes $net $volts
    }
    return $nodes
}

# Solve a chain between known nets, returning {current nodes}
proc kowcompsizer::model::chain {chain nodes ceiling} {
    variable tolerance_decades
    lassign [lindex $chain 0] first_names first_below
    set function [list apply {{chain nodes ceiling first_names first_below decade} {
        set current [expr {10.0 ** $decade}]
        set solved [kowcompsizer::model::chain_nodes $chain $current $nodes $ceiling]
        if {$solved eq ""} {
            return 1.0
        }
        set supplied [kowcompsizer::model::into $first_below $first_names $solved]
        expr {-[kowcompsizer::model::log_ratio $supplied $current]}
    }} $chain $nodes $ceiling $first_names $first_below]
    set decade [root $function -22.0 -2.0 $tolerance_decades]
    set current [expr {10.0 ** $decade}]
    list $current [chain_nodes $chain $current $nodes $ceiling]
}

# The net that passes a given current through a device whose gate is a known
# net, between two bounds
proc kowcompsizer::model::solve_net {net names sink current nodes low high} {
    variable tolerance_v
    set function [list apply {{net names sink current nodes volts} {
        dict set nodes $net $volts
        expr {-[kowcompsizer::model::log_ratio [kowcompsizer::model::into $sink $names $nodes] $current]}
    }} $net $names $sink $current $nodes]
    lassign [table_bounds $net $nodes] lowest highest
    root $function [expr {max($low, $lowest)}] [expr {min($high, $highest)}] $tolerance_v
}

# Capacitance of a net from every device terminal on it, at the node voltages,
# with the other terminals held still
proc kowcompsizer::model::net_capacitance {net nodes wiring} {
    variable cell
    set total 0.0
    dict for {name device} $cell {
        set values ""
        foreach terminal {g d s} quantity {cgg cdd css} {
            if {[dict get $device $terminal] eq $net} {
                if {$values eq ""} {
                    set values [device $name $nodes]
                }
                set total [expr {$total + [dict get $values $quantity]}]
            }
        }
    }
    if {[dict exists $wiring $net]} {
        set total [expr {$total + [dict get $wiring $net]}]
    }
    return $total
}

# Charge that nets moving together take from one voltage to another,
# through every device terminal on them and their wiring, with the other nets
# held. A device between two such nets counts on both, and its drain and
# source capacitances then add up to its channel's charge.
proc kowcompsizer::model::swing_charge {nets nodes low high wiring} {
    set steps 12
    set step [expr {($high - $low) / $steps}]
    set charge 0.0
    for {set index 0} {$index < $steps} {incr index} {
        foreach net $nets {
            dict set nodes $net [expr {$low + ($index + 0.5) * $step}]
        }
        foreach net $nets {
            set charge [expr {$charge + [net_capacitance $net $nodes {}] * $step}]
        }
    }
    foreach net $nets {
        if {[dict exists $wiring $net]} {
            set charge [expr {$charge + [dict get $wiring $net] * ($high - $low)}]
        }
    }
    return $charge
}

# One capacitance of a device taken over the swing of a net
proc kowcompsizer::model::device_charge {name quantity net nodes low high} {
    set steps 12
    set step [expr {($high - $low) / $steps}]
    set charge 0.0
    for {set index 0} {$index < $steps} {incr index} {
        dict set nodes $net [expr {$low + ($index + 0.5) * $step}]
        set charge [expr {$charge + [dict get [device $name $nodes] $quantity] * $step}]
    }
    return $charge
}

# Off current of a device with the given terminal voltages
proc kowcompsizer::model::off_current {name nodes} {
    dict get [device $name $nodes] id
}

# Static gates

proc kowcompsizer::model::gate_chains {} {
    dict create \
        rst_b {{{xnand_p1 xnand_p2} rst_b} {xnand_n1 nand_m} {xnand_n2 vss}} \
        rst {{xrst_p rst} {xrst_n vss}} \
        outp {{xbuf_pp outp} {xbuf_np vss}} \
        outn {{xbuf_pn outn} {xbuf_nn vss}} \
        go {{xnor_p1 nor_m} {xnor_p2 go} {{xnor_n1 xnor_n2} vss}}
}

proc kowcompsizer::model::solve_gates {nodes vdd names} {
    set chains [gate_chains]
    set currents {}
    foreach name $names {
        lassign [chain [dict get $chains $name] $nodes $vdd] current nodes
        dict set currents $name $current
    }
    list $nodes $currents
}

# Buffer input at which its two devices carry equal current with the output
# at half the supply
proc kowcompsizer::model::switching_point {vdd nodes} {
    variable tolerance_v
    set half [expr {0.5 * $vdd}]
    dict set nodes outp $half
    set function [list apply {{nodes volts} {
        dict set nodes lp $volts
        set pull_down [kowcompsizer::model::device xbuf_np $nodes]
        set pull_up [kowcompsizer::model::device xbuf_pp $nodes]
        expr {[kowcompsizer::model::log_ratio [dict get $pull_down id] [dict get $pull_up id]]}
    }} $nodes]
    root $function 0.0 $vdd $tolerance_v
}

# Charge drawn through an inverter while its input slews across the supply at
# a rate that may depend on the input voltage, with the output at half supply
proc kowcompsizer::model::crossover_charge {pull_up pull_down input output nodes vdd rate} {
    set steps 48
    set step [expr {$vdd / $steps}]
    dict set nodes $output [expr {0.5 * $vdd}]
    set charge 0.0
    for {set index 0} {$index < $steps} {incr index} {
        dict set nodes $input [expr {($index + 0.5) * $step}]
        set up [dict get [device $pull_up $nodes] id]
        set down [dict get [device $pull_down $nodes] id]
        if {$up + $down <= 0} {
            continue
        }
        set through [expr {$up * $down / ($up + $down)}]
        set slope [{*}$rate [dict get $nodes $input]]
        set charge [expr {$charge + $through * $step / $slope}]
    }
    return $charge
}

# One corner at one bias scale

proc kowcompsizer::model::point {record scale vdd wiring} {
    variable cell
    variable topology
    variable alias
    variable step_v

    set spec [dict get $record spec]
    set vcm [dict get $spec vcm]
    set period [expr {1.0 / [dict get $spec clock_hz]}]
    set half_period [expr {0.5 * $period}]
    set load [dict get $spec load_f]
    set ibias [expr {$scale * [dict get $record bias ibias_a]}]
    set valid [dict get $record bias valid_after_en_s]

    set nodes [dict create vdd $vdd vss 0.0 clk $vdd en $vdd inp $vcm inn $vcm]

    # Mirror gate from the diode at the bias current
    set diode {{xmirror_diode diode_s} {xsw_diode_en vss}}
    set nodes [chain_nodes $diode $ibias $nodes $vdd ibias]
    if {$nodes eq ""} {
        fail "the diode cannot carry [format %.3g $ibias] A below vdd"
    }

    # rst and rst_b with clk and en high
    set reset_net [reset_net]
    set gated [expr {[dict get $topology clock] eq "cell"}]
    set nor_cut [expr {[dict get $topology tail_cut] eq "nor"}]
    lassign [solve_gates $nodes $vdd [gates_of {rst_b rst}]] nodes

    # Latch pfet threshold, from the table at the latch node's operating region
    set threshold [dict get [device xlatch_pp [dict merge $nodes \
        [dict create lp [expr {$vdd - 0.1}] ln [expr {$vdd - 0.5}]]]] vth]
    set threshold [expr {abs($threshold)}]

    # Frozen integration point: latch nodes halfway down the common fall,
    # integration nodes where the latch nfets pass their share of the
    # half-tail current. The capacitances and that share depend on each
    # other, so a few passes settle them.
    set latch_level [expr {$vdd - 0.5 * $threshold}]
    dict set nodes lp $latch_level
    dict set nodes ln $latch_level
    dict set nodes dip [expr {$latch_level - 0.6}]
    dict set nodes din [expr {$latch_level - 0.6}]
    set share 0.8
    for {set pass 0} {$pass < 4} {incr pass} {
        lassign [solve_gates $nodes $vdd [gates_of {outp outn go}]] nodes
        lassign [chain [tail_chain] $nodes $vdd] tail_current nodes
        set half_current [expr {0.5 * $tail_current}]
        foreach {side latch drain} {dip xlatch_np lp din xlatch_nn ln} {
            dict set nodes $side [solve_net $side $latch $side [expr {$share * $half_current}] \
                $nodes 0.0 [dict get $nodes $drain]]
        }
        set c_latch [net_capacitance lp $nodes $wiring]
        set c_integration [net_capacitance dip $nodes $wiring]
        set share [expr {$c_latch / ($c_latch + $c_integration)}]
    }
    set frozen $nodes
    set tail_v [dict get $nodes tail]

    set c_tail [net_capacitance tail $nodes $wiring]
    set c_shared [expr {[net_capacitance tail_a $nodes $wiring] + [net_capacitance tail_b $nodes $wiring]}]
    set c_out [expr {[net_capacitance outp $nodes $wiring] + $load}]
    set c_go [net_capacitance go $nodes $wiring]
    set c_nor_m [net_capacitance nor_m $nodes $wiring]
    set c_rst [net_capacitance $reset_net $nodes $wiring]
    set c_rst_b [net_capacitance rst_b $nodes $wiring]
    set c_clk [net_capacitance clk $nodes $wiring]
    set c_en [net_capacitance en $nodes $wiring]

    set pair [device xpair_p1 $nodes]
    set units [dict get $record devices pair units]
    set gm_side [expr {$units * [dict get $pair gm]}]

    # When the clock switch closes, the mirror drain steps from vss to the
    # tail's level and lifts the held gate through the mirror's gate-drain
    # capacitance. The diode takes microseconds to pull it back, so the lift
    # lasts through the decision. It is kept as a detail and not yet applied
    # to the timing, because the same edge also kicks the integration nodes
    # up through the pair's channel, which the tables cannot give.
    set stepping [dict merge $nodes [dict create tail_a 0.0 tail_b 0.0]]
    set gate_lift [expr {[device_charge xmirror_tail cgd tail_b $stepping 0.0 [dict get $nodes tail_b]]
        / [net_capacitance ibias $nodes $wiring]}]

    # Leakage onto a latch node that has fallen to vss, from its reset pfet
    # and its latch pfet, both off
    set low [dict merge $nodes [dict create lp 0.0 ln $vdd rst $vdd]]
    set leak_lp [expr {[off_current xreset_lp $low] + [off_current xlatch_pp $low]}]
    set low [dict merge $nodes [dict create ln 0.0 lp $vdd rst $vdd]]
    set leak_ln [expr {[off_current xreset_ln $low] + [off_current xlatch_pn $low]}]

    # End of reset. The tail node rises through the pair, and each
    # integration node through its latch nfet, ever more slowly. Each stops
    # where its device would need the rest of the half period to move it by
    # one n kT/q more, which is where its gm times the half period equals the
    # node's capacitance. The latch nfets also carry what the pair still
    # draws, so the two levels are solved in turn.
    set reset [dict merge $nodes [dict create clk 0.0 lp $vdd ln $vdd rst 0.0 rst_b $vdd \
        tail_a 0.0 tail_b 0.0]]
    set dip_ceiling [expr {min($vdd - 0.05, [lindex [table_bounds dip $reset] 1])}]
    set draw 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set precharge [root [list apply {{nodes capacitance half_period draw volts} {
            dict set nodes dip $volts
            set values [kowcompsizer::model::device xlatch_np $nodes]
            expr {$capacitance / $half_period + $draw / (double([dict get $values id]) / [dict get $values gm])
                - [dict get $values gm]}
        }} $reset $c_integration $half_period $draw] 0.0 $dip_ceiling 1e-6]
        dict set reset dip $precharge
        dict set reset din $precharge
        set tail_reset [root [list apply {{nodes target volts} {
            dict set nodes tail $volts
            expr {$target - [dict get [kowcompsizer::model::device xpair_p1 $nodes] gm]}
        }} $reset [expr {$c_tail / $half_period / (2 * $units)}]] 0.0 $vcm 1e-6]
        dict set reset tail $tail_reset
        set draw [expr {$units * [dict get [device xpair_p1 $reset] id]}]
    }

    # Integration. When rst rises, the reset pfets give up their channel and
    # push its drain share onto the latch nodes. The integration nodes fall
    # alone until the latch nfets pass their share, then both fall together
    # until the latch nodes are a pfet threshold below vdd.
    set pushed [device_charge xreset_lp cgd $reset_net [dict merge $nodes [dict create lp $vdd]] 0.0 $vdd]
    set lift [expr {$pushed / $c_latch}]
    set start [dict merge $nodes [dict create lp $vdd ln $vdd]]
    set turn_on [solve_net dip xlatch_np dip [expr {$share * $half_current}] $start 0.0 $vdd]
    set drive [expr {$half_current - $leak_lp}]
    if {$drive <= 0} {
        fail "leakage of [format %.3g $leak_lp] A on a latch node exceeds half the tail current"
    }
    # When the clock switch closes, the tail falls from its reset level to
    # the frozen point and the pair's channel forms. Its drain takes the
    # Ward-Dutton share of 0.4 of that charge from the integration node,
    # which so starts above its precharge.
    set forming [dict merge $nodes [dict create dip $precharge din $precharge]]
    set channel [expr {$units * [device_charge xpair_p1 cgs tail $forming $tail_v $tail_reset]}]
    set kick [expr {0.4 * $channel / $c_integration}]

    # The difference of the two sides grows on the integration node alone
    # until the latch nfets turn on, and on both nodes during the common
    # fall, so the gain is gm/ID times the swing of both phases. The timing
    # leaves the kick out, and with it the lift of the mirror gate at the
    # same edge, which shortens the integration about as much.
    set common [expr {$lift + $threshold}]
    set alone [expr {max(0.0, $precharge + $kick - $turn_on)}]
    set charge [expr {$c_integration * max(0.0, $precharge - $turn_on)
        + ($c_latch + $c_integration) * $common}]
    set t_integration [expr {$charge / $drive}]
    set gain [expr {$gm_side / $drive * ($alone + $common)}]

    # Regeneration from the end of the common fall
    set regeneration [dict merge $nodes [dict create \
        lp [expr {$vdd - $threshold}] ln [expr {$vdd - $threshold}]]]
    set side [solve_net dip xlatch_np dip [expr {$share * $half_current}] $regeneration 0.0 [dict get $regeneration lp]]
    dict set regeneration dip $side
    dict set regeneration din $side
    set gm_n [dict get [device xlatch_np $regeneration] gm]
    set gm_p [dict get [device xlatch_pp $regeneration] gm]
    set tau [expr {$c_latch / ($gm_n + $gm_p)}]
    set trip [switching_point $vdd $nodes]
    set swing [expr {$vdd - $threshold - $trip}]
    set initial [expr {$gain * $step_v}]
    set t_regeneration 0.0
    if {$swing > $initial} {
        set t_regeneration [expr {max($tau * log($swing / $initial), $c_latch * $swing / $tail_current)}]
    }

    # The losing latch node goes on falling until its latch pfet carries
    # what its latch nfet draws
    set loser [dict merge $nodes [dict create ln 0.0]]
    set loser_low [root [list apply {{nodes target volts} {
        dict set nodes lp $volts
        expr {[kowcompsizer::model::log_ratio $target [dict get [kowcompsizer::model::device xlatch_pp $nodes] id]]}
    }} $loser [expr {$share * $half_current}]] 0.0 $vdd 1e-6]
    set loser_low [expr {min($loser_low, $vdd - $threshold)}]

    # Buffer: the falling latch node drives the output to half supply. The
    # node falls at the tail current over its capacitance taken across the
    # buffer's switching region, where the buffer pfet turns on.
    set falling_node [dict merge $nodes [dict create lp $vdd outn 0.0]]
    set c_fall [expr {[swing_charge ln $falling_node [expr {$trip - 0.2}] [expr {$trip + 0.2}] $wiring] / 0.4}]
    set slope [expr {$tail_current / $c_fall}]
    set buffer [dict merge $nodes [dict create outp 0.0]]
    set time 0.0
    set step 0.05e-9
    set input $trip
    set output 0.0
    while {$output < 0.5 * $vdd && $time < $half_period} {
        dict set buffer lp $input
        dict set buffer outp $output
        set current [expr {[into outp {xbuf_pp xbuf_np} $buffer]}]
        set output [expr {$output + $current * $step / $c_out}]
        set input [expr {max($tail_v, $input - $slope * $step)}]
        set time [expr {$time + $step}]
    }
    set t_buffer $time

    # Clock to rst: rst_b falls through the NAND's nfet stack, then rst rises
    set t_gating 0.0
    if {$gated} {
        set rise [dict merge $nodes [dict create rst_b 0.0 rst [expr {0.5 * $vdd}]]]
        set fall [dict merge $nodes [dict create rst_b [expr {0.5 * $vdd}] nand_m 0.0 rst 0.0]]
        set t_gating [expr {$c_rst_b * 0.5 * $vdd / (0.5 * [dict get [device xnand_n1 $fall] id])
            + $c_rst * 0.5 * $vdd / [dict get [device xrst_p $rise] id]}]
    }

    set tdec [expr {$t_gating + $t_integration + $t_regeneration + $t_buffer}]

    # Offset: the pair's Pelgrom term, and the latch pairs weighted by their
    # share of the regeneration gm and divided by the integration gain
    set coefficient_n [dict get [kowcompsizer::lut::header nfet_01v8_lvt tt] sw_mm_vth0]
    set coefficient_p [dict get [kowcompsizer::lut::header pfet_01v8_lvt tt] sw_mm_vth0]
    set sigma_pair [pelgrom $coefficient_n pair [dict get $record devices pair units]]
    set sigma_n [pelgrom $coefficient_n latch_n 1]
    set sigma_p [pelgrom $coefficient_p latch_p 1]
    set sigma_latch [expr {hypot($gm_n * $sigma_n, $gm_p * $sigma_p) / ($gm_n + $gm_p)}]
    set sigma [expr {hypot($sigma_pair, $sigma_latch / $gain)}]

    # Powered down, for the sample period of every conversion
    lassign [powerdown $nodes $vdd] powerdown_total powerdown_branches

    # Energy per decision. A conversion has nine periods and eight
    # decisions. Every charge is taken over the swing of its node, so that
    # gates that turn on or off on the way count with their channel.
    set decisions 8.0
    set sample_share [expr {$period / $decisions}]

    # Once the tail is cut, the winning latch and integration nodes share
    # their charge with the tail node, the losing integration node and the
    # mirror drain's neighbour, and all settle at one level
    # The NOR cuts the tail once the output has switched. The latch cut
    # opens as the winning node falls to a threshold above the mirror drain.
    if {$nor_cut} {
        set cut_level [expr {max($tail_v, $trip - $slope * $t_buffer)}]
    } else {
        set cut_vth [dict get [device xcut_n2 $frozen] vth]
        set cut_level [expr {max($tail_v, min($trip, [dict get $frozen tail_b] + $cut_vth))}]
    }
    set c_winner [expr {$c_latch + $c_integration}]
    set c_rest [expr {$c_tail + $c_integration + [net_capacitance tail_a $frozen $wiring]}]
    set end_level [expr {($c_winner * $cut_level + $c_rest * $tail_v) / ($c_winner + $c_rest)}]
    set decided_time [expr {max(0.0, $half_period - $tdec)}]
    set hold_level $end_level
    if {!$nor_cut} {
        set hold_level [hold_decay $frozen $end_level [expr {$c_winner + $c_rest}] $decided_time]
    }
    set energy [dict create]
    set resting [dict merge $nodes [dict create clk 0.0 lp $vdd ln $vdd rst 0.0 rst_b $vdd outp 0.0 outn 0.0 go $vdd]]
    set held [dict merge $nodes [dict create lp $vdd ln $hold_level dip $hold_level din $hold_level \
        tail $hold_level outp 0.0 outn $vdd go 0.0]]

    # Buffers: the winning output and its load, crossover while the winning
    # latch node falls through the buffer and while the reset pfet lifts it
    # back, the losing buffer's pfet while its latch node dips, and the off
    # devices of both buffers. After the tail is cut the winning latch node
    # rests at the tail's level, a few hundred millivolts up, where its
    # buffer nfet still conducts against the pfet that holds the output high
    # until clk falls.
    set q_output [expr {[swing_charge outp $resting 0.0 $vdd $wiring] + $load * $vdd}]
    set fall_rate [list apply {{slope volts} {return $slope}} $slope]
    set rise_rate [list apply {{nodes c_latch volts} {
        dict set nodes lp $volts
        dict set nodes rst 0.0
        dict set nodes clk 0.0
        expr {max(1e3, [dict get [kowcompsizer::model::device xreset_lp $nodes] id] / $c_latch)}
    }} $nodes $c_latch]
    set crossing [dict merge $nodes [dict create outp [expr {0.5 * $vdd}]]]
    set q_crossover [expr {[crossover_charge xbuf_pp xbuf_np lp outp $crossing $vdd $fall_rate]
        + [crossover_charge xbuf_pp xbuf_np lp outp $crossing $vdd $rise_rate]}]
    set q_dip 0.0
    set dip_slope [expr {$half_current / $c_latch}]
    set steps 16
    set dip_step [expr {($vdd - $loser_low) / $steps}]
    set dipping [dict merge $nodes [dict create outp 0.0]]
    for {set index 0} {$index < $steps} {incr index} {
        dict set dipping lp [expr {$loser_low + ($index + 0.5) * $dip_step}]
        set q_dip [expr {$q_dip + 2 * [dict get [device xbuf_pp $dipping] id] * $dip_step / $dip_slope}]
    }
    lassign [settling $nodes $cut_level $end_level $c_winner $units $decided_time] q_settle
    set q_leak [expr {$q_settle + $decided_time * [off_current xbuf_pp $held]
        + $half_period * ([off_current xbuf_pp $resting] + [off_current xbuf_pn $resting])}]
    dict set energy buffers [expr {$vdd * ($q_output + $q_crossover + $q_dip + $q_leak)
        + $vdd * [dict get $powerdown_branches buffers] * $sample_share}]

    # Reset pfets: the winning latch node, both integration nodes and the
    # tail node from the level the decision leaves them at, with the pair's
    # channel, and the channel share that the reset pfets push onto the latch
    # nodes when rst rises. The charge that the mirror drain takes from the
    # tail at the clk edge is already in the tail's swing, and the mirror
    # returns it to vss, so it is kept only as a detail.
    set q_shared [swing_charge {tail_a tail_b} $frozen 0.0 [dict get $frozen tail_b] $wiring]
    set refill [dict merge $reset [dict create ln $hold_level dip $hold_level din $hold_level tail $hold_level]]
    set q_reset [expr {[swing_charge ln $refill $hold_level $vdd $wiring]
        + [swing_charge {dip din tail} $reset $hold_level $tail_reset $wiring]
        + [swing_charge {dip din} [dict merge $reset [dict create tail $tail_reset]] $tail_reset $precharge $wiring]
        + 2 * $pushed}]
    set q_reset_leak [expr {$half_period * [off_current xreset_ln $held]}]
    dict set energy reset [expr {$vdd * ($q_reset + $q_reset_leak)}]

    # Clock gating: rst_b and rst each charged once a period, crossover in
    # the rst driver while rst_b slews, the off NAND pfets while rst_b is low
    # and the off rst pfet while rst is low. The NAND's own crossover depends
    # on the clk edge, which the record does not hold, so it is left out.
    set q_driver 0.0
    if {$gated} {
        set evaluate [dict merge $nodes [dict create rst_b 0.0 rst $vdd]]
        set q_gating [expr {[swing_charge rst_b [dict merge $resting [dict create rst $vdd]] 0.0 $vdd $wiring]
            + [swing_charge rst [dict merge $evaluate [dict create rst_b 0.0]] 0.0 $vdd $wiring]}]
        set rst_b_fall [expr {0.5 * [dict get [device xnand_n1 $fall] id] / $c_rst_b}]
        set rst_b_rise [expr {[dict get [device xnand_p1 [dict merge $nodes \
            [dict create clk 0.0 rst_b [expr {0.5 * $vdd}]]]] id] / $c_rst_b}]
        set driving [dict merge $nodes [dict create rst [expr {0.5 * $vdd}]]]
        set q_driver [expr {
            [crossover_charge xrst_p xrst_n rst_b rst $driving $vdd [list apply {{rate volts} {return $rate}} $rst_b_fall]]
            + [crossover_charge xrst_p xrst_n rst_b rst $driving $vdd [list apply {{rate volts} {return $rate}} $rst_b_rise]]}]
        set q_gating [expr {$q_gating + $q_driver}]
        set q_gating_leak [expr {$half_period * ([off_current xnand_p1 $evaluate] + [off_current xnand_p2 $evaluate])
            + $half_period * [off_current xrst_p $resting]}]
        dict set energy clock_gating [expr {$vdd * ($q_gating + $q_gating_leak)
            + $vdd * [dict get $powerdown_branches clock_gating] * $sample_share}]
    }

    # Latch pfets: the losing latch node lifted back from its lowest level,
    # both pfets conducting into the falling latch nodes before regeneration,
    # the winner's pfet while it regenerates, the loser's pfet feeding the
    # loser's latch nfet while the winner falls, and until clk falls the
    # winner's off latch pfet and the loser's off latch nfet, which the
    # loser's latch pfet feeds
    set q_conduct 0.0
    set common_slope [expr {$drive / ($c_latch + $c_integration)}]
    set top [expr {$vdd + $lift}]
    set bottom [expr {$vdd - $threshold}]
    set falling [dict merge $nodes [dict create rst $vdd]]
    for {set index 0} {$index < $steps} {incr index} {
        set level [expr {$bottom + ($index + 0.5) * ($top - $bottom) / $steps}]
        dict set falling lp $level
        dict set falling ln $level
        set q_conduct [expr {$q_conduct + 2 * [dict get [device xlatch_pp $falling] id]
            * ($top - $bottom) / $steps / $common_slope}]
    }
    set regenerating [dict merge $nodes [dict create rst $vdd lp $trip ln $loser_low]]
    set q_conduct [expr {$q_conduct + $t_regeneration * [dict get [device xlatch_pp $regenerating] id]}]

    # While the winner falls to the buffer's switching point, the loser's
    # latch pfet turns on and feeds the loser's latch nfet, which passes at
    # most the loser's half of the tail. Below that point the loser's nfet is
    # taken as off.
    set q_fight 0.0
    set fight_top [expr {$vdd - $threshold}]
    set fight_step [expr {max(0.0, $fight_top - $trip) / $steps}]
    set fighting [dict merge $nodes [dict create rst $vdd lp $loser_low]]
    for {set index 0} {$index < $steps} {incr index} {
        dict set fighting ln [expr {$trip + ($index + 0.5) * $fight_step}]
        set feed [dict get [device xlatch_pp $fighting] id]
        set q_fight [expr {$q_fight + min($feed, $half_current) * $fight_step / $slope}]
    }
    set q_conduct [expr {$q_conduct + $q_fight}]
    set q_latch [expr {[swing_charge lp [dict merge $held [dict create rst $vdd]] $loser_low $vdd $wiring]
        + $q_conduct + $decided_time * ([off_current xlatch_pn $held] + [off_current xlatch_np $held])}]
    dict set energy latch [expr {$vdd * $q_latch}]

    # NOR: go charged in every reset. In the resets after outn won, outn
    # falls and the series pfet's channel forms again, and in those after
    # outp won, nor_m comes back from a pfet threshold, where the series pfet
    # had pulled it down. Then crossover while an output rises and falls,
    # and the off nfets while go is high. The pfet tables end at 0.3 V of
    # body bias, so the series pfet's channel is taken with its source at vdd.
    set q_nor_crossover 0.0
    if {$nor_cut} {
        set nor_low [expr {abs([dict get [device xnor_p2 $resting] vth])}]
        set output_rise [expr {[dict get [device xbuf_pn [dict merge $nodes \
            [dict create ln $cut_level outn [expr {0.5 * $vdd}]]]] id] / $c_out}]
        set output_fall [expr {[dict get [device xbuf_nn [dict merge $nodes \
            [dict create ln $vdd outn [expr {0.5 * $vdd}]]]] id] / $c_out}]
        set switching [dict merge $resting [dict create outp 0.0]]
        set q_nor_crossover [expr {
            [crossover_charge xnor_p2 xnor_n2 outn go $switching $vdd [list apply {{rate volts} {return $rate}} $output_rise]]
            + [crossover_charge xnor_p2 xnor_n2 outn go $switching $vdd [list apply {{rate volts} {return $rate}} $output_fall]]}]
        set high_nor_m [dict merge $resting [dict create go 0.0 outn $vdd]]
        set q_channel [device_charge xnor_p2 cgs outn $high_nor_m 0.0 $vdd]
        set q_go [swing_charge go [dict merge $high_nor_m [dict create outn 0.0]] 0.0 $vdd $wiring]
        set q_nor_m [swing_charge nor_m $resting $nor_low $vdd $wiring]
        set q_nor [expr {$q_go + 0.5 * ($q_channel + $q_nor_m) + $q_nor_crossover
            + $half_period * ([off_current xnor_n1 $resting] + [off_current xnor_n2 $resting])}]
        dict set energy nor [expr {$vdd * $q_nor + $vdd * [dict get $powerdown_branches nor] * $sample_share}]
    }

    # Bias reference while it is valid, over the eight compare periods
    dict set energy bias [expr {$ibias * $vdd * ($decisions * $period - $valid) / $decisions}]

    # clk rises in all nine periods, or only in the eight compare periods
    # where the controller holds it low while en is low, and en once per
    # conversion
    set clk_rises [expr {$gated ? 9.0 : 8.0}]
    set q_clk [swing_charge clk [dict merge $resting [dict create rst_b $vdd]] 0.0 $vdd $wiring]
    set q_en [swing_charge en [dict merge $resting [dict create en 0.0]] 0.0 $vdd $wiring]
    dict set energy inputs [expr {$vdd * ($q_clk * $clk_rises + $q_en) / $decisions}]

    set total 0.0
    dict for {name value} $energy {
        set total [expr {$total + $value}]
    }

    # Nets that the solver took as one get their voltage back under each name
    foreach {name same} $alias {
        if {[dict exists $frozen $same]} {
            dict set frozen $name [dict get $frozen $same]
        }
    }

    # Devices at the frozen point
    set devices [dict create]
    dict for {name device} $cell {
        set values [device $name $frozen]
        set nets [dict get $device nets]
        dict set devices $name [dict create \
            group [dict get $device group] type [dict get $device type] \
            d [dict get $nets d] g [dict get $nets g] s [dict get $nets s] b [dict get $nets b] \
            w [dict get $device w] l [dict get $device l] nf [dict get $device nf] \
            id [dict get $values id] gm [dict get $values gm]]
    }

    dict create \
        ibias_a $ibias \
        figures [dict create \
            tail_a $tail_current \
            tail_v $tail_v \
            pair_vgs_v [expr {$vcm - $tail_v}] \
            gm_pair_s $gm_side \
            t_integration_s $t_integration \
            gain_integration $gain \
            t_regeneration_s $t_regeneration \
            tdec_s $tdec \
            offset_sigma_v $sigma \
            energy_j $total \
            leak_lp_a $leak_lp \
            leak_ln_a $leak_ln] \
        energy $energy \
        details [dict create \
            latch_threshold_v $threshold \
            gate_lift_v $gate_lift \
            precharge_v $precharge \
            kick_v $kick \
            tail_reset_v $tail_reset \
            turn_on_v $turn_on \
            lift_v $lift \
            loser_low_v $loser_low \
            trip_v $trip \
            tau_s $tau \
            t_buffer_s $t_buffer \
            t_gating_s $t_gating \
            gm_latch_n_s $gm_n \
            gm_latch_p_s $gm_p \
            sigma_pair_v $sigma_pair \
            sigma_latch_v $sigma_latch \
            c_latch_f $c_latch \
            c_integration_f $c_integration \
            c_tail_f $c_tail \
            c_shared_f $c_shared \
            c_out_f $c_out \
            c_fall_f $c_fall \
            q_driver_c $q_driver \
            c_go_f $c_go \
            c_nor_m_f $c_nor_m \
            c_rst_f $c_rst \
            c_rst_b_f $c_rst_b \
            c_clk_f $c_clk \
            c_en_f $c_en \
            q_crossover_c $q_crossover \
            q_dip_c $q_dip \
            q_shared_c $q_shared \
            q_latch_conduct_c $q_conduct \
            q_latch_fight_c $q_fight \
            q_nor_crossover_c $q_nor_crossover \
            end_level_v $end_level \
            hold_level_v $hold_level \
            cut_level_v $cut_level \
            q_settle_c $q_settle] \
        nodes $frozen \
        devices $devices
}

# After the cut the winning latch node drains into the tail node through
# its integration node and its half of the pair, more and more slowly, while
# its buffer nfet conducts against the pfet that holds the output high.
# Returns the charge drawn through that buffer until clk falls.
proc kowcompsizer::model::settling {nodes start end c_winner units duration} {
    set state [dict merge $nodes [dict create ln $start din $start tail $end outn [dict get $nodes vdd]]]
    set level $start
    set time 0.0
    set charge 0.0
    while {$time < $duration} {
        set step [expr {$time < 100e-9 ? 0.5e-9 : 5e-9}]
        set step [expr {min($step, $duration - $time)}]
        dict set state ln $level
        dict set state din $level
        set through [dict get [device xbuf_nn $state] id]
        set charge [expr {$charge + $through * $step}]
        if {$level > $end} {
            set drain [expr {$units * [dict get [device xpair_n1 $state] id]}]
            set level [expr {max($end, $level - $drain * $step / $c_winner)}]
        }
        set time [expr {$time + $step}]
    }
    list $charge $level
}

# The latch cut during the hold. In each half stack the device under the
# winning latch node has that node's resting level as its gate-source
# voltage, with the mirror holding its source near vss. At the fast hot
# corners that passes several nanoamperes, which pull the winning latch,
# integration and tail nodes further down until clk falls. Returns the level
# they reach.
proc kowcompsizer::model::hold_decay {nodes level capacitance duration} {
    set state [dict merge $nodes [dict create tail_b 0.0]]
    set time 0.0
    while {$time < $duration && $level > 0.0} {
        set step [expr {min(5e-9, $duration - $time)}]
        dict set state lp $level
        dict set state tail_a $level
        dict set state cut_n $level
        set through [expr {2 * [dict get [device xcut_n2 $state] id]}]
        set level [expr {max(0.0, $level - $through * $step / $capacitance)}]
        set time [expr {$time + $step}]
    }
    return $level
}

# Threshold mismatch of the difference between the two halves of a group
proc kowcompsizer::model::pelgrom {coefficient group units} {
    variable cell
    dict for {name device} $cell {
        if {[dict get $device group] eq $group} {
            set area [expr {$units * [dict get $device w] * [dict get $device nf] * [dict get $device l]}]
            return [expr {sqrt(2.0) * $coefficient / sqrt($area)}]
        }
    }
    fail "no device of group $group"
}

# Supply current with en and clk low: every static path from vdd to vss,
# split by energy branch
proc kowcompsizer::model::powerdown {nodes vdd} {
    variable topology
    set nodes [dict merge $nodes [dict create clk 0.0 en 0.0 lp $vdd ln $vdd]]
    lassign [solve_gates $nodes $vdd [gates_of {rst_b rst outp outn go}]] nodes currents
    set branches [dict create \
        buffers [expr {[dict get $currents outp] + [dict get $currents outn]}] \
        clock_gating 0.0 nor 0.0]
    if {[dict get $topology clock] eq "cell"} {
        dict set branches clock_gating [expr {[dict get $currents rst_b] + [dict get $currents rst]}]
    }
    if {[dict get $topology tail_cut] eq "nor"} {
        dict set branches nor [dict get $currents go]
    }

    # The tail path has its clock switch and its en switch off in series
    dict set nodes din $vdd
    lassign [chain [tail_chain 1] $nodes $vdd] tail
    dict set branches reset $tail
    set total 0.0
    dict for {name value} $branches {
        set total [expr {$total + $value}]
    }
    list $total $branches
}

# Droop of the held mirror gate over the longest idle. With en low the gate
# loses charge only through the diode into its off en switch, so the gate's
# capacitance discharges at that leakage, which is taken as constant.
proc kowcompsizer::model::startup {nodes vdd wiring} {
    variable idle_s
    set held [dict merge $nodes [dict create en 0.0 clk 0.0 lp $vdd ln $vdd]]
    lassign [chain {{xmirror_diode diode_s} {xsw_diode_en vss}} $held $vdd] leak held
    set capacitance [net_capacitance ibias $held $wiring]
    set droop [expr {$leak * $idle_s / $capacitance}]
    dict create \
        gate_v [dict get $nodes ibias] \
        leak_a $leak \
        c_gate_f $capacitance \
        droop_v $droop \
        fraction [expr {$droop / [dict get $nodes ibias]}]
}

# Supply of a table corner: the sign-off corner of the same name, else the
# record's nominal supply
proc kowcompsizer::model::corner_supply {name limits nominal} {
    foreach row [dict get $limits corner] {
        if {[dict get $row name] eq $name} {
            return [dict get $row vdd]
        }
    }
    return $nominal
}

proc kowcompsizer::model::predict {args} {
    variable scales
    variable corner
    variable memo
    variable results

    set options [dict merge [dict create \
        -record design/comparator_800k/sizing.json \
        -limits signoff/comparator_800k.limits.toml \
        -wiring {} \
        -corners [dict keys $kowcompsizer::lut::corners] \
        -scales $scales \
        -area 1 \
        -progress {}] $args]
    set record [kowcompsizer::record::load [dict get $options -record]]
    set limits [kowcompsizer::spec::limits [dict get $options -limits]]
    load_cell $record
    set nominal [dict get $record spec vdd]

    set result [dict create cell [dict get $record cell] record [dict get $options -record] \
        scales [dict get $options -scales]]
    if {[dict get $options -area]} {
        dict set result area [kowcompsizer::area::box $record]
    }
    foreach name [dict get $options -corners] {
        if {![dict exists $kowcompsizer::lut::corners $name]} {
            fail "no table corner $name"
        }
        set corner $name
        array unset memo
        array unset results
        set vdd [corner_supply $name $limits $nominal]
        set entry [dict merge [dict get $kowcompsizer::lut::corners $name] [dict create vdd $vdd]]
        set points [dict create]
        foreach scale [dict get $options -scales] {
            dict set points $scale [point $record $scale $vdd [dict get $options -wiring]]
        }
        set first [dict get $points [lindex [dict keys $points] 0] nodes]
        dict set entry powerdown_a [lindex [powerdown $first $vdd] 0]
        dict set entry startup [startup $first $vdd [dict get $options -wiring]]
        dict set entry points $points
        dict set result corners $name $entry
        if {[llength [dict get $options -progress]]} {
            {*}[dict get $options -progress] $name $entry
        }
    }
    array unset memo
    array unset results
    return $result
}

# Wiring capacitance per net from an extracted netlist: every capacitor to
# ground or to another net counts on each net it touches, with a piece of a
# net (NET__a_12_34t0) counted on its net
proc kowcompsizer::model::read_wiring {path} {
    if {![file isfile $path]} {
        fail "$path: no such extracted netlist"
    }
    set text [kowcompsizer::read_text $path]
    set wiring [dict create]
    set grounds {0 vss gnd vdd}
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        set farads [spice_number $value]
        if {$farads eq ""} {
            fail "$path: capacitor value \"$value\" is not a number in: $line"
        }
        incr found
        foreach net [list $first $second] {
            set net [string tolower [regsub {__.*$} [lindex [split $net .] end] ""]]
            if {$net in $grounds} {
                continue
            }
            if {![dict exists $wiring $net]} {
                dict set wiring $net 0.0
            }
            dict set wiring $net [expr {[dict get $wiring $net] + $farads}]
        }
    }
    if {!$found} {
        fail "$path: no capacitors"
    }
    return $wiring
}

proc kowcompsizer::model::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scale [string tolower $suffix]]}
}

# Output

proc kowcompsizer::model::table {result scale} {
    variable figures
    set corners [dict keys [dict get $result corners]]
    set lines {}
    set header [format "%-24s" "scale $scale"]
    foreach name $corners {
        append header [format " %9s" $name]
    }
    lappend lines $header
    dict for {figure format} $figures {
        lassign $format unit factor
        set line [format "%-24s" "$figure[expr {$unit eq "" ? "" : " ($unit)"}]"]
        foreach name $corners {
            set value [dict get $result corners $name points $scale figures $figure]
            append line [format " %9.4g" [expr {$value * $factor}]]
        }
        lappend lines $line
    }
    set first [dict get $result corners [lindex $corners 0] points $scale energy]
    foreach branch [dict keys $first] {
        set line [format "%-24s" "energy $branch (fJ)"]
        foreach name $corners {
            append line [format " %9.4g" [expr {1e15 * [dict get $result corners $name points $scale energy $branch]}]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc kowcompsizer::model::json_value {value} {
    if {[string is double -strict $value]} {
        if {$value != $value || abs($value) == Inf} {
            fail "not a finite number: $value"
        }
        return [format %.10g $value]
    }
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $value]\""
}

proc kowcompsizer::model::json_key {key} {
    return "\"[string map {\\ \\\\ \" \\\"} $key]\""
}

proc kowcompsizer::model::to_json {result} {
    set point_keys {figures energy details nodes}
    set corners {}
    dict for {name entry} [dict get $result corners] {
        set points {}
        dict for {scale point} [dict get $entry points] {
            set parts [list "\"ibias_a\":[json_value [dict get $point ibias_a]]"]
            foreach key $point_keys {
                lappend parts "\"$key\":[flat_object [dict get $point $key]]"
            }
            set devices {}
            dict for {device values} [dict get $point devices] {
                lappend devices "[json_key $device]:[flat_object $values]"
            }
            lappend parts "\"devices\":\{[join $devices ,]\}"
            lappend points "[json_key $scale]:\{[join $parts ,]\}"
        }
        set parts {}
        dict for {key value} $entry {
            if {$key eq "startup"} {
                lappend parts "[json_key $key]:[flat_object $value]"
            } elseif {$key ne "points"} {
                lappend parts "[json_key $key]:[json_value $value]"
            }
        }
        lappend parts "\"points\":\{[join $points ,]\}"
        lappend corners "[json_key $name]:\{[join $parts ,]\}"
    }
    set parts [list \
        "\"cell\":[json_value [dict get $result cell]]" \
        "\"record\":[json_value [dict get $result record]]" \
        "\"scales\":\[[join [lmap scale [dict get $result scales] {json_value $scale}] ,]\]" \
        "\"corners\":\{[join $corners ,]\}"]
    if {[dict exists $result area]} {
        set parts [linsert $parts 3 "\"area\":[flat_object [dict get $result area]]"]
    }
    return "\{[join $parts ,]\}\n"
}

proc kowcompsizer::model::flat_object {dictionary} {
    set parts {}
    dict for {key value} $dictionary {
        lappend parts "[json_key $key]:[json_value $value]"
    }
    return "\{[join $parts ,]\}"
}

proc kowcompsizer::model::command {arguments} {
    variable scales
    set options [kowcompsizer::options $arguments [dict create \
        --record design/comparator_800k/sizing.json --wiring "" --wiring-estimate "" \
        --corners [join [dict keys $kowcompsizer::lut::corners] ,] --scales [join $scales ,] \
        --area yes --out build/predict]]
    set wiring {}
    if {[dict get $options --wiring] ne "" && [dict get $options --wiring-estimate] ne ""} {
        fail "--wiring and --wiring-estimate cannot both be given"
    }
    if {[dict get $options --wiring] ne ""} {
        set wiring [read_wiring [dict get $options --wiring]]
    }
    if {[dict get $options --wiring-estimate] ne ""} {
        set wiring [dict get [kowcompsizer::spec::read [dict get $options --wiring-estimate]] wiring]
    }
    if {[dict get $options --area] ni {yes no}} {
        fail "--area must be yes or no"
    }
    set corners [split [dict get $options --corners] ,]
    set point_scales [split [dict get $options --scales] ,]
    foreach scale $point_scales {
        if {![string is double -strict $scale] || $scale <= 0} {
            fail "--scales: \"$scale\" is not a positive number"
        }
    }
    set started [clock milliseconds]
    set result [predict -record [dict get $options --record] -wiring $wiring \
        -corners $corners -scales $point_scales -area [expr {[dict get $options --area] eq "yes"}] \
        -progress [list apply {{started name entry} {
            set point [dict get $entry points [lindex [dict keys [dict get $entry points]] 0] figures]
            puts stderr [format "kowcompsizer predict: %-8s vdd %.2f V  tail %.0f nA  tdec %.1f ns\
                energy %.0f fJ  (%.1f s)" $name [dict get $entry vdd] \
                [expr {1e9 * [dict get $point tail_a]}] [expr {1e9 * [dict get $point tdec_s]}] \
                [expr {1e15 * [dict get $point energy_j]}] \
                [expr {([clock milliseconds] - $started) / 1000.0}]]
        }} $started]]

    foreach scale [dict get $result scales] {
        puts [table $result $scale]
        puts ""
    }
    dict for {name entry} [dict get $result corners] {
        lappend powerdown [format "%s %.3g" $name [expr {1e9 * [dict get $entry powerdown_a]}]]
    }
    puts "powered down (nA): [join $powerdown {, }]"
    if {[dict exists $result area]} {
        set area [dict get $result area]
        puts [format "area: %.2f um x %.2f um = %.0f um2" [dict get $area width_um] \
            [dict get $area height_um] [dict get $area area_um2]]
    }

    file mkdir [dict get $options --out]
    set path [file join [dict get $options --out] [dict get $result cell].json]
    set channel [open $path w]
    puts -nonewline $channel [to_json $result]
    close $channel
    puts "kowcompsizer predict: wrote $path"
    return 0
}
