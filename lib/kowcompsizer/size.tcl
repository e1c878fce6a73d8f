# Sizer: the deterministic search of the comparator's sizes and topology

namespace eval kowcompsizer::size {
    variable usage "usage: kowcompsizer size \[SPEC\] \[--out FOLDER\] \[--jobs N\]"

    # Corners and bias scales of the search. The leading candidates are
    # predicted at every table corner once the search has settled.
    variable screen_corners {tt ff_hot fs_hot sf_hot sf_cold}
    variable scales {0.8 1.2}
    variable final_scales {0.8 1.0 1.2}

    # Coarse grid: pair finger width and length (units of one finger, four
    # per side), and the tail current as the mirror's finger count and the
    # diode's length
    variable pair_grid {{2 3} {2 4} {4 2} {4 3} {4 4}}
    variable current_grid {{19 2} {19 4} {24 4}}

    # Most candidates that the search predicts, and most that are then
    # predicted at every corner
    variable budget 240
    variable finalists 3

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
        equalize        {w 0.42 l 0.35 nf 1}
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

    # Limit rows that the model predicts, with their unit and its factor to
    # the model's unit
    variable limit_rows {
        offset_sigma      {mV 1e-3}
        offset_total      {mV 1e-3}
        offset_systematic {mV 1e-3}
        decision_time     {ns 1e-9}
        energy            {fJ 1e-15}
        powerdown_current {nA 1e-9}
        area              {um2 1}
    }

    # The model's worst error against simulation so far for each kind of
    # figure, as the factor and the addition that take a prediction to the
    # highest simulated value it stood for (latch model notes, Comparisons)
    variable allowances {
        offset_sigma      {factor 1.0142 add 0}
        offset_systematic {factor 1      add 0.25e-3}
        decision_time     {factor 1.455  add 0}
        energy            {factor 1.0627 add 0}
        powerdown_current {factor 1.076  add 0.07e-9}
        area              {factor 1      add 0}
    }

    # Chance that a fixed draw of the sign-off's samples stays inside the
    # spread that the limit step allows for
    variable confidence 0.999

    # State of one run
    variable targets
    variable limits
    variable spec_path
    variable work
    variable jobs
    variable counter 0
    variable spent 0
    variable evaluated {}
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

# The rows of the limits file that the model predicts, in the model's units
proc kowcompsizer::size::limits_of {limits} {
    variable limit_rows
    variable confidence
    set found [dict create]
    foreach row [dict get $limits spec] {
        dict set found [dict get $row name] $row
    }
    set result [dict create]
    dict for {name entry} $limit_rows {
        lassign $entry unit scale
        if {![dict exists $found $name]} {
            fail "the limits have no row $name"
        }
        set row [dict get $found $name]
        if {![dict exists $row unit] || [dict get $row unit] ne $unit} {
            fail "the limits' row $name is not in $unit"
        }
        if {![dict exists $row max]} {
            fail "the limits' row $name has no max"
        }
        set bound [dict get $row max]
        if {[dict exists $row min]} {
            set bound [expr {min($bound, -[dict get $row min])}]
        }
        set limit [dict create max [expr {$bound * $scale}]]
        if {[dict exists $row samples]} {
            set samples [dict get $row samples]
            dict set limit samples $samples
            dict set limit spread [kowcompsizer::stats::sigma_spread $confidence $samples]
            dict set limit z [kowcompsizer::stats::normal_quantile $confidence]
        }
        dict set result $name $limit
    }
    return $result
}

# A figure raised by the model's worst error for its kind
proc kowcompsizer::size::allowed {kind value} {
    variable allowances
    expr {$value * [dict get $allowances $kind factor] + [dict get $allowances $kind add]}
}

# Ratio of each limit row's figure, with its allowance, to the limit at its
# worst point, and where. The offset rows hold the spread of the sign-off's
# estimate from its samples as well: its sigma can read k = 1.36 times the
# true one (40 samples, 99.9 %), and its mean z sigma / sqrt(n) off zero.
proc kowcompsizer::size::limit_ratios {prediction area} {
    variable limits
    set worst [dict create]
    dict for {corner entry} [dict get $prediction corners] {
        dict for {scale point} [dict get $entry points] {
            set figures [dict get $point figures]
            set where "$corner, $scale of the bias"
            foreach {row figure} {decision_time tdec_s energy energy_j} {
                worse worst $row [expr {[allowed $row [dict get $figures $figure]]
                    / [dict get $limits $row max]}] $where
            }
            if {$corner eq "tt"} {
                # The model's cell is symmetric, so it predicts no systematic
                # offset. The total takes that prediction, and the systematic
                # row the prediction with its allowance.
                set systematic 0.0
                set sigma [allowed offset_sigma [dict get $figures offset_sigma_v]]
                set row [dict get $limits offset_sigma]
                worse worst offset_sigma [expr {[dict get $row spread] * $sigma / [dict get $row max]}] $where
                set row [dict get $limits offset_total]
                set total [expr {$systematic + 3 * [dict get $row spread] * $sigma
                    + [dict get $row z] * $sigma / sqrt([dict get $row samples])}]
                worse worst offset_total [expr {$total / [dict get $row max]}] $where
                worse worst offset_systematic [expr {[allowed offset_systematic $systematic]
                    / [dict get $limits offset_systematic max]}] $where
            }
        }
        worse worst powerdown_current [expr {[allowed powerdown_current [dict get $entry powerdown_a]]
            / [dict get $limits powerdown_current max]}] $corner
    }
    if {$area ne ""} {
        worse worst area [expr {[allowed area $area] / [dict get $limits area max]}] cell
    }
    return $worst
}

# Ratio of each figure to its design target at its worst point, and where
proc kowcompsizer::size::ratios {prediction {area ""}} {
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
    if {$area ne ""} {
        worse worst area [expr {$area / [dict get $targets area]}] cell
    }
    return $worst
}

proc kowcompsizer::size::worse {name key ratio where} {
    upvar 1 $name worst
    if {![dict exists $worst $key] || $ratio > [lindex [dict get $worst $key] 0]} {
        dict set worst $key [list $ratio $where]
    }
}

# Largest ratio of a set, counted as 1 at or below 1
proc kowcompsizer::size::graded {worst} {
    set key 1.0
    dict for {name entry} $worst {
        set key [expr {max($key, [lindex $entry 0])}]
    }
    return $key
}

# Rows over 1, worst first, as {name ratio where}
proc kowcompsizer::size::over {worst} {
    set rows {}
    dict for {name entry} $worst {
        if {[lindex $entry 0] > 1.0} {
            lappend rows [list $name {*}$entry]
        }
    }
    lsort -real -decreasing -index 1 $rows
}

# Score for ranking candidates: the graded limits with their allowances, the
# graded design targets, and the energy at tt (mean of the bias points),
# followed by both ratio sets for the messages
proc kowcompsizer::size::score {prediction {area ""}} {
    set limits [limit_ratios $prediction $area]
    set targets [ratios $prediction $area]
    set typical 0.0
    set count 0
    dict for {scale point} [dict get $prediction corners tt points] {
        set typical [expr {$typical + [dict get $point figures energy_j]}]
        incr count
    }
    list [graded $limits] [graded $targets] [expr {$typical / $count}] $limits $targets
}

# Whether score a ranks ahead of b. Ratios closer than a part in 1e9 and
# energies closer than a part in 1e6 are ties, so that rounding cannot decide.
proc kowcompsizer::size::better {a b} {
    lassign $a limits_a targets_a typical_a
    lassign $b limits_b targets_b typical_b
    if {abs($limits_a - $limits_b) > 1e-9} {
        return [expr {$limits_a < $limits_b}]
    }
    if {abs($targets_a - $targets_b) > 1e-9} {
        return [expr {$targets_a < $targets_b}]
    }
    expr {$typical_a < $typical_b * (1 - 1e-6)}
}

proc kowcompsizer::size::describe {score} {
    lassign $score limits targets typical limit_ratios target_ratios
    set text [expr {$limits > 1.0 ? [format "limits %.3f" $limits] : "limits kept"}]
    append text [format ", targets %.3f, tt energy %.1f fJ" $targets [expr {$typical * 1e15}]]
    set binding [over $limit_ratios]
    if {![llength $binding]} {
        set binding [over $target_ratios]
    }
    if {[llength $binding]} {
        lassign [lindex $binding 0] key ratio where
        append text [format " (%s %.3f at %s)" $key $ratio $where]
    }
    return $text
}

# Rows named with their ratios, as a sentence part
proc kowcompsizer::size::named {rows} {
    join [lmap row $rows {
        lassign $row key ratio where
        format "%s %.3f at %s" $key $ratio $where
    }] ", "
}

# Best candidate of a list (the first of equals), or "" if none was
# predicted and can be drawn
proc kowcompsizer::size::best {candidates} {
    set best ""
    foreach candidate $candidates {
        if {[dict exists $candidate score] && (![dict exists $candidate drawn] || [dict get $candidate drawn])
                && ($best eq "" || [better [dict get $candidate score] [dict get $best score]])} {
            set best $candidate
        }
    }
    return $best
}

# Candidates

# Predicts records at the search's corners and scales, as candidate dicts
# with label, record, pair area and, where the prediction ran, its score.
# The search stops taking candidates once its budget is spent.
proc kowcompsizer::size::evaluate {records labels} {
    variable screen_corners
    variable scales
    variable budget
    variable spent
    variable evaluated
    set room [expr {max(0, $budget - $spent)}]
    if {[llength $records] > $room} {
        say "  budget: [llength $records] candidates asked for, $room of the $budget left"
        set records [lrange $records 0 [expr {$room - 1}]]
        set labels [lrange $labels 0 [expr {$room - 1}]]
    }
    set number $spent
    incr spent [llength $records]
    set candidates {}
    foreach outcome [evaluate_all $records $screen_corners $scales] record $records label $labels {
        incr number
        set label "#$number $label"
        set candidate [dict create label $label record $record area [pair_area $record] drawn 1]
        lassign $outcome status result
        if {$status ne "ok"} {
            say "  $label: no prediction ($result)"
        } else {
            # A candidate that the layout script cannot draw is scored
            # without its area and never chosen
            set area ""
            if {[catch {dict get [kowcompsizer::area::box $record] area_um2} area]} {
                dict set candidate drawn 0
                dict set candidate undrawn $area
                set area ""
            }
            dict set candidate prediction $result
            dict set candidate score [score $result $area]
        }
        lappend candidates $candidate
        lappend evaluated $candidate
    }
    return $candidates
}

# Why the layout script cannot draw a candidate, as a sentence part
proc kowcompsizer::size::undrawn {candidate} {
    if {![dict exists $candidate undrawn]} {
        return ""
    }
    return ", not drawn by the layout script ([dict get $candidate undrawn])"
}

proc kowcompsizer::size::pair_area {record} {
    set pair [dict get $record devices pair]
    expr {[dict get $pair units] * [dict get $pair nf] * [dict get $pair w] * [dict get $pair l]}
}

proc kowcompsizer::size::worst_energy {candidate} {
    dict get [lindex [dict get $candidate score] 4] energy
}

# Stages

# The least pair area per side that the offset rows leave room for, from
# the pair's own mismatch alone, and the area that the offset target needs
proc kowcompsizer::size::pair_floor {} {
    variable limits
    variable targets
    variable allowances
    set coefficient [dict get [kowcompsizer::lut::header nfet_01v8_lvt tt] sw_mm_vth0]
    set row [dict get $limits offset_total]
    set total [expr {[dict get $row max]
        / (3 * [dict get $row spread] + [dict get $row z] / sqrt([dict get $row samples]))}]
    set row [dict get $limits offset_sigma]
    set sigma [expr {min($total, [dict get $row max] / [dict get $row spread])
        / [dict get $allowances offset_sigma factor]}]
    dict create \
        limits_um2 [expr {2.0 * ($coefficient / $sigma) ** 2}] \
        sigma_v $sigma \
        target_um2 [expr {2.0 * ($coefficient / [dict get $targets offset_sigma]) ** 2}]
}

# Coarse grid over the pair and the tail current, with the other sizes given
proc kowcompsizer::size::grid {spec devices bias topology} {
    variable pair_grid
    variable current_grid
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
    set candidates [evaluate $records $labels]
    foreach candidate $candidates {
        if {[dict exists $candidate score]} {
            set point [dict get $candidate prediction corners tt points 0.8 figures]
            set gm_id [expr {[dict get $point gm_pair_s] / (0.5 * [dict get $point tail_a])}]
            say [format "  %s: gm/ID %.1f /V, tail %.0f nA, %s%s" [dict get $candidate label] $gm_id \
                [expr {[dict get $point tail_a] * 1e9}] [describe [dict get $candidate score]] [undrawn $candidate]]
        }
    }
    set best [best $candidates]
    if {$best eq ""} {
        fail "grid: no point could be predicted"
    }
    return $best
}

# Coordinate refinement. Each pass predicts every single move from the
# present candidate and takes the best one, until no move ranks ahead or
# the passes or the budget run out.
proc kowcompsizer::size::refine {spec present} {
    variable coordinates
    variable bias_grid
    variable passes
    variable budget
    variable spent
    set record [dict get $present record]
    set topology [dict get $record topology]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        if {$spent >= $budget} {
            say "refinement pass $pass: the budget of $budget candidates is spent"
            break
        }
        set devices [dict get $present record devices]
        set bias [dict get $present record bias]
        set records {}
        set labels {}
        dict for {group values} $coordinates {
            if {![dict exists $devices $group]} {
                continue
            }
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
            }
        }
        foreach value $bias_grid {
            if {[dict get $bias ibias_a] == $value} {
                continue
            }
            lappend records [record_of $spec $devices [dict replace $bias ibias_a $value] $topology]
            lappend labels [format "ibias %.3g nA" [expr {$value * 1e9}]]
        }
        set best [best [evaluate $records $labels]]
        if {$best eq "" || ![better [dict get $best score] [dict get $present score]]} {
            say "refinement pass $pass: no move ranks ahead of [describe [dict get $present score]]"
            break
        }
        set present $best
        say "refinement pass $pass: [dict get $present label], [describe [dict get $present score]]"
    }
    return $present
}

# Least worst-corner energy per pair area among the candidates given, with
# the offset sigma at tt that comes with it, as a list in rising area
proc kowcompsizer::size::energy_offset_curve {candidates} {
    set least [dict create]
    foreach candidate $candidates {
        if {![dict exists $candidate score]} {
            continue
        }
        set area [dict get $candidate area]
        set energy [lindex [worst_energy $candidate] 0]
        if {![dict exists $least $area] || $energy < [dict get $least $area energy]} {
            dict set least $area [dict create energy $energy candidate $candidate]
        }
    }
    set curve {}
    foreach area [lsort -real [dict keys $least]] {
        lappend curve $area [dict get $least $area candidate]
    }
    return $curve
}

# The energy-offset curve from the refined candidates and what binds
proc kowcompsizer::size::feasibility {candidates chosen} {
    variable targets
    say "feasibility: least worst-corner energy per pair area, from [llength $candidates] refined candidates"
    foreach {area candidate} [energy_offset_curve $candidates] {
        set score [dict get $candidate score]
        lassign [worst_energy $candidate] ratio where
        set sigma 0.0
        dict for {scale point} [dict get $candidate prediction corners tt points] {
            set sigma [expr {max($sigma, [dict get $point figures offset_sigma_v])}]
        }
        say [format "  %5.1f um2: %.1f fJ at %s, offset sigma %.3f mV, %s (%s)" $area \
            [expr {$ratio * [dict get $targets energy] * 1e15}] $where [expr {$sigma * 1e3}] \
            [expr {[lindex $score 0] > 1.0 ? [format "limits %.3f" [graded [lindex $score 3]]] : "limits kept"}] \
            [dict get $candidate label]]
    }
    set score [dict get $chosen score]
    set limits [over [lindex $score 3]]
    set missed [over [lindex $score 4]]
    if {[llength $limits]} {
        say "feasibility: no refined candidate keeps every limit with its allowance; the closest breaks [named $limits]"
    } else {
        say "feasibility: the best refined candidate keeps every limit with its allowance"
    }
    if {[llength $missed]} {
        say "feasibility: targets that bind: [named $missed]"
    } else {
        say "feasibility: every design target is met"
    }
}

# Every topology option with the sizes given
proc kowcompsizer::size::topologies {spec present} {
    variable start
    set devices [dict get $present record devices]
    set bias [dict get $present record bias]
    set records {}
    set labels {}
    foreach cut [dict get $kowcompsizer::topology::options tail_cut] {
        foreach clock [dict get $kowcompsizer::topology::options clock] {
            set topology [dict create tail_cut $cut clock $clock]
            if {$topology eq [dict get $present record topology]} {
                continue
            }
            lappend records [record_of $spec [dict merge $start $devices] $bias $topology]
            lappend labels "tail cut $cut, clock $clock"
        }
    }
    set candidates [evaluate $records $labels]
    foreach candidate $candidates {
        if {[dict exists $candidate score]} {
            lassign [worst_energy $candidate] ratio where
            say [format "  %s: worst energy %.1f fJ at %s, %s%s" [dict get $candidate label] \
                [expr {$ratio * [dict get $kowcompsizer::size::targets energy] * 1e15}] \
                $where [describe [dict get $candidate score]] [undrawn $candidate]]
        }
    }
    set best [best $candidates]
    if {$best ne "" && [better [dict get $best score] [dict get $present score]]} {
        return $best
    }
    return $present
}

# The leading candidates, each record once, in rank order
proc kowcompsizer::size::ranked {candidates count} {
    set order {}
    set seen {}
    set pool $candidates
    while {[llength $order] < $count} {
        set best [best $pool]
        if {$best eq ""} {
            break
        }
        set pool [lreplace $pool [lsearch -exact $pool $best] [lsearch -exact $pool $best]]
        if {[dict get $best record] ni $seen} {
            lappend seen [dict get $best record]
            lappend order $best
        }
    }
    return $order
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
# search dict may hold passes, budget, finalists, pair_grid and current_grid.
proc kowcompsizer::size::search_settings {spec path} {
    variable passes
    variable budget
    variable finalists
    variable pair_grid
    variable current_grid
    variable defaults
    if {![info exists defaults]} {
        set defaults [dict create passes $passes budget $budget finalists $finalists \
            pair_grid $pair_grid current_grid $current_grid]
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
            passes - budget - finalists {
                if {![string is entier -strict $value] || $value < ($key eq "passes" ? 0 : 1)} {
                    kowcompsizer::spec::fail $path [list "search.$key \"$value\" is not a count"]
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

# The leading candidates predicted at every table corner, in rank order,
# until one keeps every limit there. The best of those predicted wins.
proc kowcompsizer::size::final {candidates} {
    variable finalists
    set finals {}
    foreach candidate [ranked $candidates $finalists] {
        set record [dict get $candidate record]
        set prediction [predict_every_corner $record]
        set area [dict get [kowcompsizer::area::box $record] area_um2]
        set score [score $prediction $area]
        say "  [dict get $candidate label]: [describe $score]"
        lappend finals [dict create label [dict get $candidate label] record $record \
            prediction $prediction score $score]
        if {[lindex $score 0] <= 1.0} {
            break
        }
    }
    if {![llength $finals]} {
        fail "final: no candidate was predicted"
    }
    best $finals
}

# Whole search, returning the record
proc kowcompsizer::size::run {path job_count} {
    variable targets
    variable limits
    variable spec_path
    variable work
    variable jobs
    variable counter
    variable spent
    variable evaluated
    variable budget
    variable start
    variable start_bias
    variable start_topology

    set spec [kowcompsizer::spec::read $path]
    set problems [kowcompsizer::spec::sizer_problems $spec]
    if {[llength $problems]} {
        kowcompsizer::spec::fail $path $problems
    }
    set limit_rows [kowcompsizer::spec::limits [dict get $spec limits]]
    set spec_path $path
    search_settings $spec $path
    set jobs $job_count
    set targets [targets_of $spec $limit_rows]
    set limits [limits_of $limit_rows]

    # The tables must come from the spec's kit
    set library [kowcompsizer::lut::kit_relative [dict get $spec kit]]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach corner [dict keys $kowcompsizer::lut::corners] {
            set header [kowcompsizer::lut::header $device $corner]
            if {[dict get $header kit] ne $library} {
                fail "the $device table at $corner was built from [dict get $header kit], not from kit [dict get $spec kit]"
            }
        }
    }
    say "spec $path, kit [dict get $spec kit], [dict size $kowcompsizer::lut::corners] table corners,\
        $jobs jobs, at most $budget candidates"
    say [format "targets: offset sigma %.2f mV, decision time %.0f ns, energy %.0f fJ,\
        powered down %.1f nA, area %.0f um2, leakage %.2f of half the tail, start-up droop %.1f %%" \
        [expr {[dict get $targets offset_sigma] * 1e3}] [expr {[dict get $targets decision_time] * 1e9}] \
        [expr {[dict get $targets energy] * 1e15}] [expr {[dict get $targets powerdown_current] * 1e9}] \
        [dict get $targets area] [dict get $targets leakage] [expr {[dict get $targets startup] * 100}]]
    set floor [pair_floor]
    say [format "limits: the offset rows leave room for a predicted sigma of %.3f mV, so at least %.1f um2\
        of pair per side; the offset target needs %.1f um2" [expr {[dict get $floor sigma_v] * 1e3}] \
        [dict get $floor limits_um2] [dict get $floor target_um2]]

    set work [file join build size [dict get $spec cell]]
    file delete -force $work
    file mkdir $work
    set counter 0
    set spent 0
    set evaluated {}

    say "grid: pair width and length, mirror fingers and diode length, start sizes"
    set present [grid $spec $start $start_bias $start_topology]
    say "grid: best [dict get $present label], [describe [dict get $present score]]"
    set present [refine $spec $present]

    # The pair and the tail current again, with the refined sizes. Their
    # candidates and the refinement's give the energy-offset curve.
    set mark [llength $evaluated]
    say "grid: pair width and length, mirror fingers and diode length, refined sizes"
    set swept [grid $spec [dict get $present record devices] [dict get $present record bias] \
        [dict get $present record topology]]
    if {[better [dict get $swept score] [dict get $present score]]} {
        say "grid: [dict get $swept label] ranks ahead, [describe [dict get $swept score]]"
        set present [refine $spec $swept]
    } else {
        say "grid: the refined candidate stays ahead"
    }
    feasibility [lrange $evaluated $mark end] $present

    say "topology: every option with the refined sizes"
    set option [topologies $spec $present]
    if {$option ne $present} {
        say "topology: [dict get $option label] ranks ahead, [describe [dict get $option score]]"
        set present [refine $spec $option]
    } else {
        set topology [dict get $present record topology]
        say "topology: tail cut [dict get $topology tail_cut], clock [dict get $topology clock] stays ahead"
    }

    say "final: the leading candidates at every table corner at [join $kowcompsizer::size::final_scales {, }]\
        of the bias, $spent candidates predicted in the search"
    set chosen [final $evaluated]
    set record [dict get $chosen record]
    dict set record origin "sized by kowcompsizer size from $path"
    set prediction [dict get $chosen prediction]
    set area [kowcompsizer::area::box $record]
    lassign [dict get $chosen score] limit_key target_key typical limit_ratios target_ratios
    say "final: [dict get $chosen label]"
    dict for {key entry} $limit_ratios {
        lassign $entry ratio where
        say [format "  limit  %-17s %.3f with its allowance at %s%s" $key $ratio $where \
            [expr {$ratio > 1 ? ", broken" : ""}]]
    }
    dict for {key entry} $target_ratios {
        lassign $entry ratio where
        say [format "  target %-17s %.2f at %s%s" $key $ratio $where [expr {$ratio > 1 ? ", missed" : ""}]]
    }
    set broken [over $limit_ratios]
    if {[llength $broken]} {
        say "final: no candidate keeps every limit with its allowance; the rows that bind are [named $broken]"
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
