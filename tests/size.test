# kowcompsizer size on the tables that make lut builds

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer

namespace eval size_test {
    variable spec spec/comparator_800k.tcl
    variable work [file join $::root build test work size]
    file delete -force $work
    file mkdir $work

    # Specs of the tests, each the committed spec with one change, as pairs
    # of the text to find and the text to put in its place
    variable changes {
        garbled_target {{    energy            0.8} {    energy            0.8x}}
        nokit {{kit sky130A} {kit nokit}}
        target_over_one {{    area              0.8} {    area              1.2}}
        short {{cell   comparator_800k} {cell   comparator_size_test}}
    }
}

# The committed spec with one of the changes above, written into the work
# folder. A change whose text is not in the spec fails, so that the spec
# cannot drift away from the tests unseen.
proc size_test::spec_with {name} {
    variable spec
    variable work
    variable changes
    set text [read_text $spec]
    foreach {old new} [dict get $changes $name] {
        if {[string first $old $text] < 0} {
            error "$spec has no \"$old\" for the $name case"
        }
        set text [string map [list $old $new] $text]
    }
    switch -- $name {
        short {
            append text "\n# Narrowed search, so that a run takes about a minute\n"
            append text "search {\n    passes       1\n    pair_grid    {{2 4}}\n    current_grid {{19 4}}\n}\n"
        }
    }
    set path [file join $work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The committed spec without its wiring budget
proc size_test::spec_without_wiring {} {
    variable spec
    variable work
    set text [read_text $spec]
    set start [string first "# Wiring capacitance per net" $text]
    if {$start < 0} {
        error "$spec has no wiring budget"
    }
    set path [file join $work missing_wiring.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 $start-1]
    close $channel
    return $path
}

proc size_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The sizer as CI runs it, returning its exit status and output. A kit
# root given is passed as PDK_ROOT.
proc size_test::run {spec folder {jobs 4} {root ""}} {
    set command [list [info nameofexecutable] bin/kowcompsizer size $spec --out $folder --jobs $jobs]
    if {$root ne ""} {
        set command [list env PDK_ROOT=$root {*}$command]
    }
    set status [catch {exec {*}$command 2>@1} output]
    list $status $output
}

# A spec that must fail with a message naming its problem and write nothing
proc size_test::refused {name pattern} {
    variable work
    set folder [file join $work $name.out]
    switch -- $name {
        missing_wiring {set path [spec_without_wiring]}
        no_such_spec {set path [file join $work no_such_spec.tcl]}
        default {set path [spec_with $name]}
    }
    lassign [run $path $folder] status output
    if {!$status} {
        return "accepted"
    }
    if {![string match $pattern $output]} {
        return "wrong message: $output"
    }
    if {[file exists $folder]} {
        return "wrote [glob -nocomplain -directory $folder *]"
    }
    return refused
}

# A prediction with the decision time and energy given at each corner, at
# both bias points, and the offset sigma at tt
proc size_test::prediction {corners {sigma 1e-3} {powerdown 1e-9}} {
    set result [dict create corners {}]
    dict for {corner figures} $corners {
        lassign $figures tdec energy
        set point [dict create figures [dict create tdec_s $tdec energy_j $energy tail_a 4e-7 \
            leak_lp_a 1e-9 leak_ln_a 1e-9 offset_sigma_v $sigma]]
        dict set result corners $corner [dict create powerdown_a $powerdown startup {fraction 0.001} \
            points [dict create 0.8 $point 1.2 $point]]
    }
    return $result
}

proc size_test::with_targets {script} {
    set kowcompsizer::size::targets {offset_sigma 1.4e-3 decision_time 150e-9 energy 160e-15
        powerdown_current 10e-9 area 1200 leakage 0.1 startup 0.01}
    set kowcompsizer::size::limits [kowcompsizer::size::limits_of \
        [kowcompsizer::spec::limits signoff/comparator_800k.limits.toml]]
    uplevel 1 $script
}

# The same, with every allowance of the model taken away
proc size_test::without_allowances {script} {
    set kept $kowcompsizer::size::allowances
    set kowcompsizer::size::allowances [dict map {kind entry} $kept {
        dict create factor 1 add 0
    }]
    try {
        uplevel 1 [list size_test::with_targets $script]
    } finally {
        set kowcompsizer::size::allowances $kept
    }
}

# Candidates of the given predictions, and the label of the best of them
proc size_test::winner {labelled} {
    set candidates {}
    foreach {label prediction} $labelled {
        lappend candidates [dict create label $label score [kowcompsizer::size::score $prediction 1000]]
    }
    dict get [kowcompsizer::size::best $candidates] label
}

# What the sizer says, caught from its messages
proc size_test::said {script} {
    rename ::kowcompsizer::size::say ::size_test::kept_say
    proc ::kowcompsizer::size::say {message} {
        lappend ::size_test::lines $message
    }
    set ::size_test::lines {}
    try {
        uplevel 1 $script
    } finally {
        rename ::kowcompsizer::size::say {}
        rename ::size_test::kept_say ::kowcompsizer::size::say
    }
    return $::size_test::lines
}

# Refused specs

test size.missing-key {a spec without the wiring budget fails, naming the key} -body {
    size_test::refused missing_wiring "*no key wiring*"
} -result refused

test size.garbled-target {a garbled target fails, naming it} -body {
    size_test::refused garbled_target "*targets.energy \"0.8x\" is not a number*"
} -result refused

test size.nokit {a kit that is not on this machine fails, naming it} -body {
    size_test::refused nokit "*kit nokit is not on this machine*"
} -result refused

test size.target-over-one {a target past its limit fails} -body {
    size_test::refused target_over_one "*targets.area is 1.2, must be a fraction of its limit*"
} -result refused

test size.missing-spec {a spec that does not exist fails} -body {
    size_test::refused no_such_spec "*no such spec file*"
} -result refused

# Judging

test size.worst-both-orders {the worst decision time is found whichever corner comes first} -body {
    size_test::with_targets {
        set a [kowcompsizer::size::ratios [size_test::prediction {tt {100e-9 100e-15} ff_hot {140e-9 100e-15}}]]
        set b [kowcompsizer::size::ratios [size_test::prediction {ff_hot {140e-9 100e-15} tt {100e-9 100e-15}}]]
        list [lindex [dict get $a decision_time] 1] [lindex [dict get $b decision_time] 1]
    }
} -result {{ff_hot, 0.8 of the bias} {ff_hot, 0.8 of the bias}}

test size.target-edge {just under a target the target step is 1, just over it counts} -body {
    size_test::with_targets {
        set under [kowcompsizer::size::score [size_test::prediction {tt {149.9e-9 100e-15}}]]
        set over [kowcompsizer::size::score [size_test::prediction {tt {150.1e-9 100e-15}}]]
        list [lindex $under 1] [expr {[lindex $over 1] > 1.0}]
    }
} -result {1.0 1}

# Review row T1: of 204 fJ at 140 ns and 190 fJ at 200 ns, the first breaks
# the energy limit and the second keeps every limit, so the second must win
# whatever the order
foreach order {first second} {
    test size.rank-energy-limit-$order "a candidate that keeps the energy limit beats a faster one that breaks it ($order first)" -body {
        size_test::without_allowances {
            set fast [size_test::prediction {tt {140e-9 204e-15}}]
            set lean [size_test::prediction {tt {200e-9 190e-15}}]
            if {$order eq "first"} {
                set labelled [list fast $fast lean $lean]
            } else {
                set labelled [list lean $lean fast $fast]
            }
            list [size_test::winner $labelled] \
                [lindex [kowcompsizer::size::score $fast 1000] 0] [lindex [kowcompsizer::size::score $lean 1000] 0]
        }
    } -result {lean 1.02 1.0}
}

test size.rank-energy-limit-allowed {with the model's allowances both break the energy limit, and the closer still wins} -body {
    size_test::with_targets {
        set fast [size_test::prediction {tt {140e-9 204e-15}}]
        set lean [size_test::prediction {tt {200e-9 190e-15}}]
        list [size_test::winner [list fast $fast lean $lean]] [size_test::winner [list lean $lean fast $fast]] \
            [expr {[lindex [kowcompsizer::size::score $lean 1000] 0] > 1.0}]
    }
} -result {lean lean 1}

test size.rank-targets-after-limits {among candidates that keep every limit the targets decide, then tt energy} -body {
    size_test::without_allowances {
        set slow [size_test::prediction {tt {200e-9 150e-15}}]
        set quick [size_test::prediction {tt {140e-9 155e-15}}]
        set quicker [size_test::prediction {tt {130e-9 154e-15}}]
        list [size_test::winner [list slow $slow quick $quick]] [size_test::winner [list quick $quick slow $slow]] \
            [size_test::winner [list quick $quick quicker $quicker]] [size_test::winner [list quicker $quicker quick $quick]]
    }
} -result {quick quick quicker quicker}

test size.rank-limits-before-targets {a candidate that keeps every limit beats one that meets every target but breaks a limit} -body {
    size_test::without_allowances {
        set lean [size_test::prediction {tt {100e-9 150e-15}} 1.0e-3 5e-9]
        set leaky [size_test::prediction {tt {100e-9 150e-15}} 1.0e-3 21e-9]
        set slow [size_test::prediction {tt {290e-9 199e-15}} 1.2e-3 9e-9]
        list [size_test::winner [list leaky $leaky slow $slow]] [size_test::winner [list slow $slow leaky $leaky]] \
            [size_test::winner [list lean $lean slow $slow]]
    }
} -result {slow slow lean}

test size.rank-none-kept {when no candidate keeps every limit the closest wins and the binding rows are named} -body {
    size_test::without_allowances {
        set energy [size_test::prediction {tt {100e-9 230e-15} ff_hot {120e-9 210e-15}}]
        set both [size_test::prediction {tt {330e-9 205e-15}}]
        set offset [size_test::prediction {tt {100e-9 150e-15}} 1.4e-3]
        set labels [list [size_test::winner [list energy $energy both $both offset $offset]] \
            [size_test::winner [list offset $offset both $both energy $energy]]]
        set score [kowcompsizer::size::score $both 1000]
        lappend labels [kowcompsizer::size::named [kowcompsizer::size::over [lindex $score 3]]]
    }
} -result {offset offset {decision_time 1.100 at tt, 0.8 of the bias, energy 1.025 at tt, 0.8 of the bias}}

test size.budget-spent {once the budget of candidates is spent, no more are predicted and the sizer says so} -body {
    set kept [list $kowcompsizer::size::spent $kowcompsizer::size::budget $kowcompsizer::size::evaluated]
    set kowcompsizer::size::budget 5
    set kowcompsizer::size::spent 5
    set kowcompsizer::size::evaluated {}
    try {
        set lines [size_test::said {
            set got [kowcompsizer::size::evaluate {{cell a} {cell b}} {first second}]
        }]
        list [llength $got] $kowcompsizer::size::spent $lines
    } finally {
        lassign $kept kowcompsizer::size::spent kowcompsizer::size::budget kowcompsizer::size::evaluated
    }
} -result {0 5 {{  budget: 2 candidates asked for, 0 of the 5 left}}}

foreach order {first second} {
    test size.undrawn-$order "a candidate that the layout script cannot draw is never chosen ($order first)" -body {
        size_test::without_allowances {
            set lean [size_test::prediction {tt {100e-9 150e-15}}]
            set heavy [size_test::prediction {tt {100e-9 190e-15}}]
            set undrawn [dict create label nor drawn 0 score [kowcompsizer::size::score $lean 1000]]
            set drawn [dict create label latch drawn 1 score [kowcompsizer::size::score $heavy 1000]]
            set candidates [expr {$order eq "first" ? [list $undrawn $drawn] : [list $drawn $undrawn]}]
            dict get [kowcompsizer::size::best $candidates] label
        }
    } -result latch
}

test size.ranked {the finalists come in rank order, each record once, and undrawn or unpredicted ones are left out} -body {
    size_test::without_allowances {
        set candidates {}
        foreach {label record energy drawn} {a r1 180e-15 1 b r2 150e-15 0 c r1 170e-15 1 d r3 190e-15 1 e r4 160e-15 1} {
            set prediction [size_test::prediction [list tt [list 100e-9 $energy]]]
            lappend candidates [dict create label $label record $record drawn $drawn \
                score [kowcompsizer::size::score $prediction 1000]]
        }
        lappend candidates [dict create label f record r5 drawn 1]
        list [lmap candidate [kowcompsizer::size::ranked $candidates 3] {dict get $candidate label}] \
            [lmap candidate [kowcompsizer::size::ranked $candidates 9] {dict get $candidate label}]
    }
} -result {{e c d} {e c d}}

# Review row T5: the offset rows with the spread of the sign-off's 40
# samples. The sigma row allows sigma' up to 2.0 mV / 1.3592 and the total
# row up to (6.0 mV - systematic) / (3 x 1.3592 + 3.0902 / sqrt(40)).
proc size_test::offset_ratio {row sigma} {
    size_test::with_targets {
        set ratios [kowcompsizer::size::limit_ratios [size_test::prediction {tt {100e-9 150e-15}} $sigma] ""]
        lindex [dict get $ratios $row] 0
    }
}

test size.offset-sigma-allowance {the offset sigma row is kept just inside its allowance and broken just past it} -body {
    set factor [dict get $kowcompsizer::size::allowances offset_sigma factor]
    set edge [expr {2.0e-3 / [kowcompsizer::stats::sigma_spread 0.999 40] / $factor}]
    list [format %.4f [expr {$edge * 1e3}]] \
        [expr {[size_test::offset_ratio offset_sigma [expr {$edge * 0.999}]] < 1.0}] \
        [expr {[size_test::offset_ratio offset_sigma [expr {$edge * 1.001}]] > 1.0}]
} -result {1.4508 1 1}

test size.offset-total-allowance {the total offset row is kept just inside its allowance and broken just past it} -body {
    set factor [dict get $kowcompsizer::size::allowances offset_sigma factor]
    set spread [expr {3 * 1.3592481 + 3.0902323 / sqrt(40)}]
    set edge [expr {6.0e-3 / $spread / $factor}]
    list [format %.4f [expr {$edge * 1e3}]] \
        [expr {[size_test::offset_ratio offset_total [expr {$edge * 0.999}]] < 1.0}] \
        [expr {[size_test::offset_ratio offset_total [expr {$edge * 1.001}]] > 1.0}]
} -result {1.2956 1 1}

# The model predicts no systematic offset. Its row carries the allowance
# (0.25 mV measured without mismatch), the total offset the prediction alone.
test size.offset-systematic {the systematic row is the allowance over the 0.5 mV limit} -body {
    size_test::with_targets {
        set ratios [kowcompsizer::size::limit_ratios [size_test::prediction {tt {100e-9 150e-15}} 1.0e-3] ""]
        format %.3f [lindex [dict get $ratios offset_systematic] 0]
    }
} -result 0.500

test size.offset-tt-only {an offset sigma away from tt does not enter the offset rows} -body {
    size_test::with_targets {
        set prediction [size_test::prediction {tt {100e-9 150e-15}} 1.0e-3]
        dict set prediction corners ff_hot [dict get $prediction corners tt]
        dict set prediction corners ff_hot points 0.8 figures offset_sigma_v 9e-3
        lindex [dict get [kowcompsizer::size::limit_ratios $prediction ""] offset_sigma] 1
    }
} -result {tt, 0.8 of the bias}

test size.limits-missing-row {limits without a row that the model predicts fail, naming it} -body {
    set limits [kowcompsizer::spec::limits signoff/comparator_800k.limits.toml]
    dict set limits spec [lsearch -all -inline -not -index 1 [lmap row [dict get $limits spec] {
        list [dict get $row name] [expr {[dict get $row name] eq "energy" ? "drop" : "keep"}] $row
    }] drop]
    dict set limits spec [lmap row [dict get $limits spec] {lindex $row 2}]
    catch {kowcompsizer::size::limits_of $limits} message
    set message
} -result {the limits have no row energy}

test size.limits-other-unit {a limit row in another unit than the model expects fails} -body {
    set limits [kowcompsizer::spec::limits signoff/comparator_800k.limits.toml]
    dict set limits spec [lmap row [dict get $limits spec] {
        if {[dict get $row name] eq "energy"} {
            dict set row unit pJ
        }
        set row
    }]
    catch {kowcompsizer::size::limits_of $limits} message
    set message
} -result {the limits' row energy is not in fJ}

# The energy-offset curve keeps the least worst-corner energy of each pair area
foreach order {first second} {
    test size.curve-$order "the curve keeps the leaner candidate of an area ($order first)" -body {
        size_test::with_targets {
            set candidates {}
            foreach {label area energy} {heavy 32 200e-15 light 32 180e-15 large 48 210e-15} {
                set prediction [size_test::prediction [list tt [list 100e-9 $energy]]]
                lappend candidates [dict create label $label area $area prediction $prediction \
                    score [kowcompsizer::size::score $prediction 1000]]
            }
            if {$order eq "second"} {
                set candidates [lreverse $candidates]
            }
            set curve [kowcompsizer::size::energy_offset_curve $candidates]
            lmap {area candidate} $curve {list $area [dict get $candidate label]}
        }
    } -result {{32 light} {48 large}}
}

# Feasibility

test size.pair-floor {the offset rows need 35.5 um2 of pair, the offset target 30.4 um2} -body {
    size_test::with_targets {
        set floor [kowcompsizer::size::pair_floor]
        list [format %.4f [expr {[dict get $floor sigma_v] * 1e3}]] [format %.1f [dict get $floor limits_um2]] \
            [format %.1f [dict get $floor target_um2]]
    }
} -result {1.2956 35.5 30.4}

test size.feasibility-binds {the feasibility stage prints the curve and names the limits and targets that bind} -body {
    size_test::without_allowances {
        set candidates {}
        foreach {label area energy sigma} {small 32 190e-15 1.45e-3 large 48 215e-15 1.2e-3} {
            set prediction [size_test::prediction [list tt [list 100e-9 $energy]] $sigma]
            lappend candidates [dict create label $label area $area prediction $prediction \
                score [kowcompsizer::size::score $prediction 1000]]
        }
        set lines [size_test::said {kowcompsizer::size::feasibility $candidates [lindex $candidates 0]}]
        list [llength $lines] [string match "*32.0 um2: 190.0 fJ at tt, 0.8 of the bias, offset sigma 1.450 mV, limits 1.104*" [lindex $lines 1]] \
            [string match "*48.0 um2: 215.0 fJ*limits 1.075*" [lindex $lines 2]] \
            [lindex $lines 3] [lindex $lines 4]
    }
} -result {5 1 1 {feasibility: no refined candidate keeps every limit with its allowance; the closest breaks offset_total 1.104 at tt, 0.8 of the bias} {feasibility: targets that bind: energy 1.188 at tt, 0.8 of the bias, offset_sigma 1.036 at tt, 0.8 of the bias}}

# Whole runs

test size.twice {the same spec sized twice gives the same record, whatever the number of jobs and the spelling of PDK_ROOT} -body {
    set spec [size_test::spec_with short]
    set kit_root [file normalize [kowcompsizer::lut::pdk_root]]
    set link [file join $size_test::work pdk]
    file delete $link
    file link -symbolic $link $kit_root
    lassign [size_test::run $spec [file join $size_test::work first] 4 $kit_root] first_status first_output
    lassign [size_test::run $spec [file join $size_test::work second] 2 [file normalize $link]/] \
        second_status second_output
    if {$first_status || $second_status} {
        return "failed: $first_output $second_output"
    }
    set first [size_test::read_text [file join $size_test::work first sizing.json]]
    set second [size_test::read_text [file join $size_test::work second sizing.json]]
    list [expr {$first eq $second}] [string first $kit_root $first] [kowcompsizer::record::check [json::json2dict $first] \
        [kowcompsizer::record::kinds [lindex [huddle::json2huddle $first] 1]]]
} -result {1 -1 {}}
