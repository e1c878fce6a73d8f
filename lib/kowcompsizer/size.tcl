# Sizer: the deterministic search of the comparator's sizes and topology

namespace eval kowcompsizer::size {
    variable usage "usage: kowcompsizer size \[SPEC\] \[--out FOLDER\] \[--jobs N\]"

    # Corners and bias scales of the search. Every table corner is predicted
    # once the search has settled, and a target missed there is printed.
    variable screen_corners {tt ff_hot fs_hot sf_hot sf_cold}
    variable scales {0.8 1.2}
    variable final_scales {0.8 1.0 1.2}

    # Coarse grid: pair finger width and length (units of one finger, four
    # per side), and the tail current as the mirror's finger count and the
    # diode's length
    variable pair_grid {{2 3} {2 4} {4 2} {4 3} {4 4}}
    variable current_grid {{19 2} {19 4} {24 4}}

    # The grid judges only the targets that the pair and the tail current
    # set. Leakage, power-down current and start-up are the refinement's.
    variable grid_keys {offset_sigma decision_time}

    # Coordinates of the refinement, each a list of {w l}, and the bias
    variable coordinates {
        latch_n         {{0.42 1} {1 1}}
        latch_p         {{0.42 0.5} {0.42 1} {0.42 2}}
        reset           {{0.42 0.5} {0.42 1} {0.42 1.5}}
        buffer_n        {{0.42 0.5} {0.42 1} {0.42 2}}
        buffer_p        {{0.42 1} {0.42 2} {0.42 3}}
        switch_cut      {{0.42 0.35} {1 0.35}}
        switch_diode_en {{0.42 0.35} {0.42 1}}
    }
    variable bias_grid {4e-9 5e-9 6e-9}
    variable passes 5

    # Sizes where the search starts, and those of the groups that only the
    # NOR cut and the cell's own clock gating have, from the first cut
    variable start {
        pair            {w 2 l 4 nf 1 units 4}
        switch_clk      {w 0.42 l 0.35 nf 1}
        switch_cut      {w 0.42 l 0.35 nf 1}
        mirror_tail     {w 4 l 2 nf 19}
        switch_tail_en  {w 2 l 0.35 nf 1}
        mirror_diode    {w 1 l 2 nf 1}
        switch_diode_en {w 0.42 l 0.35 nf 1}
        latch_n         {w 1 l 1 nf 1}
        latch_p         {w 0.42 l 1 nf 1}
        reset           {w 0.42 l 1 nf 1}
        buffer_n        {w 0.42 l 1 nf 1}
        buffer_p        {w 0.42 l 1 nf 1}
        nor_n           {w 0.42 l 0.35 nf 1}
        nor_p           {w 0.42 l 2 nf 1}
        enable_nand_n   {w 0.42 l 0.35 nf 1}
        enable_nand_p   {w 0.42 l 1 nf 1}
        reset_driver_n  {w 0.42 l 0.35 nf 1}
        reset_driver_p  {w 0.42 l 2 nf 1}
    }
    variable start_bias {ibias_a 5e-9 valid_after_en_s 3e-7}
    variable start_topology {tail_cut latch clock controller}

    # Limit rows of each target, with the factor from the model's unit
    variable rows {
        offset_sigma      {row offset_sigma      scale 1e3}
        decision_time     {row decision_time     scale 1e9}
        energy            {row energy            scale 1e15}
        powerdown_current {row powerdown_current scale 1e9}
        area              {row area              scale 1}
    }

    # State of one run
    variable targets
    variable spec_path
    variable work
    variable jobs
    variable counter 0
}

proc kowcompsizer::size::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER SIZE} $message
}

proc kowcompsizer::size::say {message} {
    puts "kowcompsizer size: $message"
    flush stdout
}

# Targets in the model's units from the limits and the spec's fractions
proc kowcompsizer::size::targets_of {spec limits} {
    variable rows
    set fractions [dict get $spec targets]
    set result [dict create]
    dict for {name entry} $rows {
        set found ""
        foreach row [dict get $limits spec] {
            if {[dict get $row name] eq [dict get $entry row]} {
                set found $row
            }
        }
        if {$found eq "" || ![dict exists $found max]} {
            fail "the limits have no row [dict get $entry row] with a max"
        }
        dict set result $name [expr {[dict get $fractions $name] * [dict get $found max]
            / double([dict get $entry scale])}]
    }
    dict set result leakage [dict get $fractions leakage]
    dict set result startup [dict get $fractions startup]
    return $result
}

# A record of the search from sizes, bias and topology
proc kowcompsizer::size::record_of {spec devices bias topology {origin ""}} {
    set groups [kowcompsizer::topology::groups_of $topology]
    set kept [dict create]
    dict for {group keys} $groups {
        dict set kept $group [dict get $devices $group]
    }
    set record [dict create cell [dict get $spec cell]]
    if {$origin ne ""} {
        dict set record origin $origin
    }
    dict set record spec [dict create \
        vdd [dict get $spec vdd] clock_hz [dict get $spec clock_hz] vcm [dict get $spec vcm] \
        load_f [dict get $spec load_f] full_scale_vpp [dict get $spec full_scale_vpp] \
        bits [dict get $spec bits]]
    dict set record bias $bias
    dict set record topology $topology
    dict set record devices $kept
    return $record
}

# Worker pool
# Every evaluation is a predict run in its own process and folder. Jobs are
# started in order and their results kept by index, so the outcome does not
# depend on which finishes first.

proc kowcompsizer::size::evaluate_all {records corners scales} {
    evaluate_jobs [lmap record $records {list $record $corners $scales}]
}

proc kowcompsizer::size::evaluate_jobs {list} {
    variable work
    variable jobs
    variable counter
    variable running
    variable outcomes
    array unset outcomes
    set running 0
    set queue {}
    set settings [dict create]
    foreach job $list {
        lassign $job record corners scales
        incr counter
        set folder [file join $work [format %04d $counter]]
        file mkdir $folder
        set path [file join $folder record.json]
        set channel [open $path w]
        puts -nonewline $channel [kowcompsizer::record::to_json $record]
        close $channel
        lappend queue $folder
        dict set settings $folder [list $corners $scales]
    }
    set folders $queue
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue folder]
            start $folder {*}[dict get $settings $folder]
        }
        vwait kowcompsizer::size::running
    }
    set results {}
    foreach folder $folders {
        lappend results $outcomes($folder)
    }
    return $results
}

proc kowcompsizer::size::start {folder corners scales} {
    variable spec_path
    variable running
    set command [list [info nameofexecutable] [file join $kowcompsizer::home .. .. bin kowcompsizer] \
        predict --record [file join $folder record.json] --out $folder \
        --corners [join $corners ,] --scales [join $scales ,] --area no \
        --wiring-estimate $spec_path]
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list kowcompsizer::size::collect $pipe $folder]
    incr running
}

proc kowcompsizer::size::collect {pipe folder} {
    variable running
    variable outcomes
    variable log
    append log($folder) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set json [lsearch -inline -not -all [glob -nocomplain -directory $folder *.json] */record.json]
    if {$failed || [llength $json] != 1} {
        set lines [split [string trim $log($folder)] \n]
        set outcomes($folder) [list error [lindex $lines end]]
    } elseif {[catch {json::json2dict [kowcompsizer::read_text [lindex $json 0]]} result]} {
        set outcomes($folder) [list error "unreadable prediction ($result)"]
    } else {
        set outcomes($folder) [list ok $result]
    }
    unset log($folder)
    incr running -1
}

# Judging a prediction

# Ratio of each figure to its target at its worst point, and where
proc kowcompsizer::size::ratios {prediction} {
    variable targets
    set worst [dict create]
    dict for {corner entry} [dict get $prediction corners] {
        dict for {scale point} [dict get $entry points] {
            set figures [dict get $point figures]
            set where "$corner, $scale of the bias"
            worse worst decision_time [expr {[dict get $figures tdec_s] / [dict get $targets decision_time]}] $where
            worse worst energy [expr {[dict get $figures energy_j] / [dict get $targets energy]}] $where
            set allowed [expr {[dict get $targets leakage] * 0.5 * [dict get $figures tail_a]}]
            set leak [expr {max([dict get $figures leak_lp_a], [dict get $figures leak_ln_a])}]
            worse worst leakage [expr {$leak / $allowed}] $where
            if {$corner eq "tt"} {
                worse worst offset_sigma [expr {[dict get $figures offset_sigma_v]
                    / [dict get $targets offset_sigma]}] $where
            }
        }
        worse worst powerdown_current [expr {[dict get $entry powerdown_a]
            / [dict get $targets powerdown_current]}] $corner
        worse worst startup [expr {[dict get $entry startup fraction] / [dict get $targets startup]}] $corner
    }
    return $worst
}

proc kowcompsizer::size::worse {name key ratio where} {
    upvar 1 $name worst
    if {![dict exists $worst $key] || $ratio > [lindex [dict get $worst $key] 0]} {
        dict set worst $key [list $ratio $where]
    }
}

# Score for comparing candidates: the summed excess over the targets but
# energy (all of them, or those named), then the excess of energy, then the
# energy at tt (mean of the bias points), and the worst other target. Lower
# is better in that order.
proc kowcompsizer::size::score {prediction {keys ""}} {
    set worst [ratios $prediction]
    set others 0.0
    set binding ""
    dict for {key entry} $worst {
        if {$key ne "energy" && ($keys eq "" || $key in $keys)} {
            set others [expr {$others + max(0.0, [lindex $entry 0] - 1.0)}]
            if {$binding eq "" || [lindex $entry 0] > [lindex $binding 1]} {
                set binding [list $key {*}$entry]
            }
        }
    }
    set energy [expr {max(0.0, [lindex [dict get $worst energy] 0] - 1.0)}]
    set typical 0.0
    set count 0
    dict for {scale point} [dict get $prediction corners tt points] {
        set typical [expr {$typical + [dict get $point figures energy_j]}]
        incr count
    }
    list $others $energy [expr {$typical / $count}] $binding
}

# Whether score a is better than b. Differences under a part in 1e6 of the
# energy are ties, so that rounding cannot decide.
proc kowcompsizer::size::better {a b} {
    lassign $a others_a energy_a typical_a
    lassign $b others_b energy_b typical_b
    if {abs($others_a - $others_b) > 1e-9} {
        return [expr {$others_a < $others_b}]
    }
    if {abs($energy_a - $energy_b) > 1e-9} {
        return [expr {$energy_a < $energy_b}]
    }
    expr {$typical_a < $typical_b * (1 - 1e-6)}
}

proc kowcompsizer::size::describe {score} {
    lassign $score others energy typical binding
    set text [format "excess %.3f, energy excess %.3f, tt energy %.1f fJ" $others $energy [expr {$typical * 1e15}]]
    if {$others > 0} {
        lassign $binding key ratio where
        append text [format " (worst %s %.2f of its target at %s)" $key $ratio $where]
    }
    return $text
}

# Best of a list of outcomes, as {index score}; failed ones are printed
proc kowcompsizer::size::best {outcomes labels {keys ""}} {
    set best ""
    set index 0
    foreach outcome $outcomes label $labels {
        lassign $outcome status result
        if {$status ne "ok"} {
            say "  $label: no prediction ($result)"
        } else {
            set score [score $result $keys]
            if {$best eq "" || [better $score [lindex $best 1]]} {
                set best [list $index $score]
            }
        }
        incr index
    }
    return $best
}

# Stages

# The offset target needs a least pair area per side from the pair's own
# mismatch. The smallest grid pair that has it is predicted with the start
# sizes, the latch cut and the controller's clock at every tail current of
# the grid. Energy binds when the least worst-corner energy of those is over
# its target, and offset binds when no grid pair has the area.
proc kowcompsizer::size::feasibility {spec} {
    variable targets
    variable pair_grid
    variable current_grid
    variable start
    variable start_bias
    variable start_topology
    set units $kowcompsizer::record::pair_units
    set coefficient [dict get [kowcompsizer::lut::header nfet_01v8_lvt tt] sw_mm_vth0]
    set target [dict get $targets offset_sigma]
    set needed [expr {2.0 * ($coefficient / $target) ** 2}]
    set chosen ""
    foreach pair [lsort -real -index 2 [lmap pair $pair_grid {
        lassign $pair w l
        list $w $l [expr {$units * $w * $l}]
    }]] {
        if {[lindex $pair 2] >= $needed} {
            set chosen $pair
            break
        }
    }
    if {$chosen eq ""} {
        set largest [tcl::mathfunc::max {*}[lmap pair $pair_grid {expr {$units * [lindex $pair 0] * [lindex $pair 1]}}]]
        return [dict create binds offset needed_um2 $needed message [format \
            "offset binds: the %.2f mV offset target needs at least %.1f um2 of pair per side, over the largest grid pair of %.0f um2" \
            [expr {$target * 1e3}] $needed $largest]]
    }
    lassign $chosen w l area
    set devices $start
    dict set devices pair w $w
    dict set devices pair l $l
    set records {}
    foreach current $current_grid {
        lassign $current fingers diode
        dict set devices mirror_tail nf $fingers
        dict set devices mirror_diode l $diode
        lappend records [record_of $spec $devices $start_bias $start_topology]
    }
    set least ""
    foreach outcome [evaluate_all $records [list tt ff_hot fs_hot] {0.8 1.2}] current $current_grid {
        lassign $outcome status result
        if {$status ne "ok"} {
            say "  feasibility: no prediction with mirror [join $current /] ($result)"
            continue
        }
        set worst [dict get [ratios $result] energy]
        if {$least eq "" || [lindex $worst 0] < [lindex $least 0]} {
            set least $worst
        }
    }
    if {$least eq ""} {
        fail "feasibility: no prediction for the leanest devices"
    }
    lassign $least ratio where
    set energy [expr {$ratio * [dict get $targets energy]}]
    set found [dict create needed_um2 $needed pair_um2 $area least_energy_j $energy where $where]
    if {$ratio > 1.0} {
        dict set found binds energy
        dict set found message [format \
            "energy binds: the %.2f mV offset target needs at least %.1f um2 of pair per side, and with the %.0f um2 pair and the start sizes the model gives %.1f fJ at %s, over the %.0f fJ energy target" \
            [expr {$target * 1e3}] $needed $area [expr {$energy * 1e15}] $where [expr {[dict get $targets energy] * 1e15}]]
    } else {
        dict set found binds ""
        dict set found message [format \
            "the offset and energy targets can be met together: %.1f um2 of pair per side, and at least %.1f fJ at %s against %.0f fJ" \
            $needed [expr {$energy * 1e15}] $where [expr {[dict get $targets energy] * 1e15}]]
    }
    return $found
}

# Coarse grid over the pair and the tail current
proc kowcompsizer::size::grid {spec devices bias topology} {
    variable grid_keys
    variable pair_grid
    variable current_grid
    variable screen_corners
    variable scales
    set records {}
    set labels {}
    foreach pair $pair_grid {
        lassign $pair w l
        foreach current $current_grid {
            lassign $current fingers diode
            set candidate $devices
            dict set candidate pair w $w
            dict set candidate pair l $l
            dict set candidate mirror_tail nf $fingers
            dict set candidate mirror_diode l $diode
            lappend records [record_of $spec $candidate $bias $topology]
            lappend labels "pair $w/$l, mirror $fingers fingers, diode l $diode"
        }
    }
    set outcomes [evaluate_all $records $screen_corners $scales]
    foreach outcome $outcomes label $labels {
        lassign $outcome status result
        if {$status eq "ok"} {
            set point [dict get $result corners tt points 0.8 figures]
            set gm_id [expr {[dict get $point gm_pair_s] / (0.5 * [dict get $point tail_a])}]
            say [format "  %s: gm/ID %.1f /V, tail %.0f nA, %s" $label $gm_id \
                [expr {[dict get $point tail_a] * 1e9}] [describe [score $result $grid_keys]]]
        }
    }
    set best [best $outcomes $labels $grid_keys]
    if {$best eq ""} {
        fail "grid: no point could be predicted"
    }
    lassign $best index
    set score [score [lindex $outcomes $index 1]]
    list [dict get [lindex $records $index] devices] $score [lindex $labels $index]
}

# Coordinate refinement. Each pass predicts every single move from the
# present point and takes the best one, until no move is better or the
# passes run out.
proc kowcompsizer::size::refine {spec devices bias topology score} {
    variable coordinates
    variable bias_grid
    variable passes
    variable screen_corners
    variable scales
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set records {}
        set labels {}
        set moves {}
        dict for {group values} $coordinates {
            foreach value $values {
                lassign $value w l
                if {[dict get $devices $group w] == $w && [dict get $devices $group l] == $l} {
                    continue
                }
                set candidate $devices
                dict set candidate $group w $w
                dict set candidate $group l $l
                lappend records [record_of $spec $candidate $bias $topology]
                lappend labels "$group $w/$l"
                lappend moves [list $candidate $bias]
            }
        }
        foreach value $bias_grid {
            if {[dict get $bias ibias_a] == $value} {
                continue
            }
            set candidate_bias [dict replace $bias ibias_a $value]
            lappend records [record_of $spec $devices $candidate_bias $topology]
            lappend labels [format "ibias %.3g nA" [expr {$value * 1e9}]]
            lappend moves [list $devices $candidate_bias]
        }
        set best [best [evaluate_all $records $screen_corners $scales] $labels]
        if {$best eq "" || ![better [lindex $best 1] $score]} {
            say "refinement pass $pass: no move improves on [describe $score]"
            break
        }
        lassign $best index score
        lassign [lindex $moves $index] devices bias
        say "refinement pass $pass: [lindex $labels $index], [describe $score]"
    }
    list $devices $bias $score
}

# Every topology option with the refined sizes
proc kowcompsizer::size::topologies {spec devices bias} {
    variable screen_corners
    variable scales
    variable start
    set records {}
    set labels {}
    set options {}
    foreach cut [dict get $kowcompsizer::topology::options tail_cut] {
        foreach clock [dict get $kowcompsizer::topology::options clock] {
            set topology [dict create tail_cut $cut clock $clock]
            lappend records [record_of $spec [dict merge $start $devices] $bias $topology]
            lappend labels "tail cut $cut, clock $clock"
            lappend options $topology
        }
    }
    set outcomes [evaluate_all $records $screen_corners $scales]
    foreach outcome $outcomes label $labels {
        lassign $outcome status result
        if {$status eq "ok"} {
            set worst [dict get [ratios $result] energy]
            say [format "  %s: worst energy %.1f fJ at %s, %s" $label \
                [expr {[lindex $worst 0] * [dict get $kowcompsizer::size::targets energy] * 1e15}] \
                [lindex $worst 1] [describe [score $result]]]
        }
    }
    set best [best $outcomes $labels]
    if {$best eq ""} {
        fail "topology: no option could be predicted"
    }
    lassign $best index score
    list [lindex $options $index] $score [lindex $labels $index]
}

proc kowcompsizer::size::predict_every_corner {record} {
    variable final_scales
    variable jobs
    set corners [dict keys $kowcompsizer::lut::corners]
    set merged ""
    # Corners are split over the jobs in order, so each process loads its
    # own tables once
    set groups {}
    set size [expr {int(ceil([llength $corners] / double(max(1, $jobs))))}]
    for {set index 0} {$index < [llength $corners]} {incr index $size} {
        lappend groups [lrange $corners $index [expr {$index + $size - 1}]]
    }
    set outcomes [evaluate_jobs [lmap group $groups {list $record $group $final_scales}]]
    foreach outcome $outcomes group $groups {
        lassign $outcome status result
        if {$status ne "ok"} {
            fail "the final prediction at [join $group {, }] failed: $result"
        }
        if {$merged eq ""} {
            set merged $result
        } else {
            dict for {corner entry} [dict get $result corners] {
                dict set merged corners $corner $entry
            }
        }
    }
    return $merged
}

# Record with the prediction at every corner and the tables' headers

proc kowcompsizer::size::predicted_of {prediction area} {
    set predicted [dict create]
    dict for {corner entry} [dict get $prediction corners] {
        set points [dict create]
        dict for {scale point} [dict get $entry points] {
            dict set points $scale [dict merge [dict get $point figures] \
                [dict map {branch value} [dict get $point energy] {set value}]]
        }
        dict set predicted $corner [dict create \
            vdd [dict get $entry vdd] \
            powerdown_a [dict get $entry powerdown_a] \
            startup_droop_v [dict get $entry startup droop_v] \
            startup_fraction [dict get $entry startup fraction] \
            points $points]
    }
    dict set predicted area_um2 [dict get $area area_um2]
    return $predicted
}

proc kowcompsizer::size::tables_json {} {
    set devices {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        set corners {}
        foreach corner [dict keys $kowcompsizer::lut::corners] {
            lappend corners "      [kowcompsizer::record::json_string $corner]:\
                [kowcompsizer::lut::header_json [kowcompsizer::lut::header $device $corner]]"
        }
        lappend devices "    [kowcompsizer::record::json_string $device]: \{\n[join $corners ,\n]\n    \}"
    }
    return "\{\n[join $devices ,\n]\n  \}"
}

# A spec may narrow the search, so that a short run can be tested. Its
# search dict may hold passes, pair_grid and current_grid.
proc kowcompsizer::size::search_settings {spec path} {
    variable passes
    variable pair_grid
    variable current_grid
    variable defaults
    if {![info exists defaults]} {
        set defaults [dict create passes $passes pair_grid $pair_grid current_grid $current_grid]
    }
    dict with defaults {}
    if {![dict exists $spec search]} {
        return
    }
    set search [dict get $spec search]
    set problem [kowcompsizer::spec::dict_problem search $search]
    if {$problem ne ""} {
        kowcompsizer::spec::fail $path [list $problem]
    }
    dict for {key value} $search {
        switch -- $key {
            passes {
                if {![string is entier -strict $value] || $value < 0} {
                    kowcompsizer::spec::fail $path [list "search.passes \"$value\" is not a count"]
                }
            }
            pair_grid - current_grid {
                if {![string is list $value] || ![llength $value]
                        || [lsearch -not -regexp $value {^\S+ \S+$}] >= 0} {
                    kowcompsizer::spec::fail $path [list "search.$key is not a list of pairs"]
                }
            }
            default {
                kowcompsizer::spec::fail $path [list "unknown key search.$key"]
            }
        }
        set $key $value
    }
}

# Whole search, returning the record
proc kowcompsizer::size::run {path job_count} {
    variable targets
    variable spec_path
    variable work
    variable jobs
    variable counter
    variable start
    variable start_bias
    variable start_topology

    set spec [kowcompsizer::spec::read $path]
    set problems [kowcompsizer::spec::sizer_problems $spec]
    if {[llength $problems]} {
        kowcompsizer::spec::fail $path $problems
    }
    set limits [kowcompsizer::spec::limits [dict get $spec limits]]
    set spec_path $path
    search_settings $spec $path
    set jobs $job_count
    set targets [targets_of $spec $limits]

    # The tables must come from the spec's kit
    set library [kowcompsizer::lut::kit_library [dict get $spec kit]]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach corner [dict keys $kowcompsizer::lut::corners] {
            set header [kowcompsizer::lut::header $device $corner]
            if {[dict get $header kit] ne $library} {
                fail "the $device table at $corner was built from [dict get $header kit], not from kit [dict get $spec kit]"
            }
        }
    }
    say "spec $path, kit [dict get $spec kit], [dict size $kowcompsizer::lut::corners] table corners, $jobs jobs"
    say [format "targets: offset sigma %.2f mV, decision time %.0f ns, energy %.0f fJ,\
        powered down %.1f nA, area %.0f um2, leakage %.2f of half the tail, start-up droop %.1f %%" \
        [expr {[dict get $targets offset_sigma] * 1e3}] [expr {[dict get $targets decision_time] * 1e9}] \
        [expr {[dict get $targets energy] * 1e15}] [expr {[dict get $targets powerdown_current] * 1e9}] \
        [dict get $targets area] [dict get $targets leakage] [expr {[dict get $targets startup] * 100}]]

    set work [file join build size [dict get $spec cell]]
    file delete -force $work
    file mkdir $work
    set counter 0

    set feasible [feasibility $spec]
    say "feasibility: [dict get $feasible message]"

    say "grid: pair width and length, mirror fingers and diode length"
    lassign [grid $spec $start $start_bias $start_topology] devices score label
    say "grid: best $label, [describe $score]"

    set bias $start_bias
    lassign [refine $spec $devices $bias $start_topology $score] devices bias score

    say "topology: every option with the refined sizes"
    lassign [topologies $spec $devices $bias] topology score label
    say "topology: best $label, [describe $score]"
    if {$topology ne $start_topology} {
        set devices [dict merge $start $devices]
        lassign [refine $spec $devices $bias $topology $score] devices bias score
    }

    set record [record_of $spec $devices $bias $topology "sized by kowcompsizer size from $path"]
    say "final: every table corner at [join $kowcompsizer::size::final_scales {, }] of the bias"
    set prediction [predict_every_corner $record]
    set area [kowcompsizer::area::box $record]
    set worst [ratios $prediction]
    dict set worst area [list [expr {[dict get $area area_um2] / [dict get $targets area]}] cell]
    dict for {key entry} $worst {
        lassign $entry ratio where
        say [format "  %-17s %.2f of its target at %s%s" $key $ratio $where [expr {$ratio > 1 ? ", missed" : ""}]]
    }
    dict set record predicted [predicted_of $prediction $area]
    dict set record tables [tables_json]
    return $record
}

proc kowcompsizer::size::command {arguments} {
    variable usage
    set path spec/comparator_800k.tcl
    if {[llength $arguments] && [string index [lindex $arguments 0] 0] ne "-"} {
        set arguments [lassign $arguments path]
    }
    set options [kowcompsizer::options $arguments {--out "" --jobs 2}]
    set job_count [dict get $options --jobs]
    if {![string is entier -strict $job_count] || $job_count < 1} {
        return -code error -errorcode {KOWCOMPSIZER USAGE} "--jobs must be a positive integer, not \"$job_count\""
    }
    set record [run $path $job_count]
    set folder [dict get $options --out]
    if {$folder eq ""} {
        set folder [file join build views [dict get $record cell]]
    }
    kowcompsizer::views::write_files $folder [dict create sizing.json [kowcompsizer::record::to_json $record]]
    say "wrote [file join $folder sizing.json]"
    return 0
}
