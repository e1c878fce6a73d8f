# Cases for the runner's own test

package require tcltest
namespace import ::tcltest::*

test sample.passes "passes and is not listed" -body {expr {1 + 1}} -result 2
test sample.fails "fails and is listed" -body {expr {1 + 1}} -result 3
test sample.listed-passes "passes although listed" -body {expr {1 + 1}} -result 2
