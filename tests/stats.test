# Quantiles of the offset statistics against tabled values

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join $root lib]]
package require kowcompsizer

namespace eval stats_test {}

proc stats_test::fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "KOWCOMPSIZER"} {
        return "not the tool's error: $message"
    }
    if {![string match $pattern $message]} {
        return "message: $message"
    }
    return ok
}

test stats.chi-square-table {chi-square quantiles agree with tabled values to 4 significant figures} -body {
    set misses {}
    foreach {freedom low high} {
        1   0.0009821 5.0239
        9   2.7004    19.023
        10  3.2470    20.483
        39  23.654    58.120
        100 74.222    129.561
        199 161.826   239.960
    } {
        foreach p {0.025 0.975} table [list $low $high] {
            set found [kowcompsizer::stats::chi_square_quantile $p $freedom]
            if {abs($found / $table - 1) > 1e-4} {
                lappend misses "$freedom at $p: $found, table $table"
            }
        }
    }
    return $misses
} -result {}

test stats.chi-square-garbled {a quantile outside 0 to 1 or without degrees of freedom fails} -body {
    list [stats_test::fails {kowcompsizer::stats::chi_square_quantile 1.0 10} "no chi-square quantile 1.0*"] \
        [stats_test::fails {kowcompsizer::stats::chi_square_quantile 0.5 0} "no chi-square quantile 0.5 with 0*"]
} -result {ok ok}

test stats.normal-table {normal quantiles agree with tabled values, in both tails} -body {
    lmap p {0.999 0.975 0.5 0.025 0.001} {
        format %.4f [kowcompsizer::stats::normal_quantile $p]
    }
} -result {3.0902 1.9600 0.0000 -1.9600 -3.0902}

test stats.normal-garbled {a normal quantile outside 0 to 1 or of no number fails} -body {
    list [stats_test::fails {kowcompsizer::stats::normal_quantile 0} "no normal quantile 0"] \
        [stats_test::fails {kowcompsizer::stats::normal_quantile x} "no normal quantile x"]
} -result {ok ok}

# The 99.9 % point of a 40-sample sigma, from chi-square(39) = 72.055
test stats.sigma-spread {a 40-sample sigma stays under 1.3592 times the true one at 99.9 %} -body {
    list [format %.4f [kowcompsizer::stats::sigma_spread 0.999 40]] \
        [format %.4f [expr {sqrt(72.0547 / 39)}]] \
        [stats_test::fails {kowcompsizer::stats::sigma_spread 0.999 1} "a sigma needs 2 or more samples, not 1"]
} -result {1.3592 1.3592 ok}

cleanupTests
