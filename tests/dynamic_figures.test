# Tests of benches/dynamic_figures.tcl on synthetic waveforms

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] cases dynamic waveform.tcl]

namespace eval dynamic_figures_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $here] benches dynamic_figures.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        dynamic_figures_test.[pid]]
    variable serial 0

    variable period 1.25e-6
    variable vdd 1.2
}

proc dynamic_figures_test::ns {args} {
    lmap value $args {expr {$value * 1e-9}}
}

proc dynamic_figures_test::make_case {{description {}}} {
    variable scratch
    variable serial
    set folder [file join $scratch case[incr serial]]
    file mkdir $folder
    set path [file join $folder dynamic.txt]
    dynamic_waveform::write $path $description
    return $path
}

# Exit code, stdout and stderr of one run of the script
proc dynamic_figures_test::run {args} {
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
    set result [list $status]
    foreach file [list $outputs $errors] {
        set channel [open $file]
        lappend result [string trimright [read $channel] \n]
        close $channel
    }
    return $result
}

proc dynamic_figures_test::figures {path} {
    lassign [run $path] status output message
    if {$status || ![regexp {^tdec_ns = (\S+)\nenergy_fj = (\S+)$} $output -> tdec energy]} {
        error "run failed ($status): $output $message"
    }
    list $tdec $energy
}

proc dynamic_figures_test::tdec {description} {
    lindex [figures [make_case $description]] 0
}

proc dynamic_figures_test::energy {description} {
    lindex [figures [make_case $description]] 1
}

# Exit code, stdout and stderr joined by | for glob matching
proc dynamic_figures_test::failure {args} {
    join [run {*}$args] |
}

proc dynamic_figures_test::near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc dynamic_figures_test::edit_line {path row body} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set index [expr {$row - 1}]
    lset lines $index [apply [list line $body] [lindex $lines $index]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc dynamic_figures_test::decision_rows {path} {
    set channel [open [file join [file dirname $path] dynamic_decisions.txt]]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $rows
}

namespace eval dynamic_figures_test {

    # Decision time

    test dynamic_figures.output.lines {two figure lines and nothing else} -body {
        lassign [run [make_case]] status output message
        list $status [regexp {^tdec_ns = [0-9.e+-]+\nenergy_fj = [0-9.e+-]+$} $output] $message
    } -result {0 1 {}}

    test dynamic_figures.tdec.slowest_first {slowest decision first} -body {
        tdec [list decisions [ns 250 249 100 120 140 130 110 90]]
    } -result 250

    test dynamic_figures.tdec.slowest_last {slowest decision last} -body {
        tdec [list decisions [ns 100 120 140 130 110 90 249 250]]
    } -result 250

    test dynamic_figures.tdec.table {slowest decision in the middle, winners alternate} -body {
        set path [make_case [list decisions [ns 100 120 130 141.5 110 90 80 70]]]
        list [figures $path] [lmap row [decision_rows $path] {lrange $row 2 4}]
    } -match glob -result {{141.5 *} {{outp 100 ok} {outn 120 ok} {outp 130 ok} {outn 141.5 ok} {outp 110 ok} {outn 90 ok} {outp 80 ok} {outn 70 ok}}}

    test dynamic_figures.tdec.warmup {warm-up conversion is not measured} -body {
        tdec [list warmup 400e-9 decisions [ns 150 100]]
    } -result 150

    test dynamic_figures.tdec.three_conversions {only the last of three conversions is measured} -body {
        tdec [list conversions 3 warmup 300e-9 decisions [ns 90 180]]
    } -result 180

    test dynamic_figures.tdec.input_sign {input sign picks the winner} -body {
        set decisions [lmap tdec [ns 100 110 120 130 140 150 160 170] {list tdec $tdec vid 1e-3}]
        set path [make_case [list decisions $decisions]]
        list [figures $path] [lsort -unique [lmap row [decision_rows $path] {lindex $row 2}]]
    } -match glob -result {{170 *} outp}

    # Time points of a run can lie a few ns apart, and a 30 ns output edge
    # crosses half supply inside a step. The slowest crossing here lies 2.7 ns
    # past a time point, so a crossing moved to either neighbour reads 99 ns
    # or 104 ns.
    test dynamic_figures.tdec.inside_step {crossing between two points of a 5 ns grid} -body {
        set decisions [lmap tdec [ns 100 101.7 98 97 96 95 94 93] {list tdec $tdec ramp 30e-9}]
        near [tdec [list step 5e-9 decisions $decisions]] 101.7
    } -result 1

    # Failed decisions

    test dynamic_figures.decision.missing {missing decision} -body {
        set path [make_case [list decisions [list 100e-9 100e-9 {rises none}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 2] 3 end]
    } -match glob -result {{625 *} {625 no output crossed half supply}}

    test dynamic_figures.decision.double {double decision} -body {
        set path [make_case [list decisions [list 100e-9 {rises both}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 1] 3 end]
    } -match glob -result {{625 *} {625 both outputs crossed half supply}}

    test dynamic_figures.decision.wrong {wrong winner} -body {
        set path [make_case [list decisions [list {rises loser}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 0] 3 end]
    } -match glob -result {{625 *} {625 wrong output crossed half supply}}

    test dynamic_figures.decision.sag_below {winner sags just below 0.9 vdd before clk falls} -body {
        set path [make_case [list decisions [list 100e-9 100e-9 100e-9 100e-9 {tdec 200e-9 sag 0.899}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 4] 3 end]
    } -match glob -result {{625 *} {625 winner fell below 0.9 vdd before clk fell}}

    test dynamic_figures.decision.sag_above {winner stays just above 0.9 vdd} -body {
        tdec [list decisions [list 100e-9 100e-9 100e-9 100e-9 {tdec 200e-9 sag 0.901}]]
    } -result 200

    test dynamic_figures.decision.loser_above {loser rises just above 0.1 vdd before clk falls} -body {
        set path [make_case [list decisions [list {tdec 200e-9 bump 0.101}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 0] 3 end]
    } -match glob -result {{625 *} {625 loser rose above 0.1 vdd before clk fell}}

    test dynamic_figures.decision.loser_below {loser stays just below 0.1 vdd} -body {
        tdec [list decisions [list {tdec 200e-9 bump 0.099}]]
    } -result 200

    test dynamic_figures.decision.top_below {winner tops out just below 0.9 vdd} -body {
        set path [make_case [list decisions [list 100e-9 {tdec 200e-9 top 0.899}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 1] 3 end]
    } -match glob -result {{625 *} {625 winner below 0.9 vdd until clk fell}}

    test dynamic_figures.decision.top_above {winner tops out just above 0.9 vdd} -body {
        tdec [list decisions [list 100e-9 {tdec 200e-9 top 0.901}]]
    } -result 200

    # The ramp reaches 0.9 vdd 0.4 ramp after the half-supply crossing, so
    # 312.25 ns and 312.75 ns put it 0.1 ns either side of clk falling.
    test dynamic_figures.decision.reach_before {winner reaches 0.9 vdd just before clk falls} -body {
        tdec [list decisions [list 100e-9 {tdec 500e-9 ramp 312.25e-9}]]
    } -result 500

    test dynamic_figures.decision.reach_after {winner reaches 0.9 vdd just after clk falls} -body {
        tdec [list decisions [list 100e-9 {tdec 500e-9 ramp 312.75e-9}]]
    } -result 625

    test dynamic_figures.decision.failed_order {failed decision outweighs a slow good one in either order} -body {
        list [tdec [list decisions [list {rises none} 600e-9]]] \
            [tdec [list decisions [list 600e-9 {rises none}]]]
    } -result {625 625}

    # The fall and rise edges take 2 ns, so 0.9 vdd and 0.1 vdd are crossed
    # 0.2 ns after the edge starts. Starting it 0.3 ns or 0.1 ns before clk
    # falls puts the crossing 0.1 ns either side of it.
    test dynamic_figures.decision.release_before {winner starts to fall just before clk falls} -body {
        set path [make_case [list decisions [list 100e-9 {tdec 200e-9 release 0.3e-9}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 1] 3 end]
    } -match glob -result {{625 *} {625 winner fell below 0.9 vdd before clk fell}}

    test dynamic_figures.decision.release_after {winner starts to fall just after clk falls} -body {
        tdec [list decisions [list 100e-9 {tdec 200e-9 release 0.1e-9}]]
    } -result 200

    test dynamic_figures.decision.glitch_before {loser starts to rise just before clk falls} -body {
        set path [make_case [list decisions [list 100e-9 {tdec 200e-9 glitch 0.3e-9}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 1] 3 end]
    } -match glob -result {{625 *} {625 loser rose above 0.1 vdd before clk fell}}

    test dynamic_figures.decision.glitch_after {loser starts to rise just after clk falls} -body {
        tdec [list decisions [list 100e-9 {tdec 200e-9 glitch 0.1e-9}]]
    } -result 200

    # With a 10 ns ramp the winner reaches 0.9 vdd 4 ns after its half-supply
    # crossing. A loser falling from 0.3 vdd there is at 0.1 vdd after 4 ns
    # when it takes 6 ns to return to 0.
    test dynamic_figures.decision.shadow_above {loser still just above 0.1 vdd when the winner reaches 0.9 vdd} -body {
        set path [make_case [list decisions [list {tdec 200e-9 ramp 10e-9 shadow {0.3 6.2e-9}}]]]
        list [figures $path] [lrange [lindex [decision_rows $path] 0] 3 end]
    } -match glob -result {{625 *} {625 loser rose above 0.1 vdd before clk fell}}

    test dynamic_figures.decision.shadow_below {loser just below 0.1 vdd when the winner reaches 0.9 vdd} -body {
        tdec [list decisions [list {tdec 200e-9 ramp 10e-9 shadow {0.3 5.8e-9}}]]
    } -result 200

    # Energy

    test dynamic_figures.energy.supply {constant supply current} -body {
        variable vdd
        variable period
        near [energy {supply 1e-6}] [expr {$vdd * 1e-6 * 9 * $period / 8 * 1e15}]
    } -result 1

    test dynamic_figures.energy.supply_sign {supply current of the wrong sign is not turned round} -body {
        variable vdd
        variable period
        near [energy {supply -1e-6}] [expr {-$vdd * 1e-6 * 9 * $period / 8 * 1e15}]
    } -result 1

    test dynamic_figures.energy.clock {clock counts only its rising-edge charge} -body {
        variable vdd
        near [energy {supply 0 clock_charge 10e-15}] [expr {9 * 10e-15 * $vdd / 8 * 1e15}]
    } -result 1

    test dynamic_figures.energy.enable {en counts only its rising-edge charge} -body {
        variable vdd
        near [energy {supply 0 enable_charge 20e-15}] [expr {20e-15 * $vdd / 8 * 1e15}]
    } -result 1

    test dynamic_figures.energy.reference {reference current} -body {
        variable vdd
        variable period
        near [energy {supply 0 reference 100e-9}] [expr {$vdd * 100e-9 * 9 * $period / 8 * 1e15}]
    } -result 1

    # With the clock late by 100 ns its high intervals straddle both window
    # edges. Cut there they add up to nine half periods, uncut to ten.
    test dynamic_figures.energy.window_cut {clock intervals are cut at the window edges} -body {
        variable vdd
        variable period
        near [energy {supply 0 clock_current 1e-6 clock_delay 100e-9 tail 200e-9}] \
            [expr {$vdd * 1e-6 * 9 * $period / 2 / 8 * 1e15}]
    } -result 1

    test dynamic_figures.energy.sum {all four parts together} -body {
        variable vdd
        variable period
        near [energy {supply 2e-6 reference 40e-9 clock_charge 10e-15 enable_charge 20e-15}] \
            [expr {($vdd * 2.04e-6 * 9 * $period + 9 * 10e-15 * $vdd + 20e-15 * $vdd) / 8 * 1e15}]
    } -result 1

    test dynamic_figures.energy.one_decision {single decision divides by one} -body {
        variable vdd
        variable period
        set path [make_case {clock 16 supply 1e-6}]
        lassign [figures $path] tdec energy
        list $tdec [near $energy [expr {$vdd * 1e-6 * 9 * $period * 1e15}]] [llength [decision_rows $path]]
    } -result {100 1 1}

    # Input checks

    test dynamic_figures.input.missing_file {missing file} -body {
        variable scratch
        failure [file join $scratch nowhere dynamic.txt]
    } -match glob -result {1||dynamic_figures: */nowhere/dynamic.txt: file not found}

    test dynamic_figures.input.missing_en {missing en column} -body {
        failure [make_case {columns {time v(clk) v(outp) v(outn) v(vid) v(vdd) i(vdd) i(vclk) i(ven) i(vmeter)}}]
    } -match glob -result {1||*/dynamic.txt: missing column v(en)}

    test dynamic_figures.input.missing_meter {missing meter column} -body {
        failure [make_case {columns {time v(clk) v(en) v(outp) v(outn) v(vid) v(vdd) i(vdd) i(vclk) i(ven)}}]
    } -match glob -result {1||*: missing column i(vmeter)}

    test dynamic_figures.input.empty {empty file} -body {
        set path [make_case]
        close [open $path w]
        failure $path
    } -match glob -result {1||*: no header line}

    test dynamic_figures.input.header_only {header without data} -body {
        set path [make_case]
        set channel [open $path]
        set header [gets $channel]
        close $channel
        set channel [open $path w]
        puts $channel $header
        close $channel
        failure $path
    } -match glob -result {1||*: no data lines}

    test dynamic_figures.input.word {word in a number column} -body {
        failure [edit_line [make_case] 100 {lreplace $line 3 3 abc}]
    } -match glob -result {1||*: line 100: expected 12 numbers}

    test dynamic_figures.input.run_together {two numbers run together} -body {
        failure [edit_line [make_case] 100 {lreplace $line 3 3 1.2.3}]
    } -match glob -result {1||*: line 100: expected 12 numbers}

    test dynamic_figures.input.short_line {line one number short} -body {
        failure [edit_line [make_case] 50 {lrange $line 0 end-1}]
    } -match glob -result {1||*: line 50: expected 12 numbers}

    test dynamic_figures.input.long_line {line one number long} -body {
        failure [edit_line [make_case] 50 {concat $line 0.0}]
    } -match glob -result {1||*: line 50: expected 12 numbers}

    test dynamic_figures.input.blank_line {blank line} -body {
        failure [edit_line [make_case] 50 {return}]
    } -match glob -result {1||*: line 50: expected 12 numbers}

    test dynamic_figures.input.nan {NaN} -body {
        failure [edit_line [make_case] 200 {lreplace $line 7 7 -nan}]
    } -match glob -result {1||*: line 200: NaN or inf}

    test dynamic_figures.input.inf {inf} -body {
        failure [edit_line [make_case] 200 {lreplace $line 3 3 inf}]
    } -match glob -result {1||*: line 200: NaN or inf}

    test dynamic_figures.input.overflow {number too large for a double} -body {
        failure [edit_line [make_case] 200 {lreplace $line 11 11 1e999}]
    } -match glob -result {1||*: line 200: number out of range}

    test dynamic_figures.input.large {large but finite number} -body {
        set path [edit_line [make_case [list decisions [ns 120]]] 200 {lreplace $line 11 11 1e+300}]
        lindex [figures $path] 0
    } -result 120

    test dynamic_figures.input.time_backwards {time goes backwards} -body {
        set path [make_case]
        set channel [open $path]
        gets $channel
        for {set row 2} {$row <= 100} {incr row} {
            set earlier [lindex [gets $channel] 0]
        }
        close $channel
        failure [edit_line $path 101 "lreplace \$line 0 0 [expr {$earlier * 0.999999}]"]
    } -match glob -result {1||*: line 101: time goes backwards}

    test dynamic_figures.input.time_repeated {repeated time is accepted} -body {
        set path [make_case [list decisions [ns 140]]]
        set channel [open $path]
        gets $channel
        for {set row 2} {$row <= 100} {incr row} {
            set earlier [lindex [gets $channel] 0]
        }
        close $channel
        lindex [figures [edit_line $path 101 "lreplace \$line 0 0 $earlier"]] 0
    } -result 140

    test dynamic_figures.input.en_falls {en low at the start gives only two en falls} -body {
        failure [make_case {en_start low}]
    } -match glob -result {1||*: fewer than three en falls (found 2)}

    test dynamic_figures.input.no_decision {no clock, no decision} -body {
        failure [make_case {clock off}]
    } -match glob -result {1||*: no decision in the window}

    test dynamic_figures.input.no_clk_fall {file ends before clk falls} -body {
        variable period
        failure [make_case [list clock_delay 100e-9 end [expr {18 * $period + 100e-9}]]]
    } -match glob -result {1||*: clk rise at 21976 ns has no following fall}

    test dynamic_figures.input.clk_fall_at_end {file ends just after clk falls} -body {
        variable period
        tdec [list clock_delay 100e-9 end [expr {18 * $period + 102e-9}] decisions [ns 130]]
    } -result 130

    test dynamic_figures.input.zero_vid {zero input at a decision} -body {
        failure [make_case {decisions {100e-9 100e-9 {vid 0}}}]
    } -match glob -result {1||*: v(vid) is exactly zero at the decision at 15626 ns}

    test dynamic_figures.input.zero_vdd {zero supply} -body {
        failure [make_case {vdd 0}]
    } -match glob -result {1||*: v(vdd) is 0.0, must be above 0}

    test dynamic_figures.input.negative_vdd {negative supply} -body {
        failure [make_case {vdd -1.2}]
    } -match glob -result {1||*: v(vdd) is -1.2, must be above 0}

    test dynamic_figures.input.small_vdd {small positive supply} -body {
        tdec [list vdd 0.01 decisions [ns 110]]
    } -result 110

    test dynamic_figures.input.vdd_moves {supply moves by 2 ppm} -body {
        failure [make_case {ripple {15e-6 2e-6}}]
    } -match glob -result {1||*: line *: v(vdd) is 1.2000024, not constant at 1.2}

    test dynamic_figures.input.vdd_steady {supply moves by 0.5 ppm} -body {
        tdec [list ripple {15e-6 0.5e-6} decisions [ns 160]]
    } -result 160

    # Invocation

    test dynamic_figures.run.signoff_dir {file taken from SIGNOFF_DIR} -setup {
        set saved [array get ::env SIGNOFF_DIR]
    } -body {
        set ::env(SIGNOFF_DIR) [file dirname [make_case [list decisions [ns 170]]]]
        lindex [run] 1
    } -cleanup {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    } -match glob -result "tdec_ns = 170\nenergy_fj = *"

    test dynamic_figures.run.no_file {neither SIGNOFF_DIR nor a file} -setup {
        set saved [array get ::env SIGNOFF_DIR]
        unset -nocomplain ::env(SIGNOFF_DIR)
    } -body {
        failure
    } -cleanup {
        array set ::env $saved
    } -result {1||dynamic_figures: SIGNOFF_DIR is not set and no file was given}

    test dynamic_figures.run.usage {two arguments} -body {
        failure a b
    } -result {1||usage: tclsh benches/dynamic_figures.tcl ?waveform file?}

    test dynamic_figures.run.stale_table {a failed run leaves no decision table} -body {
        set path [make_case]
        figures $path
        edit_line $path 60 {return}
        run $path
        file exists [file join [file dirname $path] dynamic_decisions.txt]
    } -result 0
}

file delete -force $dynamic_figures_test::scratch
cleanupTests
