# kowcompsizer views

package require tcltest
namespace import ::tcltest::*
package require json
package require json::write

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer

set cases tests/cases/comparator_800k
set work [file join $root build test work views]
file delete -force $work
file mkdir $work

set expected_files {bench.param comparator_800k.spice layout_params.tcl}

proc read_file {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# Files in a folder, hidden ones included
proc folder_files {folder} {
    set names {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# Run the tool as {exit_code stderr}
proc kowcompsizer {args} {
    set errors [file join $::work stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root bin kowcompsizer] {*}$args 2> $errors
    } message options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $message
        }
    }
    return [list $code [read_file $errors]]
}

# Good record as a dict whose leaves hold their JSON text
proc good_record {} {
    set record [json::json2dict [read_file $::cases/sizing.json]]
    foreach key {cell origin} {
        dict set record $key [json::write string [dict get $record $key]]
    }
    return $record
}

proc json_object {members} {
    set parts {}
    dict for {key value} $members {
        lappend parts "[json::write string $key]: $value"
    }
    return "{[join $parts {, }]}"
}

proc record_text {record} {
    dict for {key value} $record {
        switch -- $key {
            spec - bias {
                dict set record $key [json_object $value]
            }
            devices {
                dict set record $key [json_object [dict map {group sizes} $value {json_object $sizes}]]
            }
        }
    }
    return [json_object $record]\n
}

# Good record with key paths (spec.vdd) set to JSON text
proc with {args} {
    set record [good_record]
    foreach {path value} $args {
        dict set record {*}[split $path .] $value
    }
    return $record
}

proc without {path} {
    set record [good_record]
    dict unset record {*}[split $path .]
    return $record
}

# Run views on a record text into a fresh empty folder, as {code stderr files}
proc views_on_text {name text} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder/out
    write_file $folder/sizing.json $text
    lassign [kowcompsizer views --record $folder/sizing.json --out $folder/out] code errors
    return [list $code $errors [folder_files $folder/out]]
}

proc views_on {name record} {
    views_on_text $name [record_text $record]
}

# Exit code, whether stderr holds the phrase, and files left in the out folder
proc rejected {name record phrase} {
    lassign [views_on $name $record] code errors files
    list $code [expr {[string first $phrase $errors] >= 0}] $files
}

proc accepted {name record} {
    lassign [views_on $name $record] code errors files
    if {$code} {
        return $errors
    }
    return $files
}

proc instance_line {name netlist} {
    foreach line [split $netlist \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 6 end]
        }
    }
    return "no instance $name"
}

# Key paths of the good record, every one but origin required
set good [json::json2dict [read_file $cases/sizing.json]]
set required {cell spec bias devices}
set numeric {}
foreach section {spec bias} {
    foreach key [dict keys [dict get $good $section]] {
        lappend required $section.$key
        lappend numeric $section.$key
    }
}
dict for {group sizes} [dict get $good devices] {
    lappend required devices.$group
    foreach key [dict keys $sizes] {
        lappend required devices.$group.$key
        lappend numeric devices.$group.$key
    }
}
set groups [dict keys [dict get $good devices]]

# Good record
test views.good "the good record gives the three views and nothing else" -body {
    file delete -force $work/good
    file mkdir $work/good
    lassign [kowcompsizer views --record $cases/sizing.json --out $work/good] code errors
    list $code $errors [folder_files $work/good]
} -result [list 0 {} $expected_files]

foreach name $expected_files {
    test views.good.$name "$name equals its expected copy byte for byte" -body {
        read_file $work/good/$name
    } -result [read_file $cases/$name]
}

test views.rewritten "the good record as rewritten by these tests is accepted" -body {
    accepted rewritten [good_record]
} -result $expected_files

test views.default-paths "without options the design record is read and build/views/<cell> written" -setup {
    file delete -force $work/defaults
    file mkdir $work/defaults/design/comparator_800k
    file copy $cases/sizing.json $work/defaults/design/comparator_800k/
    cd $work/defaults
} -body {
    lassign [kowcompsizer views] code errors
    list $code $errors [folder_files build/views/comparator_800k]
} -cleanup {
    cd $root
} -result [list 0 {} $expected_files]

test views.netlist.even-fingers "ad, as, pd, ps and nrd by hand for nf = 2" -body {
    accepted even [with devices.pair.w 1 devices.pair.nf 2]
    instance_line xpair_p1 [read_file $work/even/out/comparator_800k.spice]
} -result {w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1}

test views.netlist.odd-fingers "ad, as, pd, ps and nrd by hand for nf = 3" -body {
    accepted odd [with devices.latch_p.nf 3]
    instance_line xlatch_pn [read_file $work/odd/out/comparator_800k.spice]
} -result {w=1.26 l=1 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 mult=1}

test views.bench-param.clock "fclk and tclk follow the clock" -body {
    accepted clock [with spec.clock_hz 200000]
    lsearch -all -inline -regexp [split [read_file $work/clock/out/bench.param] \n] {fclk|tclk}
} -result {{.param fclk=200000} {.param tclk=5e-06}}

test views.origin.missing "origin may be left out" -body {
    accepted no-origin [without origin]
} -result $expected_files

test views.origin.text "origin is free text" -body {
    accepted origin-text [with origin {"sized again, see \"notes\" {1} [2] $x"}]
} -result $expected_files

# Missing keys
foreach path $required {
    test views.missing.$path "a record without $path is refused" -body {
        rejected missing-$path [without $path] "$path is missing"
    } -result {1 1 {}}
}

# Unknown keys
foreach {path value} {
    extra 1
    spec.vss 0
    bias.trim 1
    devices.spare {w 1 l 1 nf 1}
    devices.pair.m 2
    devices.latch_p.units 4
} {
    test views.unknown.$path "an unknown key $path is refused" -body {
        rejected unknown-$path [with $path $value] "$path is not a known key"
    } -result {1 1 {}}
}

# Length
foreach group $groups {
    test views.length.$group "devices.$group.l = 0.34 is refused" -body {
        rejected length-$group [with devices.$group.l 0.34] "devices.$group.l "
    } -result {1 1 {}}
}

test views.length.limit "l = 0.35 is accepted on every group" -body {
    set edits {}
    foreach group $groups {
        lappend edits devices.$group.l 0.35
    }
    accepted length-limit [with {*}$edits]
    regexp -all { l=0.35 } [read_file $work/length-limit/out/comparator_800k.spice]
} -result [expr {[llength $kowcompsizer::topology::instances] / 7}]

# Finger width
foreach group $groups {
    test views.width.$group "devices.$group.w = 0.5 is refused" -body {
        rejected width-$group [with devices.$group.w 0.5] "devices.$group.w "
    } -result {1 1 {}}
}

foreach width {0.42 1 2 4} {
    test views.width.allowed.$width "w = $width is accepted on every group" -body {
        set edits {}
        foreach group $groups {
            lappend edits devices.$group.w $width
        }
        accepted width-$width [with {*}$edits]
    } -result $expected_files
}

# Finger and unit counts
foreach value {0 -1 1.5 1e1} {
    test views.nf.$value "nf = $value is refused" -body {
        rejected nf-$value [with devices.mirror_tail.nf $value] "devices.mirror_tail.nf must be a positive integer"
    } -result {1 1 {}}
}

foreach value {0 -4 4.0 2.5} {
    test views.units.$value "units = $value is refused as not a positive integer" -body {
        rejected units-$value [with devices.pair.units $value] "devices.pair.units must be a positive integer"
    } -result {1 1 {}}
}

foreach value {3 5} {
    test views.units.$value "units = $value is refused as not 4" -body {
        rejected units-$value [with devices.pair.units $value] "devices.pair.units must be 4"
    } -result {1 1 {}}
}

# Values that are not numbers
foreach path $numeric {
    test views.number.$path "$path = \"abc\" is refused" -body {
        rejected number-$path [with $path {"abc"}] "$path is not a number"
    } -result {1 1 {}}
}

foreach {label value} {
    empty {""}
    list {[1, 2]}
    object {{"a": 1}}
    true true
    null null
    quoted {"1"}
    numeral {" 4"}
    hex {"0x4"}
    infinite 1e999
} {
    test views.number.$label "devices.latch_p.l = $value is refused" -body {
        rejected number-$label [with devices.latch_p.l $value] "devices.latch_p.l is not a number"
    } -result {1 1 {}}
}

foreach {path value} {
    spec {["vdd", 1.2, "clock_hz", 800000, "vcm", 0.6, "load_f", 2e-14, "full_scale_vpp", 1.2, "bits", 8]}
    bias {"ibias_a 5e-09 valid_after_en_s 3e-07"}
    devices.latch_n {["w", 1, "l", 1, "nf", 1]}
} {
    test views.object.$path "$path as an array or string is refused" -body {
        set key [lindex [split $path .] end]
        set text [string map [list "\"$key\": {}" "\"$key\": $value"] [record_text [with $path {}]]]
        lassign [views_on_text object-$path $text] code errors files
        list $code [string match "*$path is not an object*" $errors] $files
    } -result {1 1 {}}
}

# Positive values
foreach path {spec.vdd spec.clock_hz spec.load_f spec.full_scale_vpp bias.ibias_a bias.valid_after_en_s} {
    foreach value {0 -1e-09} {
        test views.positive.$path.$value "$path = $value is refused" -body {
            rejected positive-$path.$value [with $path $value] "$path must be positive"
        } -result {1 1 {}}
    }
}

test views.positive.small "tiny positive values are accepted" -body {
    accepted positive-small [with spec.clock_hz 1e-3 bias.ibias_a 1e-18 bias.valid_after_en_s 1e-15]
} -result $expected_files

foreach value {0 8.5} {
    test views.bits.$value "bits = $value is refused" -body {
        rejected bits-$value [with spec.bits $value] "spec.bits must be a positive integer"
    } -result {1 1 {}}
}

# Cell name
foreach {label value} {empty {""} space {"comparator 800k"} digit {"8comparator"} path {"../cmp"}} {
    test views.cell.$label "cell $value is refused" -body {
        rejected cell-$label [with cell $value] "cell "
    } -result {1 1 {}}
}

# Unreadable records
set good_text [read_file $cases/sizing.json]
foreach {label text} [list \
    empty {} \
    truncated [string range $good_text 0 [expr {[string length $good_text] / 2}]] \
    trailing-comma "[string range [string trimright $good_text] 0 end-1],\}" \
    trailing-text "$good_text junk" \
    two-objects "$good_text$good_text" \
    stray-character [string map {{"vdd": 1.2} {"vdd": 1.2 @}} $good_text] \
    no-colon [string map {{"vdd": 1.2} {"vdd" 1.2}} $good_text] \
] {
    test views.json.$label "a record that is not valid JSON ($label) is refused" -body {
        lassign [views_on_text json-$label $text] code errors files
        list $code [string match "*json-$label/sizing.json: not valid JSON*" $errors] $files
    } -result {1 1 {}}
}

foreach {label text} {array {[1, 2]} number 5 string {"comparator_800k"}} {
    test views.json.$label "a JSON $label is refused as a record" -body {
        lassign [views_on_text json-$label $text] code errors files
        list $code [string match "*is not a JSON object*" $errors] $files
    } -result {1 1 {}}
}

test views.missing-file "a record file that does not exist is refused" -setup {
    file delete -force $work/missing-file
    file mkdir $work/missing-file/out
} -body {
    lassign [kowcompsizer views --record $work/missing-file/sizing.json --out $work/missing-file/out] code errors
    list $code [string match "*missing-file/sizing.json: no such sizing record*" $errors] \
        [folder_files $work/missing-file/out]
} -result {1 1 {}}

# Neither tcllib parser reports a repeated key, so the last value wins unseen
test views.json.duplicate-key "a key given twice in one object is refused" -body {
    set text [string map {{"l": 4,} {"l": 0.34, "l": 4,}} [read_file $cases/sizing.json]]
    lassign [views_on_text duplicate-key $text] code errors files
    list $code [string match "*devices.pair.l*" $errors] $files
} -result {1 1 {}}

# Nothing written on failure
test views.no-folder "a refused record creates no out folder" -body {
    file delete -force $work/no-folder
    write_file $work/no-folder/sizing.json [record_text [with devices.pair.l 0.34]]
    lassign [kowcompsizer views --record $work/no-folder/sizing.json --out $work/no-folder/out] code
    list $code [file exists $work/no-folder/out]
} -result {1 0}

test views.blocked "a folder in place of one view stops the run before any file is written" -body {
    file delete -force $work/blocked
    file mkdir $work/blocked/bench.param
    lassign [kowcompsizer views --record $cases/sizing.json --out $work/blocked] code errors
    list $code [string match "*bench.param exists and is not a file*" $errors] [folder_files $work/blocked]
} -result {1 1 bench.param}

test views.several "every problem of a record is reported" -body {
    lassign [views_on several [with devices.reset.l 0.3 spec.vdd {"x"}]] code errors
    list $code [llength [split [string trim $errors] \n]]
} -result {1 2}

# Command line
foreach {label arguments} {
    no-command {}
    unknown-command {frob}
    unknown-option {views --recor x}
    no-value {views --out}
} {
    test views.usage.$label "a bad command line exits with 2" -body {
        lassign [kowcompsizer {*}$arguments] code errors
        list $code [string match "*usage: kowcompsizer views*" $errors]
    } -result {2 1}
}
