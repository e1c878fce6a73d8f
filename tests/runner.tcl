# Test runner procedures

# Known misses of our own tests in a pending file, as a dict of case name and
# reason. Rows of other keys belong to the sign-off and are passed over.
proc read_pending {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set misses [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_*][A-Za-z0-9_*.-]*(?::[^:\s]+)*)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: garbled row \"$line\", expected a key such as\
                kowcompsizer:test:CASE, then spaces and the reason"
        }
        if {![regexp {^kowcompsizer:test:(.+)$} $key -> name]} {
            continue
        }
        if {[dict exists $misses $name]} {
            error "$path:$number: case $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Counted result of one case as {verdict note}, the verdict being pass, fail or miss
proc case_verdict {name outcome misses} {
    set listed [dict exists $misses $name]
    if {$outcome eq "pass"} {
        if {$listed} {
            return [list fail "listed in signoff/pending but passes; remove its row"]
        }
        return [list pass ""]
    }
    if {$listed} {
        return [list miss "known miss, not counted ([dict get $misses $name])"]
    }
    if {$outcome eq "skip"} {
        return [list fail "skipped, which counts as a failure"]
    }
    return [list fail ""]
}

# Run one command with its output in a log, as {outcome last_lines}
proc command_case {command log {keep 15}} {
    file mkdir [file dirname $log]
    if {![catch {exec {*}$command >& $log < /dev/null} message options]} {
        return {pass {}}
    }

    set lines {}
    if {[file isfile $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    if {[lindex [dict get $options -errorcode] 0] ni {CHILDSTATUS CHILDKILLED}} {
        lappend lines $message
    }
    return [list fail [lrange $lines end-[expr {$keep - 1}] end]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
