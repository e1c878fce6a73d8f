# kowcompsizer check prediction: judging, parsing, the netlist copy and a
# device run at tt, on synthetic predictions

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer
package require json::write

namespace eval check_test {
    variable work [file join $::root build test work check]
    variable netlist tests/cases/comparator_800k/comparator_800k.spice
    variable tables [file join $::root build lut]
    file delete -force $work
    file mkdir $work
}

proc check_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc check_test::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc check_test::fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "KOWCOMPSIZER"} {
        return "not the tool's error: $message"
    }
    if {![string match $pattern $message]} {
        return "message: $message"
    }
    return ok
}

# Synthetic prediction

# One point: the pair device and a latch pfet, with made-up currents
proc check_test::point {scale} {
    dict create \
        ibias_a [expr {5e-9 * $scale}] \
        figures [dict create tail_a [expr {4e-7 * $scale}] tail_v 0.2 pair_vgs_v 0.4 \
            tdec_s 8e-8 energy_j 1.5e-13 offset_sigma_v 0.0012] \
        nodes {vdd 1.2 vss 0 clk 1.2 en 1.2 inp 0.6 inn 0.6 ibias 0.35 dip 0.9 din 0.9
            lp 0.8 ln 0.8 tail 0.2} \
        devices [dict create \
            xpair_p1 {group pair type nfet d dip g inp s tail b vss w 2 l 4 nf 1 id 5e-8 gm 1e-6} \
            xlatch_pp {group latch_p type pfet d lp g ln s vdd b vdd w 0.42 l 1 nf 1 id 2e-7 gm 3e-6}]
}

proc check_test::prediction {} {
    set corners [dict create]
    foreach corner {tt ss_cold} vdd {1.2 1.14} {
        set entry [dict get $kowcompsizer::lut::corners $corner]
        dict set entry vdd $vdd
        set points [dict create]
        foreach scale {0.8 1.0} {
            set point [point $scale]
            dict set point nodes vdd $vdd
            dict set points $scale $point
        }
        dict set entry points $points
        dict set corners $corner $entry
    }
    dict create cell comparator_800k record tests/cases/comparator_800k/sizing.json corners $corners
}

# The same prediction with the devices' id and gm from the tables, which
# ngspice should match within a few percent
proc check_test::table_prediction {} {
    set prediction [prediction]
    foreach scale {0.8 1.0} {
        set point [dict get $prediction corners tt points $scale]
        set nodes [dict get $point nodes]
        dict for {name device} [dict get $point devices] {
            foreach key {d g s b} {
                set $key [dict get $nodes [dict get $device $key]]
            }
            if {[dict get $device type] eq "nfet"} {
                set bias [list vgs [expr {$g - $s}] vds [expr {$d - $s}] vsb [expr {$s - $b}]]
            } else {
                set bias [list vgs [expr {$s - $g}] vds [expr {$s - $d}] vsb [expr {$b - $s}]]
            }
            set found [kowcompsizer::lut::at [dict get $device type]_01v8_lvt tt \
                [dict merge $bias [dict filter $device key l w nf]]]
            foreach quantity {id gm} {
                dict set prediction corners tt points $scale devices $name $quantity [dict get $found $quantity]
            }
        }
    }
    return $prediction
}

proc check_test::use_tables {folder} {
    kowcompsizer::lut::forget
    set kowcompsizer::lut::folder $folder
}

# Sign-off report

proc check_test::sha256 {path} {
    lindex [exec sha256sum $path] 0
}

# A report.json of the sign-off's form. item and figure replace the
# offset_sigma item's text and the spec.offset_sigma figure, "" leaves them out.
proc check_test::report {args} {
    variable netlist
    set options [dict merge [list \
        item "1.218762 mV (at most 2) at tt, sigma of 40 samples" \
        figure 1.218761585873654 \
        sum [sha256 $netlist]] $args]
    json::write indented 0
    set items [list [json::write object name [json::write string area] status [json::write string pass] \
        text [json::write string "1086.791 um2 (at most 1500) at the bounding box of comparator_800k"]]]
    if {[dict get $options item] ne ""} {
        lappend items [json::write object name [json::write string offset_sigma] \
            status [json::write string pass] text [json::write string [dict get $options item]]]
    }
    set figures [list comparator_800k.area_um2 1086.79]
    if {[dict get $options figure] ne ""} {
        lappend figures spec.offset_sigma [dict get $options figure]
    }
    json::write object \
        version [json::write string 1.6c] \
        verdict [json::write string OPEN] \
        figures [json::write object {*}$figures] \
        checks [json::write object spec [json::write object \
            status [json::write string open] items [json::write array {*}$items]]] \
        inputs [json::write object $netlist [json::write string [dict get $options sum]]]
}

proc check_test::offset_from {name text} {
    variable work
    variable netlist
    kowcompsizer::check::signoff_offset [write_text [file join $work $name report.json] $text] $netlist
}

# ngspice output as the deck prints it

proc check_test::expected {} {
    list {id_s0_xpair_p1 id xpair_p1 1.0 5e-8} {gm_s0_xpair_p1 gm xpair_p1 1.0 1e-6} \
        {tail_v_s0 tail_v cell 1.0 0.2}
}

proc check_test::output {args} {
    set values [dict merge {id_s0_xpair_p1 4.9e-08 gm_s0_xpair_p1 1.01e-06 tail_v_s0 0.21} $args]
    set lines {"Circuit: * prediction check at tt" "Doing analysis at TEMP = 27.000000" "No. of Data Rows : 1"}
    dict for {name value} $values {
        if {$value ne "absent"} {
            lappend lines "$name = $value"
        }
    }
    join $lines \n
}

# Judging

test check.limit-high {a prediction just past 30 % high fails, 29.9 % high passes} -body {
    list [dict get [kowcompsizer::check::judge id xpair_p1 tt 1.0 1.301e-6 1e-6] status] \
        [dict get [kowcompsizer::check::judge id xpair_p1 tt 1.0 1.299e-6 1e-6] status] \
        [dict get [kowcompsizer::check::judge id xpair_p1 tt 1.0 1.3e-6 1e-6] status]
} -result {fail pass pass}

test check.limit-low {a prediction just past 30 % low fails, 29.9 % low passes} -body {
    list [dict get [kowcompsizer::check::judge gm xpair_p1 tt 1.0 0.699e-6 1e-6] status] \
        [dict get [kowcompsizer::check::judge gm xpair_p1 tt 1.0 0.701e-6 1e-6] status]
} -result {fail pass}

test check.limit-negative {the error is relative to a negative simulation too} -body {
    set row [kowcompsizer::check::judge tail_v cell ss_cold 0.8 -0.0131 -0.01]
    list [dict get $row status] [kowcompsizer::check::percent $row]
} -result {fail {+31.0 %}}

test check.failure-line {a failure names figure, device, corner and scale, both values and the error} -body {
    kowcompsizer::check::failure_line [kowcompsizer::check::judge id xlatch_np ff_hot 1.2 2e-6 1.5e-6]
} -result {id of xlatch_np at ff_hot, scale 1.2: predicted 2 uA, simulated 1.5 uA, error +33.3 % (more than 30 %)}

test check.failure-line-cell {a cell figure is named as the cell's} -body {
    kowcompsizer::check::failure_line [kowcompsizer::check::judge tail_v cell ss_cold 0.8 0.1 0.16]
} -result {tail_v of the cell at ss_cold, scale 0.8: predicted 100 mV, simulated 160 mV, error -37.5 % (more than 30 %)}

test check.zero {a simulated zero fails with the error undefined} -body {
    set row [kowcompsizer::check::judge id xrst_p tt 1.0 1e-12 0.0]
    list [dict get $row status] [kowcompsizer::check::failure_line $row]
} -result {undefined {id of xrst_p at tt, scale 1.0: predicted 1 pA, simulated exactly 0, so the relative error is undefined}}

test check.zero-both {zero predicted and zero simulated still fails} -body {
    dict get [kowcompsizer::check::judge id xrst_p tt 1.0 0.0 0.0] status
} -result undefined

foreach order {rising falling} {
    test check.worst-$order "the largest error is picked, whatever the order ($order)" -body {
        set rows [list \
            [kowcompsizer::check::judge id xpair_p1 tt 1.0 1.1 1.0] \
            [kowcompsizer::check::judge id xlatch_np ss_cold 0.8 0.8 1.0] \
            [kowcompsizer::check::judge gm xpair_p1 tt 1.0 1.05 1.0] \
            [kowcompsizer::check::judge gm xbuf_np ff_hot 1.2 0.97 1.0]]
        if {$order eq "falling"} {
            set rows [lreverse $rows]
        }
        set worst [kowcompsizer::check::worst $rows]
        list [dict get $worst id device] [dict get $worst gm device]
    } -result {xlatch_np xpair_p1}

    test check.worst-undefined-$order "an undefined error is the worst ($order)" -body {
        set rows [list [kowcompsizer::check::judge id xpair_p1 tt 1.0 5.0 1.0] \
            [kowcompsizer::check::judge id xrst_p tt 1.0 1e-12 0.0]]
        if {$order eq "falling"} {
            set rows [lreverse $rows]
        }
        dict get [kowcompsizer::check::worst $rows] id device
    } -result xrst_p
}

test check.worst-line {the worst line names every kind with its place} -body {
    kowcompsizer::check::worst_line [kowcompsizer::check::worst [list \
        [kowcompsizer::check::judge gm xpair_p1 tt 1.0 1.05 1.0] \
        [kowcompsizer::check::judge tail_a cell ss_cold 0.8 0.9 1.0]]]
} -result {gm +5.0 % (xpair_p1, tt, 1.0); tail_a -10.0 % (the cell, ss_cold, 0.8)}

# ngspice output

test check.values {every expected value is read} -body {
    lassign [kowcompsizer::check::read_values [check_test::output] [check_test::expected] tt run.log] values failures
    list $values $failures
} -result {{id_s0_xpair_p1 4.9e-8 gm_s0_xpair_p1 1.01e-6 tail_v_s0 0.21} {}}

test check.values-missing {a device's value that ngspice did not print fails, naming device and corner} -body {
    lassign [kowcompsizer::check::read_values [check_test::output gm_s0_xpair_p1 absent] \
        [check_test::expected] tt run.log] values failures
    list [dict keys $values] $failures
} -result {{id_s0_xpair_p1 tail_v_s0} {{no simulated gm of xpair_p1 at tt, scale 1.0: ngspice printed no gm_s0_xpair_p1 (see run.log)}}}

foreach value {nan -nan inf garbage} {
    test check.values-$value "a value printed as $value fails, naming device and corner" -body {
        lassign [kowcompsizer::check::read_values [check_test::output id_s0_xpair_p1 $value] \
            [check_test::expected] ss_hot run.log] values failures
        list [dict keys $values] $failures
    } -result [list {gm_s0_xpair_p1 tail_v_s0} \
        [list "simulated id of xpair_p1 at ss_hot, scale 1.0 is \"$value\", not a number (see run.log)"]]
}

test check.values-cell {a missing cell value names the cell} -body {
    lindex [kowcompsizer::check::read_values [check_test::output tail_v_s0 absent] \
        [check_test::expected] tt run.log] 1
} -result {{no simulated tail_v of the cell at tt, scale 1.0: ngspice printed no tail_v_s0 (see run.log)}}

# Sign-off report

test check.offset {the sign-off's offset sigma is read in V} -body {
    set sigma [check_test::offset_from good [check_test::report]]
    expr {abs($sigma - 1.218761585873654e-3) < 1e-15}
} -result 1

test check.offset-missing {a missing report fails, naming the file} -body {
    check_test::fails {kowcompsizer::check::signoff_offset [file join $check_test::work none report.json]} \
        "*none/report.json is missing"
} -result ok

test check.offset-garbled {garbled JSON fails} -body {
    check_test::fails {check_test::offset_from garbled "[string range [check_test::report] 0 end-3]"} \
        "*garbled/report.json: not valid JSON"
} -result ok

test check.offset-no-row {a report without the offset_sigma row fails} -body {
    check_test::fails {check_test::offset_from no-row [check_test::report item ""]} \
        "*no-row/report.json: the spec check has no offset_sigma row"
} -result ok

test check.offset-no-figure {a report without the spec.offset_sigma figure fails} -body {
    check_test::fails {check_test::offset_from no-figure [check_test::report figure ""]} \
        "*no-figure/report.json: no figure spec.offset_sigma"
} -result ok

test check.offset-no-spec {a report without a spec check fails} -body {
    check_test::fails {check_test::offset_from no-spec {{"version": "1.6c", "checks": {}}}} \
        "*no-spec/report.json: no spec check with items"
} -result ok

test check.offset-other-samples {a sigma of other than 40 samples fails} -body {
    check_test::fails {check_test::offset_from samples \
        [check_test::report item "1.218762 mV (at most 2) at tt, sigma of 20 samples"]} \
        "*sigma of 20 samples, not 40"
} -result ok

test check.offset-disagrees {an item and a figure that disagree fail} -body {
    check_test::fails {check_test::offset_from disagree [check_test::report figure 1.3]} \
        "*offset_sigma reads 1.218762 mV, the figure spec.offset_sigma 1.3 mV"
} -result ok

test check.offset-other-netlist {a report made from another netlist fails} -body {
    check_test::fails {check_test::offset_from other-netlist [check_test::report sum [string repeat 0 64]]} \
        "*was made from another * than the one built now"
} -result ok

test check.dynamic {decision time and energy are read by corner and scale} -body {
    set path [check_test::write_text [file join $check_test::work dynamic values.csv] [join {
        row,where,value,unit,netlist
        {offset_sigma,"tt, sigma of 40 samples",1.2,mV,layout}
        {decision_time,tt ibias_scale=0.8,83.07,ns,layout}
        {energy,ff_hot ibias_scale=1.2,190.5,fJ,layout}
    } \n]\n]
    kowcompsizer::check::signoff_dynamic $path
} -result {tt {0.8 {tdec_ns 83.07}} ff_hot {1.2 {energy_fj 190.5}}}

test check.dynamic-garbled {a dynamic row that does not read fails} -body {
    set path [check_test::write_text [file join $check_test::work dynamic-garbled values.csv] \
        "row,where,value,unit,netlist\ndecision_time,tt,83.07,ns,layout\n"]
    check_test::fails {kowcompsizer::check::signoff_dynamic $path} "*cannot read \"decision_time,tt,83.07,ns,layout\""
} -result ok

# Offset statistics

test check.interval-known {mean, sigma and interval of ten known offsets} -body {
    set statistics [kowcompsizer::check::sample_statistics {0.45 -1.21 0.88 2.03 -0.37 -1.66 0.12 1.49 -0.95 0.31}]
    # Python's statistics.stdev, and the tabled chi-square quantiles of 9 degrees of freedom
    set expected {count 10 mean 0.109 sigma 1.181744943 low 0.8128408 high 2.1575612}
    lmap key {count mean sigma low high} {
        expr {abs([dict get $statistics $key] - [dict get $expected $key]) <= 1e-4 * abs([dict get $expected $key])}
    }
} -result {1 1 1 1 1}

test check.interval-one-sample {one sample has no sigma and fails} -body {
    check_test::fails {kowcompsizer::check::sample_statistics {1.2}} "a sigma needs 2 or more samples, not 1"
} -result ok

test check.interval-edge {233 samples reach past 10 % above the sigma, 234 lie within} -body {
    lmap count {233 234} {
        lassign [kowcompsizer::stats::sigma_interval 1.13 $count] low high
        list $count [format %.4f [expr {$high / 1.13}]] \
            [kowcompsizer::check::narrow_enough [dict create sigma 1.13 low $low high $high]]
    }
} -result {{233 1.1001 0} {234 1.0998 1}}

test check.interval-sides {an interval just past 10 % on either side fails, one just inside passes} -body {
    lmap {low high} {0.8999 1.05  0.95 1.1001  0.9001 1.0999} {
        kowcompsizer::check::narrow_enough [dict create sigma 1.0 low $low high $high]
    }
} -result {0 0 1}

test check.samples-enough {the check's own sample count gives an interval within 10 %} -body {
    lassign [kowcompsizer::stats::sigma_interval 1.0 $kowcompsizer::check::offset_samples] low high
    kowcompsizer::check::narrow_enough [dict create sigma 1.0 low $low high $high]
} -result 1

# Offset Monte Carlo output

# The offset values of count samples from seed 10001 on, spread over about
# +-1.6 mV with a sigma near 1.13 mV
proc check_test::offsets {count} {
    set values [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict set values [expr {10001 + $index}] [format %.10e [expr {1.598 * sin(2.399 * $index + 0.3)}]]
    }
    return $values
}

proc check_test::sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {sqrt($squares / ([llength $values] - 1))}
}

# A folder as signoff sim leaves it: a run folder per sample with its log, and
# the table of rows. values maps seed to what the log prints for vos_mv
# ("absent" prints nothing, "nolog" leaves out the log). Options replace the
# table's sigma, where and netlist, or leave the table out.
proc check_test::monte_carlo {name values args} {
    variable work
    set folder [file join $work mc $name]
    file delete -force $folder
    set numbers {}
    dict for {seed printed} $values {
        set run [file join $folder spec offset tt_sample_$seed]
        file mkdir $run
        if {$printed eq "nolog"} {
            continue
        }
        set lines {"Circuit: * run at tt, 1.2 V, 27 C" "Doing analysis at TEMP = 27.000000" "No. of Data Rows : 2587"}
        if {$printed ne "absent"} {
            lappend lines "vos_mv = $printed"
        }
        lappend lines "Note: Simulation executed from .control section "
        write_text [file join $run run.log] [join $lines \n]\n
        if {![catch {expr {double($printed)}}]} {
            lappend numbers $printed
        }
    }
    set options [dict merge [list sigma [expr {[llength $numbers] > 1 ? [sigma $numbers] : 0}] \
        where "tt, sigma of [dict size $values] samples" netlist layout table 1] $args]
    if {[dict get $options table]} {
        write_text [file join $folder spec values.csv] [join [list \
            row,where,value,unit,netlist \
            "offset_sigma,\"[dict get $options where]\",[dict get $options sigma],mV,[dict get $options netlist]" \
            "offset_total,\"tt, 3sigma of [dict size $values] samples\",-3.3,mV,layout"] \n]\n
    }
    return $folder
}

test check.mc-read {every sample's vos_mv is read by seed} -body {
    set values [check_test::offsets 5]
    set read [kowcompsizer::check::read_monte_carlo [check_test::monte_carlo read $values] 5]
    list [dict keys $read] [lmap seed [dict keys $values] {expr {[dict get $read $seed] == [dict get $values $seed]}}]
} -result {{10001 10002 10003 10004 10005} {1 1 1 1 1}}

test check.mc-missing-folder {a missing Monte Carlo folder fails} -body {
    check_test::fails {kowcompsizer::check::read_monte_carlo [file join $check_test::work mc none] 5} \
        "*mc/none is missing, so signoff sim left no Monte Carlo run"
} -result ok

test check.mc-no-samples {a folder without offset runs fails} -body {
    set folder [file join $check_test::work mc empty]
    file mkdir [file join $folder spec]
    check_test::fails {kowcompsizer::check::read_monte_carlo $folder 5} \
        "*mc/empty/spec/offset is missing, so signoff sim ran no offset sample"
} -result ok

foreach {name value} {garbled 4.5002e-01x nan nan empty ""} {
    test check.mc-garbled-$name "a sample whose vos_mv reads \"$value\" fails" -body {
        set values [check_test::offsets 5]
        dict set values 10003 $value
        check_test::fails {kowcompsizer::check::read_monte_carlo [check_test::monte_carlo garbled-$name $values] 5} \
            "sample 10003: vos_mv is \"$value\", not a number (see *tt_sample_10003/run.log)"
    } -result ok
}

test check.mc-missing-sample {a sample that printed no vos_mv fails as missing} -body {
    set values [check_test::offsets 5]
    dict set values 10002 absent
    check_test::fails {kowcompsizer::check::read_monte_carlo [check_test::monte_carlo no-value $values] 5} \
        "sample 10002 is missing: *tt_sample_10002/run.log has no vos_mv"
} -result ok

test check.mc-missing-log {a sample folder without its log fails as missing} -body {
    set values [check_test::offsets 5]
    dict set values 10005 nolog
    check_test::fails {kowcompsizer::check::read_monte_carlo [check_test::monte_carlo no-log $values] 5} \
        "sample 10005 is missing: there is no *tt_sample_10005/run.log"
} -result ok

test check.mc-fewer {fewer samples than asked for fail} -body {
    check_test::fails {kowcompsizer::check::read_monte_carlo [check_test::monte_carlo fewer [check_test::offsets 4]] 5} \
        "*spec/offset holds 4 samples, 5 were asked for"
} -result ok

test check.mc-more {more samples than asked for fail} -body {
    check_test::fails {kowcompsizer::check::read_monte_carlo [check_test::monte_carlo more [check_test::offsets 6]] 5} \
        "*spec/offset holds 6 samples, 5 were asked for"
} -result ok

test check.mc-flagged {a sample whose log holds an ngspice error fails} -body {
    set folder [check_test::monte_carlo flagged [check_test::offsets 5]]
    set log [file join $folder spec offset tt_sample_10004 run.log]
    check_test::write_text $log "doAnalyses: TRAN:  Timestep too small; time = 2.1e-06\n[check_test::read_text $log]"
    check_test::fails {kowcompsizer::check::read_monte_carlo $folder 5} \
        "sample 10004 failed: \"doAnalyses: TRAN:  Timestep too small; time = 2.1e-06\" (see *)"
} -result ok

test check.mc-twice {a sample that printed vos_mv twice fails} -body {
    set folder [check_test::monte_carlo twice [check_test::offsets 5]]
    set log [file join $folder spec offset tt_sample_10001 run.log]
    check_test::write_text $log "[check_test::read_text $log]vos_mv = 1.0e+00\n"
    check_test::fails {kowcompsizer::check::read_monte_carlo $folder 5} "sample 10001 printed vos_mv 2 times (see *)"
} -result ok

foreach {name value verdict} {top 1.2750000000e+01 fail bottom -1.2750000000e+01 fail
        inside 1.2650000000e+01 pass inside-low -1.2650000000e+01 pass} {
    test check.mc-range-$name "a sample at $value mV [expr {$verdict eq "fail" ? "ended its search at the end of the range and fails" : "is inside the range and is read"}]" -body {
        set values [check_test::offsets 5]
        dict set values 10002 $value
        set folder [check_test::monte_carlo range-$name $values]
        if {$verdict eq "fail"} {
            check_test::fails {kowcompsizer::check::read_monte_carlo $folder 5} \
                "sample 10002 ended its search at $value mV, the end of the bench's range*"
        } else {
            expr {[dict get [kowcompsizer::check::read_monte_carlo $folder 5] 10002] == $value ? "ok" : "not read"}
        }
    } -result ok
}

test check.mc-signoff-draw {a sample of the sign-off's own draw fails} -body {
    set values [dict create 7 1.0e+00]
    dict for {seed value} [check_test::offsets 4] {
        dict set values $seed $value
    }
    check_test::fails {kowcompsizer::check::read_monte_carlo [check_test::monte_carlo signoff-draw $values] 5} \
        "*tt_sample_7 is a sample of the sign-off's own draw (seeds 1 to 40)"
} -result ok

test check.mc-other-corner {a run folder that is not a sample at tt fails} -body {
    set folder [check_test::monte_carlo other-corner [check_test::offsets 5]]
    file mkdir [file join $folder spec offset ss_cold_sample_10006]
    check_test::fails {kowcompsizer::check::read_monte_carlo $folder 5} "*ss_cold_sample_10006 is not a mismatch sample at tt"
} -result ok

test check.mc-table-differs {a table sigma that is not the samples' fails} -body {
    check_test::fails {kowcompsizer::check::read_monte_carlo \
        [check_test::monte_carlo table-differs [check_test::offsets 5] sigma 1.3] 5} \
        "*spec/values.csv gives a sigma of 1.3 mV, the samples read * mV"
} -result ok

test check.mc-table-schematic {a sigma simulated on the schematic fails} -body {
    check_test::fails {kowcompsizer::check::read_monte_carlo \
        [check_test::monte_carlo table-schematic [check_test::offsets 5] netlist schematic] 5} \
        "*offset_sigma was simulated on the schematic, not the extracted cell"
} -result ok

test check.mc-table-count {a table sigma of another sample count fails} -body {
    check_test::fails {kowcompsizer::check::read_monte_carlo \
        [check_test::monte_carlo table-count [check_test::offsets 5] where "tt, sigma of 40 samples"] 5} \
        "*offset_sigma reads \"*\", not a sigma in mV of 5 samples at tt"
} -result ok

test check.mc-table-missing {a run without its table fails} -body {
    check_test::fails {kowcompsizer::check::read_monte_carlo \
        [check_test::monte_carlo table-missing [check_test::offsets 5] table 0] 5} \
        "*spec/values.csv is missing"
} -result ok

# Offset part, with signoff sim replaced by a script that copies a prepared folder

proc check_test::offset_settings {name prepared status args} {
    variable work
    variable netlist
    dict merge [dict create \
        simulator [list [info nameofexecutable] tests/cases/offset_mc/fake_sim.tcl $prepared $status] \
        config signoff/comparator_800k.toml jobs 1 netlist $netlist \
        signoff [write_text [file join $work part $name signoff report.json] [report]] \
        monte_carlo [file join $work part $name offset_mc] \
        monte_carlo_log [file join $work part $name offset_mc.log]] $args
}

proc check_test::offset_part {settings {prediction ""}} {
    variable work
    if {$prediction eq ""} {
        set prediction [prediction]
    }
    set progress [open [file join $work progress.txt] w]
    try {
        kowcompsizer::check::offset_part $prediction $settings $progress
    } finally {
        close $progress
    }
}

proc check_test::summary {part} {
    set row [dict get $part row]
    list [expr {$row eq "" ? "no row" : [dict get $row status]}] [dict get $part failures]
}

test check.part-pass {a prediction within 30 % of the Monte Carlo passes, with both lines printed} -body {
    set count $kowcompsizer::check::offset_samples
    set prepared [check_test::monte_carlo prepared-pass [check_test::offsets $count]]
    set part [check_test::offset_part [check_test::offset_settings pass $prepared 0]]
    set figures [dict get $part monte_carlo]
    list {*}[check_test::summary $part] [dict get $figures count] [dict get $figures first] \
        [regsub -all {\d+\.\d+} [join [kowcompsizer::check::offset_lines $part] \n] N] \
        [string match "*fake_sim.tcl * 0 signoff/comparator_800k.toml offset --samples $count --seed 1 --out\
            *part/pass/offset_mc -j 1" [join [dict get $figures command]]]
} -result [list pass {} $kowcompsizer::check::offset_samples 10001 \
    "offset sigma N mV from $kowcompsizer::check::offset_samples samples (95 % N to N mV), predicted N mV (+N %)\nsign-off's offset sigma N mV from 40 samples (95 % N to N mV), information only" 1]

test check.part-signoff-low {a low 40-sample sign-off figure is information only and fails nothing} -body {
    set prepared [check_test::monte_carlo prepared-pass [check_test::offsets $kowcompsizer::check::offset_samples]]
    set settings [check_test::offset_settings signoff-low $prepared 0]
    check_test::write_text [dict get $settings signoff] \
        [check_test::report item "0.857 mV (at most 2) at tt, sigma of 40 samples" figure 0.857]
    set part [check_test::offset_part $settings]
    list {*}[check_test::summary $part] [lindex [kowcompsizer::check::offset_lines $part] 1]
} -result {pass {} {sign-off's offset sigma 0.857 mV from 40 samples (95 % 0.702 to 1.10 mV), information only}}

test check.part-signoff-missing {a missing sign-off report is said and fails nothing} -body {
    set prepared [check_test::monte_carlo prepared-pass [check_test::offsets $kowcompsizer::check::offset_samples]]
    set settings [check_test::offset_settings signoff-missing $prepared 0]
    file delete [dict get $settings signoff]
    set part [check_test::offset_part $settings]
    list {*}[check_test::summary $part] \
        [string match "sign-off's offset sigma not read (information only): *signoff/report.json is missing" \
            [lindex [kowcompsizer::check::offset_lines $part] 1]]
} -result {pass {} 1}

test check.part-far {a prediction more than 30 % over the Monte Carlo fails} -body {
    set prepared [check_test::monte_carlo prepared-pass [check_test::offsets $kowcompsizer::check::offset_samples]]
    set prediction [check_test::prediction]
    dict set prediction corners tt points 1.0 figures offset_sigma_v 0.0015
    check_test::summary [check_test::offset_part [check_test::offset_settings far $prepared 0] $prediction]
} -result {fail {}}

test check.part-too-few {a Monte Carlo of 233 samples fails as too few} -setup {
    set kept $kowcompsizer::check::offset_samples
    set kowcompsizer::check::offset_samples 233
} -body {
    set prepared [check_test::monte_carlo prepared-233 [check_test::offsets 233]]
    lassign [check_test::summary [check_test::offset_part [check_test::offset_settings too-few $prepared 0]]] \
        status failures
    list $status [string match "offset Monte Carlo has too few samples: the 95 % interval of its sigma,\
        * to * mV, reaches more than 10 % from the estimate * mV with 233 samples" [lindex $failures 0]]
} -cleanup {
    set kowcompsizer::check::offset_samples $kept
} -result {pass 1}

test check.part-exit {signoff sim exiting non-zero fails with its reason} -body {
    set prepared [check_test::monte_carlo prepared-exit [check_test::offsets $kowcompsizer::check::offset_samples]]
    check_test::write_text [file join $prepared sim.txt] \
        "offset tt mismatch: 2 of 240 runs failed: ngspice: Timestep too small; see run.log\n"
    lassign [check_test::summary [check_test::offset_part [check_test::offset_settings exit $prepared 1]]] \
        status failures
    list $status [string match "offset Monte Carlo failed: signoff sim exited with 1:\
        offset tt mismatch: 2 of 240 runs failed: * (see *part/exit/offset_mc.log)" [lindex $failures 0]]
} -result {{no row} 1}

test check.part-no-tool {a signoff that cannot be started fails} -body {
    set settings [check_test::offset_settings no-tool none 0 simulator no-such-signoff]
    lassign [check_test::summary [check_test::offset_part $settings]] status failures
    list $status [string match "offset Monte Carlo failed: signoff sim could not be run: *" [lindex $failures 0]]
} -result {{no row} 1}

test check.part-no-output {signoff sim that exits 0 and leaves nothing fails} -body {
    lassign [check_test::summary [check_test::offset_part [check_test::offset_settings no-output none 0]]] \
        status failures
    list $status [string match "offset Monte Carlo not read: *no-output/offset_mc is missing, so *" [lindex $failures 0]]
} -result {{no row} 1}

test check.part-garbled {a garbled sample fails the offset part} -body {
    set values [check_test::offsets $kowcompsizer::check::offset_samples]
    dict set values 10100 1.2.3
    set prepared [check_test::monte_carlo prepared-garbled $values]
    check_test::summary [check_test::offset_part [check_test::offset_settings garbled $prepared 0]]
} -match glob -result {{no row} {{offset Monte Carlo not read: sample 10100: vos_mv is "1.2.3", not a number *}}}

test check.part-own-folder {the Monte Carlo may not write into the sign-off's folder} -body {
    set settings [check_test::offset_settings own-folder none 0]
    dict set settings monte_carlo [file dirname [dict get $settings signoff]]
    check_test::fails {check_test::offset_part $settings} "the Monte Carlo folder * would overwrite the sign-off's *"
} -result ok

test check.part-report {the report's offset section lists the Monte Carlo and the sign-off's figure} -body {
    set prepared [check_test::monte_carlo prepared-pass [check_test::offsets $kowcompsizer::check::offset_samples]]
    set part [check_test::offset_part [check_test::offset_settings report $prepared 0]]
    set lines [kowcompsizer::check::offset_section [dict create offset $part]]
    lmap label {"Predicted sigma at tt, 1.0 of the bias" "Monte Carlo sigma" "95 % interval" "Error of the prediction"
            Samples Mean "Seed (`--seed`)" "CPU of the Monte Carlo" "Sign-off's sigma, 40 samples (information)"} {
        llength [lsearch -all -glob $lines "| $label | *"]
    }
} -result {1 1 1 1 1 1 1 1 1}

# Prediction

test check.plan {points come in rising scale with their prefixes} -body {
    set plan [kowcompsizer::check::corner_plan [check_test::prediction] ss_cold]
    list [dict get $plan process] [dict get $plan temp] [dict get $plan vdd] \
        [lmap entry [dict get $plan points] {list [dict get $entry key] [dict get $entry prefix]}]
} -result {ss 0 1.14 {{0.8 s0} {1.0 s1}}}

test check.plan-missing-corner {a corner missing from the prediction fails} -body {
    check_test::fails {kowcompsizer::check::corner_plan [check_test::prediction] ff_hot} \
        "the prediction has no corners.ff_hot"
} -result ok

test check.plan-missing-node {a device net without a node voltage fails} -body {
    set prediction [check_test::prediction]
    dict unset prediction corners tt points 1.0 nodes dip
    check_test::fails {kowcompsizer::check::corner_plan $prediction tt} \
        "the prediction's corners.tt.points.1.0.nodes has no dip, the d net of xpair_p1"
} -result ok

test check.plan-nan {a predicted id that is not a number fails} -body {
    set prediction [check_test::prediction]
    dict set prediction corners tt points 0.8 devices xlatch_pp id nan
    check_test::fails {kowcompsizer::check::corner_plan $prediction tt} \
        "the prediction's corners.tt.points.0.8.devices.xlatch_pp.id is \"nan\", not a number"
} -result ok

test check.plan-vdd {a point whose vdd node is not the corner's fails} -body {
    set prediction [check_test::prediction]
    dict set prediction corners ss_cold points 1.0 nodes vdd 1.2
    check_test::fails {kowcompsizer::check::corner_plan $prediction ss_cold} \
        "*nodes.vdd is 1.2, the corner's vdd 1.14"
} -result ok

test check.coverage {a prediction that leaves out topology devices fails} -body {
    check_test::fails {kowcompsizer::check::coverage [check_test::prediction] $kowcompsizer::topology::instances} \
        "the prediction's corners.tt.points.0.8.devices has no xpair_p2"
} -result ok

test check.missing-table {a missing lookup table fails, naming it} -setup {
    check_test::use_tables [file join $check_test::work no-tables]
} -body {
    set plan [kowcompsizer::check::corner_plan [check_test::prediction] tt]
    check_test::fails {kowcompsizer::check::check_tables $plan /nowhere/sky130.lib.spice} \
        "*no-tables/nfet_01v8_lvt.tt.lut: no such table"
} -cleanup {
    check_test::use_tables $check_test::tables
} -result ok

# Netlist and deck

proc check_test::devices {} {
    set devices [dict create]
    foreach {name group type drain gate source body} $kowcompsizer::topology::instances {
        set record [kowcompsizer::record::load tests/cases/comparator_800k/sizing.json]
        set sizes [dict get $record devices $group]
        dict set devices $name [dict create type $type d $drain g $gate s $source b $body \
            w [dict get $sizes w] l [dict get $sizes l] nf [dict get $sizes nf] id 1e-7 gm 1e-6]
    }
    return $devices
}

test check.frozen {the copy brings out the inner nets and is renamed, the file is untouched} -body {
    set before [check_test::read_text $check_test::netlist]
    set frozen [kowcompsizer::check::frozen_cell $check_test::netlist comparator_800k [check_test::devices]]
    set lines [split [dict get $frozen text] \n]
    list [dict get $frozen name] [lindex $lines 0] [lindex $lines end] [llength $lines] \
        [expr {[check_test::read_text $check_test::netlist] eq $before}]
} -result {comparator_800k_frozen {.subckt comparator_800k_frozen vdd vss clk en ibias inp inn outp outn dip din lp ln tail} {.ends comparator_800k_frozen} 37 1}

test check.netlist-missing {a missing netlist fails, naming it} -body {
    check_test::fails {kowcompsizer::check::frozen_cell [file join $check_test::work none.spice] \
        comparator_800k [check_test::devices]} "*none.spice is missing, so the cell cannot be checked*"
} -result ok

test check.netlist-other-size {a netlist device of another length than predicted fails} -body {
    set devices [check_test::devices]
    dict set devices xlatch_np l 2
    check_test::fails {kowcompsizer::check::frozen_cell $check_test::netlist comparator_800k $devices} \
        "*\"xlatch_np lp ln dip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 *\" differs from the prediction's*l=2*"
} -result ok

test check.netlist-other-cell {a netlist without the cell's subcircuit fails} -body {
    check_test::fails {kowcompsizer::check::frozen_cell $check_test::netlist comparator_200k \
        [check_test::devices]} "*: no .subckt comparator_200k"
} -result ok

test check.netlist-unpredicted {a netlist device that the prediction leaves out fails} -body {
    set devices [check_test::devices]
    dict unset devices xrst_p
    check_test::fails {kowcompsizer::check::frozen_cell $check_test::netlist comparator_800k $devices} \
        "*: xrst_p is not in the prediction"
} -result ok

test check.deck {the deck drives each device on its own nodes and reads the cell's mirror} -body {
    set prediction [check_test::prediction]
    set plan [kowcompsizer::check::corner_plan $prediction ss_cold]
    set frozen [kowcompsizer::check::frozen_cell $check_test::netlist comparator_800k [check_test::devices]]
    lassign [kowcompsizer::check::deck $plan /kit/sky130.lib.spice $frozen] text expected
    set lines [split $text \n]
    set wanted {
        {.lib "/kit/sky130.lib.spice" ss}
        {.temp 0}
        {vs1_xlatch_pp_g s1_xlatch_pp_g 0 dc 0.8}
        {vs1_xlatch_pp_s s1_xlatch_pp_s 0 dc 1.14}
        {xs1_xlatch_pp s1_xlatch_pp_d s1_xlatch_pp_g s1_xlatch_pp_s s1_xlatch_pp_b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1}
        {let id_s1_xlatch_pp = abs(@m.xs1_xlatch_pp.msky130_fd_pr__pfet_01v8_lvt[id])}
        {vs0_vdd s0_vdd 0 dc 1.14}
        {is0_ibias s0_vdd s0_ibias dc 4e-09}
        {xcell_s0 s0_vdd 0 s0_vdd s0_vdd s0_ibias s0_inp s0_inn s0_outp s0_outn s0_dip s0_din s0_lp s0_ln s0_tail comparator_800k_frozen}
        {let tail_a_s0 = abs(@m.xcell_s0.xmirror_tail.msky130_fd_pr__nfet_01v8_lvt[id])}
        {let pair_vgs_v_s0 = v(s0_inp) - v(s0_tail)}
        {print gm_s0_xpair_p1}
    }
    lsort -unique [lmap line $wanted {expr {$line in $lines ? "ok" : "missing: $line"}}]
} -result ok

test check.deck-count {the deck expects id and gm of every device and three cell figures per point} -body {
    set plan [kowcompsizer::check::corner_plan [check_test::prediction] tt]
    set frozen [kowcompsizer::check::frozen_cell $check_test::netlist comparator_800k [check_test::devices]]
    list [llength [lindex [kowcompsizer::check::deck $plan /kit/sky130.lib.spice] 1]] \
        [llength [lindex [kowcompsizer::check::deck $plan /kit/sky130.lib.spice $frozen] 1]]
} -result {8 14}

# The equaliser at the frozen point has dip and din on its ends, at one voltage

proc check_test::with_equaliser {dip din} {
    set plan [kowcompsizer::check::corner_plan [check_test::prediction] tt]
    set entry [lindex [dict get $plan points] 0]
    set point [dict get $entry point]
    dict set point devices xequalize {group equalize type pfet d dip g clk s din b vdd w 0.42 l 0.35 nf 1 id 0 gm 0}
    dict set point nodes dip $dip
    dict set point nodes din $din
    dict set entry point $point
    dict set plan points [list $entry]
    return $plan
}

test check.idle-left-out {a device with the same voltage on drain and source is left out of the deck} -body {
    set plan [check_test::with_equaliser 0.9 0.9]
    lassign [kowcompsizer::check::deck $plan /kit/sky130.lib.spice] text expected
    list [kowcompsizer::check::idle_devices [dict get [lindex [dict get $plan points] 0] point]] \
        [regexp {xequalize} $text] [lsort -unique [lmap item $expected {lindex $item 2}]]
} -result {xequalize 0 {xlatch_pp xpair_p1}}

test check.idle-kept {a device with a microvolt across it stays in the deck} -body {
    set plan [check_test::with_equaliser 0.9 0.900001]
    lassign [kowcompsizer::check::deck $plan /kit/sky130.lib.spice] text expected
    list [kowcompsizer::check::idle_devices [dict get [lindex [dict get $plan points] 0] point]] \
        [lsort -unique [lmap item $expected {lindex $item 2}]]
} -result {{} {xequalize xlatch_pp xpair_p1}}

test check.idle-lines {a device left out is named with the count of its points} -body {
    kowcompsizer::check::left_out_lines {xequalize {{tt 0.8} {tt 1.0}} xother {{ss_cold 1.2}}}
} -result {{xequalize not compared at 2 points, where the model puts the same voltage on its drain and source} {xother not compared at 1 point, where the model puts the same voltage on its drain and source}}

# Command line

test check.usage-what {check of anything but prediction is a usage error} -body {
    list [catch {kowcompsizer::check::command {offset}} message options] [dict get $options -errorcode]
} -result {1 {KOWCOMPSIZER USAGE}}

test check.usage-option {an unknown option is a usage error} -body {
    list [catch {kowcompsizer::check::command {prediction --corner tt}} message options] \
        [dict get $options -errorcode] $message
} -result {1 {KOWCOMPSIZER USAGE} {unknown option "--corner"}}

test check.usage-jobs {--jobs must be a positive count} -body {
    list [catch {kowcompsizer::check::command {prediction --jobs 0}} message] $message
} -result {1 {--jobs "0" is not a positive count}}

# Device run at tt, one ngspice process, on the built tables

proc check_test::device_run {name prediction} {
    variable work
    set folder [file join $work $name]
    file mkdir $folder
    set output [open [file join $folder stdout.txt] w]
    set progress [open [file join $folder stderr.txt] w]
    try {
        set status [kowcompsizer::check::run $prediction [list devices 1 corners tt jobs 1 \
            folder [file join $folder run] report [file join $folder prediction.md] \
            simulator false monte_carlo [file join $folder offset_mc] \
            monte_carlo_log [file join $folder offset_mc.log] \
            output $output progress $progress]]
    } finally {
        close $output
        close $progress
    }
    list $status [read_text [file join $folder stdout.txt]] [read_text [file join $folder prediction.md]]
}

test check.run-devices {devices predicted from the tables pass against .op at tt, with no Monte Carlo} -setup {
    check_test::use_tables $check_test::tables
} -body {
    lassign [check_test::device_run pass [check_test::table_prediction]] status output report
    list $status [lindex [split [string trim $output] \n] end] \
        [regexp {\| xlatch_pp \| [^|]+ \| [^|]+ \| [+-]\d+\.\d % \|} $report] \
        [file isfile [file join $check_test::work pass run tt check.sp]] \
        [file exists [file join $check_test::work pass offset_mc.log]] [string match "*offset*" $output$report]
} -result {0 {check prediction: PASS} 1 1 0 0}

test check.run-devices-off {an id predicted 50 % high fails the run, naming the device} -setup {
    check_test::use_tables $check_test::tables
} -body {
    set prediction [check_test::table_prediction]
    set id [dict get $prediction corners tt points 1.0 devices xpair_p1 id]
    dict set prediction corners tt points 1.0 devices xpair_p1 id [expr {1.5 * $id}]
    lassign [check_test::device_run off $prediction] status output report
    list $status [lindex [split [string trim $output] \n] end] \
        [regexp {check prediction: id of xpair_p1 at tt, scale 1.0: predicted [^,]+, simulated [^,]+, error \+\d\d\.\d % \(more than 30 %\)} $output]
} -result {1 {check prediction: FAIL} 1}

kowcompsizer::lut::forget
cleanupTests
