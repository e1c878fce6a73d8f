# Test runner procedures

package require tcltest
namespace import ::tcltest::*

set pending tests/cases/pending
set runner_cases tests/cases/runner
set work [file join $root build test work runner]
file delete -force $work

# Pending file
test runner.pending.rows "our rows are read and sign-off rows passed over" -body {
    read_pending $pending/known
} -result {sample.fails {the sample case fails on purpose} sample.listed-passes {this sample case passes although listed}}

test runner.pending.empty "a file of comments and blank lines lists nothing" -body {
    read_pending $pending/empty
} -result {}

test runner.pending.other-keys "rows of the sign-off and bare block names are read and left out" -body {
    read_pending $pending/other-keys
} -result {sample.fails {the case is expected to fail}}

foreach name {no-reason no-key no-name} {
    test runner.pending.$name "a garbled row ($name) is an error naming its line" -body {
        read_pending $pending/$name
    } -returnCodes error -match glob -result "$pending/$name:2: garbled row*"
}

test runner.pending.twice "a case listed twice is an error" -body {
    read_pending $pending/twice
} -returnCodes error -result "$pending/twice:2: case sample.fails is listed twice"

test runner.pending.missing "a missing pending file is an error" -body {
    read_pending $pending/none
} -returnCodes error -match glob -result "*$pending/none*"

# Verdicts
set misses [read_pending $pending/known]

test runner.verdict.listed-failing "a listed case that fails is a known miss" -body {
    case_verdict sample.fails fail $misses
} -result {miss {known miss, not counted (the sample case fails on purpose)}}

test runner.verdict.listed-passing "a listed case that passes fails" -body {
    case_verdict sample.listed-passes pass $misses
} -result {fail {listed in signoff/pending but passes; remove its row}}

test runner.verdict.unlisted-failing "an unlisted case that fails fails" -body {
    case_verdict sample.other fail $misses
} -result {fail {}}

test runner.verdict.unlisted-passing "an unlisted case that passes passes" -body {
    case_verdict sample.other pass $misses
} -result {pass {}}

test runner.verdict.skipped "a skipped case fails" -body {
    case_verdict sample.other skip $misses
} -result {fail {skipped, which counts as a failure}}

# Command cases
set lines [list [info nameofexecutable] $runner_cases/lines.tcl]

test runner.command.pass "a command that exits 0 passes" -body {
    command_case [list {*}$lines 20 0] $work/pass.out
} -result {pass {}}

test runner.command.fail "a command that exits 3 fails with its last 15 lines" -body {
    lassign [command_case [list {*}$lines 20 3] $work/fail.out] outcome tail
    list $outcome [llength $tail] [lindex $tail 0] [lindex $tail end]
} -result {fail 15 {line 6} {line 20}}

test runner.command.missing "a command that cannot start fails" -body {
    lassign [command_case {no-such-command-here} $work/missing.out] outcome tail
    list $outcome [string match "*no-such-command-here*" [lindex $tail end]]
} -result {fail 1}

# Whole runner
proc run_runner {args} {
    set log [file join $::work whole.out]
    file mkdir $::work
    set status [catch {exec [info nameofexecutable] tests/all.tcl {*}$args >& $log}]
    set channel [open $log r]
    set output [string trimright [read $channel] \n]
    close $channel
    list $status $output
}

test runner.whole.known "known misses and listed passes in a whole run" -body {
    lassign [run_runner --pending $pending/known $runner_cases/sample.test] status output
    list $status \
        [regexp -line {^pass  sample\.passes$} $output] \
        [regexp -line {^miss  sample\.fails   known miss, not counted} $output] \
        [regexp -line {^FAIL  sample\.listed-passes   listed in signoff/pending but passes} $output] \
        [lindex [split $output \n] end]
} -result {1 1 1 1 {1 passed, 1 failed}}

test runner.whole.garbled "a garbled pending file fails the run and nothing is excused" -body {
    lassign [run_runner --pending $pending/no-key $runner_cases/sample.test] status output
    list $status \
        [regexp -line {^FAIL  .*no-key:2: garbled row} $output] \
        [regexp -line {^FAIL  sample\.fails$} $output] \
        [lindex [split $output \n] end]
} -result {1 1 1 {2 passed, 2 failed}}

test runner.whole.unlisted "without pending rows every failure counts" -body {
    lassign [run_runner --pending $pending/empty $runner_cases/sample.test] status output
    list $status [lindex [split $output \n] end]
} -result {1 {2 passed, 1 failed}}

test runner.whole.clean "a run without failures exits 0" -body {
    lassign [run_runner --pending $pending/empty $runner_cases/passing.test] status output
    list $status [lindex [split $output \n] end]
} -result {0 {1 passed, 0 failed}}
