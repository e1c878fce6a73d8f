# ADC figures recomputed from the spec, beside the sign-off limits

namespace eval kowcompsizer::figures {
    variable default_spec spec/comparator_800k.tcl
}

# A conversion takes one sampling cycle and then one cycle per bit, N + 1 in
# all (reference paper, Section III).
proc kowcompsizer::figures::compute {spec} {
    set bits [dict get $spec bits]
    set cycles [expr {$bits + 1}]
    dict create \
        lsb_v [expr {double([dict get $spec full_scale_vpp]) / 2**$bits}] \
        cycles $cycles \
        rate_sps [expr {double([dict get $spec clock_hz]) / $cycles}] \
        tracking_rate_sps [expr {double([dict get $spec paper tracking_clock_hz]) / $cycles}]
}

proc kowcompsizer::figures::number {value digits} {
    format %.${digits}g $value
}

# Rows as left-aligned columns, two spaces apart
proc kowcompsizer::figures::table {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }

    set lines {}
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

# Conditions of a limit row (at = {ibias_scale = [0.8, 1.2]})
proc kowcompsizer::figures::conditions {at} {
    if {[llength $at] % 2} {
        return $at
    }
    set parts {}
    dict for {name values} $at {
        lappend parts "$name [join $values {, }]"
    }
    return [join $parts {, }]
}

proc kowcompsizer::figures::report {spec_path spec limits_path limits} {
    set figures [compute $spec]
    set paper [dict get $spec paper]

    # The LSB is printed to six figures, which shows 4.6875 mV in full. The
    # rates are rounded to three figures, as the paper gives them.
    set clock_khz [number [expr {[dict get $spec clock_hz] / 1e3}] 6]
    set tracking_khz [number [expr {[dict get $paper tracking_clock_hz] / 1e3}] 6]
    set rows [list \
        {figure value paper} \
        [list LSB "[number [expr {[dict get $figures lsb_v] * 1e3}] 6] mV" ""] \
        [list "cycles per conversion" [dict get $figures cycles] ""] \
        [list "spike rate at $clock_khz kHz" \
            "[number [expr {[dict get $figures rate_sps] / 1e3}] 3] kS/s" \
            "[number [expr {[dict get $paper spike_rate_sps] / 1e3}] 4] kS/s (quoted)"] \
        [list "tracking rate at $tracking_khz kHz" \
            "[number [expr {[dict get $figures tracking_rate_sps] / 1e3}] 3] kS/s" \
            "[number [expr {[dict get $paper tracking_rate_sps] / 1e3}] 4] kS/s (quoted)"]]
    set sections [list [table $rows]]

    # Limits
    set rows [list {limit min max unit at}]
    foreach row [dict get $limits spec] {
        set cells [list [dict get $row name]]
        foreach column {min max unit} {
            if {[dict exists $row $column]} {
                lappend cells [dict get $row $column]
            } else {
                lappend cells -
            }
        }
        if {[dict exists $row at]} {
            lappend cells [conditions [dict get $row at]]
        } else {
            lappend cells -
        }
        lappend rows $cells
    }
    lappend sections [table $rows]

    # Corners
    set rows [list {corner process "vdd (V)" "temp (C)"}]
    foreach row [dict get $limits corner] {
        lappend rows [list [dict get $row name] [dict get $row process] \
            [dict get $row vdd] [dict get $row temp]]
    }
    lappend sections [table $rows]

    set title "[dict get $spec cell] from $spec_path and $limits_path"
    return "$title\n\n[join $sections \n\n]\n"
}

# Print the report of a spec and keep a copy in build/figures/<cell>.txt
proc kowcompsizer::figures::run {spec_path} {
    set spec [kowcompsizer::spec::read $spec_path]
    set limits_path [dict get $spec limits]
    set limits [kowcompsizer::spec::limits $limits_path]
    set text [report $spec_path $spec $limits_path $limits]

    set folder [file join build figures]
    file mkdir $folder
    set channel [open [file join $folder [dict get $spec cell].txt] w]
    try {
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    puts -nonewline $text
    return 0
}

proc kowcompsizer::figures::command {arguments} {
    variable default_spec
    if {[llength $arguments] > 1} {
        return -code error -errorcode {KOWCOMPSIZER USAGE} "takes at most one spec file"
    }
    if {[string match -* [lindex $arguments 0]]} {
        return -code error -errorcode {KOWCOMPSIZER USAGE} "unknown option \"[lindex $arguments 0]\""
    }
    set spec_path $default_spec
    if {[llength $arguments]} {
        set spec_path [lindex $arguments 0]
    }
    run $spec_path
}
