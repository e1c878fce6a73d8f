# Prints lines 1 to N, then exits with the given code
lassign $argv count code
for {set line 1} {$line <= $count} {incr line} {
    puts "line $line"
}
exit $code
