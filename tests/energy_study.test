# Tests of the energy branch study: netlist rewrite, deck pieces, integration and model comparison

package require tcltest
namespace import ::tcltest::*

# The cases are netlists of the first cut, so its topology gives the groups
namespace eval branches {
    variable record [file join $::root tests cases comparator_800k sizing.json]
}
source [file join $root doc energy branches.tcl]
source [file join $root tests cases dynamic waveform.tcl]

namespace eval energy_study_test {
    variable cases [file join $::root tests cases energy_study]
    variable work [file join $::root build test work energy_study]
    variable serial 0
    file delete -force $work
    file mkdir $work
}

proc energy_study_test::case {name} {
    variable cases
    file join $cases $name
}

proc energy_study_test::rewrite {name} {
    branches::rewrite_netlist [branches::read_text [case $name]] comparator_800k
}

proc energy_study_test::near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The lines that differ between two netlists, as {line before after}
proc energy_study_test::changed {before after} {
    set before [split [string trimright $before \n] \n]
    set after [split [string trimright $after \n] \n]
    set result {}
    foreach old $before new [lrange $after 0 [llength $before]-1] {
        if {$old ne $new} {
            lappend result [list [lindex $old 0] $new]
        }
    }
    return $result
}

# A synthetic bench waveform with constant branch meter currents added, in A
proc energy_study_test::waveform {description meters} {
    variable work
    variable serial
    set folder [file join $work wave[incr serial]]
    file mkdir $folder
    set path [file join $folder dynamic.txt]
    dynamic_waveform::write $path $description

    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [lindex $lines 0]
    foreach branch [dict keys $meters] {
        append header [format " %-17s" [branches::vector xdut $branch]]
    }
    set rows [list $header]
    foreach line [lrange $lines 1 end] {
        foreach current [dict values $meters] {
            append line [format " %.10e " $current]
        }
        lappend rows $line
    }
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# Measured and predicted dicts over every row, 100 fJ each but for one
proc energy_study_test::ratio_case {branch measured} {
    set predicted [dict create]
    foreach row $branches::rows {
        dict set predicted $row 100.0
    }
    set values [dict replace $predicted $branch $measured]
    dict get [branches::compare $values $predicted] $branch
}

# An interpreter of its own with a stand-in for the model, so that the
# package's own predict is left alone for the other test files
proc energy_study_test::with_model {body script} {
    set child [interp create]
    try {
        $child eval [list set ::argv0 {}]
        $child eval [list source [file join $::root doc energy branches.tcl]]
        if {$body eq ""} {
            $child eval {catch {rename kowcompsizer::model::predict {}}}
        } else {
            $child eval [list proc kowcompsizer::model::predict args $body]
        }
        $child eval $script
    } finally {
        interp delete $child
    }
}

# A made-up kit library with a tt section and the passive files it may name
proc energy_study_test::library {} {
    variable work
    set folder [file join $work kit]
    file mkdir [file join $folder continuous] [file join $folder rescap]
    foreach name {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/parameters_res_low.spice
        continuous/parameters_cap_low.spice rescap/res_typical__cap_typical.spice
        rescap/res_low__cap_low.spice
    } {
        close [open [file join $folder $name] w]
    }
    set path [file join $folder sky130.lib.spice]
    set channel [open $path w]
    puts $channel [join {
        "* made-up library"
        ".lib tt"
        ".param MC_MM_SWITCH=0"
        ".include continuous/parameters_fet_tt.spice"
        ".include continuous/parameters_res_nom.spice"
        ".include continuous/parameters_cap_nom.spice"
        ".include \"rescap/res_typical__cap_typical.spice\""
        ".endl tt"
        ".lib ss"
        ".include continuous/parameters_fet_ss.spice"
        ".endl ss"
    } \n]
    close $channel
    return $path
}

namespace eval energy_study_test {

    # Netlist rewrite

    test energy_study.rewrite.every_pfet {every pfet of the five groups is on its branch node} -body {
        set result {}
        foreach line [split [rewrite cell.spice] \n] {
            if {[string match x*pfet_01v8* $line]} {
                lappend result [lrange $line 0 4]
            }
        }
        join $result \n
    } -result [join {
        {xhelper_p a b vdd vdd}
        {xlatch_pp lp ln vdd_latch vdd_latch}
        {xlatch_pn ln lp vdd_latch vdd_latch}
        {xreset_lp lp rst vdd_reset vdd_reset}
        {xreset_ln ln rst vdd_reset vdd_reset}
        {xequalize dip rst din vdd_reset}
        {xbuf_pp outp lp vdd_buffers vdd_buffers}
        {xbuf_pn outn ln vdd_buffers vdd_buffers}
        {xnor_p1 nor_m outp vdd_nor vdd_nor}
        {xnor_p2 go outn nor_m vdd_nor}
        {xnand_p1 rst_b clk vdd_clock_gating vdd_clock_gating}
        {xnand_p2 rst_b en vdd_clock_gating vdd_clock_gating}
        {xrst_p rst rst_b vdd_clock_gating vdd_clock_gating}
    } \n]

    test energy_study.rewrite.other_lines {only the pfet lines of the cell change, spacing kept} -body {
        changed [branches::read_text [case cell.spice]] [rewrite cell.spice]
    } -result [list \
        {xlatch_pp {xlatch_pp lp ln vdd_latch vdd_latch sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xlatch_pn {xlatch_pn ln lp vdd_latch vdd_latch sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xreset_lp {xreset_lp lp rst vdd_reset vdd_reset sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xreset_ln {xreset_ln ln rst vdd_reset vdd_reset sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xequalize {xequalize dip rst din vdd_reset sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1}} \
        {xbuf_pp {xbuf_pp outp lp vdd_buffers vdd_buffers sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xbuf_pn {xbuf_pn  outn  ln  vdd_buffers  vdd_buffers  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xnor_p1 {xnor_p1 nor_m outp vdd_nor vdd_nor sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1}} \
        {xnor_p2 {xnor_p2 go outn nor_m vdd_nor sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1}} \
        {xnand_p1 {xnand_p1 rst_b clk vdd_clock_gating vdd_clock_gating sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xnand_p2 {xnand_p2 rst_b en vdd_clock_gating vdd_clock_gating sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1}} \
        {xrst_p {xrst_p rst rst_b vdd_clock_gating vdd_clock_gating sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1}} \
        {.ends {vmeter_buffers vdd vdd_buffers 0}}]

    test energy_study.rewrite.meters {one meter a branch from vdd, then .ends} -body {
        lrange [split [string trimright [rewrite cell.spice] \n] \n] end-5 end
    } -result {{vmeter_buffers vdd vdd_buffers 0} {vmeter_reset vdd vdd_reset 0} {vmeter_clock_gating vdd vdd_clock_gating 0} {vmeter_latch vdd vdd_latch 0} {vmeter_nor vdd vdd_nor 0} {.ends comparator_800k}}

    test energy_study.rewrite.unknown_pfet {a pfet in no branch fails with its name} -body {
        rewrite unknown_pfet.spice
    } -returnCodes error -result {pfet xspare_p is in no branch}

    test energy_study.rewrite.missing_instance {a branch member missing from the netlist fails with its name} -body {
        rewrite missing_instance.spice
    } -returnCodes error -result {instance xrst_p of branch clock_gating is not in the netlist}

    test energy_study.rewrite.no_cell {a netlist without the cell fails} -body {
        branches::rewrite_netlist [branches::read_text [case cell.spice]] nokit_cell
    } -returnCodes error -result {no .subckt nokit_cell}

    test energy_study.rewrite.gate_on_vdd {a branch pfet with its gate on vdd fails} -body {
        branches::rewrite_netlist [string map {"xnor_p1 nor_m outp vdd" "xnor_p1 nor_m vdd vdd"} \
            [branches::read_text [case cell.spice]]] comparator_800k
    } -returnCodes error -result {pfet xnor_p1 has its drain or gate on vdd, where no branch meter sees it}

    test energy_study.rewrite.continued {a continued line in the cell fails} -body {
        branches::rewrite_netlist [string map {" w=0.42 l=2 nf=1\nxnand_p1" "\n+ w=0.42 l=2 nf=1\nxnand_p1"} \
            [branches::read_text [case cell.spice]]] comparator_800k
    } -returnCodes error -result {line 19: continued lines are not handled}

    # Deck pieces

    test energy_study.bench.parts {title dropped, parameters written in, meters on the wrdata line} -body {
        set parts [branches::bench_parts [case bench.sp] [case ""] comparator_800k]
        list [dict get $parts instance] [dict get $parts file] [join [dict get $parts lines] \n]
    } -result [list xdut dynamic.txt [join {
        {* bench parameters for the deck assembly}
        {.param tclk=1.25e-06}
        {}
        {vdd vdd 0 {vdd}}
        {* the cell}
        {xdut vdd 0 clk en ibias inp inn outp outn comparator_800k}
        {.tran 2n {tclk}}
        {.control}
        {run}
        {wrdata dynamic.txt v(clk) i(vdd) i(v.xdut.vmeter_buffers) i(v.xdut.vmeter_reset) i(v.xdut.vmeter_clock_gating) i(v.xdut.vmeter_latch) i(v.xdut.vmeter_nor)}
        {.endc}
    } \n]]

    test energy_study.bench.two_wrdata {a second wrdata line fails} -body {
        branches::bench_parts [case two_wrdata.sp] [case ""] comparator_800k
    } -returnCodes error -match glob -result {*two_wrdata.sp:6: a second wrdata line}

    test energy_study.bench.no_instance {a bench without the cell fails} -body {
        branches::bench_parts [case no_instance.sp] [case ""] comparator_800k
    } -returnCodes error -match glob -result {*no_instance.sp: no instance of comparator_800k}

    test energy_study.models.typical {the section as it stands at a typical corner} -body {
        set path [library]
        set folder [file dirname $path]
        string map [list $folder KIT] [join [branches::model_lines $path tt typ typ] \n]
    } -result [join {
        {.param MC_MM_SWITCH=0}
        {.include KIT/continuous/parameters_fet_tt.spice}
        {.include KIT/continuous/parameters_res_nom.spice}
        {.include KIT/continuous/parameters_cap_nom.spice}
        {.include KIT/rescap/res_typical__cap_typical.spice}
    } \n]

    test energy_study.models.passive_corner {the corner's res and cap swapped in} -body {
        set path [library]
        set folder [file dirname $path]
        string map [list $folder KIT] [join [lrange [branches::model_lines $path tt low low] 2 end] \n]
    } -result [join {
        {.include KIT/continuous/parameters_res_low.spice}
        {.include KIT/continuous/parameters_cap_low.spice}
        {.include KIT/rescap/res_low__cap_low.spice}
    } \n]

    test energy_study.models.missing_file {a section naming a missing file fails} -body {
        branches::model_lines [library] ss typ typ
    } -returnCodes error -match glob -result {*section ss includes */parameters_fet_ss.spice, which is missing}

    test energy_study.models.no_section {a process without a section fails} -body {
        branches::model_lines [library] ff typ typ
    } -returnCodes error -match glob -result {*: no section .lib ff}

    # Integration

    test energy_study.charge.constant {1 uA for 1 us on one meter is 1 pC, a ramp to 2 uA too} -body {
        branches::read_waveforms [case constant.txt] xdut
        set charges [branches::charges 0 1e-6]
        list [near [dict get $charges buffers] 1e-12] [near [dict get $charges latch] 1e-12] \
            [dict get $charges reset] [dict get $charges clock_gating] [dict get $charges nor]
    } -result {1 1 0.0 0.0 0.0}

    test energy_study.charge.part {half the time is half the charge} -body {
        branches::read_waveforms [case constant.txt] xdut
        near [dict get [branches::charges 0.25e-6 0.75e-6] buffers] 0.5e-12
    } -result 1

    test energy_study.charge.missing_column {a meter column missing from the file fails} -body {
        branches::read_waveforms [case missing_column.txt] xdut
    } -returnCodes error -result {missing column i(v.xdut.vmeter_latch)}

    test energy_study.charge.garbled {a garbled number fails with its line} -body {
        branches::read_waveforms [case garbled.txt] xdut
    } -returnCodes error -result {line 4: expected 17 numbers}

    test energy_study.charge.columns_restored {the bench's own columns are left as they were} -body {
        set before $dynamic::columns
        catch {branches::read_waveforms [case missing_column.txt] xdut}
        expr {$dynamic::columns eq $before}
    } -result 1

    # Over the last conversion (9 periods of 1.25 us) at 1.2 V and 8
    # decisions, 1 uA is 1687.5 fJ a decision. The clock delivers 0.1 pC on
    # each of its 9 rises in the window and en 0.1 pC once, 150 fJ a decision.
    test energy_study.measure.window {branches over the bench's window and decisions} -body {
        set path [waveform {reference 1e-9 clock_charge 1e-13 enable_charge 1e-13} \
            {buffers 0.4e-6 reset 0.3e-6 clock_gating 0.2e-6 latch 0.05e-6 nor 0.05e-6}]
        set result [branches::measure $path xdut]
        set expected {buffers 675 reset 506.25 clock_gating 337.5 latch 84.375 nor 84.375 bias 1.6875 inputs 150}
        list [dict get $result decisions] [dict get $result right] \
            [lmap {branch value} $expected {near [dict get $result energies $branch] $value 1e-6}] \
            [near [dict get $result bench] 1839.1875 1e-6] [near [dict get $result sum] 1839.1875 1e-6] \
            [expr {abs([dict get $result other]) < 1e-6}]
    } -result {8 8 {1 1 1 1 1 1 1} 1 1 1}

    test energy_study.measure.unmetered {current past the meters shows as other} -body {
        set path [waveform {} {buffers 0.5e-6 reset 0.2e-6 clock_gating 0.1e-6 latch 0.1e-6 nor 0.05e-6}]
        set result [branches::measure $path xdut]
        list [near [dict get $result bench] 1687.5 1e-6] [near [dict get $result other] [expr {0.05 * 1687.5}] 1e-6]
    } -result {1 1}

    test energy_study.measure.missing_meter {a waveform without the meters fails} -body {
        set path [waveform {} {}]
        branches::measure $path xdut
    } -returnCodes error -result {missing column i(v.xdut.vmeter_buffers)}

    test energy_study.agreement.below {sum 1.1 % below the bench fails} -body {
        branches::check_agreement 98.9 100.0
    } -returnCodes error -result {sum of the branches 98.9 fJ is -1.10 % off the bench's 100 fJ}

    test energy_study.agreement.above {sum 1.1 % above the bench fails} -body {
        branches::check_agreement 101.1 100.0
    } -returnCodes error -result {sum of the branches 101.1 fJ is 1.10 % off the bench's 100 fJ}

    test energy_study.agreement.within {sums 0.9 % either side pass} -body {
        list [branches::check_agreement 99.1 100.0] [branches::check_agreement 100.9 100.0]
    } -result {{} {}}

    # Model comparison

    # The predictions are 100 fJ, so 83.0 and 126.0 measured put them just
    # over 20 % off, and 83.6 and 124.0 just under
    test energy_study.ratio.above {a prediction 20.5 % above its meter is off, 19.6 % is not} -body {
        list [dict get [ratio_case reset 83.0] off] [dict get [ratio_case reset 83.6] off]
    } -result {1 0}

    test energy_study.ratio.below {a prediction 20.6 % below its meter is off, 19.4 % is not} -body {
        list [dict get [ratio_case latch 126.0] off] [dict get [ratio_case latch 124.0] off]
    } -result {1 0}

    test energy_study.ratio.value {the error is taken against the meter} -body {
        format %.4f [dict get [ratio_case buffers 125.0] error]
    } -result -0.2000

    test energy_study.ratio.zero_meter {a meter that reads zero fails} -body {
        ratio_case nor 0.0
    } -returnCodes error -result {the meter gives 0.0 fJ for nor}

    test energy_study.ratio.missing_branch {a prediction without a branch fails} -body {
        branches::compare {buffers 1 reset 1 clock_gating 1 latch 1 nor 1 bias 1 inputs 1} \
            {buffers 1 reset 1 clock_gating 1 latch 1 nor 1 bias 1}
    } -returnCodes error -result {the model gives no energy for inputs}

    test energy_study.ratio.zero {a prediction of zero fails} -body {
        branches::compare {buffers 1 reset 1 clock_gating 1 latch 1 nor 1 bias 1 inputs 1} \
            {buffers 1 reset 1 clock_gating 1 latch 1 nor 0 bias 1 inputs 1}
    } -returnCodes error -result {the model gives 0 fJ for nor}

    test energy_study.model.absent {without the model there is nothing to compare} -body {
        with_model {} {branches::predictions {tt_0.8 tt 0.8}}
    } -result {}

    test energy_study.model.points {the model's energies in fJ at the point's scale} -body {
        with_model {
            dict create record r.json corners {tt {points {
                0.8 {energy {buffers 4e-14 bias 6e-15}}
                1.2 {energy {buffers 5e-14 bias 9e-15}}
            }}}
        } {
            set result [branches::predictions {tt_1.2 tt 1.2}]
            list [dict get $result record] [lmap value [dict values [dict get $result energies tt_1.2]] {format %.6g $value}]
        }
    } -result {r.json {50 9}}

    test energy_study.model.error {a model that stops on an error fails the comparison} -body {
        with_model {error "no tables"} {branches::predictions {tt_0.8 tt 0.8}}
    } -returnCodes error -result {kowcompsizer::model::predict failed: no tables}

    test energy_study.model.missing_corner {a corner the model lacks fails} -body {
        with_model {dict create corners {tt {points {0.8 {energy {}}}}}} {
            branches::predictions {ff_hot_0.8 ff_hot 0.8}
        }
    } -returnCodes error -result {the model has no corner ff_hot}

    test energy_study.model.missing_scale {a scale the model lacks fails} -body {
        with_model {dict create corners {tt {points {0.8 {energy {}}}}}} {
            branches::predictions {tt_1.2 tt 1.2}
        }
    } -returnCodes error -result {the model has no point at 1.2 of the bias at tt}

    # Command line

    test energy_study.points.parsed {points as key, corner and scale} -body {
        branches::points tt:0.8,ff_hot:1.20 {tt {} ff_hot {}}
    } -result {tt_0.8 tt 0.8 ff_hot_1.2 ff_hot 1.2}

    test energy_study.points.unknown_corner {a corner outside the limits fails} -body {
        branches::points nokit:0.8 {tt {} ff_hot {}}
    } -returnCodes error -result {corner nokit is not in the limits (there are: tt, ff_hot)}

    test energy_study.points.garbled {a point without a scale fails} -body {
        branches::points tt {tt {}}
    } -returnCodes error -result {point "tt" is not CORNER:SCALE}

    test energy_study.points.twice {a point given twice fails} -body {
        branches::points tt:0.8,tt:0.80 {tt {}}
    } -returnCodes error -result {point tt:0.80 is given twice}
}

file delete -force $energy_study_test::work
cleanupTests
