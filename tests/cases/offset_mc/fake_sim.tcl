# Stands in for signoff sim: copies a prepared output folder to --out and exits
# with the given status. Arguments: PREPARED STATUS, then signoff sim's own.

set argv [lassign $argv prepared status]
puts "fake signoff sim [join $argv]"
set index [lsearch -exact $argv --out]
if {$index < 0} {
    puts "no --out"
    exit 2
}
set out [lindex $argv $index+1]
file delete -force $out
if {$prepared ne "none"} {
    file copy $prepared $out
}
if {[file isfile [file join $prepared sim.txt]]} {
    set channel [open [file join $prepared sim.txt] r]
    puts -nonewline [read $channel]
    close $channel
}
exit $status
