# Comparator topology data, for every combination of the options

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer

namespace eval topology_test {
    namespace upvar ::kowcompsizer::topology groups groups ports ports models models
    variable topologies {}
    foreach cut {nor latch} {
        foreach clock {cell controller} {
            lappend topologies [dict create tail_cut $cut clock $clock]
        }
    }
}

# Names of the topologies for which a script gives a non-empty result
proc topology_test::each {arguments script} {
    variable topologies
    set bad {}
    foreach topology $topologies {
        set instances [kowcompsizer::topology::instances_of $topology]
        set found [apply [list $arguments $script] $instances $topology]
        if {[llength $found]} {
            lappend bad $topology $found
        }
    }
    return $bad
}

test topology.rows "every instance row has a name, a known group, a known device type and four nets" -body {
    topology_test::each {instances topology} {
        if {[llength $instances] % 7} {
            return "[llength $instances] words"
        }
        lmap {name group type drain gate source body} $instances {
            if {[string match x* $name] && [dict exists $topology_test::groups $group]
                && [dict exists $topology_test::models $type]} continue
            set name
        }
    }
} -result {}

test topology.names "instance names are unique" -body {
    topology_test::each {instances topology} {
        set names [lmap {name group type drain gate source body} $instances {set name}]
        expr {[llength $names] == [llength [lsort -unique $names]] ? "" : "repeated"}
    }
} -result {}

test topology.groups "every group of a topology has an instance in it" -body {
    topology_test::each {instances topology} {
        set used [lmap {name group type drain gate source body} $instances {set group}]
        lmap group [dict keys [kowcompsizer::topology::groups_of $topology]] {
            if {$group in $used} continue
            set group
        }
    }
} -result {}

test topology.pair "the pair has as many instances on each side as the record check demands units" -body {
    topology_test::each {instances topology} {
        set sides {}
        foreach {name group type drain gate source body} $instances {
            if {$group eq "pair"} {
                dict incr sides $gate
            }
        }
        expr {$sides eq [list inp $kowcompsizer::record::pair_units inn $kowcompsizer::record::pair_units]
            ? "" : $sides}
    }
} -result {}

test topology.ports "every port is on some instance" -body {
    topology_test::each {instances topology} {
        set nets {}
        foreach {name group type drain gate source body} $instances {
            lappend nets $drain $gate $source $body
        }
        lmap port $topology_test::ports {
            if {$port in $nets} continue
            set port
        }
    }
} -result {}

test topology.bodies "nfet bodies are on vss and pfet bodies on vdd" -body {
    topology_test::each {instances topology} {
        lmap {name group type drain gate source body} $instances {
            if {[dict get {nfet vss pfet vdd} $type] eq $body} continue
            set name
        }
    }
} -result {}

test topology.first-cut "the default instance list is the first cut's" -body {
    expr {$kowcompsizer::topology::instances eq
        [kowcompsizer::topology::instances_of {tail_cut nor clock cell}]}
} -result 1

test topology.latch-cut-symmetry "each latch node gates one upper and one lower device of the cut" -body {
    set gates {}
    foreach {name group type drain gate source body} \
            [kowcompsizer::topology::instances_of {tail_cut latch clock controller}] {
        if {$group eq "switch_cut"} {
            dict lappend gates $gate [expr {$drain eq "tail_a" ? "upper" : "lower"}]
        }
    }
    dict map {net places} $gates {lsort $places}
} -result {lp {lower upper} ln {lower upper}}

test topology.controller-clock "with the controller's clock, clk drives the reset pfets, the equaliser and the clock switch" -body {
    set gated {}
    foreach {name group type drain gate source body} \
            [kowcompsizer::topology::instances_of {tail_cut latch clock controller}] {
        if {$gate eq "clk"} {
            lappend gated $name
        }
        if {$gate in {rst rst_b go}} {
            lappend gated "$name on $gate"
        }
    }
    set gated
} -result {xsw_clk xreset_lp xreset_ln xequalize}

test topology.unknown-option "an unknown option value fails, naming it" -body {
    list [catch {kowcompsizer::topology::instances_of {tail_cut nokit clock cell}} message] $message
} -result {1 {topology.tail_cut is "nokit", not one of nor, latch}}

test topology.missing-option "a topology without its clock option fails" -body {
    list [catch {kowcompsizer::topology::instances_of {tail_cut latch}} message] $message
} -result {1 {topology.clock is missing}}
