package require Tcl 8.6-
package require json
package require huddle::json

namespace eval kowcompsizer {
    variable home [file dirname [file normalize [info script]]]
    variable usage "usage: kowcompsizer views \[--record FILE\] \[--out FOLDER\]"
    append usage "\n       kowcompsizer figures \[SPEC\]"
    append usage "\n       kowcompsizer lut \[--jobs N\] \[--kit NAME\] \[--out FOLDER\]"
    append usage "\n       kowcompsizer plot \[--corner NAME\] \[--vds V\] \[--vsb V\] \[--w UM\]\
        \[--tables FOLDER\] \[--out FOLDER\]"
    append usage "\n       kowcompsizer predict \[--record FILE\] \[--wiring NETLIST | --wiring-estimate SPEC\]\
        \[--corners A,B\] \[--scales X,Y\] \[--area yes|no\] \[--out FOLDER\]"
    append usage "\n       kowcompsizer size \[SPEC\] \[--out FOLDER\] \[--jobs N\]"
    append usage "\n       kowcompsizer check prediction \[--devices\] \[--record FILE\] \[--jobs N\]"
}

source [file join $kowcompsizer::home topology.tcl]
source [file join $kowcompsizer::home record.tcl]
source [file join $kowcompsizer::home area.tcl]
source [file join $kowcompsizer::home views.tcl]
source [file join $kowcompsizer::home spec.tcl]
source [file join $kowcompsizer::home figures.tcl]
source [file join $kowcompsizer::home stats.tcl]
source [file join $kowcompsizer::home lut.tcl]
source [file join $kowcompsizer::home plot.tcl]
source [file join $kowcompsizer::home model.tcl]
source [file join $kowcompsizer::home check.tcl]
source [file join $kowcompsizer::home size.tcl]

# Command line, returning the exit status
proc kowcompsizer::main {arguments} {
    variable usage
    try {
        set arguments [lassign $arguments command]
        switch -- $command {
            views {
                return [views_command $arguments]
            }
            figures {
                return [figures::command $arguments]
            }
            lut {
                return [lut::build [options $arguments {--jobs "" --kit sky130A --out build/lut}]]
            }
            plot {
                return [plot::command $arguments]
            }
            predict {
                return [model::command $arguments]
            }
            check {
                return [check::command $arguments]
            }
            size {
                return [size::command $arguments]
            }
            help - -h - --help {
                puts $usage
                return 0
            }
            "" {
                puts stderr $usage
                return 2
            }
            default {
                puts stderr "kowcompsizer: unknown command \"$command\"\n$usage"
                return 2
            }
        }
    } trap {KOWCOMPSIZER USAGE} message {
        puts stderr "kowcompsizer $command: $message\n$usage"
        return 2
    } trap {KOWCOMPSIZER} message {
        puts stderr "kowcompsizer $command: [string map [list \n "\nkowcompsizer $command: "] $message]"
        return 1
    } on error {message options} {
        puts stderr "kowcompsizer $command: [dict get $options -errorinfo]"
        return 1
    }
}

proc kowcompsizer::views_command {arguments} {
    set options [options $arguments {--record design/comparator_800k/sizing.json --out ""}]
    set folder [views::run [dict get $options --record] [dict get $options --out]]
    puts "kowcompsizer views: wrote $folder"
    return 0
}

# Whole text of a file that the caller has found
proc kowcompsizer::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Options given as --name value over their defaults
proc kowcompsizer::options {arguments defaults} {
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {![dict exists $defaults $name]} {
            return -code error -errorcode {KOWCOMPSIZER USAGE} "unknown option \"$name\""
        }
        if {![llength $arguments]} {
            return -code error -errorcode {KOWCOMPSIZER USAGE} "$name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    return $options
}

package provide kowcompsizer 0.1
