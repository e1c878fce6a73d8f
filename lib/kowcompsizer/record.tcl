# Sizing record: reading and checks

namespace eval kowcompsizer::record {
    # The sizer also writes what it predicted and the tables' headers, which
    # no view reads
    variable top_keys {cell origin spec bias topology devices predicted tables}
    variable required_top_keys {cell spec bias devices}

    # Kind of every spec and bias value: number, positive or count
    variable spec_keys {
        vdd            positive
        clock_hz       positive
        vcm            number
        load_f         positive
        full_scale_vpp positive
        bits           count
    }
    variable bias_keys {
        ibias_a          positive
        valid_after_en_s positive
    }

    variable finger_widths {0.42 1 2 4}
    variable minimum_length 0.35
    variable pair_units 4
}

proc kowcompsizer::record::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER RECORD} $message
}

# Read, parse and check a record, returning it as a dict
proc kowcompsizer::record::load {path} {
    if {![file isfile $path]} {
        fail "$path: no such sizing record"
    }
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        set text [read $channel]
    } finally {
        close $channel
    }

    # The tcllib parser skips characters it cannot tokenize and ignores
    # anything after the first value, so we also run its grammar check and
    # demand exactly one value.
    if {![json::validate $text]} {
        fail "$path: not valid JSON"
    }
    if {[catch {json::many-json2dict $text} values]} {
        fail "$path: not valid JSON ($values)"
    }
    if {[llength $values] != 1} {
        fail "$path: not valid JSON (holds [llength $values] values, expected one object)"
    }
    set record [lindex $values 0]

    # json2dict drops the JSON types, so an array of two reads like an object
    # and "2" like 2. The kinds come from a second parse with huddle.
    if {[catch {huddle::json2huddle $text} parsed]} {
        fail "$path: not valid JSON ($parsed)"
    }
    set kinds [kinds [lindex $parsed 1]]

    set problems [check $record $kinds]
    if {[llength $problems]} {
        set lines {}
        foreach problem $problems {
            lappend lines "$path: $problem"
        }
        fail [join $lines \n]
    }
    return $record
}

# JSON kind of every value, as a dict for an object and a single word
# (array, string, number, boolean, null) for anything else
proc kowcompsizer::record::kinds {node} {
    lassign $node tag data
    switch -- $tag {
        D {
            return [dict map {key child} $data {kinds $child}]
        }
        L {
            return array
        }
        s {
            return string
        }
        num {
            return number
        }
        b {
            return boolean
        }
        default {
            return null
        }
    }
}

# Kind of one member, null where the two parsers disagree on its key
proc kowcompsizer::record::kind {kinds key} {
    if {[is_object $kinds] && [dict exists $kinds $key]} {
        return [dict get $kinds $key]
    }
    return null
}

proc kowcompsizer::record::is_object {kinds} {
    expr {[llength $kinds] != 1}
}

# Every problem of a parsed record, one sentence each, naming the key path
proc kowcompsizer::record::check {record kinds} {
    variable top_keys
    variable required_top_keys
    variable spec_keys
    variable bias_keys

    if {![is_object $kinds]} {
        return [list "the record is not a JSON object"]
    }
    set problems [key_problems "" $record $required_top_keys $top_keys]

    if {[dict exists $record cell]} {
        set cell [dict get $record cell]
        if {[kind $kinds cell] ne "string" || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            lappend problems "cell \"$cell\" is not a usable cell name"
        }
    }

    foreach {section value_kinds} [list spec $spec_keys bias $bias_keys] {
        if {![dict exists $record $section]} {
            continue
        }
        set values [dict get $record $section]
        set found_kinds [kind $kinds $section]
        if {![is_object $found_kinds]} {
            lappend problems "$section is not an object"
            continue
        }
        set names [dict keys $value_kinds]
        lappend problems {*}[key_problems $section. $values $names $names]
        dict for {name kind} $value_kinds {
            if {[dict exists $values $name]} {
                lappend problems {*}[value_problems $section.$name \
                    [dict get $values $name] [kind $found_kinds $name] $kind]
            }
        }
    }

    set topology $kowcompsizer::topology::first_cut
    if {[dict exists $record topology]} {
        set found [topology_problems [dict get $record topology] [kind $kinds topology]]
        if {[llength $found]} {
            lappend problems {*}$found
            set topology {}
        } else {
            set topology [dict get $record topology]
        }
    }
    if {[dict exists $record devices] && [llength $topology]} {
        lappend problems {*}[device_problems [dict get $record devices] [kind $kinds devices] $topology]
    }
    foreach section {predicted tables} {
        if {[dict exists $record $section] && ![is_object [kind $kinds $section]]} {
            lappend problems "$section is not an object"
        }
    }
    return $problems
}

proc kowcompsizer::record::topology_problems {topology kinds} {
    if {![is_object $kinds]} {
        return [list "topology is not an object"]
    }
    set problems {}
    dict for {key value} $topology {
        if {[kind $kinds $key] ne "string"} {
            lappend problems "topology.$key is not a string but a JSON [kind $kinds $key]"
        }
    }
    if {[llength $problems]} {
        return $problems
    }
    kowcompsizer::topology::problems $topology
}

proc kowcompsizer::record::device_problems {devices kinds topology} {
    variable finger_widths
    variable minimum_length
    variable pair_units

    if {![is_object $kinds]} {
        return [list "devices is not an object"]
    }
    set groups [kowcompsizer::topology::groups_of $topology]
    set names [dict keys $groups]
    set problems [key_problems devices. $devices $names $names]

    dict for {group keys} $groups {
        if {![dict exists $devices $group]} {
            continue
        }
        set path devices.$group
        set sizes [dict get $devices $group]
        set size_kinds [kind $kinds $group]
        if {![is_object $size_kinds]} {
            lappend problems "$path is not an object"
            continue
        }
        lappend problems {*}[key_problems $path. $sizes $keys $keys]

        if {[dict exists $sizes w]} {
            set width [dict get $sizes w]
            set found [value_problems $path.w $width [kind $size_kinds w] number]
            if {![llength $found] && ![in_set $width $finger_widths]} {
                set found [list "$path.w is $width um, not one of the finger widths\
                    [join [lrange $finger_widths 0 end-1] {, }] and [lindex $finger_widths end] um"]
            }
            lappend problems {*}$found
        }
        if {[dict exists $sizes l]} {
            set length [dict get $sizes l]
            set found [value_problems $path.l $length [kind $size_kinds l] number]
            if {![llength $found] && $length < $minimum_length} {
                set found [list "$path.l is $length um, under the $minimum_length um minimum"]
            }
            lappend problems {*}$found
        }
        if {[dict exists $sizes nf]} {
            lappend problems {*}[value_problems $path.nf [dict get $sizes nf] [kind $size_kinds nf] count]
        }
        if {"units" in $keys && [dict exists $sizes units]} {
            set units [dict get $sizes units]
            set found [value_problems $path.units $units [kind $size_kinds units] count]
            if {![llength $found] && $units != $pair_units} {
                set found [list "$path.units must be $pair_units, not $units"]
            }
            lappend problems {*}$found
        }
    }
    return $problems
}

# Missing and unknown keys of one object
proc kowcompsizer::record::key_problems {prefix object required known} {
    set problems {}
    foreach key $required {
        if {![dict exists $object $key]} {
            lappend problems "$prefix$key is missing"
        }
    }
    foreach key [dict keys $object] {
        if {$key ni $known} {
            lappend problems "$prefix$key is not a known key"
        }
    }
    return $problems
}

proc kowcompsizer::record::value_problems {path value found_kind kind} {
    if {$found_kind ne "number"} {
        return [list "$path is not a number but a JSON $found_kind"]
    }
    if {![is_number $value]} {
        return [list "$path is not a number ($value)"]
    }
    switch -- $kind {
        positive {
            if {$value <= 0} {
                return [list "$path must be positive, not $value"]
            }
        }
        count {
            if {![string is entier -strict $value] || $value <= 0} {
                return [list "$path must be a positive integer, not $value"]
            }
        }
    }
    return {}
}

# JSON number syntax only, because Tcl also reads Inf, NaN, hex and spaces.
# An exponent past the double range (1e999) reads as Inf, so that is refused too.
proc kowcompsizer::record::is_number {value} {
    expr {[regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]
          && abs(double($value)) < Inf}
}

proc kowcompsizer::record::in_set {value members} {
    foreach member $members {
        if {$value == $member} {
            return 1
        }
    }
    return 0
}

# JSON text of a record in the key order of the committed one. Values of
# predicted are numbers or objects of numbers, and tables holds JSON text
# that is written as it is.
proc kowcompsizer::record::to_json {record} {
    set members {}
    foreach key {cell origin} {
        if {[dict exists $record $key]} {
            lappend members "  [json_string $key]: [json_string [dict get $record $key]]"
        }
    }
    foreach key {spec bias} {
        set fields {}
        dict for {name value} [dict get $record $key] {
            lappend fields "    [json_string $name]: [json_number $value]"
        }
        lappend members "  [json_string $key]: \{\n[join $fields ,\n]\n  \}"
    }
    if {[dict exists $record topology]} {
        set fields {}
        dict for {name value} [dict get $record topology] {
            lappend fields "[json_string $name]: [json_string $value]"
        }
        lappend members "  \"topology\": \{[join $fields {, }]\}"
    }
    set groups {}
    dict for {group sizes} [dict get $record devices] {
        set fields {}
        dict for {name value} $sizes {
            lappend fields "[json_string $name]: [json_number $value]"
        }
        lappend groups "    [json_string $group]: \{[join $fields {, }]\}"
    }
    lappend members "  \"devices\": \{\n[join $groups ,\n]\n  \}"
    if {[dict exists $record predicted]} {
        lappend members "  \"predicted\": [json_tree [dict get $record predicted] 2]"
    }
    if {[dict exists $record tables]} {
        lappend members "  \"tables\": [dict get $record tables]"
    }
    return "\{\n[join $members ,\n]\n\}\n"
}

proc kowcompsizer::record::json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

# Numbers as the shortest form that reads back to the same double
proc kowcompsizer::record::json_number {value} {
    if {[string is entier -strict $value]} {
        return [expr {$value}]
    }
    if {![string is double -strict $value] || !(abs($value) < Inf)} {
        return -code error -errorcode {KOWCOMPSIZER RECORD} "\"$value\" is not a finite number"
    }
    set text [format %.6g $value]
    if {[regexp {^-?[0-9]+e} $text]} {
        regsub {e} $text {.0e} text
    }
    regsub {e\+0*([0-9])} $text {e\1} text
    regsub {e-0*([0-9])} $text {e-\1} text
    return $text
}

# Nested dict of numbers, one level per line
proc kowcompsizer::record::json_tree {tree depth} {
    set indent [string repeat " " [expr {2 * $depth + 2}]]
    set fields {}
    dict for {name value} $tree {
        if {[llength $value] > 1} {
            lappend fields "$indent[json_string $name]: [json_tree $value [expr {$depth + 1}]]"
        } else {
            lappend fields "$indent[json_string $name]: [json_number $value]"
        }
    }
    return "\{\n[join $fields ,\n]\n[string repeat " " [expr {2 * $depth}]]\}"
}
