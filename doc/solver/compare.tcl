#!/usr/bin/env tclsh
# Sign-off figures on the decks of an older commit against the current decks

namespace eval compare {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage "usage: tclsh doc/solver/compare.tcl ?--old COMMIT? ?--out FILE? ?CORNER ...?"
    variable config signoff/comparator_800k.toml
    variable work build/solver
    variable out build/solver/compare.md
    variable jobs 2

    # Last commit with the Sparse solver and a 2 ns step limit in the decks
    variable old_commit 7c5f2d8
    variable corners {tt sf_cold}

    # The idle row's own corners, and the bias points of the dynamic rows
    variable idle_corners {sf_hot ff_hot}
    variable scales {0.8 1.2}
    variable samples 10

    variable bench_files {dynamic.sp idle.sp offset.sp powerdown.sp dynamic_figures.tcl}
    variable figures {
        dynamic {post.log {tdec_ns energy_fj}}
        idle {post.log {tdec_ns}}
        offset {run.log {vos_mv}}
        powerdown {run.log {idd_na ibias_pin_v}}
    }
    variable formats {
        tdec_ns {%.3f ns}  energy_fj {%.2f fJ}  vos_mv {%.4f mV}
        idd_na {%.4g nA}  ibias_pin_v {%.4g V}
    }
}

proc compare::fail {message} {
    return -code error -errorcode {COMPARE PROBLEM} $message
}

proc compare::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc compare::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Old benches and a configuration that runs them

proc compare::old_benches {commit folder} {
    variable bench_files
    file delete -force $folder
    file mkdir $folder
    foreach name $bench_files {
        if {[catch {exec git show $commit:benches/$name} text]} {
            fail "benches/$name not found at $commit: $text"
        }
        write_text [file join $folder $name] $text\n
    }
}

proc compare::old_config {text folder} {
    set decks [regsub -all -line {^(deck\s*=\s*")benches/} $text "\\1$folder/" text]
    set posts [regsub -all -line {^(post\s*=\s*"tclsh )benches/} $text "\\1$folder/" text]
    if {!$decks} {
        fail "no deck under benches/ in the configuration"
    }
    if {[regexp -line {^(deck|post)\s*=.*"(tclsh )?benches/} $text line]} {
        fail "not redirected to the old benches: $line"
    }
    return $text
}

# Runs

# One signoff sim command. Its exit status is 1 when a row is missed, which
# the energy row is at some corners, so only 0 and 1 are taken and the figures
# are read from the run folders.
proc compare::simulate {config bench out extra} {
    variable jobs
    file delete -force $out
    file mkdir [file dirname $out]
    set times $out.time
    set log $out.log
    set status [catch {
        exec /usr/bin/time -f "%U %S" -o $times signoff sim $config $bench -j $jobs --out $out {*}$extra > $log 2>@1
    } message details]
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] > 1} {
            fail "signoff sim $bench $extra failed: [string trim [read_text $log]]"
        }
    }
    set text [read_text $log]
    if {[regexp -line {^.*(gave no value|not measured|Error).*$} $text line]} {
        fail "signoff sim $bench $extra: $line"
    }
    if {![regexp {^([0-9.]+) ([0-9.]+)\s*$} [lindex [split [string trim [read_text $times]] \n] end] -> user system]} {
        fail "no CPU time in $times"
    }
    expr {$user + $system}
}

# Figures printed by one run folder as a dict. Every name must be printed
# once as a finite number.
proc compare::run_figures {folder file names} {
    set path [file join $folder $file]
    if {![file isfile $path]} {
        fail "$path not found"
    }
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                fail "$path: $name printed twice"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$path: $name printed as $value"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            set errors [lsearch -all -inline -regexp [split [read_text $path] \n] {(?i)error|too small}]
            fail "$path: $name not printed[expr {[llength $errors] ? ": [join $errors { | }]" : ""}]"
        }
    }
    return $found
}

# Expected run folders of one command, as point labels and folder names
proc compare::points {bench corners samples} {
    variable scales
    set points {}
    if {$bench in {dynamic idle}} {
        foreach corner $corners {
            foreach scale $scales {
                lappend points "$corner ibias_scale=$scale" ${corner}_ibias_scale_$scale
            }
        }
    } elseif {$samples > 0} {
        foreach corner $corners {
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend points "$corner sample $sample" ${corner}_sample_$sample
            }
        }
    } else {
        foreach corner $corners {
            lappend points $corner $corner
        }
    }
    return $points
}

# Figures of one command as a list of {bench point name value}
proc compare::collect {out bench corners samples} {
    variable figures
    lassign [dict get $figures $bench] file names
    set rows {}
    foreach {point folder} [points $bench $corners $samples] {
        set found [run_figures [file join $out spec $bench $folder] $file $names]
        foreach name $names {
            lappend rows [list $bench $point $name [dict get $found $name]]
        }
    }
    return $rows
}

# Table

proc compare::value {name value} {
    variable formats
    lassign [dict get $formats $name] format unit
    return "[format $format $value] $unit"
}

proc compare::difference {name old new} {
    variable formats
    lassign [dict get $formats $name] format unit
    set text "[format %+[string range $format 1 end] [expr {$new - $old}]] $unit"
    if {$name in {tdec_ns energy_fj} && $old != 0} {
        append text [format " (%+.2f %%)" [expr {100.0 * ($new - $old) / $old}]]
    }
    return $text
}

proc compare::figure_table {old_rows new_rows} {
    if {[llength $old_rows] != [llength $new_rows]} {
        fail "old runs gave [llength $old_rows] figures, new runs [llength $new_rows]"
    }
    set table "| Bench | Point | Figure | Old | New | New - old |\n|---|---|---|---|---|---|\n"
    foreach old $old_rows new $new_rows {
        lassign $old bench point name old_value
        if {[lrange $new 0 2] ne [lrange $old 0 2]} {
            fail "old and new runs differ: $old against $new"
        }
        set new_value [lindex $new 3]
        append table "| $bench | $point | $name | [value $name $old_value] | [value $name $new_value]\
            | [difference $name $old_value $new_value] |\n"
    }
    return $table
}

proc compare::cpu_table {commands} {
    set table "| signoff sim | ngspice runs | CPU old | CPU new | Old / new |\n|---|---|---|---|---|\n"
    foreach command $commands {
        lassign $command label runs old new
        append table [format "| %s | %d | %.1f s | %.1f s | %.2f |\n" $label $runs $old $new [expr {$old / $new}]]
    }
    return $table
}

# Main

proc compare::main {arguments} {
    variable root
    variable usage
    variable config
    variable work
    variable out
    variable old_commit
    variable corners
    variable idle_corners
    variable samples
    variable jobs

    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            --old {
                set arguments [lassign $arguments old_commit]
            }
            --out {
                set arguments [lassign $arguments out]
            }
            -* {
                fail $usage
            }
            default {
                lappend given $argument
            }
        }
    }
    if {[llength $given]} {
        set corners $given
    }
    if {$old_commit eq "" || $out eq ""} {
        fail $usage
    }

    cd $root
    set old_folder $work/old/benches
    old_benches $old_commit $old_folder
    set old_config $work/old/comparator_800k.toml
    write_text $old_config [old_config [read_text $config] $old_folder]

    set commands [list \
        [list dynamic $corners 0 "--corner [join $corners ,]"] \
        [list idle $idle_corners 0 "--corner [join $idle_corners ,]"] \
        [list offset $corners 0 "--corner [join $corners ,] --samples 0"] \
        [list offset tt $samples "--corner tt --samples $samples"]]
    set powerdown_same [expr {[read_text $old_folder/powerdown.sp] eq [read_text benches/powerdown.sp]}]
    if {!$powerdown_same} {
        lappend commands [list powerdown {} 0 {}]
    }

    set rows [dict create old {} new {}]
    set cpu {}
    set serial 0
    foreach command $commands {
        lassign $command bench where count options
        incr serial
        set times {}
        foreach variant {old new} deck_config [list $old_config $config] {
            set run_out $work/runs/$variant/[format %02d $serial]_$bench
            puts stderr "compare: $variant $bench $options"
            lappend times [simulate $deck_config $bench $run_out $options]
            if {$bench eq "powerdown"} {
                set where [lsort [lmap folder [glob -nocomplain -directory $run_out/spec/powerdown -type d *] {file tail $folder}]]
                if {![llength $where]} {
                    fail "powerdown gave no run folder"
                }
            }
            dict lappend rows $variant {*}[collect $run_out $bench $where $count]
        }
        set runs [expr {[llength [points $bench $where $count]] / 2}]
        lappend cpu [list [string trim "$bench $options"] $runs {*}$times]
    }

    set revision [string trim [exec git describe --always --dirty]]
    set text "# Old decks against new\n\n"
    append text "Generated by doc/solver/compare.tcl. Old decks from commit $old_commit, new decks from $revision.\
        Every run is `signoff sim $config BENCH -j $jobs` with the options in the last table, on the extracted cell.\n\n"
    append text [figure_table [dict get $rows old] [dict get $rows new]]
    if {$powerdown_same} {
        append text "\nThe powerdown deck is the same in both, so it was not run.\n"
    }
    append text "\nCPU is user plus system time of the whole command, extraction included.\n\n"
    append text [cpu_table $cpu]
    write_text $out $text
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message options]} {
        if {[dict get $options -errorcode] eq {COMPARE PROBLEM}} {
            puts stderr "compare: $message"
        } else {
            puts stderr "compare: [dict get $options -errorinfo]"
        }
        exit 1
    }
}
