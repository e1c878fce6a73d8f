# Residue bench: deck generator, post script and deck on the clocked stand-in

package require tcltest
namespace import ::tcltest::*

if {![info exists root]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root tests cases dynamic waveform.tcl]
source [file join $root benches residue_deck.tcl]

namespace eval residue_test {
    variable root $::root
    variable script [file join $::root benches residue_figures.tcl]
    variable work [file join $::root build test residue]
    variable serial 0

    # Same stand-in settings as benches.test, without memory
    variable clocked {
        vos 0  memory 0  delay_p 80e-9  delay_n 80e-9  first_delay 0  win_level 1  lose_level 0
        supply_current 0  clock_cap 0  clock_resistance 10e3  bias_load 10e6
    }
}

proc residue_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc residue_test::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Generator

proc residue_test::odd {values} {
    foreach value $values {
        if {![string is entier -strict $value] || $value % 2 == 0} {
            return 0
        }
    }
    expr {[llength $values] == $residue_deck::bits}
}

proc residue_test::spelled {residues} {
    join [lmap residue $residues {expr {$residue > 0}}] ""
}

# Synthetic waveforms

# Compare periods of a number of conversions, the sample periods having no
# clk pulse as in the deck
proc residue_test::compare_periods {conversions} {
    set periods {}
    for {set p 0} {$p < 9 * $conversions} {incr p} {
        if {$p % 9} {
            lappend periods $p
        }
    }
    return $periods
}

proc residue_test::make_case {{description {}}} {
    variable work
    variable serial
    set path [file join $work [format %02d [incr serial]]_waveform residue.txt]
    file mkdir [file dirname $path]
    dynamic_waveform::write $path [dict merge [list clock [compare_periods 2]] $description]
    return $path
}

# Exit code, stdout and stderr of one run of the script, joined by |
proc residue_test::run {args} {
    variable script
    variable work
    set outputs [file join $work stdout.txt]
    set errors [file join $work stderr.txt]
    set status [catch {exec [info nameofexecutable] $script {*}$args > $outputs 2> $errors} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    join [list $status [string trimright [read_text $outputs] \n] [string trimright [read_text $errors] \n]] |
}

# decisions and wrong_decisions of a run that must succeed
proc residue_test::counts {args} {
    set result [run {*}$args]
    if {![regexp {^0\|decisions = (\d+)\nwrong_decisions = (\d+)\|$} $result -> decisions wrong]} {
        error "run failed: $result"
    }
    list $decisions $wrong
}

# Wrong rows of the decision table as {conversion decision result}
proc residue_test::wrong_rows {folder} {
    set rows {}
    foreach line [lrange [split [string trim [read_text [file join $folder residue_decisions.txt]]] \n] 1 end] {
        set result [lrange $line 5 end]
        if {$result ne "ok"} {
            lappend rows [list [lindex $line 0] [lindex $line 1] $result]
        }
    }
    return $rows
}

proc residue_test::judged {description} {
    set path [make_case $description]
    list {*}[counts $path] [wrong_rows [file dirname $path]]
}

proc residue_test::edit_line {path row body} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set index [expr {$row - 1}]
    lset lines $index [apply [list line $body] [lindex $lines $index]]
    write_text $path [join $lines \n]\n
    return $path
}

# Deck on the stand-in

proc residue_test::startup {} {
    variable root
    variable work
    set lines {
        {set num_threads=1} {set rndseed=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}
        {set ngbehavior=hsa}
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )"
    write_text [file join $work spice .spiceinit] [join $lines \n]\n
}

# Writes the deck as the sign-off does, without the kit, runs ngspice and then
# the post script from the project root with SIGNOFF_DIR set. The result is
# {decisions wrong_decisions wrong_rows}.
proc residue_test::standin {args} {
    variable root
    variable work
    variable serial
    variable clocked

    set folder [file join $work [format %02d [incr serial]]_standin]
    file mkdir $folder
    set deck "* residue on the clocked stand-in\n.param vdd=1.2\n"
    dict for {name value} [dict merge $clocked $args] {
        append deck ".param $name=$value\n"
    }
    append deck ".include cells.spice\n"
    append deck [read_text [file join $root benches residue.sp]]
    append deck ".end\n"
    write_text [file join $folder run.sp] $deck
    file copy [file join $root tests cases benches clocked.spice] [file join $folder cells.spice]

    set here [pwd]
    set ::env(SPICE_USERINIT_DIR) [file join $work spice]
    cd $folder
    try {
        set status [catch {exec ngspice -b run.sp > run.log 2>@1} message options]
    } finally {
        cd $here
        unset ::env(SPICE_USERINIT_DIR)
    }
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        error "ngspice failed: [string range [read_text [file join $folder run.log]] end-400 end]"
    }

    set ::env(SIGNOFF_DIR) $folder
    cd $root
    try {
        set result [counts]
    } finally {
        cd $here
        unset ::env(SIGNOFF_DIR)
    }
    list {*}$result [wrong_rows $folder]
}

file delete -force $residue_test::work
residue_test::startup

namespace eval residue_test {

    # residue_deck.tcl

    test residue.deck.committed {the committed deck is what the generator writes} -body {
        string equal [read_text [file join $root benches residue.sp]] [residue_deck::deck]
    } -result 1

    test residue.deck.odd {every residue of every code is an odd multiple of vfs/512} -body {
        lmap code $residue_deck::codes {
            if {[odd [residue_deck::residues [scan $code %x] $residue_deck::bits]]} continue
            set code
        }
    } -result {}

    test residue.deck.spelled {the decisions of every code spell it back, MSB first} -body {
        lmap code $residue_deck::codes {
            set value [scan $code %x]
            set bits [spelled [residue_deck::residues $value $residue_deck::bits]]
            if {$bits eq [format %0*b $residue_deck::bits $value]} continue
            list $code $bits
        }
    } -result {}

    # An integer code always leaves odd residues, so the case takes the
    # transition between codes 95 and 96, which the search meets at its third step.
    test residue.deck.zero {a search that meets a zero residue fails} -body {
        residue_deck::residues 95.5 8
    } -returnCodes error -result {residue of code 95.5 is zero at step 2}

    test residue.deck.range-high {a code past the last one fails} -body {
        residue_deck::residues 256 8
    } -returnCodes error -result {code 256 is outside 0 to 255}

    test residue.deck.range-low {a negative code fails} -body {
        residue_deck::residues -1 8
    } -returnCodes error -result {code -1 is outside 0 to 255}

    # residue_figures.tcl on synthetic waveforms. Conversion 2 starts as en
    # crosses half supply at 12501 ns.

    test residue.figures.right {every decision right} -body {
        judged {}
    } -result {16 0 {}}

    test residue.figures.wrong_output {one decision with the wrong output} -body {
        judged {conversion_decisions {2 {100e-9 100e-9 {rises loser}}}}
    } -result {16 1 {{2 3 {wrong output crossed half supply}}}}

    test residue.figures.no_output {a decision with no output crossing is wrong} -body {
        judged {conversion_decisions {1 {{rises none}}}}
    } -result {16 1 {{1 1 {no output crossed half supply}}}}

    test residue.figures.two_conversions {wrong decisions in two conversions, in either order} -body {
        set loser {100e-9 {rises loser}}
        set none {100e-9 100e-9 100e-9 100e-9 100e-9 100e-9 {rises none}}
        list [judged [list conversion_decisions [list 1 $loser 2 $none]]] \
            [judged [list conversion_decisions [list 1 $none 2 $loser]]]
    } -result {{16 2 {{1 2 {wrong output crossed half supply}} {2 7 {no output crossed half supply}}}}\
        {16 2 {{1 7 {no output crossed half supply}} {2 2 {wrong output crossed half supply}}}}}

    test residue.figures.seven {a conversion with seven decisions fails} -body {
        run [make_case [list clock [lsearch -all -inline -not [compare_periods 2] 12]]]
    } -match glob -result {1||residue_figures: */residue.txt: conversion 2 from 12501 ns has 7 decisions, not 8}

    # The extra pulse lies in the reset half of the third compare period
    test residue.figures.nine {a conversion with nine decisions fails} -body {
        run [make_case {extra_pulses {{15.1e-6 15.3e-6}}}]
    } -match glob -result {1||residue_figures: */residue.txt: conversion 2 from 12501 ns has 9 decisions, not 8}

    # Input checks

    test residue.input.missing_file {missing file} -body {
        run [file join $residue_test::work nowhere residue.txt]
    } -match glob -result {1||residue_figures: */nowhere/residue.txt: file not found}

    test residue.input.garbled {a word in a number column fails and leaves no table} -body {
        set path [make_case]
        counts $path
        edit_line $path 100 {lreplace $line 3 3 abc}
        list [run $path] [file exists [file join [file dirname $path] residue_decisions.txt]]
    } -match glob -result {{1||residue_figures: *: line 100: expected 12 numbers} 0}

    test residue.input.zero {a residue exactly zero at a decision fails} -body {
        run [make_case {conversion_decisions {2 {100e-9 {vid 0}}}}]
    } -match glob -result {1||*: the residue is exactly zero at the decision at 14376 ns}

    test residue.input.en_low {a clk pulse in the sample period of conversion 2 fails} -body {
        run [make_case [list clock [lsort -integer [linsert [compare_periods 2] 0 9]]]]
    } -match glob -result {1||*: clk rises at 11876 ns with en low}

    test residue.input.en_low_first {a clk pulse in the sample period before conversion 1 fails} -body {
        run [make_case [list clock [linsert [compare_periods 2] 0 0]]]
    } -match glob -result {1||*: clk rises at 626 ns with en low}

    test residue.input.no_clk_fall {file ends before the last clk falls} -body {
        run [make_case {end 21.975e-6}]
    } -match glob -result {1||*: clk rise at 21876 ns has no following fall}

    test residue.input.en_never_rises {no conversion} -body {
        run [make_case {conversions 0}]
    } -match glob -result {1||*: en never rises}

    # residue.sp on the clocked stand-in. Half an LSB is 2.34 mV, and memory
    # pulls each sample towards the last decision by that much.

    test residue.standin.no_memory {a comparator without memory decides every residue right} -body {
        standin
    } -result {96 0 {}}

    test residue.standin.memory_below {a memory just under half an LSB decides every residue right} -body {
        standin memory 2.2e-3
    } -result {96 0 {}}

    # The source's 100 kohm into 500 fF leaves 1.83 mV of the 2.34 mV
    # residue at the pins in the late conversions of 0xBF and 0x40, so those
    # give way first.
    test residue.standin.memory_pins {a memory just under the late conversions' 1.83 mV at the pins decides every residue right} -body {
        standin memory 1.7e-3
    } -result {96 0 {}}

    test residue.standin.memory_late {a memory just over 1.83 mV gets the small residue of the late 0xBF and 0x40 wrong} -body {
        set result [standin memory 1.95e-3]
        list [lindex $result 0] [lindex $result 1] [lmap row [lindex $result 2] {lrange $row 0 1}]
    } -result {96 2 {{7 2} {8 2}}}

    test residue.standin.memory_above {a memory just over half an LSB gets the small residue of every conversion wrong} -body {
        set result [standin memory 2.5e-3]
        list [lindex $result 0] [lindex $result 1] [lmap row [lindex $result 2] {lrange $row 0 1}]
    } -result {96 12 {{1 2} {2 2} {3 3} {4 3} {5 4} {6 4} {7 2} {8 2} {9 3} {10 3} {11 4} {12 4}}}
}

cleanupTests
