# Tests of doc/solver/compare.tcl on hand-written run folders and a stand-in signoff

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] doc solver compare.tcl]

namespace eval solver_compare_test {
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        solver_compare_test.[pid]]
    variable serial 0
}

proc solver_compare_test::folder {file text} {
    variable scratch
    variable serial
    set folder [file join $scratch case[incr serial]]
    compare::write_text [file join $folder $file] $text
    return $folder
}

proc solver_compare_test::figures {text {names {tdec_ns energy_fj}}} {
    compare::run_figures [folder post.log $text] post.log $names
}

# signoff stand-in that prints text and exits with status
proc solver_compare_test::simulate {status text} {
    variable scratch
    variable serial
    set bin [file join $scratch bin[incr serial]]
    compare::write_text [file join $bin signoff] "#!/bin/sh\necho '$text'\nexit $status\n"
    file attributes [file join $bin signoff] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        compare::simulate config.toml dynamic [file join $bin out] {--corner tt}
    } finally {
        set ::env(PATH) $path
    }
}

namespace eval solver_compare_test {

    # Figures of a run folder

    test solver_compare.figures.read {both figures read back} -body {
        figures "tdec_ns = 66.0849\nenergy_fj = 157.554\n"
    } -result {tdec_ns 66.0849 energy_fj 157.554}

    test solver_compare.figures.missing {a figure that is not printed fails} -body {
        figures "tdec_ns = 66.0849\n"
    } -returnCodes error -match glob -result {*post.log: energy_fj not printed}

    test solver_compare.figures.error_line {a missing figure names the log's error} -body {
        figures "doAnalyses: timestep too small\n"
    } -returnCodes error -match glob -result {*tdec_ns not printed: doAnalyses: timestep too small}

    test solver_compare.figures.nan {a figure printed as nan fails} -body {
        figures "tdec_ns = nan\nenergy_fj = 157.554\n"
    } -returnCodes error -match glob -result {*tdec_ns printed as nan}

    test solver_compare.figures.garbled {a garbled number fails} -body {
        figures "tdec_ns = 66.08.49\nenergy_fj = 157.554\n"
    } -returnCodes error -match glob -result {*tdec_ns printed as 66.08.49}

    test solver_compare.figures.twice {a figure printed twice fails} -body {
        figures "tdec_ns = 66\nenergy_fj = 157\ntdec_ns = 67\n"
    } -returnCodes error -match glob -result {*tdec_ns printed twice}

    test solver_compare.figures.no_file {a run folder without its log fails} -body {
        compare::run_figures [folder other.log ""] post.log tdec_ns
    } -returnCodes error -match glob -result {*post.log not found}

    # Run folders

    test solver_compare.points.dynamic {two bias points at each corner} -body {
        compare::points dynamic {tt sf_cold} 0
    } -result {{tt ibias_scale=0.8} tt_ibias_scale_0.8 {tt ibias_scale=1.2} tt_ibias_scale_1.2 {sf_cold ibias_scale=0.8} sf_cold_ibias_scale_0.8 {sf_cold ibias_scale=1.2} sf_cold_ibias_scale_1.2}

    test solver_compare.points.samples {one folder per sample} -body {
        compare::points offset tt 2
    } -result {{tt sample 1} tt_sample_1 {tt sample 2} tt_sample_2}

    test solver_compare.collect.missing_folder {a corner without its run folder fails} -body {
        set out [folder spec/offset/tt/run.log "vos_mv = 0.45\n"]
        compare::collect $out offset {tt sf_cold} 0
    } -returnCodes error -match glob -result {*spec/offset/sf_cold/run.log not found}

    # Old configuration

    test solver_compare.config.redirect {decks and the post script point at the old benches} -body {
        compare::old_config "deck = \"benches/dynamic.sp\"\npost = \"tclsh benches/dynamic_figures.tcl\"\n" build/old
    } -result "deck = \"build/old/dynamic.sp\"\npost = \"tclsh build/old/dynamic_figures.tcl\"\n"

    test solver_compare.config.no_deck {a configuration without decks under benches fails} -body {
        compare::old_config "deck = \"decks/dynamic.sp\"\n" build/old
    } -returnCodes error -result {no deck under benches/ in the configuration}

    # Table

    foreach {label old new result} {
        slower 66.0 66.5 {+0.500 ns (+0.76 %)}
        faster 66.5 66.0 {-0.500 ns (-0.75 %)}
    } {
        test solver_compare.difference.$label "difference of decision time, $label" -body {
            compare::difference tdec_ns $old $new
        } -result $result
    }

    test solver_compare.table.unequal {old and new runs with different figures fail} -body {
        compare::figure_table {{dynamic {tt ibias_scale=0.8} tdec_ns 66}} {{dynamic {tt ibias_scale=1.2} tdec_ns 66}}
    } -returnCodes error -match glob -result {old and new runs differ*}

    test solver_compare.table.count {old and new runs with different counts fail} -body {
        compare::figure_table {{offset {tt sample 1} vos_mv 0.45}} {}
    } -returnCodes error -result {old runs gave 1 figures, new runs 0}

    # signoff sim

    test solver_compare.simulate.missed_row {a missed row (exit 1) is a finished run} -body {
        string is double -strict [simulate 1 "row energy, missed: 221.163 fJ (at most 200)"]
    } -result 1

    test solver_compare.simulate.no_value {a run that gave no value fails} -body {
        simulate 1 "row decision_time, not measured: 1 of 2 runs gave no value"
    } -returnCodes error -match glob -result {*not measured*}

    test solver_compare.simulate.config_error {a configuration error (exit 2) fails} -body {
        simulate 2 "SIGNOFF ERROR: bad deck"
    } -returnCodes error -match glob -result {signoff sim dynamic --corner tt failed: SIGNOFF ERROR: bad deck}

    file delete -force $scratch
}

cleanupTests
