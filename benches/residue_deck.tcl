#!/usr/bin/env tclsh
# Writes benches/residue.sp, the residue bench: whole binary-search
# conversions of DC inputs at the centres of codes where a large residue is
# followed by a small one of the other sign.
#
#   tclsh benches/residue_deck.tcl ?deck?
#
# The residues are those that an ideal integrator leaves after correct
# decisions, so each one is at least half an LSB from its transition at the
# source and every decision has one right answer. The source's 100 kohm
# into 500 fF leaves part of a large step at the pins: when the residue
# settles a quarter period before the evaluate edge, a 2.34 mV residue
# after a 300 mV step arrives as 1.83 mV. They are written as multiples of
# vfs/512, which is exact for an 8-bit search.

namespace eval residue_deck {
    # Codes whose search steps from a large residue to one of half an LSB of
    # the other sign
    variable codes {0xBF 0x40 0xDF 0x20 0xEF 0x10}
    variable bits 8

    # Where a new residue is settled at the source: at the start of the
    # reset half, or a quarter period before the evaluate edge
    variable timings {
        early {tclk 0 "10 ns after clk falls"}
        late {tclk 0.25 "a quarter period before the evaluate edge"}
    }
}

# Residues of a code in units of vfs/2^(bits+1), first the input itself
proc residue_deck::residues {code bits} {
    if {$code < 0 || $code >= (1 << $bits)} {
        error "code $code is outside 0 to [expr {(1 << $bits) - 1}]"
    }
    set half_steps [expr {1 << ($bits + 1)}]
    # Centre of the code: (code + 1/2) LSB from the bottom of the range,
    # with an LSB of vfs/2^bits and the range centred on zero
    set residue [expr {2 * $code + 1 - $half_steps / 2}]
    set list {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend list $residue
        # The k-th step is vfs/2^(k+2), or 2^(bits-1-k) units
        set step [expr {1 << ($bits - 1 - $k)}]
        if {$residue > 0} {
            set residue [expr {$residue - $step}]
        } elseif {$residue < 0} {
            set residue [expr {$residue + $step}]
        } else {
            error "residue of code $code is zero at step $k"
        }
    }
    return $list
}

proc residue_deck::deck {} {
    variable codes
    variable bits
    variable timings
    set units [expr {1 << ($bits + 1)}]

    set lines {}
    lappend lines "* residue: decisions after a large residue, whole conversions of DC inputs at code centres"
    lappend lines "* Written by benches/residue_deck.tcl; edit that script, not this file."
    lappend lines ".include design/comparator_800k/bench.param"
    lappend lines ".param tedge=2n"
    lappend lines ""
    lappend lines "* The integrator drives each input through 100 kohm into 500 fF."
    lappend lines ".param rsource=100k csource=500f"
    lappend lines ""
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines ""

    # Conversions in order: each code at each timing
    set conversions {}
    foreach timing [dict keys $timings] {
        foreach code $codes {
            lappend conversions [list $code $timing]
        }
    }
    set count [llength $conversions]
    set periods [expr {9 * $count}]

    lappend lines "* $count conversions of nine periods each: a sample period with en and clk"
    lappend lines "* low, then eight compare periods with clk high in their second half."
    set order {}
    set index 0
    foreach conversion $conversions {
        lassign $conversion code timing
        lappend order [format "*   %2d  %s  residue settled %s" [incr index] $code [lindex [dict get $timings $timing] 2]]
    }
    lappend lines "* Conversions, each with the residue settled at the source:"
    lappend lines {*}$order

    # clk: a pulse in the second half of every compare period, none in the
    # sample periods, written edge by edge
    lappend lines ""
    lappend lines "* The controller holds clk low while en is low."
    lappend lines "vclk clk 0 pwl(0 0"
    for {set c 0} {$c < $count} {incr c} {
        set pulses {}
        for {set k 0} {$k < $bits} {incr k} {
            set rise [expr {9 * $c + 1 + $k + 0.5}]
            set fall [expr {9 * $c + 2 + $k}]
            lappend pulses "{${rise}*tclk} 0 {${rise}*tclk+tedge} {vdd} {${fall}*tclk} {vdd} {${fall}*tclk+tedge} 0"
        }
        foreach {a b} $pulses {
            lappend lines "+ $a $b"
        }
    }
    lappend lines "+ )"

    # en low in each sample period
    lappend lines ""
    lappend lines "* en is low for each sample period and high for the eight compare periods."
    lappend lines "ven en 0 pwl(0 {vdd} {tedge} 0"
    for {set c 0} {$c < $count} {incr c} {
        set rise [expr {9 * $c + 1}]
        set fall [expr {9 * $c + 9}]
        lappend lines "+ {${rise}*tclk} 0 {${rise}*tclk+tedge} {vdd} {${fall}*tclk} {vdd} {${fall}*tclk+tedge} 0"
    }
    lappend lines "+ )"

    # Bias reference, valid tbias_valid after en rises
    lappend lines ""
    lappend lines "* Bias reference, switched by en and valid tbias_valid after en rises, on a"
    lappend lines "* supply of its own. The run starts as en falls, so the operating point"
    lappend lines "* holds the mirror gate where a running ADC leaves it."
    lappend lines "vref refsupply 0 {vdd}"
    lappend lines "vmeter refsupply ref 0"
    lappend lines "iref ref ibias pwl(0 {ibias_nom} {tedge} 0"
    for {set c 0} {$c < $count} {incr c} {
        set rise [expr {9 * $c + 1}]
        set fall [expr {9 * $c + 9}]
        lappend lines "+ {${rise}*tclk+tbias_valid} 0 {${rise}*tclk+tbias_valid+tedge} {ibias_nom} {${fall}*tclk} {ibias_nom} {${fall}*tclk+tedge} 0"
    }
    lappend lines "+ )"
    lappend lines "bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)"

    # Residues at the source, in units of vfs/512
    lappend lines ""
    lappend lines "* Residue at the source, in units of vfs/[expr {$units}]. The first of each conversion is"
    lappend lines "* the input, settled at the start of its sample period. Each later one"
    lappend lines "* ramps over 10 ns to be settled 10 ns after clk falls or a quarter period"
    lappend lines "* before the evaluate edge."
    lappend lines "vid vid 0 pwl("
    set previous 0
    set c 0
    foreach conversion $conversions {
        lassign $conversion code timing
        set quarter [lindex [dict get $timings $timing] 1]
        set list [residues [scan $code %x] $bits]
        set start [expr {9 * $c}]
        if {$c == 0} {
            lappend lines "+ 0 {[lindex $list 0]*vfs/$units}"
        } else {
            lappend lines "+ {${start}*tclk} {${previous}*vfs/$units} {${start}*tclk+10n} {[lindex $list 0]*vfs/$units}"
        }
        set previous [lindex $list 0]
        for {set k 1} {$k < $bits} {incr k} {
            set at [expr {$start + 1 + $k + $quarter}]
            set value [lindex $list $k]
            if {$quarter == 0} {
                lappend lines "+ {${at}*tclk} {${previous}*vfs/$units} {${at}*tclk+10n} {${value}*vfs/$units}"
            } else {
                lappend lines "+ {${at}*tclk-10n} {${previous}*vfs/$units} {${at}*tclk} {${value}*vfs/$units}"
            }
            set previous $value
        }
        incr c
    }
    lappend lines "+ )"
    lappend lines "esp srcp 0 vol = {vcm} + v(vid)/2"
    lappend lines "esn srcn 0 vol = {vcm} - v(vid)/2"
    lappend lines "rsp srcp inp {rsource}"
    lappend lines "rsn srcn inn {rsource}"
    lappend lines "csp inp 0 {csource}"
    lappend lines "csn inn 0 {csource}"

    lappend lines ""
    lappend lines "xdut vdd 0 clk en ibias inp inn outp outn comparator_800k"
    lappend lines "cp outp 0 {cload}"
    lappend lines "cn outn 0 {cload}"
    lappend lines ""
    lappend lines "* Solver settings of the dynamic bench (CI budget, section Solver settings)."
    lappend lines "* With them alone, the schematic with an equalised precharge stopped on"
    lappend lines "* \"timestep too small\" at a clk edge, with a step of 2.5e-21 s, under one"
    lappend lines "* rounding step of the time. minbreak merges breakpoints closer than 1 ps."
    lappend lines ".options klu rshunt=1e13 minbreak=1e-12"
    lappend lines ".tran 2n {$periods*tclk+20n}"
    lappend lines ".control"
    lappend lines "run"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=10"
    lappend lines "wrdata residue.txt v(clk) v(en) v(outp) v(outn) v(vid) v(vdd) i(vdd) i(vclk) i(ven) i(vmeter)"
    lappend lines ".endc"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [info script]] residue.sp]}]
    set channel [open $path w]
    puts -nonewline $channel [residue_deck::deck]
    close $channel
}
