# Tests of doc/startup/gate_step.tcl on synthetic run folders

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] cases gate_step run.tcl]

namespace eval gate_step_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $here] doc startup gate_step.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        gate_step_test.[pid]]
    variable serial 0
}

proc gate_step_test::new_folder {} {
    variable scratch
    variable serial
    set folder [file join $scratch case[incr serial]]
    file mkdir $folder
    return $folder
}

# A run folder under parent as the sign-off names it
proc gate_step_test::make_run {parent corner scale {description {}} {bench dynamic}} {
    gate_step_case::write [file join $parent $bench ${corner}_ibias_scale_$scale] $description
}

proc gate_step_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc gate_step_test::edit_line {path row body} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set index [expr {$row - 1}]
    lset lines $index [apply [list line $body] [lindex $lines $index]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Exit code, stdout and stderr of one run of the script
proc gate_step_test::run {args} {
    variable script
    variable scratch
    file mkdir $scratch
    set outputs [file join $scratch stdout.txt]
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $script {*}$args > $outputs 2> $errors} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    list $status [string trimright [read_text $outputs] \n] [string trimright [read_text $errors] \n]
}

# The markdown file of a run that must pass
proc gate_step_test::table {args} {
    set out [file join [new_folder] gate_step.md]
    lassign [run --out $out {*}$args] status output message
    if {$status} {
        error "run failed ($status): $message"
    }
    read_text $out
}

# Table rows whose first cell is bench, as lists of cells
proc gate_step_test::rows {text bench} {
    set rows {}
    foreach line [split $text \n] {
        if {[string match "| $bench |*" $line]} {
            lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $rows
}

# Exit code, stdout and stderr joined by | for glob matching
proc gate_step_test::failure {args} {
    join [run --out [file join [new_folder] gate_step.md] {*}$args] |
}

namespace eval gate_step_test {

    # Figures

    test gate_step.summary {gate at en rise, first decision and largest step} -body {
        set parent [new_folder]
        make_run $parent tt 0.8
        lindex [rows [table $parent] dynamic] 0
    } -result {dynamic tt 0.8 300.00 75.0 ok +40.000}

    test gate_step.edges {gate before and after each evaluate edge} -body {
        set parent [new_folder]
        make_run $parent tt 0.8 {steps {0.04 0.03 0.02 0.01 -0.01 -0.02 -0.03 0.005}}
        lmap row [lrange [rows [table $parent] dynamic] 1 end] {lrange $row 3 end}
    } -result {{1 13126.0 298.00 338.00 +40.000} {2 14376.0 298.00 328.00 +30.000}\
        {3 15626.0 298.00 318.00 +20.000} {4 16876.0 298.00 308.00 +10.000}\
        {5 18126.0 298.00 288.00 -10.000} {6 19376.0 298.00 278.00 -20.000}\
        {7 20626.0 298.00 268.00 -30.000} {8 21876.0 298.00 303.00 +5.000}}

    test gate_step.largest_first {largest step on the first edge} -body {
        set parent [new_folder]
        make_run $parent tt 0.8 {steps {-0.05 0.04 0.01 0.01 0.01 0.01 0.01 0.01}}
        lindex [rows [table $parent] dynamic] 0 end
    } -result -50.000

    test gate_step.largest_last {largest step on the last edge} -body {
        set parent [new_folder]
        make_run $parent tt 0.8 {steps {0.04 0.01 0.01 0.01 0.01 0.01 0.01 -0.05}}
        lindex [rows [table $parent] dynamic] 0 end
    } -result -50.000

    test gate_step.failed_decision {a failed first decision keeps its reason} -body {
        set parent [new_folder]
        make_run $parent ss_cold 1.2 {decisions {{625 {no output crossed half supply}} 60 60 60 60 60 60 60}}
        lrange [lindex [rows [table $parent] dynamic] 0] 4 5
    } -result {625.0 {no output crossed half supply}}

    # Runs

    test gate_step.order {two corners in either order give the same table} -body {
        set parent [new_folder]
        set tt [make_run $parent tt 0.8 {gate 0.33}]
        set hot [make_run $parent ff_hot 0.8 {gate 0.26 steps {0.045 0.042 0.042 0.042 0.042 0.042 0.042 0.042}}]
        set forward [table $tt $hot]
        set backward [table $hot $tt]
        list [expr {$forward eq $backward}] [lmap row [lrange [rows $forward dynamic] 0 1] {lrange $row 1 3}]
    } -result {1 {{ff_hot 0.8 260.00} {tt 0.8 330.00}}}

    test gate_step.search {a parent folder is searched for runs} -body {
        set parent [new_folder]
        set first [make_run $parent tt 0.8]
        set second [make_run $parent tt 1.2 {gate 0.35}]
        set third [make_run $parent sf_hot 0.8 {} idle]
        string equal [table $parent] [table $third $second $first]
    } -result 1

    test gate_step.stdout {the table is printed as well} -body {
        set parent [new_folder]
        make_run $parent tt 0.8
        set out [file join [new_folder] gate_step.md]
        lassign [run --out $out $parent] status output message
        list $status [string equal $output "[string trimright [read_text $out] \n]\ngate_step: wrote $out"] $message
    } -result {0 1 {}}

    # Input checks

    test gate_step.input.missing_waveforms {run folder without dynamic.txt} -body {
        set run [make_run [new_folder] tt 0.8]
        file delete [file join $run dynamic.txt]
        failure $run
    } -match glob -result {1||gate_step: */tt_ibias_scale_0.8/dynamic.txt: file not found}

    test gate_step.input.missing_decisions {run folder without the decision table} -body {
        set run [make_run [new_folder] tt 0.8]
        file delete [file join $run dynamic_decisions.txt]
        failure $run
    } -match glob -result {1||gate_step: */tt_ibias_scale_0.8/dynamic_decisions.txt: file not found}

    test gate_step.input.missing_in_search {a run without dynamic.txt fails a search} -body {
        set parent [new_folder]
        make_run $parent tt 0.8
        file delete [file join [make_run $parent tt 1.2] dynamic.txt]
        failure $parent
    } -match glob -result {1||gate_step: */tt_ibias_scale_1.2/dynamic.txt: file not found}

    test gate_step.input.missing_column {no v(ibias) column} -body {
        failure [make_run [new_folder] tt 0.8 {columns {time v(clk) v(en) v(vdd)}}]
    } -match glob -result {1||gate_step: */dynamic.txt: missing column v(ibias)}

    test gate_step.input.garbled_line {word in a number column} -body {
        set run [make_run [new_folder] tt 0.8]
        edit_line [file join $run dynamic.txt] 40 {lreplace $line 4 4 abc}
        failure $run
    } -match glob -result {1||gate_step: */dynamic.txt: line 40: expected 5 numbers}

    test gate_step.input.garbled_decision {garbled row of the decision table} -body {
        set run [make_run [new_folder] tt 0.8]
        edit_line [file join $run dynamic_decisions.txt] 3 {lreplace $line 3 3 fast}
        failure $run
    } -match glob -result {1||gate_step: */dynamic_decisions.txt: line 3: expected a decision, t0_ns, winner, tdec_ns and result}

    test gate_step.input.decision_header {decision table without its header} -body {
        set run [make_run [new_folder] tt 0.8 {table "1  13126  outp  75  ok\n"}]
        failure $run
    } -match glob -result {1||gate_step: */dynamic_decisions.txt: line 1: expected the header decision t0_ns winner tdec_ns result}

    test gate_step.input.stale_decisions {decision table of another run} -body {
        set table "decision  t0_ns  winner  tdec_ns  result\n1  14376  outp  75  ok\n"
        failure [make_run [new_folder] tt 0.8 [list table $table]]
    } -match glob -result {1||gate_step: */dynamic_decisions.txt: first decision at 14376 ns, but the first evaluate edge of */dynamic.txt is at 13126 ns}

    test gate_step.input.en_falls {en low at the start gives only two en falls} -body {
        failure [make_run [new_folder] tt 0.8 {en_start low}]
    } -match glob -result {1||gate_step: */dynamic.txt: fewer than three en falls (found 2)}

    test gate_step.input.twice {the same corner and bias twice} -body {
        set first [make_run [new_folder] tt 0.8]
        set second [make_run [new_folder] tt 0.8]
        failure $first $second
    } -match glob -result {1||gate_step: two runs of dynamic at tt and ibias_scale 0.8: */case*/dynamic/tt_ibias_scale_0.8 and */case*/dynamic/tt_ibias_scale_0.8}

    test gate_step.input.folder_name {run folder not named after corner and bias} -body {
        set run [make_run [new_folder] tt 0.8]
        set moved [file join [file dirname $run] tt]
        file rename $run $moved
        failure $moved
    } -match glob -result {1||gate_step: */dynamic/tt: folder name is not CORNER_ibias_scale_SCALE}

    test gate_step.input.no_folder {folder that does not exist} -body {
        variable scratch
        failure [file join $scratch nowhere]
    } -match glob -result {1||gate_step: */nowhere: no such folder}

    test gate_step.input.no_runs {folder with no run below it} -body {
        set parent [new_folder]
        file mkdir [file join $parent spec dynamic]
        failure $parent
    } -match glob -result {1||gate_step: */case*: no run folder in or below it}

    test gate_step.input.usage {no folder given} -body {
        join [run] |
    } -result {2||usage: tclsh doc/startup/gate_step.tcl [--out FILE] FOLDER ?FOLDER ...?}

    test gate_step.input.old_table {a failed run leaves no table behind} -body {
        set parent [new_folder]
        set run [make_run $parent tt 0.8]
        set out [file join [new_folder] gate_step.md]
        run --out $out $parent
        file delete [file join $run dynamic.txt]
        lassign [run --out $out $parent] status
        list $status [file exists $out]
    } -result {1 0}
}

file delete -force $gate_step_test::scratch
cleanupTests
