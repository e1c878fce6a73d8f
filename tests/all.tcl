# Runs our tcltest files, then with --flow the build and sign-off as three more cases

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join tests runner.tcl]

# The run's own state lives in a namespace, because test files are sourced
# at global level and may use any global name.
namespace eval runner {
    variable flow 0
    variable pending_file signoff/pending
    variable files {}
    variable passed 0
    variable failed 0
    variable missed 0
    variable seen {}
    variable misses {}
}

# Command line
while {[llength $argv]} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --flow {
            set runner::flow 1
        }
        --pending {
            set argv [lassign $argv runner::pending_file]
        }
        default {
            lappend runner::files $argument
        }
    }
}
if {![llength $runner::files]} {
    set runner::files [lsort [glob -nocomplain tests/*.test]]
}

proc runner::report {name outcome {detail {}}} {
    variable passed
    variable failed
    variable missed
    variable misses
    variable seen
    lappend seen $name
    lassign [case_verdict $name $outcome $misses] verdict note
    incr [dict get {pass passed fail failed miss missed} $verdict]
    set label [dict get {pass pass fail FAIL miss miss} $verdict]
    puts [string trimright [format "%-5s %s   %s" $label $name $note]]
    foreach line $detail {
        puts "      $line"
    }
}

# Known misses
if {[catch {read_pending $runner::pending_file} result]} {
    puts "FAIL  $result"
    incr runner::failed
} else {
    set runner::misses $result
}

# Tables, figures and plots come first, because the lookup tests read the tables
if {$runner::flow} {
    puts "---- flow, tables (output in build/test/)"
    foreach {name command} {
        flow-make-lut     {make --no-print-directory lut}
        flow-make-figures {make --no-print-directory figures}
        flow-make-plot    {make --no-print-directory plot}
    } {
        lassign [command_case $command build/test/$name.out] outcome lines

        # The table build's last line gives its CPU time and process count
        if {$outcome eq "pass" && $name eq "flow-make-lut"} {
            set lines [lrange [split [string trim [read_text build/test/$name.out]] \n] end end]
        }
        runner::report $name $outcome $lines
    }
}

# Unit tests
package require tcltest
tcltest::configure -verbose e

# Test files end with cleanupTests, which must not print its own totals here
set tcltest::testSingleFile false

# Each case is counted as it runs. The wrapper calls tcltest from the test
# file's own level, so bodies still see that file's variables.
rename ::tcltest::test ::tcltest::counted_test
proc ::tcltest::test {name args} {
    variable numTests
    set failed_before $numTests(Failed)
    set skipped_before $numTests(Skipped)
    if {[catch {uplevel 1 [list ::tcltest::counted_test $name {*}$args]} message]} {
        ::runner::report $name fail [list $message]
    } elseif {$numTests(Failed) > $failed_before} {
        ::runner::report $name fail
    } elseif {$numTests(Skipped) > $skipped_before} {
        ::runner::report $name skip
    } else {
        ::runner::report $name pass
    }
}

foreach runner::file $runner::files {
    puts "---- $runner::file"
    if {[catch {uplevel #0 [list source $runner::file]} message]} {
        runner::report $runner::file fail [split $message \n]
    }
    cd $root
}

# Sizing, build, sign-off, the prediction check on its report, and the energy study
if {$runner::flow} {
    puts "---- flow (output in build/test/)"
    foreach {name command} {
        flow-make-size   {make --no-print-directory size}
        flow-make-views  {make views}
        flow-make-layout {make layout}
        flow-signoff     {signoff run signoff/comparator_800k.toml}
        flow-make-check  {make --no-print-directory check}
        flow-make-gate-step {make --no-print-directory gate-step}
        flow-make-energy-study {make --no-print-directory energy-study}
    } {
        lassign [command_case $command build/test/$name.out] outcome lines

        # The prediction check's worst errors and the sizer's verdicts go
        # into the test log
        if {$outcome eq "pass" && $name eq "flow-make-check"} {
            set lines [lsearch -all -inline [split [read_text build/test/$name.out] \n] "check prediction: worst*"]
        }
        if {$outcome eq "pass" && $name eq "flow-make-size"} {
            set lines [lsearch -all -inline -regexp [split [read_text build/test/$name.out] \n] \
                {feasibility:|of its target}]
        }
        runner::report $name $outcome $lines
    }
}

foreach name [dict keys $runner::misses] {
    if {$name ni $runner::seen} {
        puts "note  $name is listed in $runner::pending_file but did not run"
    }
}
if {$runner::missed} {
    puts "known misses, not counted: $runner::missed (listed in $runner::pending_file)"
}
puts "$runner::passed passed, $runner::failed failed"
exit [expr {$runner::failed > 0}]
