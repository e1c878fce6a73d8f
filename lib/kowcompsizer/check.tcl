# Prediction check: the model's figures against fresh ngspice runs, our own offset Monte Carlo and the sign-off's report

namespace eval kowcompsizer::check {
    # A figure more than this far off its simulation fails
    variable limit 0.30

    variable kit sky130A

    # The device whose drain current is the tail current
    variable tail_device xmirror_tail

    # Inner nets that the frozen copy of the cell brings out as ports
    variable frozen_nets {dip din lp ln tail}

    # How the frozen cell's own ports are driven, for scale prefix S
    variable cell_ports {
        vdd   S_vdd
        vss   0
        clk   S_vdd
        en    S_vdd
        ibias S_ibias
        inp   S_inp
        inn   S_inn
        outp  S_outp
        outn  S_outn
    }

    # Table corners that the sign-off runs under the same name
    variable signoff_corners {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}

    # Figure kinds in report order, with their units
    variable kinds {
        id             A
        gm             S
        tail_a         A
        tail_v         V
        pair_vgs_v     V
        offset_sigma_v V
    }

    variable device_keys {type d g s b w l nf id gm}

    # Offset Monte Carlo. The 95 % interval of a sigma from n samples lies
    # within 10 % of it only from n = 234 on, because its upper side is the
    # wider one, so the count is 240 and not a round 200.
    variable offset_samples 240
    variable offset_seed 1
    variable offset_width 0.10

    # The offset bench ends its search at the sum of its eight steps (6.4 mV
    # halved down to 0.05 mV) when the latch never makes a clean decision
    variable offset_range_mv 12.75

    # Samples of the sign-off's offset_sigma row
    variable signoff_samples 40
}

proc kowcompsizer::check::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER CHECK} $message
}

proc kowcompsizer::check::usage {message} {
    return -code error -errorcode {KOWCOMPSIZER USAGE} $message
}

proc kowcompsizer::check::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # NaN passes string is double but stops expr
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

# Node voltages go into the deck in full, because the triode switches carry
# their current on differences of nanovolts.
proc kowcompsizer::check::number {value} {
    format %.15g $value
}

# Command line

proc kowcompsizer::check::command {arguments} {
    set arguments [lassign $arguments what]
    if {$what ne "prediction"} {
        usage "check what? only \"check prediction\" is known"
    }
    set settings [dict create devices 0 record "" jobs ""]
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        switch -- $name {
            --devices {
                dict set settings devices 1
            }
            --record - --jobs {
                if {![llength $arguments]} {
                    usage "$name needs a value"
                }
                set arguments [lassign $arguments value]
                dict set settings [string range $name 2 end] $value
            }
            default {
                usage "unknown option \"$name\""
            }
        }
    }
    if {[dict get $settings jobs] eq ""} {
        dict set settings jobs [string trim [exec nproc]]
    }
    set jobs [dict get $settings jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        usage "--jobs \"$jobs\" is not a positive count"
    }

    dict set settings started [kowcompsizer::lut::cpu_seconds]
    if {[info commands ::kowcompsizer::model::predict] eq ""} {
        fail "the model is not loaded: kowcompsizer::model::predict is not defined"
    }
    set options {}
    if {[dict get $settings record] ne ""} {
        lappend options -record [dict get $settings record]
    }

    # The dynamic figures are compared with the sign-off's on the extracted
    # cell, so the whole check predicts with the extracted wiring. Wiring
    # moves only capacitances, so the frozen point and the devices stay as
    # they are without it.
    set record [kowcompsizer::record::load [expr {[dict get $settings record] eq ""
        ? "design/comparator_800k/sizing.json" : [dict get $settings record]}]]
    if {![dict get $settings devices]} {
        set cell [dict get $record cell]
        set extracted [file join build signoff $cell netlists $cell.spice]
        lappend options -wiring [kowcompsizer::model::read_wiring $extracted]
        dict set settings extracted $extracted
    }
    set prediction [kowcompsizer::model::predict {*}$options]
    coverage $prediction [kowcompsizer::topology::instances_of [kowcompsizer::topology::of $record]]
    run $prediction [dict remove $settings record]
}

# Prediction

proc kowcompsizer::check::field {value where args} {
    if {[catch {dict exists $value {*}$args} exists] || !$exists} {
        fail "the prediction has no [join [concat $where $args] .]"
    }
    dict get $value {*}$args
}

proc kowcompsizer::check::field_number {value where args} {
    set found [field $value $where {*}$args]
    if {![finite $found]} {
        fail "the prediction's [join [concat $where $args] .] is \"$found\", not a number"
    }
    expr {double($found)}
}

# The points of one corner in rising scale, each as a dict of key, scale,
# prefix and point, with the corner's process, temp and vdd
proc kowcompsizer::check::corner_plan {prediction corner} {
    set tables $kowcompsizer::lut::corners
    if {![dict exists $tables $corner]} {
        fail "$corner is not a table corner (they are [dict keys $tables])"
    }
    set entry [field $prediction "" corners $corner]
    set where corners.$corner
    foreach key {process temp} {
        set value [field $entry $where $key]
        if {$value != [dict get $tables $corner $key]} {
            fail "the prediction's $where.$key is $value, the table corner's [dict get $tables $corner $key]"
        }
    }
    set vdd [field_number $entry $where vdd]
    set points [field $entry $where points]
    if {[catch {dict size $points} size] || $size == 0} {
        fail "the prediction's $where.points holds no point"
    }

    set scales {}
    dict for {key point} $points {
        if {![finite $key]} {
            fail "the prediction's $where.points has a scale \"$key\""
        }
        lappend scales [list $key $point]
    }
    set scales [lsort -real -index 0 $scales]
    set planned {}
    set index 0
    foreach item $scales {
        lassign $item key point
        set place $where.points.$key
        check_point $point $place $vdd
        lappend planned [dict create key $key scale [expr {double($key)}] prefix s$index point $point]
        incr index
    }
    dict create corner $corner process [dict get $tables $corner process] \
        temp [dict get $tables $corner temp] vdd $vdd points $planned
}

proc kowcompsizer::check::check_point {point where vdd} {
    variable device_keys
    field_number $point $where ibias_a
    foreach figure {tail_a tail_v pair_vgs_v} {
        field_number $point $where figures $figure
    }
    set nodes [field $point $where nodes]
    if {abs([field_number $nodes $where.nodes vdd] - $vdd) > 1e-9} {
        fail "the prediction's $where.nodes.vdd is [dict get $nodes vdd], the corner's vdd $vdd"
    }
    dict for {net value} $nodes {
        if {![finite $value]} {
            fail "the prediction's $where.nodes.$net is \"$value\", not a number"
        }
    }
    set devices [field $point $where devices]
    if {[catch {dict size $devices} size] || $size == 0} {
        fail "the prediction's $where.devices holds no device"
    }
    dict for {name device} $devices {
        if {![regexp {^x[a-z0-9_]+$} $name]} {
            fail "the prediction's $where.devices has a device named \"$name\""
        }
        foreach key $device_keys {
            field $device $where.devices.$name $key
        }
        if {[dict get $device type] ni {nfet pfet}} {
            fail "the prediction's $where.devices.$name.type is \"[dict get $device type]\""
        }
        foreach key {d g s b} {
            set net [dict get $device $key]
            if {![dict exists $nodes $net]} {
                fail "the prediction's $where.nodes has no $net, the $key net of $name"
            }
        }
        foreach key {w l id gm} {
            field_number $device $where.devices.$name $key
        }
        if {![string is integer -strict [dict get $device nf]] || [dict get $device nf] < 1} {
            fail "the prediction's $where.devices.$name.nf is \"[dict get $device nf]\""
        }
    }
}

# Every instance of the record's topology, on its own nets, at every point
proc kowcompsizer::check::coverage {prediction instances} {
    set expected [dict create]
    foreach {name group type drain gate source body} $instances {
        dict set expected $name [list $type $drain $gate $source $body]
    }
    dict for {corner entry} [field $prediction "" corners] {
        dict for {key point} [field $entry corners.$corner points] {
            set devices [field $point corners.$corner.points.$key devices]
            set where corners.$corner.points.$key.devices
            foreach name [dict keys $expected] {
                if {![dict exists $devices $name]} {
                    fail "the prediction's $where has no $name"
                }
                set found [list [field $devices $where $name type]]
                foreach key {d g s b} {
                    lappend found [field $devices $where $name $key]
                }
                if {$found ne [dict get $expected $name]} {
                    fail "the prediction's $where.$name is $found (type, d, g, s, b),\
                        the topology's [dict get $expected $name]"
                }
            }
            foreach name [dict keys $devices] {
                if {![dict exists $expected $name]} {
                    fail "the prediction's $where.$name is not in the topology"
                }
            }
        }
    }
}

proc kowcompsizer::check::model_name {type} {
    dict get $kowcompsizer::topology::models $type
}

# The tables of every device type at this corner must exist and come from the
# kit and corner that the decks simulate.
proc kowcompsizer::check::check_tables {plan library} {
    set types {}
    foreach entry [dict get $plan points] {
        dict for {name device} [dict get $entry point devices] {
            dict set types [dict get $device type] 1
        }
    }
    set corner [dict get $plan corner]
    foreach type [dict keys $types] {
        set path [kowcompsizer::lut::table_path ${type}_01v8_lvt $corner]
        set header [lindex [kowcompsizer::lut::read_header $path] 0]
        if {[kowcompsizer::lut::header_library $header] ne $library} {
            fail "$path was built from [dict get $header kit], the check simulates $library"
        }
        foreach key {process temp} {
            if {[dict get $header $key] != [dict get $plan $key]} {
                fail "$path has $key [dict get $header $key], the corner [dict get $plan $key]"
            }
        }
    }
}

# Netlist

# The cell's subcircuit from the built netlist, copied with the frozen nets as
# more ports. Every instance must carry the sizes and nets of the prediction.
proc kowcompsizer::check::frozen_cell {path cell devices} {
    variable frozen_nets
    variable cell_ports
    variable tail_device
    if {![file isfile $path]} {
        fail "$path is missing, so the cell cannot be checked (make views writes it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set body {}
    set ports ""
    set state before
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$state eq "before" && $first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set state inside
        } elseif {$state eq "inside" && $first eq ".ends"} {
            set state after
        } elseif {$state eq "inside" && [llength $words] && [string index $first 0] ne "*"} {
            lappend body $words
        }
    }
    if {$state eq "before"} {
        fail "$path: no .subckt $cell"
    }
    if {$state eq "inside"} {
        fail "$path: .subckt $cell has no .ends"
    }
    foreach port $ports {
        if {![dict exists $cell_ports $port]} {
            fail "$path: port $port of $cell is not one the check knows how to drive"
        }
    }

    set seen {}
    set nets {}
    foreach words $body {
        set name [lindex $words 0]
        if {![dict exists $devices $name]} {
            fail "$path: $name is not in the prediction"
        }
        set device [dict get $devices $name]
        set expected [list $name {*}[lmap key {d g s b} {dict get $device $key}] \
            [model_name [dict get $device type]] \
            {*}[kowcompsizer::views::device_parameters [dict get $device w] [dict get $device nf] \
                [dict get $device l]]]
        if {$words ne $expected} {
            fail "$path: \"[join $words]\" differs from the prediction's \"[join $expected]\""
        }
        lappend seen $name
        lappend nets {*}[lrange $words 1 4]
    }
    foreach name [dict keys $devices] {
        if {$name ni $seen} {
            fail "$path: $cell has no $name"
        }
    }
    set tail [lsearch -exact -index 0 -inline $body $tail_device]
    if {$tail eq ""} {
        fail "$path: $cell has no $tail_device, whose drain current is the tail current"
    }
    foreach net $frozen_nets {
        if {$net in $ports} {
            fail "$path: $net is already a port of $cell"
        }
        if {$net ni $nets} {
            fail "$path: $cell has no net $net"
        }
    }

    set name ${cell}_frozen
    set text [list ".subckt $name [join [concat $ports $frozen_nets]]"]
    foreach words $body {
        lappend text [join $words]
    }
    lappend text ".ends $name"
    dict create name $name ports [concat $ports $frozen_nets] text [join $text \n] \
        tail_model [lindex $tail 5]
}

# Deck

# Devices of a point with the same predicted voltage at drain and source.
# They carry no current and have no gm there, so there is nothing to compare
# (the equaliser between the integration nodes at the symmetric frozen point).
proc kowcompsizer::check::idle_devices {point} {
    set nodes [dict get $point nodes]
    set idle {}
    dict for {name device} [dict get $point devices] {
        if {[dict get $nodes [dict get $device d]] == [dict get $nodes [dict get $device s]]} {
            lappend idle $name
        }
    }
    return $idle
}

# One corner's deck: every device of every point on its own nodes, and with a
# frozen cell also the cell at every point. Devices with no voltage across them
# are left out. Returns the deck and the expected vectors, each as
# {vector figure device key predicted}.
proc kowcompsizer::check::deck {plan library {frozen ""}} {
    variable tail_device
    variable cell_ports
    set corner [dict get $plan corner]
    set lines [list "* prediction check at $corner, written by kowcompsizer check prediction"]
    lappend lines ".lib \"$library\" [dict get $plan process]" ".temp [dict get $plan temp]"
    if {$frozen ne ""} {
        lappend lines "" [dict get $frozen text]
    }
    set lets {}
    set expected {}
    foreach entry [dict get $plan points] {
        set key [dict get $entry key]
        set prefix [dict get $entry prefix]
        set point [dict get $entry point]
        set nodes [dict get $point nodes]

        # Devices on their own
        lappend lines "" "* devices at $key of the bias"
        set idle [idle_devices $point]
        dict for {name device} [dict get $point devices] {
            if {$name in $idle} {
                continue
            }
            set model [model_name [dict get $device type]]
            set instance x${prefix}_$name
            set terminals {}
            foreach terminal {d g s b} {
                set node ${prefix}_${name}_$terminal
                lappend lines "v$node $node 0 dc [number [dict get $nodes [dict get $device $terminal]]]"
                lappend terminals $node
            }
            lappend lines [join [list $instance {*}$terminals $model \
                {*}[kowcompsizer::views::device_parameters [dict get $device w] [dict get $device nf] \
                    [dict get $device l]]]]
            foreach quantity {id gm} {
                set vector ${quantity}_${prefix}_$name
                lappend lets "let $vector = abs(@m.$instance.m$model\[$quantity\])"
                lappend expected [list $vector $quantity $name $key [dict get $device $quantity]]
            }
        }

        # The cell at the frozen point, tail free
        if {$frozen ne ""} {
            lappend lines "" "* cell at $key of the bias"
            lappend lines "v${prefix}_vdd ${prefix}_vdd 0 dc [number [dict get $plan vdd]]"
            foreach net {inp inn dip din lp ln} {
                lappend lines "v${prefix}_$net ${prefix}_$net 0 dc [number [dict get $nodes $net]]"
            }
            lappend lines "i${prefix}_ibias ${prefix}_vdd ${prefix}_ibias dc [number [dict get $point ibias_a]]"
            set connections {}
            foreach port [dict get $frozen ports] {
                if {[dict exists $cell_ports $port]} {
                    lappend connections [string map [list S $prefix] [dict get $cell_ports $port]]
                } else {
                    lappend connections ${prefix}_$port
                }
            }
            lappend lines "xcell_$prefix [join $connections] [dict get $frozen name]"
            set model [dict get $frozen tail_model]
            lappend lets "let tail_a_$prefix = abs(@m.xcell_$prefix.$tail_device.m$model\[id\])" \
                "let tail_v_$prefix = v(${prefix}_tail)" \
                "let pair_vgs_v_$prefix = v(${prefix}_inp) - v(${prefix}_tail)"
            foreach figure {tail_a tail_v pair_vgs_v} {
                lappend expected [list ${figure}_$prefix $figure cell $key [dict get $point figures $figure]]
            }
        }
    }
    lappend lines "" .control op {*}$lets
    foreach item $expected {
        lappend lines "print [lindex $item 0]"
    }
    lappend lines .endc .end
    list [join $lines \n]\n $expected
}

# ngspice output

# Values of the expected vectors as ngspice printed them ("name = value"),
# and a failure for each one missing or not a finite number
proc kowcompsizer::check::read_values {text expected corner log} {
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && ![info exists printed([string tolower $name])]} {
            set printed([string tolower $name]) $value
        }
    }
    set values [dict create]
    set failures {}
    foreach item $expected {
        lassign $item vector figure device key
        set what "$figure of [who $device] at $corner, scale $key"
        if {![info exists printed($vector)]} {
            lappend failures "no simulated $what: ngspice printed no $vector (see $log)"
        } elseif {![finite $printed($vector)]} {
            lappend failures "simulated $what is \"$printed($vector)\", not a number (see $log)"
        } else {
            dict set values $vector [expr {double($printed($vector))}]
        }
    }
    list $values $failures
}

proc kowcompsizer::check::who {device} {
    expr {$device eq "cell" ? "the cell" : $device}
}

# Judging

# One compared figure as a row. The error is relative to the simulation, and
# is undefined, which fails, where the simulation gives exactly zero.
proc kowcompsizer::check::judge {figure device corner key predicted simulated} {
    variable limit
    set row [dict create figure $figure device $device corner $corner scale $key \
        predicted $predicted simulated $simulated]
    if {$simulated == 0} {
        return [dict replace $row error "" status undefined]
    }
    set error [expr {($predicted - double($simulated)) / $simulated}]

    # Float rounding would put a ratio of exactly 1.3 past the limit
    set status [expr {abs($error) > $limit * (1 + 1e-12) ? "fail" : "pass"}]
    dict replace $row error $error status $status
}

proc kowcompsizer::check::worse {row other} {
    if {[dict get $other status] eq "undefined"} {
        return 0
    }
    if {[dict get $row status] eq "undefined"} {
        return 1
    }
    expr {abs([dict get $row error]) > abs([dict get $other error])}
}

# The row of largest error of each figure kind, an undefined one first
proc kowcompsizer::check::worst {rows} {
    set found [dict create]
    foreach row $rows {
        set kind [dict get $row figure]
        if {![dict exists $found $kind] || [worse $row [dict get $found $kind]]} {
            dict set found $kind $row
        }
    }
    return $found
}

proc kowcompsizer::check::percent {row} {
    if {[dict get $row status] eq "undefined"} {
        return undefined
    }
    format "%+.1f %%" [expr {100 * [dict get $row error]}]
}

proc kowcompsizer::check::unit {figure} {
    variable kinds
    dict get $kinds $figure
}

proc kowcompsizer::check::failure_line {row} {
    variable limit
    set unit [unit [dict get $row figure]]
    set text "[dict get $row figure] of [who [dict get $row device]] at [dict get $row corner],\
        scale [dict get $row scale]: predicted [si [dict get $row predicted] $unit]"
    if {[dict get $row status] eq "undefined"} {
        return "$text, simulated exactly 0, so the relative error is undefined"
    }
    append text ", simulated [si [dict get $row simulated] $unit], error [percent $row]"
    append text " (more than [format %g [expr {100 * $limit}]] %)"
}

proc kowcompsizer::check::worst_line {worst} {
    variable kinds
    set parts {}
    foreach kind [dict keys $kinds] {
        if {[dict exists $worst $kind]} {
            set row [dict get $worst $kind]
            lappend parts "$kind [percent $row] ([who [dict get $row device]],\
                [dict get $row corner], [dict get $row scale])"
        }
    }
    join $parts "; "
}

# A value with an SI prefix, to four digits
proc kowcompsizer::check::si {value unit} {
    if {$value == 0} {
        return "0 $unit"
    }
    foreach {prefix factor} {G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {abs($value) >= 0.99995 * $factor} {
            break
        }
    }
    return "[format %.4g [expr {$value / $factor}]] $prefix$unit"
}

# The sign-off's report

proc kowcompsizer::check::read_file {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    kowcompsizer::read_text $path
}

proc kowcompsizer::check::read_json {path} {
    package require json
    set text [read_file $path]
    if {![json::validate $text] || [catch {json::json2dict $text} value] || [catch {dict size $value}]} {
        fail "$path: not valid JSON"
    }
    return $value
}

# The sign-off's offset sigma at tt in V, from the offset_sigma item of its
# spec check and the spec.offset_sigma figure, which must agree. With a
# netlist given, the report must have been made from that netlist.
proc kowcompsizer::check::signoff_offset {path {netlist ""}} {
    variable signoff_samples
    set report [read_json $path]
    if {![dict exists $report checks spec items]} {
        fail "$path: no spec check with items"
    }
    set item ""
    foreach entry [dict get $report checks spec items] {
        if {[dict exists $entry name] && [dict get $entry name] eq "offset_sigma"} {
            set item $entry
        }
    }
    if {$item eq ""} {
        fail "$path: the spec check has no offset_sigma row"
    }
    set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
    if {[dict exists $item status] && [dict get $item status] eq "error"} {
        fail "$path: offset_sigma was not measured: $text"
    }
    if {![regexp {^(\S+) mV \(.*\) at tt, sigma of (\d+) samples$} $text -> shown samples]} {
        fail "$path: offset_sigma reads \"$text\", not a sigma in mV at tt"
    }
    if {$samples != $signoff_samples} {
        fail "$path: offset_sigma is the sigma of $samples samples, not $signoff_samples"
    }
    if {![dict exists $report figures spec.offset_sigma]} {
        fail "$path: no figure spec.offset_sigma"
    }
    set sigma [dict get $report figures spec.offset_sigma]
    if {![finite $sigma] || !($sigma > 0)} {
        fail "$path: figure spec.offset_sigma is \"$sigma\""
    }
    if {![finite $shown] || abs($shown - $sigma) > 1e-6 * $sigma} {
        fail "$path: offset_sigma reads $shown mV, the figure spec.offset_sigma $sigma mV"
    }

    if {$netlist ne ""} {
        if {![dict exists $report inputs $netlist]} {
            fail "$path: the sign-off does not list $netlist among its inputs"
        }
        if {![file isfile $netlist]} {
            fail "$netlist is missing"
        }
        set sum [lindex [exec sha256sum $netlist] 0]
        if {[dict get $report inputs $netlist] ne $sum} {
            fail "$path was made from another $netlist than the one built now"
        }
    }
    expr {$sigma / 1000.0}
}

# Decision time (ns) and energy (fJ) by corner and bias scale, from the
# table that the sign-off writes beside its report. The report itself keeps
# only the worst value of each row.
proc kowcompsizer::check::signoff_dynamic {path} {
    package require csv
    set text [read_file $path]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: header \"[lindex $lines 0]\", not row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit
        if {$row ni {decision_time energy}} {
            continue
        }
        set figure [dict get {decision_time tdec_ns energy energy_fj} $row]
        if {![regexp {^(\w+) ibias_scale=(\S+)$} $where -> corner scale] || ![finite $value]
                || $unit ne [dict get {decision_time ns energy fJ} $row]} {
            fail "$path: cannot read \"$line\""
        }
        dict set values $corner [expr {double($scale)}] $figure [expr {double($value)}]
    }
    return $values
}

# Offset Monte Carlo

# Count, mean, sample sigma (n - 1) and the sigma's 95 % interval
proc kowcompsizer::check::sample_statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a sigma needs 2 or more samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    lassign [kowcompsizer::stats::sigma_interval $sigma $count] low high
    dict create count $count mean $mean sigma $sigma low $low high $high
}

# Whether a sigma's interval lies within offset_width of it on both sides
proc kowcompsizer::check::narrow_enough {statistics} {
    variable offset_width
    set sigma [dict get $statistics sigma]
    expr {[dict get $statistics low] >= (1 - $offset_width) * $sigma
        && [dict get $statistics high] <= (1 + $offset_width) * $sigma}
}

# The line of signoff sim's output that says what went wrong, or ""
proc kowcompsizer::check::sim_reason {text} {
    foreach line [split $text \n] {
        if {[regexp {runs failed|gave no value|^SIGNOFF ERROR|^row \S+, (missed|not measured)} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Runs signoff sim on the offset bench with our own count and seed. Returns
# the command, its log, the CPU time of all that it started, and a problem
# that is "" when it exited 0.
proc kowcompsizer::check::run_monte_carlo {settings} {
    variable offset_samples
    variable offset_seed
    set folder [dict get $settings monte_carlo]
    set target [file normalize $folder]
    set own [file normalize [file dirname [dict get $settings signoff]]]

    # signoff empties its --out folder first, so it must not be the
    # sign-off's, nor a folder inside it or around it
    if {$target eq $own || [string first $own/ $target] == 0 || [string first $target/ $own] == 0} {
        fail "the Monte Carlo folder $folder would overwrite the sign-off's $own"
    }

    set command [list {*}[dict get $settings simulator] [dict get $settings config] offset \
        --samples $offset_samples --seed $offset_seed --out $folder -j [dict get $settings jobs]]
    set log [dict get $settings monte_carlo_log]
    file mkdir [file dirname $log]
    lassign [kowcompsizer::lut::cpu_seconds] -> before
    set status [catch {exec {*}$command >& $log} message options]
    lassign [kowcompsizer::lut::cpu_seconds] -> after

    set problem ""
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set problem "signoff sim exited with [lindex $code 2]"
            }
            CHILDKILLED {
                set problem "signoff sim was killed by [lindex $code 2]"
            }
            default {
                set problem "signoff sim could not be run: $message"
            }
        }
    }
    set text [expr {[file isfile $log] ? [kowcompsizer::read_text $log] : ""}]
    set reason [sim_reason $text]
    if {$reason ne ""} {
        set problem [string trimleft "$problem: $reason" ": "]
    }
    dict create command $command log $log cpu [expr {$after - $before}] problem $problem
}

# Every sample's vos_mv, by seed, from signoff sim's run of the offset bench
# in folder. The run must hold exactly count samples at tt, none of them the
# sign-off's own, each with one finite vos_mv inside the bench's search
# range, and the sigma of its own table must be that of the samples read.
proc kowcompsizer::check::read_monte_carlo {folder count} {
    variable offset_range_mv
    variable signoff_samples
    if {![file isdirectory $folder]} {
        fail "$folder is missing, so signoff sim left no Monte Carlo run"
    }
    set runs [file join $folder spec offset]
    if {![file isdirectory $runs]} {
        fail "$runs is missing, so signoff sim ran no offset sample"
    }

    # Run folders
    set found [dict create]
    foreach run [glob -nocomplain -directory $runs *] {
        if {![regexp {^tt_sample_(\d+)$} [file tail $run] -> seed] || ![file isdirectory $run]} {
            fail "$run is not a mismatch sample at tt"
        }
        if {$seed <= $signoff_samples} {
            fail "$run is a sample of the sign-off's own draw (seeds 1 to $signoff_samples)"
        }
        dict set found $seed $run
    }
    if {[dict size $found] != $count} {
        fail "$runs holds [dict size $found] samples, $count were asked for"
    }

    # One vos_mv per sample
    set values [dict create]
    foreach seed [lsort -integer [dict keys $found]] {
        set log [file join [dict get $found $seed] run.log]
        if {![file isfile $log]} {
            fail "sample $seed is missing: there is no $log"
        }
        set errors [kowcompsizer::lut::log_errors $log]
        if {[llength $errors]} {
            fail "sample $seed failed: \"[lindex $errors 0]\" (see $log)"
        }
        set printed [regexp -all -inline -line {^[ \t]*vos_mv[ \t]*=(.*)$} [kowcompsizer::read_text $log]]
        if {![llength $printed]} {
            fail "sample $seed is missing: $log has no vos_mv"
        }
        if {[llength $printed] > 2} {
            fail "sample $seed printed vos_mv [expr {[llength $printed] / 2}] times (see $log)"
        }
        set value [string trim [lindex $printed 1]]
        if {![finite $value]} {
            fail "sample $seed: vos_mv is \"$value\", not a number (see $log)"
        }
        if {abs($value) > $offset_range_mv - 0.025} {
            fail "sample $seed ended its search at $value mV, the end of the bench's range, so the latch\
                made no clean decision or the offset is out of reach (see $log)"
        }
        dict set values $seed [expr {double($value)}]
    }

    # The run's own sigma
    set statistics [sample_statistics [dict values $values]]
    set table [file join $folder spec values.csv]
    set listed [listed_sigma $table $count]
    set sigma [dict get $statistics sigma]
    if {abs($listed - $sigma) > 1e-6 * $sigma} {
        fail "$table gives a sigma of $listed mV, the samples read [format %.7g $sigma] mV"
    }
    return $values
}

# The offset_sigma row of signoff sim's table, in mV, which must be the
# sigma of count samples at tt on the extracted cell
proc kowcompsizer::check::listed_sigma {path count} {
    package require csv
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: header \"[lindex $lines 0]\", not row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {$row ne "offset_sigma"} {
            continue
        }
        if {$where ne "tt, sigma of $count samples" || $unit ne "mV" || ![finite $value]} {
            fail "$path: offset_sigma reads \"$line\", not a sigma in mV of $count samples at tt"
        }
        if {$netlist ne "layout"} {
            fail "$path: offset_sigma was simulated on the $netlist, not the extracted cell"
        }
        return [expr {double($value)}]
    }
    fail "$path has no offset_sigma row"
}

# Part two: the predicted offset sigma at tt against our own Monte Carlo,
# with the sign-off's 40-sample figure as information. Returns the judged row
# (or ""), the failures, the Monte Carlo's figures and the sign-off's.
proc kowcompsizer::check::offset_part {prediction settings progress} {
    variable offset_samples
    variable offset_seed
    variable offset_width
    variable signoff_samples
    set part [dict create row "" failures {} predicted "" monte_carlo {} signoff {}]

    # The sign-off's figure, which never fails the check
    try {
        set sigma [expr {1000 * [signoff_offset [dict get $settings signoff] [dict get $settings netlist]]}]
        lassign [kowcompsizer::stats::sigma_interval $sigma $signoff_samples] low high
        dict set part signoff [dict create state read sigma $sigma low $low high $high count $signoff_samples]
    } trap {KOWCOMPSIZER} message {
        dict set part signoff [dict create state unread message $message]
    }

    try {
        set key [scale_key $prediction tt 1.0]
        set predicted [field_number $prediction "" corners tt points $key figures offset_sigma_v]
    } trap {KOWCOMPSIZER} message {
        dict lappend part failures "offset sigma not compared: $message"
        return $part
    }
    dict set part predicted $predicted

    # Our own draw
    puts $progress "check prediction: offset Monte Carlo of $offset_samples samples at tt, seed $offset_seed,\
        in [dict get $settings monte_carlo]"
    set run [run_monte_carlo $settings]
    set figures [dict merge [dict remove $run problem] \
        [dict create seed $offset_seed asked $offset_samples folder [dict get $settings monte_carlo]]]
    dict set part monte_carlo $figures
    if {[dict get $run problem] ne ""} {
        dict lappend part failures "offset Monte Carlo failed: [dict get $run problem] (see [dict get $run log])"
        return $part
    }
    try {
        set values [read_monte_carlo [dict get $settings monte_carlo] $offset_samples]
    } trap {KOWCOMPSIZER} message {
        dict lappend part failures "offset Monte Carlo not read: $message"
        return $part
    }
    set statistics [sample_statistics [dict values $values]]
    set seeds [lsort -integer [dict keys $values]]
    dict set part monte_carlo [dict merge $figures $statistics \
        [dict create first [lindex $seeds 0] last [lindex $seeds end]]]
    if {![narrow_enough $statistics]} {
        dict lappend part failures [format "offset Monte Carlo has too few samples: the 95 %% interval\
            of its sigma, %.3f to %.3f mV, reaches more than %g %% from the estimate %.3f mV\
            with %d samples" [dict get $statistics low] [dict get $statistics high] \
            [expr {100 * $offset_width}] [dict get $statistics sigma] [dict get $statistics count]]
    }
    dict set part row [judge offset_sigma_v cell tt $key $predicted [expr {[dict get $statistics sigma] / 1000.0}]]
    return $part
}

# The offset part's lines for stdout
proc kowcompsizer::check::offset_lines {part} {
    set lines {}
    set row [dict get $part row]
    if {$row ne ""} {
        set figures [dict get $part monte_carlo]
        lappend lines [format "offset sigma %#.3g mV from %d samples (95 %% %#.3g to %#.3g mV),\
            predicted %#.3g mV (%s)" [dict get $figures sigma] [dict get $figures count] \
            [dict get $figures low] [dict get $figures high] [expr {1000 * [dict get $row predicted]}] \
            [percent $row]]
    }
    set signoff [dict get $part signoff]
    if {[dict get $signoff state] eq "read"} {
        lappend lines [format "sign-off's offset sigma %#.3g mV from %d samples (95 %% %#.3g to %#.3g mV),\
            information only" [dict get $signoff sigma] [dict get $signoff count] \
            [dict get $signoff low] [dict get $signoff high]]
    } else {
        lappend lines "sign-off's offset sigma not read (information only): [dict get $signoff message]"
    }
    return $lines
}

# Running ngspice

proc kowcompsizer::check::start {corner folder} {
    variable running
    set here [pwd]
    cd $folder
    try {
        set pipe [open [list |env HOME=[pwd] SPICE_USERINIT_DIR=[pwd] ngspice -b check.sp 2>@1] r]
    } on error {message} {
        fail "ngspice could not be started: $message"
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    dict set running $corner [list $pipe ""]
    fileevent $pipe readable [list kowcompsizer::check::collect $corner $folder]
}

proc kowcompsizer::check::collect {corner folder} {
    variable running
    variable finished
    lassign [dict get $running $corner] pipe output
    append output [read $pipe]
    if {![eof $pipe]} {
        dict set running $corner [list $pipe $output]
        return
    }

    # Children's CPU time grows when the child is reaped, inside close
    fconfigure $pipe -blocking 1
    lassign [kowcompsizer::lut::cpu_seconds] -> before
    set status [catch {close $pipe} message]
    lassign [kowcompsizer::lut::cpu_seconds] -> after
    dict unset running $corner
    set log [file join $folder ngspice.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    set finished [list $corner [expr {$status ? $message : ""}] $output [expr {$after - $before}]]
}

# Runs every corner's deck, as many at once as jobs, and judges each as it
# ends. Returns a dict by corner of rows, failures and CPU seconds.
proc kowcompsizer::check::simulate {plans library frozen folder jobs progress} {
    variable running [dict create]
    variable finished
    set expectations [dict create]
    set queue {}
    foreach plan $plans {
        set corner [dict get $plan corner]
        set run [file join $folder $corner]
        file delete -force $run
        file mkdir $run
        kowcompsizer::lut::write_spiceinit $run
        lassign [deck $plan $library $frozen] text expected
        set channel [open [file join $run check.sp] w]
        puts -nonewline $channel $text
        close $channel
        dict set expectations $corner $expected
        lappend queue [list $corner $run]
    }

    set results [dict create]
    set count [llength $queue]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue item]
            start {*}$item
        }
        vwait kowcompsizer::check::finished
        lassign $finished corner problem output seconds
        set log [file join $folder $corner ngspice.log]
        set rows {}
        set failures {}
        if {$problem ne ""} {
            lappend failures "ngspice failed at $corner ($problem), see $log"
        }
        lassign [read_values $output [dict get $expectations $corner] $corner $log] values missing
        lappend failures {*}$missing
        foreach line [kowcompsizer::lut::log_errors $log] {
            lappend failures "$log: $line"
        }
        foreach item [dict get $expectations $corner] {
            lassign $item vector figure device key predicted
            if {[dict exists $values $vector]} {
                lappend rows [judge $figure $device $corner $key $predicted [dict get $values $vector]]
            }
        }
        dict set results $corner [dict create rows $rows failures $failures seconds $seconds]
        puts $progress "check prediction: $corner done ([dict size $results] of $count),\
            [corner_summary $rows $failures], [format %.1f $seconds] s of CPU"
    }
    return $results
}

proc kowcompsizer::check::corner_summary {rows failures} {
    set over 0
    foreach row $rows {
        if {[dict get $row status] ne "pass"} {
            incr over
        }
    }
    set text "[llength $rows] figures, $over failed"
    if {[llength $failures]} {
        append text ", [llength $failures] not simulated or not read"
    }
    set worst [worst $rows]
    if {[dict size $worst]} {
        append text ", worst [worst_line $worst]"
    }
    return $text
}

# The check

proc kowcompsizer::check::defaults {cell} {
    dict create \
        devices 0 \
        jobs 1 \
        corners [dict keys $kowcompsizer::lut::corners] \
        complete 1 \
        folder build/check/prediction \
        report build/check/prediction.md \
        netlist [file join build views $cell $cell.spice] \
        signoff [file join build signoff $cell report.json] \
        values [file join build signoff $cell spec values.csv] \
        config [file join signoff $cell.toml] \
        simulator {signoff sim} \
        monte_carlo build/check/offset_mc \
        monte_carlo_log build/check/offset_mc.log \
        output stdout \
        progress stderr
}

# Runs both parts on a prediction dict, prints the verdict and writes the
# report. Returns 0 on a pass and 1 on a failure.
proc kowcompsizer::check::run {prediction {settings {}}} {
    variable kit
    set cell [field $prediction "" cell]
    set settings [dict merge [defaults $cell] $settings]
    set devices_only [dict get $settings devices]
    if {![dict exists $settings started]} {
        dict set settings started [kowcompsizer::lut::cpu_seconds]
    }
    lassign [dict get $settings started] own_start children_start

    # Prediction and tables
    set library [kowcompsizer::lut::kit_library $kit]
    set plans {}
    foreach corner [dict get $settings corners] {
        set plan [corner_plan $prediction $corner]
        check_tables $plan $library
        lappend plans $plan
    }
    set simulator [kowcompsizer::lut::simulator_version]

    # The frozen cell, checked against every point's devices
    set frozen ""
    if {!$devices_only} {
        foreach plan $plans {
            foreach entry [dict get $plan points] {
                set frozen [frozen_cell [dict get $settings netlist] $cell [dict get $entry point devices]]
            }
        }
    }

    # Devices left out, by name, with the points where they are idle
    set left_out [dict create]
    foreach plan $plans {
        foreach entry [dict get $plan points] {
            foreach name [idle_devices [dict get $entry point]] {
                dict lappend left_out $name "[dict get $plan corner] [dict get $entry key]"
            }
        }
    }

    # Part one
    set output [dict get $settings output]
    set progress [dict get $settings progress]
    set results [simulate $plans $library $frozen [dict get $settings folder] [dict get $settings jobs] $progress]
    set rows {}
    set failures {}
    foreach plan $plans {
        set corner [dict get $plan corner]
        lappend rows {*}[dict get $results $corner rows]
        lappend failures {*}[dict get $results $corner failures]
    }

    # Part two, and the dynamic figures as information
    set offset ""
    set dynamic ""
    if {!$devices_only} {
        set offset [offset_part $prediction $settings $progress]
        lappend failures {*}[dict get $offset failures]
        if {[dict get $offset row] ne ""} {
            lappend rows [dict get $offset row]
        }
        if {[catch {signoff_dynamic [dict get $settings values]} dynamic]} {
            set dynamic [list unread $dynamic]
        } else {
            set dynamic [list read $dynamic]
        }
    }

    foreach row $rows {
        if {[dict get $row status] ne "pass"} {
            lappend failures [failure_line $row]
        }
    }
    set verdict [expr {[llength $failures] ? "FAIL" : "PASS"}]
    write_report [dict get $settings report] [dict create prediction $prediction settings $settings \
        plans $plans rows $rows failures $failures offset $offset dynamic $dynamic \
        simulator $simulator verdict $verdict left_out $left_out]

    lassign [kowcompsizer::lut::cpu_seconds] own_end children_end
    set text [format "check prediction: %d ngspice runs, %.1f s of CPU (ngspice %.1f s," \
        [expr {[llength $plans] + 1}] \
        [expr {$own_end - $own_start + $children_end - $children_start}] \
        [expr {$children_end - $children_start}]]
    if {$offset ne "" && [dict exists $offset monte_carlo cpu]} {
        append text [format " of which the offset Monte Carlo under signoff sim %.1f s," \
            [dict get $offset monte_carlo cpu]]
    }
    puts $progress [format "%s this process with the model %.1f s)" $text [expr {$own_end - $own_start}]]
    foreach line [left_out_lines $left_out] {
        puts $output "check prediction: $line"
    }
    foreach line $failures {
        puts $output "check prediction: $line"
    }
    if {$offset ne ""} {
        foreach line [offset_lines $offset] {
            puts $output "check prediction: $line"
        }
    }
    puts $output "check prediction: worst [worst_line [worst $rows]]"
    puts $output "check prediction: wrote [dict get $settings report]"
    puts $output "check prediction: $verdict"
    expr {$verdict eq "PASS" ? 0 : 1}
}

# One line for each device left out, with the count of its points
proc kowcompsizer::check::left_out_lines {left_out} {
    set lines {}
    dict for {name points} $left_out {
        lappend lines "$name not compared at [llength $points] [expr {[llength $points] == 1 ? "point" : "points"}],\
            where the model puts the same voltage on its drain and source"
    }
    return $lines
}

# The key of a corner's point at this bias scale
proc kowcompsizer::check::scale_key {prediction corner scale} {
    foreach key [dict keys [field $prediction "" corners $corner points]] {
        if {[finite $key] && abs($key - $scale) < 1e-9} {
            return $key
        }
    }
    fail "the prediction has no point at scale $scale at $corner"
}

# Report

proc kowcompsizer::check::cells {args} {
    return "| [join $args " | "] |"
}

proc kowcompsizer::check::write_report {path data} {
    variable limit
    variable kinds
    set prediction [dict get $data prediction]
    set settings [dict get $data settings]
    set plans [dict get $data plans]
    set rows [dict get $data rows]
    set cell [dict get $prediction cell]
    set devices_only [dict get $settings devices]
    set record [expr {[dict exists $prediction record] ? [dict get $prediction record] : "the sizing record"}]
    set bar [format %g [expr {100 * $limit}]]

    # Rows by corner, scale, device and figure
    foreach row $rows {
        set found([dict get $row corner],[dict get $row scale],[dict get $row device],[dict get $row figure]) $row
    }

    set lines [list "# Prediction check of $cell" ""]
    set text "This report was written by `kowcompsizer check prediction[expr {$devices_only ? " --devices" : ""}]`\
        from the model's prediction for `$record`. Every device was biased on its own at the terminal\
        voltages that the model predicts for the frozen integration point, and its id and gm were\
        simulated with `.op` in [dict get $data simulator] at [llength $plans]\
        table [expr {[llength $plans] == 1 ? "corner" : "corners"}]\
        (decks and logs in `[dict get $settings folder]/<corner>/`)."
    if {!$devices_only} {
        append text " The cell itself was also held at the frozen point, with the integration and latch\
            nodes driven at their predicted voltages and the tail node free, and the offset sigma was\
            compared with our own Monte Carlo of the offset bench on the extracted cell."
    }
    append text " A figure fails when its error, (predicted - simulated) / simulated, is more than\
        $bar %, or when the simulated value is exactly zero."
    lappend lines $text ""
    lappend lines "Verdict: **[dict get $data verdict]**, [llength [dict get $data failures]] failures." ""
    if {[dict exists $data left_out] && [dict size [dict get $data left_out]]} {
        lappend lines "Not compared, because a device with no voltage across it carries no current\
            and has no gm:" ""
        foreach line [left_out_lines [dict get $data left_out]] {
            lappend lines "- $line"
        }
        lappend lines ""
    }

    # Worst of each kind
    set worst [worst $rows]
    if {[dict size $worst]} {
        lappend lines [cells Figure "Worst error" Where] [cells --- --- ---]
        foreach kind [dict keys $kinds] {
            if {[dict exists $worst $kind]} {
                set row [dict get $worst $kind]
                lappend lines [cells $kind [percent $row] \
                    "[who [dict get $row device]], [dict get $row corner], [dict get $row scale]"]
            }
        }
        lappend lines ""
    }
    if {[llength [dict get $data failures]]} {
        lappend lines "## Failures" ""
        foreach line [dict get $data failures] {
            lappend lines "- $line"
        }
        lappend lines ""
    }

    # Corners
    foreach plan $plans {
        set corner [dict get $plan corner]
        lappend lines "## $corner ([dict get $plan process], [dict get $plan temp] C,\
            [format %g [dict get $plan vdd]] V)" ""
        set points [dict get $plan points]
        set main [lindex $points 0]
        foreach entry $points {
            if {abs([dict get $entry scale] - 1.0) < 1e-9} {
                set main $entry
            }
        }
        set key [dict get $main key]
        lappend lines "Devices at $key of the bias:" ""
        lappend lines [cells Device "id predicted" "id simulated" Error "gm predicted" "gm simulated" Error] \
            [cells --- --- --- --- --- --- ---]
        foreach name [dict keys [dict get $main point devices]] {
            set words [list $name]
            foreach figure {id gm} {
                set device [dict get $main point devices $name]
                lappend words [si [dict get $device $figure] [unit $figure]]
                if {[info exists found($corner,$key,$name,$figure)]} {
                    set row $found($corner,$key,$name,$figure)
                    lappend words [si [dict get $row simulated] [unit $figure]] [percent $row]
                } else {
                    lappend words "not read" ""
                }
            }
            lappend lines [cells {*}$words]
        }
        lappend lines ""

        # Other scales, worst of id and gm per device
        set others {}
        foreach entry $points {
            if {[dict get $entry key] ne $key} {
                lappend others [dict get $entry key]
            }
        }
        if {[llength $others]} {
            lappend lines "Worst error of id and gm per device at the other scales:" ""
            lappend lines [cells Device {*}$others] [cells {*}[lrepeat [expr {[llength $others] + 1}] ---]]
            foreach name [dict keys [dict get $main point devices]] {
                set words [list $name]
                foreach other $others {
                    set candidates {}
                    foreach figure {id gm} {
                        if {[info exists found($corner,$other,$name,$figure)]} {
                            lappend candidates $found($corner,$other,$name,$figure)
                        }
                    }
                    if {[llength $candidates] == 2} {
                        set pick [lindex $candidates 0]
                        if {[worse [lindex $candidates 1] $pick]} {
                            set pick [lindex $candidates 1]
                        }
                        lappend words "[percent $pick] ([dict get $pick figure])"
                    } else {
                        lappend words "not read"
                    }
                }
                lappend lines [cells {*}$words]
            }
            lappend lines ""
        }

        # Cell
        if {!$devices_only} {
            lappend lines "The cell at the frozen point:" ""
            set header [list Scale]
            foreach label {"Tail current" "Tail node" "Pair VGS"} {
                lappend header "$label predicted" "simulated" Error
            }
            lappend lines [cells {*}$header] [cells {*}[lrepeat [llength $header] ---]]
            foreach entry $points {
                set scale [dict get $entry key]
                set words [list $scale]
                foreach figure {tail_a tail_v pair_vgs_v} {
                    lappend words [si [dict get $entry point figures $figure] [unit $figure]]
                    if {[info exists found($corner,$scale,cell,$figure)]} {
                        set row $found($corner,$scale,cell,$figure)
                        lappend words [si [dict get $row simulated] [unit $figure]] [percent $row]
                    } else {
                        lappend words "not read" ""
                    }
                }
                lappend lines [cells {*}$words]
            }
            lappend lines ""
        }
    }

    if {!$devices_only} {
        lappend lines {*}[offset_section $data] {*}[dynamic_section $data]
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc kowcompsizer::check::offset_section {data} {
    variable offset_width
    set part [dict get $data offset]
    set figures [dict get $part monte_carlo]
    set signoff [dict get $part signoff]
    set row [dict get $part row]
    set lines [list "## Offset" ""]

    set text "The predicted offset sigma at tt is judged against our own Monte Carlo of the offset bench\
        on the extracted cell"
    if {[dict exists $figures command]} {
        append text ", run as `[join [dict get $figures command]]` (log in `[dict get $figures log]`)"
    }
    append text [format ". Its 95 %% interval comes from the chi-square distribution with n - 1 degrees\
        of freedom and must lie within %g %% of the estimate on both sides. The sign-off's own figure\
        from its 40 samples is listed for information and never fails the check." [expr {100 * $offset_width}]]
    lappend lines $text ""
    if {$row eq ""} {
        lappend lines "The Monte Carlo gave no sigma to judge (see the failures above)." ""
    }

    lappend lines [cells Figure Value] [cells --- ---]
    if {[dict get $part predicted] ne ""} {
        lappend lines [cells "Predicted sigma at tt, 1.0 of the bias" \
            [format "%.3f mV" [expr {1000 * [dict get $part predicted]}]]]
    }
    if {$row ne ""} {
        set sigma [dict get $figures sigma]
        lappend lines [cells "Monte Carlo sigma" [format "%.3f mV" $sigma]] \
            [cells "95 % interval" [format "%.3f to %.3f mV (%+.1f %%, %+.1f %%)" \
                [dict get $figures low] [dict get $figures high] \
                [expr {100 * ([dict get $figures low] / $sigma - 1)}] \
                [expr {100 * ([dict get $figures high] / $sigma - 1)}]]] \
            [cells "Error of the prediction" [percent $row]] \
            [cells Samples "[dict get $figures count] (seeds [dict get $figures first] to [dict get $figures last])"] \
            [cells Mean [format "%.3f mV" [dict get $figures mean]]]
    }
    if {[dict exists $figures seed]} {
        lappend lines [cells "Seed (`--seed`)" [dict get $figures seed]]
    }
    if {[dict exists $figures cpu]} {
        lappend lines [cells "CPU of the Monte Carlo" [format "%.1f s" [dict get $figures cpu]]]
    }
    if {[dict get $signoff state] eq "read"} {
        lappend lines [cells "Sign-off's sigma, [dict get $signoff count] samples (information)" \
            [format "%.3f mV (95 %% %.3f to %.3f mV)" [dict get $signoff sigma] [dict get $signoff low] \
                [dict get $signoff high]]]
    } else {
        lappend lines [cells "Sign-off's sigma (information)" "not read: [dict get $signoff message]"]
    }
    lappend lines ""
    return $lines
}

proc kowcompsizer::check::dynamic_section {data} {
    variable signoff_corners
    set settings [dict get $data settings]
    set prediction [dict get $data prediction]
    set lines [list "## Dynamic figures" ""]
    lassign [dict get $data dynamic] state values
    if {$state ne "read"} {
        lappend lines "The sign-off's dynamic figures were not read: $values" ""
        return $lines
    }
    lappend lines "These are listed for information and are never judged. The sign-off's figures\
        are from its dynamic bench on the extracted cell, read from `[dict get $settings values]`\
        because its report keeps only the worst value of each row. The predictions add the wiring\
        capacitance of each net from the sign-off's extracted netlist\
        `[expr {[dict exists $settings extracted] ? [dict get $settings extracted] : "(none read)"}]`.\
        The ratio is predicted over simulated. tt_cold and tt_hot have no sign-off figures." ""
    lappend lines [cells Corner Bias "Decision time predicted" Sign-off Ratio "Energy predicted" Sign-off Ratio] \
        [cells --- --- --- --- --- --- --- ---]
    foreach corner $signoff_corners {
        foreach scale {0.8 1.2} {
            set words [list $corner $scale]
            foreach figure {tdec_s energy_j} measured {tdec_ns energy_fj} factor {1e9 1e15} {
                set predicted ""
                if {[dict exists $prediction corners $corner points]} {
                    foreach {key point} [dict get $prediction corners $corner points] {
                        if {[finite $key] && abs($key - $scale) < 1e-9
                                && [dict exists $point figures $figure] && [finite [dict get $point figures $figure]]} {
                            set predicted [expr {[dict get $point figures $figure] * $factor}]
                        }
                    }
                }
                set simulated ""
                if {[dict exists $values $corner $scale $measured]} {
                    set simulated [dict get $values $corner $scale $measured]
                }
                set unit [dict get {tdec_ns ns energy_fj fJ} $measured]
                lappend words [expr {$predicted eq "" ? "not predicted" : "[format %.4g $predicted] $unit"}] \
                    [expr {$simulated eq "" ? "not in the table" : "[format %.4g $simulated] $unit"}]
                if {$predicted ne "" && $simulated ne "" && $simulated != 0} {
                    lappend words [format %.2f [expr {$predicted / $simulated}]]
                } else {
                    lappend words ""
                }
            }
            lappend lines [cells {*}$words]
        }
    }
    lappend lines ""
    return $lines
}
