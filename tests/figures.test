# kowcompsizer figures and the spec dict

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer

namespace eval figures_test {
    variable cases tests/cases/figures
    variable spec spec/comparator_800k.tcl
    variable limits signoff/comparator_800k.limits.toml
    variable work [file join $::root build test work figures]
    file delete -force $work
    file mkdir $work
}

proc figures_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures_test::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the tool as {exit_code stdout stderr}
proc figures_test::kowcompsizer {args} {
    variable work
    set output [file join $work stdout.txt]
    set errors [file join $work stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root bin kowcompsizer] {*}$args > $output 2> $errors
    } message options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $message
        }
    }
    return [list $code [read_text $output] [read_text $errors]]
}

# Exit code, and whether stderr holds the message line naming the file
proc figures_test::rejected {path message} {
    lassign [kowcompsizer figures $path] code output errors
    list $code [expr {[string first "kowcompsizer figures: $path: $message" $errors] >= 0}]
}

# Run figures on the committed spec and limits, copied into a fresh folder so
# that build/figures is written there
proc figures_test::committed {name args} {
    variable work
    variable spec
    variable limits
    set folder [file join $work $name]
    file delete -force $folder
    foreach path [list $spec $limits] {
        file mkdir [file join $folder [file dirname $path]]
        file copy $path [file join $folder $path]
    }
    cd $folder
    try {
        return [kowcompsizer figures {*}$args]
    } finally {
        cd $::root
    }
}

# Committed spec with the value on one key's line replaced
proc figures_test::variant {key value} {
    variable spec
    variable work
    set text [read_text $spec]
    if {![regsub -line "^(\\s*$key\\s+)\\S+$" $text "\\1$value" text]} {
        error "no line for $key in $spec"
    }
    set path [file join $work $key=$value.tcl]
    write_text $path $text
    return $path
}

# Read a variant in process, as "accepted" or the message without the work folder
proc figures_test::checked {key value} {
    variable work
    set path [variant $key $value]
    if {![catch {kowcompsizer::spec::read $path} message options]} {
        return accepted
    }
    if {[dict get $options -errorcode] ne {KOWCOMPSIZER SPEC}} {
        return "error without KOWCOMPSIZER SPEC: $message"
    }
    string map [list $work/ ""] $message
}

proc figures_test::limit_row {limits name} {
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    return {}
}

# Committed spec
test figures.spec.read "the committed spec reads with every key" -body {
    set spec [kowcompsizer::spec::read $figures_test::spec]
    list [dict keys $spec] [dict keys [dict get $spec paper]] \
        [dict get $spec clock_hz] [dict get $spec paper tracking_clock_hz]
} -result {{cell limits vdd clock_hz vcm load_f full_scale_vpp bits paper kit targets wiring}\
    {tracking_clock_hz spike_rate_sps tracking_rate_sps} 800e3 200e3}

test figures.compute "LSB, cycles and both rates of the committed spec" -body {
    set figures [kowcompsizer::figures::compute [kowcompsizer::spec::read $figures_test::spec]]
    lmap key {lsb_v cycles rate_sps tracking_rate_sps} {
        format %.9g [dict get $figures $key]
    }
} -result {0.0046875 9 88888.8889 22222.2222}

test figures.printed "the figures print as 4.6875 mV, 9, 88.9 kS/s and 22.2 kS/s with the paper's rates quoted" -body {
    lassign [figures_test::committed printed] code output errors
    list $code $errors \
        [regexp -line {^LSB +4\.6875 mV$} $output] \
        [regexp -line {^cycles per conversion +9$} $output] \
        [regexp -line {^spike rate at 800 kHz +88\.9 kS/s +90 kS/s \(quoted\)$} $output] \
        [regexp -line {^tracking rate at 200 kHz +22\.2 kS/s +22\.5 kS/s \(quoted\)$} $output]
} -result {0 {} 1 1 1 1}

test figures.printed.limits "the limits and the nine corners are printed" -body {
    lassign [figures_test::committed limits] code output
    list $code \
        [regexp -line {^offset_sigma +- +2\.0 +mV +-$} $output] \
        [regexp -line {^offset_total +-6\.0 +6\.0 +mV +-$} $output] \
        [regexp -line {^decision_time +- +300 +ns +ibias_scale 0\.8, 1\.2$} $output] \
        [regexp -all -line {^[a-z]+_?[a-z]* +(tt|ss|ff|sf|fs) +1\.[0-9]+ +[0-9]+$} $output]
} -result {0 1 1 1 9}

test figures.written "the printed text is also written to build/figures/<cell>.txt" -body {
    lassign [figures_test::committed written] code output
    list $code [expr {$output eq [figures_test::read_text \
        $figures_test::work/written/build/figures/comparator_800k.txt]}]
} -result {0 1}

test figures.spec-argument "a spec named on the command line is read" -body {
    lassign [figures_test::committed argument spec/comparator_800k.tcl] code output errors
    list $code $errors [string match "comparator_800k from spec/comparator_800k.tcl and *" $output]
} -result {0 {} 1}

# Refused spec files
foreach {name message} {
    without-clock_hz          {no key clock_hz}
    without-vcm               {no key vcm}
    without-limits            {no key limits}
    without-tracking_clock_hz {no key paper.tracking_clock_hz}
    zero-clock                {clock_hz is 0, must be above 0}
    zero-tracking-clock       {paper.tracking_clock_hz is 0, must be above 0}
    garbled-vdd               {vdd "1.2V" is not a number}
    unknown-key               {unknown key vss}
    odd-words                 {the file is not a Tcl dict (odd number of words}
    unbalanced                {the file is not a Tcl dict (unbalanced braces}
} {
    test figures.refused.$name "the spec $name.tcl is refused, naming the file and the key" -body {
        figures_test::rejected $figures_test::cases/$name.tcl $message
    } -result {1 1}
}

test figures.refused.command "a command in a spec value is never run" -body {
    set message {cell "[file mkdir build/test/work/figures/evaluated]" is not a usable cell name}
    list {*}[figures_test::rejected $figures_test::cases/command.tcl $message] \
        [file exists $figures_test::work/evaluated]
} -result {1 1 0}

test figures.refused.missing-spec "a spec file that does not exist is refused" -body {
    figures_test::rejected $figures_test::cases/absent.tcl "no such spec file"
} -result {1 1}

test figures.refused.default-spec "without the default spec file the run fails" -setup {
    file mkdir $figures_test::work/empty
    cd $figures_test::work/empty
} -body {
    lassign [figures_test::kowcompsizer figures] code output errors
    list $code [string match "*spec/comparator_800k.tcl: no such spec file*" $errors]
} -cleanup {
    cd $root
} -result {1 1}

# Limits
test figures.limits.read "the committed limits give offset_sigma at most 2.0 mV and nine corners" -body {
    set limits [kowcompsizer::spec::limits $figures_test::limits]
    set row [figures_test::limit_row $limits offset_sigma]
    list [dict get $row max] [dict get $row unit] [llength [dict get $limits corner]] \
        [lmap corner [dict get $limits corner] {dict get $corner name}]
} -result {2.0 mV 9 {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}}

test figures.limits.syntax "a limits file with a TOML syntax error is refused, naming it" -body {
    set path $figures_test::cases/syntax.limits.toml
    catch {kowcompsizer::spec::limits $path} message options
    list [dict get $options -errorcode] \
        [string match "$path: python3 could not read the limits: not valid TOML*" $message]
} -result {{KOWCOMPSIZER SPEC} 1}

test figures.limits.missing "a limits file that does not exist is refused, naming it" -body {
    set path $figures_test::cases/absent.limits.toml
    catch {kowcompsizer::spec::limits $path} message options
    list [dict get $options -errorcode] $message
} -result [list {KOWCOMPSIZER SPEC} "tests/cases/figures/absent.limits.toml: no such limits file"]

test figures.refused.toml-syntax "figures stops on a spec whose limits file is not valid TOML" -body {
    lassign [figures_test::kowcompsizer figures $figures_test::cases/toml-syntax.tcl] code output errors
    list $code [string match "kowcompsizer figures: tests/cases/figures/syntax.limits.toml:\
        python3 could not read the limits: not valid TOML (*)\n" $errors]
} -result {1 1}

test figures.refused.absent-limits "figures stops on a spec whose limits file does not exist" -body {
    lassign [figures_test::kowcompsizer figures $figures_test::cases/absent-limits.tcl] code output errors
    list $code $errors
} -result {1 {kowcompsizer figures: tests/cases/figures/absent.limits.toml: no such limits file
}}

# An empty PATH hides python3 from the tool, while tclsh is run by its full path
test figures.refused.no-python "without python3 the limits cannot be read and the run fails" -setup {
    set saved_path $env(PATH)
    file mkdir $figures_test::work/no-python
    set env(PATH) $figures_test::work/no-python
} -body {
    lassign [figures_test::kowcompsizer figures] code output errors
    list $code [string match "*signoff/comparator_800k.limits.toml: python3 could not read the limits:*python3*" $errors]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 1}

# Edges of the checks
foreach {key value result} {
    clock_hz 0             {clock_hz=0.tcl: clock_hz is 0, must be above 0}
    clock_hz 1             accepted
    clock_hz -800e3        {clock_hz=-800e3.tcl: clock_hz is -800e3, must be above 0}
    bits     0             {bits=0.tcl: bits is 0, must be an integer from 1 to 16}
    bits     1             accepted
    bits     16            accepted
    bits     17            {bits=17.tcl: bits is 17, must be an integer from 1 to 16}
    bits     8.5           {bits=8.5.tcl: bits is 8.5, must be an integer from 1 to 16}
    vcm      1.2           accepted
    vcm      1.2000001     {vcm=1.2000001.tcl: vcm is 1.2000001, must be between 0 and vdd (1.2)}
    vcm      0             accepted
    vcm      -1e-6         {vcm=-1e-6.tcl: vcm is -1e-6, must be between 0 and vdd (1.2)}
    vdd      NaN           {vdd=NaN.tcl: vdd "NaN" is not a finite number}
    clock_hz Inf           {clock_hz=Inf.tcl: clock_hz "Inf" is not a finite number}
    load_f   1e999         {load_f=1e999.tcl: load_f "1e999" is not a finite number}
    clock_hz 0x10          {clock_hz=0x10.tcl: clock_hz "0x10" is not a number}
    clock_hz 010           {clock_hz=010.tcl: clock_hz "010" is not a number}
    load_f   0             {load_f=0.tcl: load_f is 0, must be above 0}
    full_scale_vpp 0       {full_scale_vpp=0.tcl: full_scale_vpp is 0, must be above 0}
    tracking_clock_hz 1    accepted
    spike_rate_sps 0       {spike_rate_sps=0.tcl: paper.spike_rate_sps is 0, must be above 0}
    tracking_rate_sps -1   {tracking_rate_sps=-1.tcl: paper.tracking_rate_sps is -1, must be above 0}
} {
    test figures.edge.$key=$value "$key $value is [expr {$result eq "accepted" ? "accepted" : "refused"}]" -body {
        figures_test::checked $key $value
    } -result $result
}

# Command line
test figures.usage "more than one spec file exits with 2 and the usage" -body {
    lassign [figures_test::kowcompsizer figures a b] code output errors
    list $code [string match "*kowcompsizer figures \\\[SPEC\\\]*" $errors]
} -result {2 1}
