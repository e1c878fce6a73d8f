# Comparator topology data

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer

namespace eval topology_test {
    namespace upvar ::kowcompsizer::topology groups groups instances instances ports ports models models
}

test topology.rows "every instance row has a name, a known group, a known device type and four nets" -body {
    set bad {}
    foreach row [split [string trim $topology_test::instances] \n] {
        lassign $row name group type
        if {[llength $row] != 7 || ![string match x* $name]
            || ![dict exists $topology_test::groups $group]
            || ![dict exists $topology_test::models $type]} {
            lappend bad $row
        }
    }
    set bad
} -result {}

test topology.names "instance names are unique" -body {
    set names [lmap {name group type drain gate source body} $topology_test::instances {set name}]
    expr {[llength $names] - [llength [lsort -unique $names]]}
} -result 0

test topology.groups "every group has at least one instance" -body {
    set used [lmap {name group type drain gate source body} $topology_test::instances {set group}]
    lmap group [dict keys $topology_test::groups] {
        if {$group in $used} continue
        set group
    }
} -result {}

test topology.pair "the pair has as many instances on each side as the record check demands units" -body {
    set sides {}
    foreach {name group type drain gate source body} $topology_test::instances {
        if {$group eq "pair"} {
            dict incr sides $gate
        }
    }
    set sides
} -result [list inp $kowcompsizer::record::pair_units inn $kowcompsizer::record::pair_units]

test topology.ports "every port is on some instance" -body {
    set nets {}
    foreach {name group type drain gate source body} $topology_test::instances {
        lappend nets $drain $gate $source $body
    }
    lmap port $topology_test::ports {
        if {$port in $nets} continue
        set port
    }
} -result {}

test topology.bodies "nfet bodies are on vss and pfet bodies on vdd" -body {
    lmap {name group type drain gate source body} $topology_test::instances {
        if {[dict get {nfet vss pfet vdd} $type] eq $body} continue
        set name
    }
} -result {}
