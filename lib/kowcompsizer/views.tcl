# Views written from the sizing record

namespace eval kowcompsizer::views {
    # Source and drain diffusion length in um, which also sets nrd and nrs
    variable diffusion 0.29

    variable bench_params {
        ibias_nom   {bias ibias_a}
        tbias_valid {bias valid_after_en_s}
        vdd_nom     {spec vdd}
        fclk        {spec clock_hz}
        tclk        {}
        vcm         {spec vcm}
        cload       {spec load_f}
        vfs         {spec full_scale_vpp}
        bits        {spec bits}
    }
}

proc kowcompsizer::views::number {value} {
    format %.6g $value
}

# Instance parameters of a device with nf fingers of one width, with nf + 1
# diffusion strips and the odd one on the source side
proc kowcompsizer::views::device_parameters {finger fingers length} {
    variable diffusion
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    set area_d [expr {$drains * $finger * $diffusion}]
    set area_s [expr {$sources * $finger * $diffusion}]
    set perimeter_d [expr {2 * $drains * ($finger + $diffusion)}]
    set perimeter_s [expr {2 * $sources * ($finger + $diffusion)}]
    set squares [expr {$diffusion / ($finger * $fingers)}]
    return [list \
        w=[number [expr {$finger * $fingers}]] \
        l=[number $length] \
        nf=$fingers \
        ad=[number $area_d] as=[number $area_s] \
        pd=[number $perimeter_d] ps=[number $perimeter_s] \
        nrd=[number $squares] nrs=[number $squares] \
        sa=0 sb=0 sd=0 mult=1]
}

proc kowcompsizer::views::netlist {record source} {
    set cell [dict get $record cell]
    set ports $kowcompsizer::topology::ports
    set models $kowcompsizer::topology::models

    set lines [list "* $cell, written by kowcompsizer views from $source"]
    lappend lines ".subckt $cell $ports"
    foreach {name group type drain gate source_net body} [kowcompsizer::topology::instances_of \
            [kowcompsizer::topology::of $record]] {
        set sizes [dict get $record devices $group]
        set parameters [device_parameters [dict get $sizes w] [dict get $sizes nf] [dict get $sizes l]]
        lappend lines [join [list $name $drain $gate $source_net $body \
            [dict get $models $type] {*}$parameters]]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

proc kowcompsizer::views::bench_param {record source} {
    variable bench_params
    set lines [list "* bench parameters of [dict get $record cell],\
        written by kowcompsizer views from $source"]
    dict for {name key} $bench_params {
        if {$name eq "tclk"} {
            set value [expr {1.0 / [dict get $record spec clock_hz]}]
        } else {
            set value [dict get $record {*}$key]
        }
        lappend lines ".param $name=[number $value]"
    }
    return [join $lines \n]\n
}

# The layout script draws the instances listed here, the same list that the
# netlist is written from, and stops on any that it does not draw.
proc kowcompsizer::views::layout_params {record} {
    set cell [dict get $record cell]
    set topology [kowcompsizer::topology::of $record]
    set lines [list \
        "# layout parameters of $cell, written by kowcompsizer views from the sizing record" \
        "set cell $cell" \
        "set topology \{$topology\}" \
        "set instances \{"]
    foreach {name group type drain gate source body} [kowcompsizer::topology::instances_of $topology] {
        lappend lines "    $name {group $group type $type d $drain g $gate s $source b $body}"
    }
    lappend lines "\}" "set devices \{"
    dict for {group keys} [kowcompsizer::topology::groups_of $topology] {
        set sizes [dict get $record devices $group]
        set values {}
        foreach key $keys {
            set value [dict get $sizes $key]
            if {$key in {w l}} {
                set value [number $value]
            }
            lappend values $key $value
        }
        lappend lines "    $group {$values}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Write every file to a temporary beside its target and rename only once all
# are written, so a failure leaves the folder as it was.
proc kowcompsizer::views::write_files {folder files} {
    foreach name [dict keys $files] {
        set target [file join $folder $name]
        if {[file exists $target] && ![file isfile $target]} {
            return -code error -errorcode {KOWCOMPSIZER VIEWS} \
                "$target exists and is not a file"
        }
    }
    file mkdir $folder

    set temporaries {}
    try {
        dict for {name text} $files {
            set temporary [file join $folder .$name.[pid].tmp]
            lappend temporaries $temporary
            set channel [open $temporary w]
            try {
                fconfigure $channel -encoding utf-8 -translation lf
                puts -nonewline $channel $text
            } finally {
                close $channel
            }
        }
        foreach name [dict keys $files] temporary $temporaries {
            file rename -force $temporary [file join $folder $name]
        }
    } on error {message options} {
        file delete {*}$temporaries
        return -options $options $message
    }
}

# Check the record, then write all three views of its cell
proc kowcompsizer::views::run {record_path {folder ""}} {
    set record [kowcompsizer::record::load $record_path]
    set cell [dict get $record cell]
    if {$folder eq ""} {
        set folder [file join build views $cell]
    }
    set files [dict create \
        $cell.spice [netlist $record $record_path] \
        bench.param [bench_param $record $record_path] \
        layout_params.tcl [layout_params $record]]
    write_files $folder $files
    return $folder
}
