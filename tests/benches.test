# Bench decks on behavioural stand-ins of comparator_800k

package require tcltest
namespace import ::tcltest::*
package require json

if {![info exists root]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}

namespace eval benches_test {
    variable root $::root
    variable cases [file join $::root tests cases benches]
    variable work [file join $::root build test benches]
    variable serial 0

    # Stand-in settings, overridden case by case
    variable clocked {
        vos 0  memory 0  delay_p 80e-9  delay_n 80e-9  first_delay 0  win_level 1  lose_level 0
        supply_current 0  clock_cap 0  clock_resistance 10e3  bias_load 10e6
    }
    variable static {
        supply_resistance 1e18  bias_upper 1e18  bias_lower 1e18  bias_push 0
    }

    variable vdd 1.2

    # Last step of the offset search and the end of its range, in mV
    variable last_step 0.05
    variable range_end 12.75
}

proc benches_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc benches_test::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Bench parameters and limits

proc benches_test::bench_parameters {} {
    variable root
    set parameters {}
    set text [read_text [file join $root design comparator_800k bench.param]]
    foreach {-> name value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)} $text] {
        dict set parameters $name $value
    }
    return $parameters
}

proc benches_test::limit {spec bound} {
    variable root
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    set limits [json::json2dict [exec python3 -c $script [file join $root signoff comparator_800k.limits.toml]]]
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq $spec} {
            return [dict get $row $bound]
        }
    }
    error "no spec row $spec"
}

# Start-up files

proc benches_test::startup {name lines} {
    variable work
    write_text [file join $work $name .spiceinit] [join $lines \n]\n
}

proc benches_test::startup_files {} {
    variable root
    set common {
        {set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}
    }
    startup spice [linsert $common end "setcs sourcepath = ( \$sourcepath '$root' )"]
    startup spice_no_sourcepath $common
}

# Runs

# Writes the deck as the sign-off does, without the kit, and runs ngspice in a
# fresh folder. A run that exits with an error raises it with the log's tail.
proc benches_test::simulate {bench standin settings {startup spice}} {
    variable root
    variable cases
    variable work
    variable serial

    set folder [file join $work [format %02d [incr serial]]_$bench]
    file mkdir $folder
    set deck "* $bench on the $standin stand-in\n.param vdd=1.2\n"
    dict for {name value} $settings {
        append deck ".param $name=$value\n"
    }
    append deck ".include cells.spice\n"
    append deck [read_text [file join $root benches $bench.sp]]
    append deck ".end\n"
    write_text [file join $folder run.sp] $deck
    file copy [file join $cases $standin.spice] [file join $folder cells.spice]

    set here [pwd]
    set ::env(SPICE_USERINIT_DIR) [file join $work $startup]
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
        error "ngspice failed on $bench: [log_tail [file join $folder run.log]]"
    }
    return $folder
}

# Error lines of a log, or its last lines when it names no error
proc benches_test::log_tail {path} {
    set lines [split [string trim [read_text $path]] \n]
    set errors [lsearch -all -inline -regexp $lines {(?i)error|undefined|could not|too many|cannot}]
    if {![llength $errors]} {
        set errors [lrange $lines end-4 end]
    }
    join $errors " | "
}

# Printed figures of one log as a dict
proc benches_test::printed {path} {
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc benches_test::figure {path name} {
    set figures [printed $path]
    if {![dict exists $figures $name]} {
        error "$name not printed: [log_tail $path]"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name printed as $value"
    }
    return $value
}

proc benches_test::offset {args} {
    variable clocked
    set folder [simulate offset clocked [dict merge $clocked $args]]
    figure [file join $folder run.log] vos_mv
}

proc benches_test::powerdown {args} {
    variable static
    set folder [simulate powerdown static [dict merge $static $args]]
    set log [file join $folder run.log]
    dict create idd_na [figure $log idd_na] ibias_pin_v [figure $log ibias_pin_v]
}

proc benches_test::dynamic {args} {
    variable clocked
    figures [simulate dynamic clocked [dict merge {ibias_scale 1} $clocked $args]]
}

# The figures script runs from the project root with SIGNOFF_DIR set, as the
# sign-off runs it.
proc benches_test::figures {folder} {
    variable root
    set log [file join $folder post.log]
    set here [pwd]
    set ::env(SIGNOFF_DIR) $folder
    cd $root
    try {
        set status [catch {
            exec [info nameofexecutable] benches/dynamic_figures.tcl > $log 2>@1
        } message options]
    } finally {
        cd $here
        unset ::env(SIGNOFF_DIR)
    }
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        error "dynamic_figures failed: [log_tail $log]"
    }
    dict create tdec_ns [figure $log tdec_ns] energy_fj [figure $log energy_fj]
}

# Comparisons

proc benches_test::within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc benches_test::relative {value expected tolerance} {
    within $value $expected [expr {$tolerance * abs($expected)}]
}

proc benches_test::found {vos expected} {
    variable last_step
    within $vos $expected $last_step
}

# The first step of the search comes out about 3 uV short, because ngspice
# takes a backward-Euler step after each breakpoint, so the range end is met
# to a tenth of the last step.
proc benches_test::at_end {vos end} {
    variable last_step
    within $vos $end [expr {$last_step / 10}]
}

proc benches_test::at_either_end {vos} {
    variable range_end
    at_end [expr {abs($vos)}] $range_end
}

file delete -force $benches_test::work
benches_test::startup_files
dict for {name value} [benches_test::bench_parameters] {
    set benches_test::$name $value
}

# offset.sp

foreach {label vos} {
    positive 1.23
    negative -4.00
    zero 0
    inside-top 12.72
    inside-bottom -12.72
} {
    test benches.offset.$label "the search finds an offset of $vos mV" -body {
        benches_test::found [benches_test::offset vos ${vos}e-3] $vos
    } -result ok
}

foreach {label vos end} {
    past-top 12.9 12.75
    past-bottom -12.9 -12.75
} {
    test benches.offset.$label "an offset of $vos mV reads as the range end" -body {
        set found [benches_test::offset vos ${vos}e-3]
        list [benches_test::at_end $found $end] \
            [expr {abs($found) > [benches_test::limit offset_total max]}]
    } -result {ok 1}
}

test benches.offset.undecided "a latch that never decides reads as the range end" -body {
    benches_test::at_either_end [benches_test::offset vos 1.23e-3 win_level 0]
} -result ok

test benches.offset.double "a latch whose outputs both rise reads as the range end" -body {
    benches_test::at_either_end [benches_test::offset vos 1.23e-3 lose_level 1]
} -result ok

# Both outputs stay below a tenth of vdd, and the one that would have won sits
# 12 mV above the other.
test benches.offset.undecided-unequal "a latch that stops short of deciding reads as the range end" -body {
    benches_test::at_either_end [benches_test::offset vos 1.23e-3 win_level 0.01]
} -result ok

test benches.offset.double-unequal "a latch whose loser also rises above 0.9 vdd reads as the range end" -body {
    benches_test::at_either_end [benches_test::offset vos 1.23e-3 lose_level 0.95]
} -result ok

test benches.offset.no-bench-param "without the project root on the source path the bench gives no offset" -body {
    benches_test::simulate offset clocked $benches_test::clocked spice_no_sourcepath
} -returnCodes error -match glob -result "*Could not find include file design/comparator_800k/bench.param*"

# powerdown.sp

test benches.powerdown.supply "10 nA from vdd reads back" -body {
    benches_test::relative [dict get [benches_test::powerdown supply_resistance 120e6] idd_na] 10.0 1e-6
} -result ok

# The cell drives 4 nA out of its bias pin, which the bench clamp returns to vdd
test benches.powerdown.bias-pin "current at the bias pin is counted with its sign" -body {
    set figures [benches_test::powerdown supply_resistance 120e6 bias_push 4e-9]
    benches_test::relative [dict get $figures idd_na] 6.0 1e-6
} -result ok

foreach {label upper lower pin} {
    bias-divider-low 90e6 30e6 0.3
    bias-divider-high 5e6 115e6 1.15
} {
    test benches.powerdown.$label "the bias pin voltage and the divider current read back" -body {
        set figures [benches_test::powerdown bias_upper $upper bias_lower $lower]
        list [benches_test::relative [dict get $figures ibias_pin_v] $pin 1e-6] \
            [benches_test::relative [dict get $figures idd_na] 10.0 1e-6]
    } -result {ok ok}
}

test benches.powerdown.reference-off "the reference is off while en is low" -body {
    set figures [benches_test::powerdown bias_lower 10e6]
    list [benches_test::within [dict get $figures idd_na] 0 1e-3] \
        [benches_test::within [dict get $figures ibias_pin_v] 0 1e-3]
} -result {ok ok}

test benches.powerdown.garbled-cell "a cell that lacks a port gives no figures" -body {
    benches_test::simulate powerdown garbled $benches_test::static
} -returnCodes error -match glob -result "*Too many parameters for subcircuit*"

# dynamic.sp and dynamic_figures.tcl

test benches.dynamic.delay "an 80 ns decision reads back" -body {
    benches_test::within [dict get [benches_test::dynamic] tdec_ns] 80 1
} -result ok

foreach {label delay_p delay_n} {
    outn-slower 80e-9 150e-9
    outp-slower 150e-9 80e-9
} {
    test benches.dynamic.$label "the slower output sets the decision time" -body {
        set figures [benches_test::dynamic delay_p $delay_p delay_n $delay_n]
        benches_test::within [dict get $figures tdec_ns] 150 1
    } -result ok
}

test benches.dynamic.first "a slow first decision after en rises is counted" -body {
    benches_test::within [dict get [benches_test::dynamic first_delay 150e-9] tdec_ns] 150 1
} -result ok

test benches.dynamic.inside-half-period "a 600 ns decision reads back" -body {
    set figures [benches_test::dynamic delay_p 600e-9 delay_n 600e-9]
    benches_test::within [dict get $figures tdec_ns] 600 1
} -result ok

foreach {label settings} {
    past-half-period {delay_p 640e-9 delay_n 640e-9}
    undecided {win_level 0}
    double {lose_level 1}
} {
    test benches.dynamic.$label "a missed decision reads as the half period" -body {
        benches_test::within [dict get [benches_test::dynamic {*}$settings] tdec_ns] 625 1e-3
    } -result ok
}

# The measured window holds nine periods and eight decisions
test benches.dynamic.supply "a constant supply current gives vdd I 9 tclk / 8" -body {
    set figures [benches_test::dynamic ibias_scale 0 supply_current 100e-9]
    set expected [expr {$benches_test::vdd * 100e-9 * 9 * $benches_test::tclk / 8 * 1e15}]
    benches_test::relative [dict get $figures energy_fj] $expected 0.01
} -result ok

# The window holds eight clk-high intervals, because the bench holds clk low
# in the sample period as the controller must. The 10 kOhm in series makes the
# clock current settle over a few time steps after the edge.
test benches.dynamic.clock "a capacitor on clk counts its charge once per clk-high interval" -body {
    set figures [benches_test::dynamic ibias_scale 0 clock_cap 100e-15]
    set expected [expr {8 * 100e-15 * $benches_test::vdd ** 2 / 8 * 1e15}]
    benches_test::relative [dict get $figures energy_fj] $expected 0.01
} -result ok

# A bare capacitor reads 1 to 2 % high. Its current drops to zero at the top
# of each clk edge, where ngspice takes a backward-Euler step, and the script's
# trapezoid over that step counts charge that never flowed.
test benches.dynamic.clock-bare "a bare capacitor on clk reads within 3 %" -body {
    set figures [benches_test::dynamic ibias_scale 0 clock_cap 100e-15 clock_resistance 1]
    set expected [expr {8 * 100e-15 * $benches_test::vdd ** 2 / 8 * 1e15}]
    benches_test::relative [dict get $figures energy_fj] $expected 0.03
} -result ok

# The reference is on from tbias_valid after en rises until en falls, and the
# stand-in sinks it to vss as the mirror diode does.
test benches.dynamic.reference "the bias reference is counted once" -body {
    set figures [benches_test::dynamic]
    set expected [expr {$benches_test::vdd * $benches_test::ibias_nom
        * (8 * $benches_test::tclk - $benches_test::tbias_valid) / 8 * 1e15}]
    benches_test::relative [dict get $figures energy_fj] $expected 0.01
} -result ok

test benches.dynamic.reference-timing "the reference starts tbias_valid after en rises and stops as en falls" -body {
    set folder [benches_test::simulate dynamic clocked [dict merge {ibias_scale 1} $benches_test::clocked]]
    source [file join $benches_test::root benches dynamic_figures.tcl]
    dynamic::read_waveforms [file join $folder dynamic.txt]
    set half [expr {$benches_test::vdd / 2}]
    set reference [expr {$benches_test::ibias_nom / 2}]
    set delays [lmap rise [dynamic::crossings en $half rise] start [dynamic::crossings meter $reference rise] {
        benches_test::within [expr {$start - $rise}] $benches_test::tbias_valid 1e-9
    }]
    set stops [lmap fall [dynamic::crossings en $half fall] stop [dynamic::crossings meter $reference fall] {
        benches_test::within $stop $fall 1e-9
    }]
    list $delays $stops
} -result {{ok ok} {ok ok ok}}

test benches.dynamic.no-ibias-scale "a deck without ibias_scale gives no figures" -body {
    benches_test::figures [benches_test::simulate dynamic clocked $benches_test::clocked]
} -returnCodes error -match glob -result {*Undefined parameter ?ibias_scale?*}

cleanupTests
