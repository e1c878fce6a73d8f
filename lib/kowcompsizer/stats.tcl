# Sampling distributions of the sign-off's statistics

namespace eval kowcompsizer::stats {}

proc kowcompsizer::stats::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER STATS} $message
}

# Regularized lower incomplete gamma P(a, x), by its series below a + 1 and
# by Lentz's continued fraction of Q above
proc kowcompsizer::stats::gamma_p {a x} {
    if {!($a > 0) || !($x >= 0)} {
        fail "gamma_p needs a > 0 and x >= 0, not a = $a, x = $x"
    }
    if {$x == 0} {
        return 0.0
    }
    set scale [expr {exp(-$x + $a * log($x) - [log_gamma $a])}]
    if {$x < $a + 1} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-15} {
                return [expr {$sum * $scale}]
            }
        }
        fail "gamma_p($a, $x): the series did not converge"
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 1000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {set d $tiny}
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {set c $tiny}
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1.0) < 1e-15} {
            return [expr {1.0 - $scale * $h}]
        }
    }
    fail "gamma_p($a, $x): the continued fraction did not converge"
}

# Lanczos approximation, good to about 1e-15 for a > 0
proc kowcompsizer::stats::log_gamma {a} {
    set coefficients {
        0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
        -176.61502916214059 12.507343278686905 -0.13857109526572012
        9.9843695780195716e-6 1.5056327351493116e-7
    }
    set x [expr {$a - 1.0}]
    set sum [lindex $coefficients 0]
    for {set i 1} {$i < 9} {incr i} {
        set sum [expr {$sum + [lindex $coefficients $i] / ($x + $i)}]
    }
    set t [expr {$x + 7.5}]
    expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($sum)}
}

# Point below which a fraction p of a chi-square variable with k degrees of
# freedom lies, by bisection to a part in 1e12
proc kowcompsizer::stats::chi2_quantile {p k} {
    if {![string is double -strict $p] || !($p > 0 && $p < 1)} {
        fail "a chi-square quantile needs a probability between 0 and 1, not \"$p\""
    }
    if {![string is integer -strict $k] || $k < 1} {
        fail "a chi-square quantile needs a positive count of degrees of freedom, not \"$k\""
    }
    set low 0.0
    set high [expr {$k + 20.0 * sqrt(2.0 * $k) + 50.0}]
    while {$high - $low > 1e-12 * $high} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gamma_p [expr {$k / 2.0}] [expr {$middle / 2.0}]] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Standard normal quantile, from P(1/2, z^2/2) = erf(z / sqrt 2)
proc kowcompsizer::stats::normal_quantile {p} {
    if {![string is double -strict $p] || !($p > 0 && $p < 1)} {
        fail "a normal quantile needs a probability between 0 and 1, not \"$p\""
    }
    if {$p == 0.5} {
        return 0.0
    }
    set tail [expr {abs(2.0 * $p - 1.0)}]
    set low 0.0
    set high 40.0
    while {$high - $low > 1e-13} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gamma_p 0.5 [expr {$middle * $middle / 2.0}]] < $tail} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set z [expr {($low + $high) / 2.0}]
    expr {$p < 0.5 ? -$z : $z}
}

# Upper bound, as a multiple of the true sigma, that a sigma estimated from
# n samples stays under with probability p
proc kowcompsizer::stats::sigma_spread {p samples} {
    set freedom [expr {$samples - 1}]
    expr {sqrt([chi2_quantile $p $freedom] / $freedom)}
}
