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
        conflict {{    energy            0.8} {    energy            0.3}
                  {cell   comparator_800k} {cell   comparator_size_test}}
        offset_binds {{    offset_sigma      0.7} {    offset_sigma      0.2}
                      {cell   comparator_800k} {cell   comparator_size_test}}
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

# The sizer as CI runs it, returning its exit status and output
proc size_test::run {spec folder {jobs 4}} {
    set status [catch {exec [info nameofexecutable] bin/kowcompsizer size $spec --out $folder \
        --jobs $jobs 2>@1} output]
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

proc size_test::prediction {corners} {
    set result [dict create corners {}]
    dict for {corner figures} $corners {
        lassign $figures tdec energy
        set point [dict create figures [dict create tdec_s $tdec energy_j $energy tail_a 4e-7 \
            leak_lp_a 1e-9 leak_ln_a 1e-9 offset_sigma_v 1e-3]]
        dict set result corners $corner [dict create powerdown_a 1e-9 startup {fraction 0.001} \
            points [dict create 0.8 $point 1.2 $point]]
    }
    return $result
}

proc size_test::with_targets {script} {
    set kowcompsizer::size::targets {offset_sigma 1.4e-3 decision_time 150e-9 energy 160e-15
        powerdown_current 10e-9 area 1200 leakage 0.1 startup 0.01}
    uplevel 1 $script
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

test size.target-edge {just under a target is no excess, just over it is} -body {
    size_test::with_targets {
        set under [kowcompsizer::size::score [size_test::prediction {tt {149.9e-9 100e-15}}]]
        set over [kowcompsizer::size::score [size_test::prediction {tt {150.1e-9 100e-15}}]]
        list [lindex $under 0] [expr {[lindex $over 0] > 0}]
    }
} -result {0.0 1}

test size.better-both-orders {the lower energy wins in either order, and a tie wins neither way} -body {
    set low {0.0 0.0 150e-15 {}}
    set high {0.0 0.0 151e-15 {}}
    list [kowcompsizer::size::better $low $high] [kowcompsizer::size::better $high $low] \
        [kowcompsizer::size::better $low $low]
} -result {1 0 0}

test size.excess-first {a candidate that misses another target loses to one that only misses energy} -body {
    set missing {0.01 0.0 100e-15 {}}
    set costly {0.0 0.5 200e-15 {}}
    list [kowcompsizer::size::better $costly $missing] [kowcompsizer::size::better $missing $costly]
} -result {1 0}

# Feasibility

test size.feasibility-energy {a spec whose energy target conflicts with its offset target says energy binds} -body {
    set path [size_test::spec_with conflict]
    set spec [kowcompsizer::spec::read $path]
    set kowcompsizer::size::spec_path $path
    set kowcompsizer::size::jobs 3
    set kowcompsizer::size::work [file join $size_test::work conflict]
    file mkdir $kowcompsizer::size::work
    set kowcompsizer::size::targets [kowcompsizer::size::targets_of $spec \
        [kowcompsizer::spec::limits [dict get $spec limits]]]
    set found [kowcompsizer::size::feasibility $spec]
    list [dict get $found binds] [string match "energy binds: *over the 60 fJ energy target" [dict get $found message]]
} -result {energy 1}

test size.feasibility-offset {a spec whose offset target needs more pair than the grid has says offset binds} -body {
    set path [size_test::spec_with offset_binds]
    set spec [kowcompsizer::spec::read $path]
    set kowcompsizer::size::targets [kowcompsizer::size::targets_of $spec \
        [kowcompsizer::spec::limits [dict get $spec limits]]]
    set found [kowcompsizer::size::feasibility $spec]
    list [dict get $found binds] [string match "offset binds: the 0.40 mV offset target needs at least 372.1 um2*" \
        [dict get $found message]]
} -result {offset 1}

# Whole runs

test size.twice {the same spec sized twice gives the same record, whatever the number of jobs} -body {
    set spec [size_test::spec_with short]
    lassign [size_test::run $spec [file join $size_test::work first] 4] first_status first_output
    lassign [size_test::run $spec [file join $size_test::work second] 2] second_status second_output
    if {$first_status || $second_status} {
        return "failed: $first_output $second_output"
    }
    set first [size_test::read_text [file join $size_test::work first sizing.json]]
    set second [size_test::read_text [file join $size_test::work second sizing.json]]
    list [expr {$first eq $second}] [kowcompsizer::record::check [json::json2dict $first] \
        [kowcompsizer::record::kinds [lindex [huddle::json2huddle $first] 1]]]
} -result {1 {}}
