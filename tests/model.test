# Latch model on the tables that make lut builds

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer

namespace eval model_test {
    variable cases tests/cases/model
    variable work [file join $::root build test work model]
    variable record tests/cases/comparator_800k/sizing.json
    file delete -force $work
    file mkdir $work
}

proc model_test::point {corner scale args} {
    variable record
    set result [kowcompsizer::model::predict -record $record -corners [list $corner] -scales [list $scale] -area 0 {*}$args]
    dict get $result corners $corner points $scale
}

proc model_test::fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return failed
}

proc model_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model_test::within {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# Hand-worked points

# At a twentieth of the bias the pair is deep in weak inversion, where
# gm/ID is 1/(n kT/q). n comes from the table's subthreshold slope of one
# pair unit at its own bias, read 30 mV either side of the point.
test model.weak-inversion {the pair's gm/ID in weak inversion is 1/(n kT/q)} -body {
    set point [model_test::point tt 0.05]
    set nodes [dict get $point nodes]
    set tail [dict get $nodes tail]
    set vgs [expr {[dict get $nodes inp] - $tail}]
    set base [dict create l 4 w 2 vds [expr {[dict get $nodes dip] - $tail}] vsb $tail]
    set below [kowcompsizer::lut::lookup nfet_01v8_lvt tt id [dict merge $base [dict create vgs [expr {$vgs - 0.03}]]]]
    set above [kowcompsizer::lut::lookup nfet_01v8_lvt tt id [dict merge $base [dict create vgs [expr {$vgs + 0.03}]]]]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set slope_factor [expr {0.06 / log($above / $below) / $thermal}]
    set hand [expr {1.0 / ($slope_factor * $thermal)}]
    set model [expr {[dict get $point figures gm_pair_s] / (0.5 * [dict get $point figures tail_a])}]
    list [model_test::within $model $hand 0.03] [format "n %.2f, hand %.1f /V, model %.1f /V" $slope_factor $hand $model]
} -match glob -result {1 *}

# 10 fF of wiring on one output is charged to vdd once per decision, which
# the buffer branch must show as C vdd^2 (14.4 fJ at 1.2 V), and the same on
# go for the NOR branch
test model.cv2-output {wiring on outp adds C vdd^2 to the buffer branch} -body {
    set plain [model_test::point tt 1.0]
    set loaded [model_test::point tt 1.0 -wiring {outp 10e-15}]
    set added [expr {[dict get $loaded energy buffers] - [dict get $plain energy buffers]}]
    list [model_test::within $added [expr {10e-15 * 1.2 * 1.2}] 0.03] [format "%.2f fJ" [expr {1e15 * $added}]]
} -match glob -result {1 *}

test model.cv2-go {wiring on go adds C vdd^2 to the NOR branch} -body {
    set plain [model_test::point tt 1.0]
    set loaded [model_test::point tt 1.0 -wiring {go 10e-15}]
    set added [expr {[dict get $loaded energy nor] - [dict get $plain energy nor]}]
    list [model_test::within $added [expr {10e-15 * 1.2 * 1.2}] 0.03] [format "%.2f fJ" [expr {1e15 * $added}]]
} -match glob -result {1 *}

test model.bias-branch {the bias branch is the reference current times vdd over the valid time} -body {
    set point [model_test::point tt 1.0]
    set hand [expr {5e-9 * 1.2 * (8 * 1.25e-6 - 300e-9) / 8}]
    model_test::within [dict get $point energy bias] $hand 1e-9
} -result 1

test model.energy-total {the total is the sum of the branches} -body {
    set point [model_test::point ff_hot 0.8]
    set sum 0.0
    dict for {branch value} [dict get $point energy] {
        set sum [expr {$sum + $value}]
    }
    list [dict keys [dict get $point energy]] [model_test::within [dict get $point figures energy_j] $sum 1e-12]
} -result {{buffers reset clock_gating latch nor bias inputs} 1}

test model.offset-pair {with no latch term the offset is the pair's Pelgrom term} -body {
    set point [model_test::point tt 1.0]
    set coefficient [dict get [kowcompsizer::lut::header nfet_01v8_lvt tt] sw_mm_vth0]
    set hand [expr {sqrt(2.0) * $coefficient / sqrt(4 * 2 * 4)}]
    list [model_test::within [dict get $point details sigma_pair_v] $hand 1e-9] \
        [expr {[dict get $point figures offset_sigma_v] > $hand}]
} -result {1 1}

# The integration drive is half the tail current less the leakage on a latch
# node. At fs_hot the leakage is about 12 nA, so a bias that puts half the
# tail just under it must fail, and one just over it must not.
test model.leakage-edge {a tail too weak for the leakage fails, one just stronger passes} -body {
    set point [model_test::point fs_hot 1.0]
    set leak [dict get $point figures leak_lp_a]
    set ratio [expr {2 * $leak / [dict get $point figures tail_a]}]
    set near [model_test::point fs_hot $ratio]
    set ratio [expr {$ratio * 2 * $leak / [dict get $near figures tail_a]}]
    set under [model_test::fails {model_test::point fs_hot [expr {0.9 * $ratio}]} "*leakage*exceeds half the tail current*"]
    set over [model_test::fails {model_test::point fs_hot [expr {1.1 * $ratio}]} "*"]
    list $under $over
} -result {failed accepted}

# Solver

test model.root-increasing {the root of an increasing function is found} -body {
    set found [kowcompsizer::model::root {apply {{x} {expr {$x * $x * $x - 0.125}}}} 0.0 1.0 1e-9]
    expr {abs($found - 0.5) < 1e-8}
} -result 1

test model.root-no-bracket {a function that does not change sign fails} -body {
    model_test::fails {kowcompsizer::model::root {apply {{x} {expr {$x + 1}}}} 0.0 1.0 1e-9} "no root between*"
} -result failed

test model.root-falling {a falling function is not bracketed and fails} -body {
    model_test::fails {kowcompsizer::model::root {apply {{x} {expr {0.5 - $x}}}} 0.0 1.0 1e-9} "no root between*"
} -result failed

# Wiring from an extracted netlist

test model.wiring-pieces {pieces of a net add up, and rails are not nets} -body {
    set wiring [kowcompsizer::model::read_wiring $model_test::cases/extracted.spice]
    lmap net [lsort [dict keys $wiring]] {format "%s %.3g" $net [expr {1e15 * [dict get $wiring $net]}]}
} -result {{a 2.75} {b 0.45}}

test model.wiring-garbled {a capacitor value that is not a number fails} -body {
    model_test::fails {kowcompsizer::model::read_wiring $model_test::cases/garbled.spice} "*garbled.spice: capacitor value*"
} -result failed

test model.wiring-none {a netlist without capacitors fails} -body {
    model_test::fails {kowcompsizer::model::read_wiring $model_test::cases/no_capacitors.spice} "*no capacitors"
} -result failed

test model.wiring-missing {a missing netlist fails} -body {
    model_test::fails {kowcompsizer::model::read_wiring $model_test::cases/none.spice} "*no such extracted netlist"
} -result failed

test model.spice-numbers {SPICE suffixes are read, anything else is refused} -body {
    lmap text {1.5f 2e-15 3meg 10k 4 1.5x-15 abc} {
        set value [kowcompsizer::model::spice_number $text]
        if {$value eq ""} {
            set value refused
        } else {
            format %.4g $value
        }
    }
} -result {1.5e-15 2e-15 3e+06 1e+04 4 refused refused}

# Inputs

test model.missing-table {a missing table fails, naming the file} -body {
    set saved $kowcompsizer::lut::folder
    set kowcompsizer::lut::folder [file join $model_test::work empty]
    file mkdir $kowcompsizer::lut::folder
    try {
        model_test::fails {model_test::point tt 1.0} "*empty/nfet_01v8_lvt.tt.lut*"
    } finally {
        set kowcompsizer::lut::folder $saved
        kowcompsizer::lut::forget
    }
} -result failed

test model.bad-record {a record without the pair fails, naming the key} -body {
    set channel [open $model_test::record r]
    set text [read $channel]
    close $channel
    regsub {"pair": \{[^\}]*\},\n\s*} $text "" text
    set path [file join $model_test::work no_pair.json]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    model_test::fails {kowcompsizer::model::predict -record $path -corners tt -scales 1.0} "*pair*"
} -result failed

test model.unknown-corner {a corner the tables do not have fails} -body {
    model_test::fails {kowcompsizer::model::predict -corners nokit_hot -scales 1.0} "no table corner nokit_hot"
} -result failed

test model.json-nan {a figure that is not finite is refused in the JSON} -body {
    model_test::fails {kowcompsizer::model::json_value NaN} "not a finite number*"
} -result failed

# Command

test model.command {predict prints a table per scale and writes JSON that parses} -body {
    set out [file join $model_test::work predict]
    set status [catch {exec [info nameofexecutable] bin/kowcompsizer predict --out $out 2> [file join $model_test::work predict.err]} output]
    set path [file join $out comparator_800k.json]
    set parsed [exec python3 -c {
import json, sys
data = json.load(open(sys.argv[1]))
corners = data["corners"]
print(len(corners), sorted(corners["tt"]["points"]), len(corners["tt"]["points"]["1.0"]["devices"]))
} $path]
    set progress [llength [split [string trim [model_test::read_text $model_test::work/predict.err]] \n]]
    list $status [regexp -all {(?n)^scale } $output] [llength [lindex [regexp -inline {(?n)^scale 1.0.*$} $output] 0]] $parsed $progress
} -result {0 3 13 {11 ['0.8', '1.0', '1.2'] 28} 11}

test model.command-bad-option {an unknown option is a usage error} -body {
    catch {exec [info nameofexecutable] bin/kowcompsizer predict --nokit 1} message options
    lindex [dict get $options -errorcode] 2
} -result 2

cleanupTests

# Latch cut and the controller's clock

proc model_test::latch_point {corner scale args} {
    set path [file join $model_test::cases latch_controller.json]
    set result [kowcompsizer::model::predict -record $path -corners [list $corner] -scales [list $scale] \
        -area 0 {*}$args]
    dict get $result corners $corner
}

test model.latch-branches {the latch cut and the controller's clock have no NOR and no clock gating branch} -body {
    set entry [model_test::latch_point tt 1.0]
    dict keys [dict get $entry points 1.0 energy]
} -result {buffers reset latch bias inputs}

# clk rises only in the eight compare periods when the controller holds it
# low in the sample period, so 10 fF on clk costs C vdd^2 per decision
test model.cv2-clk {wiring on the controller's clk adds C vdd^2 to the inputs} -body {
    set plain [dict get [model_test::latch_point tt 1.0] points 1.0]
    set loaded [dict get [model_test::latch_point tt 1.0 -wiring {clk 10e-15}] points 1.0]
    set added [expr {[dict get $loaded energy inputs] - [dict get $plain energy inputs]}]
    list [model_test::within $added [expr {10e-15 * 1.2 * 1.2}] 0.03] [format "%.2f fJ" [expr {1e15 * $added}]]
} -match glob -result {1 *}

test model.cut-nets {the two middle nets of the cut get the same voltage at the frozen point} -body {
    set nodes [dict get [model_test::latch_point ff_hot 0.8] points 0.8 nodes]
    list [expr {[dict get $nodes cut_n] == [dict get $nodes cut_p]}] \
        [expr {[dict get $nodes cut_p] > [dict get $nodes tail_b]}] \
        [expr {[dict get $nodes cut_p] < [dict get $nodes tail_a]}]
} -result {1 1 1}

# The droop is the leakage of the diode's off en switch over the idle,
# taken on the gate's capacitance: I t / C by hand from the reported parts
test model.startup-hand {the held gate's droop is its leakage times 100 us over its capacitance} -body {
    set startup [dict get [model_test::latch_point sf_hot 0.8] startup]
    set hand [expr {[dict get $startup leak_a] * 100e-6 / [dict get $startup c_gate_f]}]
    list [model_test::within [dict get $startup droop_v] $hand 1e-9] \
        [model_test::within [dict get $startup fraction] [expr {$hand / [dict get $startup gate_v]}] 1e-9] \
        [expr {[dict get $startup leak_a] > 1e-13 && [dict get $startup leak_a] < 1e-9}]
} -result {1 1 1}

# Ward-Dutton share of the channel that forms as the tail falls: 0.4 of the
# four units' gate-source charge over the swing, on the integration node
test model.kick-hand {the integration node's kick is 0.4 of the pair's new channel charge over its capacitance} -body {
    set point [dict get [model_test::latch_point tt 1.0] points 1.0]
    set details [dict get $point details]
    set record [kowcompsizer::record::load [file join $model_test::cases latch_controller.json]]
    set kowcompsizer::model::corner tt
    kowcompsizer::model::load_cell $record
    set nodes [dict merge [dict get $point nodes] [dict create dip [dict get $details precharge_v] \
        din [dict get $details precharge_v]]]
    set charge [expr {4 * [kowcompsizer::model::device_charge xpair_p1 cgs tail $nodes \
        [dict get $point figures tail_v] [dict get $details tail_reset_v]]}]
    list [model_test::within [dict get $details kick_v] [expr {0.4 * $charge / [dict get $details c_integration_f]}] 1e-6] \
        [expr {[dict get $details kick_v] > 0.1 && [dict get $details kick_v] < 1.0}]
} -result {1 1}

# During the hold the cut device under the winning latch node conducts with
# that node's level as its VGS. One 5 ns step moves the level by 2 I t / C,
# with I of that device from the tables, and no time moves it not at all.
test model.hold-decay-hand {one step of the hold moves the level by twice the cut device's current over the capacitance} -body {
    set point [dict get [model_test::latch_point ff_hot 0.8] points 0.8]
    set record [kowcompsizer::record::load [file join $model_test::cases latch_controller.json]]
    set kowcompsizer::model::corner ff_hot
    kowcompsizer::model::load_cell $record
    set nodes [dict get $point nodes]
    set level 0.3
    set hand [dict create lp $level tail_a $level cut_n $level tail_b 0.0]
    set current [dict get [kowcompsizer::model::device xcut_n2 [dict merge $nodes $hand]] id]
    set stepped [kowcompsizer::model::hold_decay $nodes $level 50e-15 5e-9]
    list [model_test::within [expr {$level - $stepped}] [expr {2 * $current * 5e-9 / 50e-15}] 1e-9] \
        [expr {$current > 1e-10}] [kowcompsizer::model::hold_decay $nodes $level 50e-15 0.0]
} -result {1 1 0.3}

# The cut conducts orders of magnitude more at ff_hot than at tt, so the
# hold pulls the resting level down there and hardly at tt
test model.hold-decay-corners {the hold lowers the resting level at ff_hot and leaves it at tt} -body {
    set fast [dict get [model_test::latch_point ff_hot 0.8] points 0.8 details]
    set typical [dict get [model_test::latch_point tt 0.8] points 0.8 details]
    list [expr {[dict get $fast end_level_v] - [dict get $fast hold_level_v] > 0.01}] \
        [expr {[dict get $typical end_level_v] - [dict get $typical hold_level_v] < 0.002}] \
        [expr {[dict get $fast hold_level_v] > 0.0}]
} -result {1 1 1}

test model.unknown-topology {a record with an unknown topology option fails, naming it} -body {
    set text [model_test::read_text [file join $model_test::cases latch_controller.json]]
    set path [file join $model_test::work nokit_topology.json]
    set channel [open $path w]
    puts -nonewline $channel [string map {{"tail_cut": "latch"} {"tail_cut": "nokit"}} $text]
    close $channel
    model_test::fails {kowcompsizer::model::predict -record $path -corners tt -scales 1.0 -area 0} \
        "*topology.tail_cut is \"nokit\", not one of nor, latch*"
} -result failed

# Device results kept by entry, corner and terminal voltages

proc model_test::fresh {name nodes} {
    array unset kowcompsizer::model::results
    kowcompsizer::model::device $name $nodes
}

test model.kept-device {a kept device result equals a fresh one, and unequal voltages never share one, in either order} -body {
    set record [kowcompsizer::record::load [file join $model_test::cases latch_controller.json]]
    set kowcompsizer::model::corner tt
    kowcompsizer::model::load_cell $record
    set low [dict create vdd 1.2 vss 0.0 inp 0.6 inn 0.6 dip 0.9 din 0.9 tail 0.123]
    set high [dict replace $low tail [expr {0.123 + 2.8e-17}]]
    set expected [list [model_test::fresh xpair_p1 $low] [model_test::fresh xpair_p1 $high]]
    set result [list [expr {[lindex $expected 0] ne [lindex $expected 1]}]]
    foreach order {{0 1} {1 0}} {
        array unset kowcompsizer::model::results
        foreach index $order {
            set nodes [lindex [list $low $high] $index]
            lappend result [expr {[kowcompsizer::model::device xpair_p1 $nodes] eq [lindex $expected $index]}]
        }
    }
    lappend result [expr {[kowcompsizer::model::device xpair_p2 $low] eq [lindex $expected 0]}]
    lappend result [expr {[kowcompsizer::model::device xpair_n1 $low] eq [model_test::fresh xpair_n1 $low]}]
} -result {1 1 1 1 1 1 1}

test model.kept-device-failure {a device outside the tables fails under its own name, also after another one was kept} -body {
    set record [kowcompsizer::record::load [file join $model_test::cases latch_controller.json]]
    set kowcompsizer::model::corner tt
    kowcompsizer::model::load_cell $record
    set nodes [dict create vdd 1.2 vss 0.0 inp 0.6 inn 0.6 dip 0.9 din 0.9 tail 0.1]
    kowcompsizer::model::device xpair_p1 $nodes
    set outside [dict replace $nodes dip 1.1 tail 1.05]
    list [model_test::fails {kowcompsizer::model::device xpair_p1 $outside} "xpair_p1 (pair) at tt: *vsb 1.05 is outside*"] \
        [model_test::fails {kowcompsizer::model::device xpair_p2 $outside} "xpair_p2 (pair) at tt: *vsb 1.05 is outside*"] \
        [model_test::fails {kowcompsizer::model::device xpair_p1 [dict remove $nodes tail]} "*key \"tail\" not known*"]
} -result {failed failed failed}

test model.kept-cleared {a new cell drops the kept results} -body {
    set record [kowcompsizer::record::load [file join $model_test::cases latch_controller.json]]
    set kowcompsizer::model::corner tt
    kowcompsizer::model::load_cell $record
    kowcompsizer::model::device xpair_p1 [dict create vdd 1.2 vss 0.0 inp 0.6 inn 0.6 dip 0.9 din 0.9 tail 0.1]
    set before [array size kowcompsizer::model::results]
    kowcompsizer::model::load_cell $record
    list [expr {$before > 0}] [array size kowcompsizer::model::results]
} -result {1 0}

# The equaliser's ends are the integration nodes, further below its n-well
# than the pfet tables reach. It is looked up at the tables' last body bias,
# and only it: a latch pfet that far from its body still fails.
test model.equaliser-body {the equaliser beyond the tables' body bias reads as at the last body bias} -body {
    set record [kowcompsizer::record::load [file join $model_test::cases latch_controller.json]]
    set kowcompsizer::model::corner tt
    kowcompsizer::model::load_cell $record
    set last [lindex [dict get $kowcompsizer::lut::devices pfet_01v8_lvt vsb] end]
    set base {vdd 1.2 clk 1.2 dip 0.5 din 0.7}
    set far [kowcompsizer::model::device xequalize $base]
    set edge [kowcompsizer::model::device xequalize [dict merge $base \
        [dict create vdd [expr {0.7 + $last}] clk [expr {0.7 + $last}]]]]
    list [expr {[dict get $far cgg] == [dict get $edge cgg]}] [expr {[dict get $far cdd] == [dict get $edge cdd]}]
} -result {1 1}

# The NOR's series pfet of the first cut has its source on nor_m
test model.equaliser-only {a pfet of another group beyond the tables' body bias still fails} -body {
    set record [kowcompsizer::record::load $model_test::record]
    set kowcompsizer::model::corner tt
    kowcompsizer::model::load_cell $record
    model_test::fails {kowcompsizer::model::device xnor_p2 {vdd 1.2 nor_m 0.5 outn 0.0 go 0.2}} "*xnor_p2*vsb 0.7 is outside*"
} -result failed

# Only the latch nfet bounds din, from above, at its body plus the nfet
# tables' last body bias. The equaliser would have put a floor 0.3 V below vdd.
test model.equaliser-bounds {the equaliser does not bound the integration nodes} -body {
    set record [kowcompsizer::record::load [file join $model_test::cases latch_controller.json]]
    set kowcompsizer::model::corner tt
    kowcompsizer::model::load_cell $record
    kowcompsizer::model::table_bounds din {vdd 1.2 clk 1.2 vss 0.0 lp 1.2 ln 1.2 dip 0.5}
} -result {-Inf 1.0}
