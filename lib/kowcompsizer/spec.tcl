# Spec dict and sign-off limits: reading and checks

namespace eval kowcompsizer::spec {
    # Kind of every key: name, path, number, positive, bits or paper
    variable keys {
        cell           name
        limits         path
        vdd            positive
        clock_hz       positive
        vcm            number
        load_f         positive
        full_scale_vpp positive
        bits           bits
        paper          paper
    }
    variable paper_keys {
        tracking_clock_hz positive
        spike_rate_sps    positive
        tracking_rate_sps positive
    }
    variable most_bits 16

    # Keys that only the sizer needs. The targets are fractions of the
    # limits, and of half the tail current for the leakage on a latch node.
    variable sizer_keys {kit targets wiring search}
    variable required_sizer_keys {kit targets wiring}
    variable target_keys {
        offset_sigma      fraction
        decision_time     fraction
        energy            fraction
        powerdown_current fraction
        area              fraction
        leakage           fraction
        startup           fraction
    }

    # Columns every row of the limits file must have
    variable limit_columns {name}
    variable corner_columns {name process vdd temp}

    # The TOML is parsed by tomllib in python3 and handed over as JSON.
    # Python's messages go to stderr, and only their last line is reported.
    variable limits_script {
import json
import sys

try:
    import tomllib
except ImportError:
    sys.exit("python3 has no tomllib, 3.11 or later is needed")

try:
    with open(sys.argv[1], "rb") as file:
        limits = tomllib.load(file)
except OSError as error:
    sys.exit(error.strerror)
except tomllib.TOMLDecodeError as error:
    sys.exit(f"not valid TOML ({error})")

json.dump(limits, sys.stdout, default=str, allow_nan=False)
}
}

proc kowcompsizer::spec::fail {path problems} {
    set lines {}
    foreach problem $problems {
        lappend lines "$path: $problem"
    }
    return -code error -errorcode {KOWCOMPSIZER SPEC} [join $lines \n]
}

# Read and check a spec file, returning it as a dict
proc kowcompsizer::spec::read {path} {
    if {![file isfile $path]} {
        fail $path [list "no such spec file"]
    }
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        set text [::read $channel]
    } finally {
        close $channel
    }

    # Comment lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    set text [join $lines \n]

    set problem [dict_problem "the file" $text]
    if {$problem ne ""} {
        fail $path [list $problem]
    }
    set spec [dict create {*}$text]

    set problems [check $spec]
    if {[llength $problems]} {
        fail $path $problems
    }
    return $spec
}

# Why a text is not a dict, or "" if it is one
proc kowcompsizer::spec::dict_problem {label text} {
    if {![string is list $text]} {
        return "$label is not a Tcl dict (unbalanced braces or quotes)"
    }
    if {[llength $text] % 2} {
        return "$label is not a Tcl dict (odd number of words, [llength $text])"
    }
    set seen {}
    foreach {key value} $text {
        if {$key in $seen} {
            return "$label gives key $key twice"
        }
        lappend seen $key
    }
    return ""
}

# Every problem of a spec, one sentence each, naming the key
proc kowcompsizer::spec::check {spec} {
    variable keys
    variable paper_keys

    variable sizer_keys
    set problems [key_problems "" [dict remove $spec {*}$sizer_keys] $keys]
    dict for {key kind} $keys {
        if {![dict exists $spec $key]} {
            continue
        }
        set value [dict get $spec $key]
        switch -- $kind {
            name {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    lappend problems "cell \"$value\" is not a usable cell name"
                }
            }
            path {
                if {[string trim $value] eq ""} {
                    lappend problems "limits is empty"
                }
            }
            paper {
                set problem [dict_problem paper $value]
                if {$problem ne ""} {
                    lappend problems $problem
                    continue
                }
                lappend problems {*}[key_problems paper. $value $paper_keys]
                dict for {name paper_kind} $paper_keys {
                    if {[dict exists $value $name]} {
                        lappend problems {*}[value_problems paper.$name \
                            [dict get $value $name] $paper_kind]
                    }
                }
            }
            default {
                lappend problems {*}[value_problems $key $value $kind]
            }
        }
    }

    # Common mode within the supply
    if {[dict exists $spec vdd] && [dict exists $spec vcm]} {
        set vdd [dict get $spec vdd]
        set vcm [dict get $spec vcm]
        if {[is_number $vdd] && [is_number $vcm] && ($vcm < 0 || $vcm > $vdd)} {
            lappend problems "vcm is $vcm, must be between 0 and vdd ($vdd)"
        }
    }
    return $problems
}

# Problems of the keys that the sizer needs, one sentence each
proc kowcompsizer::spec::sizer_problems {spec} {
    variable required_sizer_keys
    variable target_keys
    set problems {}
    foreach key $required_sizer_keys {
        if {![dict exists $spec $key]} {
            lappend problems "no key $key"
        }
    }
    if {[dict exists $spec kit]} {
        if {[catch {kowcompsizer::lut::kit_library [dict get $spec kit]} message]} {
            lappend problems $message
        }
    }
    if {[dict exists $spec targets]} {
        set targets [dict get $spec targets]
        set problem [dict_problem targets $targets]
        if {$problem ne ""} {
            lappend problems $problem
        } else {
            lappend problems {*}[key_problems targets. $targets $target_keys]
            dict for {name value} $targets {
                if {![dict exists $target_keys $name]} {
                    continue
                }
                set found [value_problems targets.$name $value positive]
                if {![llength $found] && $value > 1} {
                    set found [list "targets.$name is $value, must be a fraction of its limit (at most 1)"]
                }
                lappend problems {*}$found
            }
        }
    }
    if {[dict exists $spec wiring]} {
        set wiring [dict get $spec wiring]
        set problem [dict_problem wiring $wiring]
        if {$problem ne ""} {
            lappend problems $problem
        } else {
            dict for {net value} $wiring {
                if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
                    lappend problems "wiring: \"$net\" is not a net name"
                    continue
                }
                set found [value_problems wiring.$net $value number]
                if {![llength $found] && $value < 0} {
                    set found [list "wiring.$net is $value, must not be negative"]
                }
                lappend problems {*}$found
            }
        }
    }
    return $problems
}

# Missing and unknown keys of one dict
proc kowcompsizer::spec::key_problems {prefix values keys} {
    set problems {}
    foreach key [dict keys $keys] {
        if {![dict exists $values $key]} {
            lappend problems "no key $prefix$key"
        }
    }
    foreach key [dict keys $values] {
        if {![dict exists $keys $key]} {
            lappend problems "unknown key $prefix$key"
        }
    }
    return $problems
}

proc kowcompsizer::spec::value_problems {key value kind} {
    variable most_bits
    if {![string is double -strict $value] || $value ne [string trim $value]} {
        return [list "$key \"$value\" is not a number"]
    }
    if {[catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        return [list "$key \"$value\" is not a finite number"]
    }
    if {![is_number $value]} {
        return [list "$key \"$value\" is not a number"]
    }
    switch -- $kind {
        positive {
            if {$value <= 0} {
                return [list "$key is $value, must be above 0"]
            }
        }
        bits {
            if {![string is entier -strict $value] || $value < 1 || $value > $most_bits} {
                return [list "$key is $value, must be an integer from 1 to $most_bits"]
            }
        }
    }
    return {}
}

# Plain decimal numbers only, as in the sizing record, because Tcl would
# read 0x10 as hex and 010 as octal
proc kowcompsizer::spec::is_number {value} {
    kowcompsizer::record::is_number $value
}

# Read a limits TOML file through python3, returning it as a dict
proc kowcompsizer::spec::limits {path} {
    variable limits_script
    variable limit_columns
    variable corner_columns

    if {![file isfile $path]} {
        fail $path [list "no such limits file"]
    }
    if {[catch {exec python3 -c $limits_script $path} output]} {
        set lines [split [string trim $output] \n]
        fail $path [list "python3 could not read the limits: [lindex $lines end]"]
    }
    if {[catch {json::json2dict $output} limits]} {
        fail $path [list "python3 gave no readable JSON for the limits ($limits)"]
    }

    # Rows of the sign-off
    set problems {}
    foreach {table columns} [list spec $limit_columns corner $corner_columns] {
        if {![dict exists $limits $table] || ![llength [dict get $limits $table]]} {
            lappend problems "no \[\[$table\]\] rows"
            continue
        }
        set number 0
        foreach row [dict get $limits $table] {
            incr number
            if {[dict_problem row $row] ne ""} {
                lappend problems "\[\[$table\]\] row $number is not a table"
                continue
            }
            foreach column $columns {
                if {![dict exists $row $column]} {
                    lappend problems "\[\[$table\]\] row $number has no $column"
                }
            }
            if {$table eq "spec" && ![dict exists $row min] && ![dict exists $row max]} {
                lappend problems "\[\[spec\]\] row $number has neither min nor max"
            }
        }
    }
    if {[llength $problems]} {
        fail $path $problems
    }
    return $limits
}
