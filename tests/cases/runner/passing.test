# A single passing case for the runner's own test

package require tcltest
namespace import ::tcltest::*

test passing.sum "passes" -body {expr {1 + 1}} -result 2
