# Sampling distributions of the offset statistics

namespace eval kowcompsizer::stats {}

proc kowcompsizer::stats::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER STATS} $message
}

# The regularized lower incomplete gamma function P(a, x), by its series
# below x = a + 1 and by its continued fraction (modified Lentz) above
proc kowcompsizer::stats::gamma_p {a x} {
    package require math
    if {$x <= 0} {
        return 0.0
    }
    set scale [expr {exp($a * log($x) - $x - [math::ln_Gamma $a])}]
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
    } else {
        set tiny 1e-300
        set b [expr {$x + 1.0 - $a}]
        set c [expr {1.0 / $tiny}]
        set d [expr {1.0 / $b}]
        set fraction $d
        for {set n 1} {$n < 1000} {incr n} {
            set an [expr {-$n * ($n - $a)}]
            set b [expr {$b + 2.0}]
            set d [expr {$an * $d + $b}]
            if {abs($d) < $tiny} {
                set d $tiny
            }
            set c [expr {$b + $an / $c}]
            if {abs($c) < $tiny} {
                set c $tiny
            }
            set d [expr {1.0 / $d}]
            set step [expr {$d * $c}]
            set fraction [expr {$fraction * $step}]
            if {abs($step - 1.0) < 1e-15} {
                return [expr {1.0 - $scale * $fraction}]
            }
        }
    }
    fail "the incomplete gamma function did not converge at a = $a, x = $x"
}

# The p quantile of the chi-square distribution with k degrees of freedom,
# by bisection on its distribution function
proc kowcompsizer::stats::chi_square_quantile {p k} {
    if {![string is double -strict $p] || !($p > 0 && $p < 1)
            || ![string is double -strict $k] || !($k > 0)} {
        fail "no chi-square quantile $p with $k degrees of freedom"
    }
    set low 0.0
    set high [expr {$k + 10.0 * sqrt(2.0 * $k) + 50.0}]
    if {[gamma_p [expr {$k / 2.0}] [expr {$high / 2.0}]] < $p} {
        fail "the chi-square quantile $p with $k degrees of freedom lies beyond $high"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gamma_p [expr {$k / 2.0}] [expr {$middle / 2.0}]] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# The p quantile of the standard normal distribution, from
# P(1/2, z^2 / 2) = erf(z / sqrt 2)
proc kowcompsizer::stats::normal_quantile {p} {
    if {![string is double -strict $p] || !($p > 0 && $p < 1)} {
        fail "no normal quantile $p"
    }
    set tail [expr {abs(2.0 * $p - 1.0)}]
    set low 0.0
    set high 40.0
    for {set step 0} {$step < 100} {incr step} {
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

# The factor on the true sigma that a sigma estimated from a number of
# samples stays under with probability p
proc kowcompsizer::stats::sigma_spread {p samples} {
    if {![string is integer -strict $samples] || $samples < 2} {
        fail "a sigma needs 2 or more samples, not $samples"
    }
    set freedom [expr {$samples - 1}]
    expr {sqrt([chi_square_quantile $p $freedom] / $freedom)}
}

# The 95 % interval of a sample sigma from a number of samples
proc kowcompsizer::stats::sigma_interval {sigma samples} {
    if {![string is integer -strict $samples] || $samples < 2} {
        fail "a sigma needs 2 or more samples, not $samples"
    }
    set freedom [expr {$samples - 1}]
    list [expr {$sigma * sqrt($freedom / [chi_square_quantile 0.975 $freedom])}] \
        [expr {$sigma * sqrt($freedom / [chi_square_quantile 0.025 $freedom])}]
}
