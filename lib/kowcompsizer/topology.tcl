# Comparator topology

namespace eval kowcompsizer::topology {
    variable ports {vdd vss clk en ibias inp inn outp outn}

    # Device groups in record order. Only the pair carries units.
    variable groups {
        pair            {w l nf units}
        switch_clk      {w l nf}
        switch_cut      {w l nf}
        mirror_tail     {w l nf}
        switch_tail_en  {w l nf}
        mirror_diode    {w l nf}
        switch_diode_en {w l nf}
        latch_n         {w l nf}
        latch_p         {w l nf}
        reset           {w l nf}
        equalize        {w l nf}
        buffer_n        {w l nf}
        buffer_p        {w l nf}
        nor_n           {w l nf}
        nor_p           {w l nf}
        enable_nand_n   {w l nf}
        enable_nand_p   {w l nf}
        reset_driver_n  {w l nf}
        reset_driver_p  {w l nf}
    }

    # Topology options of the architecture's Energy section. The tail is cut
    # either by the NOR of the buffered outputs or by two half stacks gated
    # by the latch nodes, and the reset signal comes either from the cell's
    # own NAND of clk and en or straight from clk, which the controller then
    # holds low while en is low. A record without a topology is the first
    # cut's.
    variable options {
        tail_cut {nor latch}
        clock    {cell controller}
    }
    variable first_cut {tail_cut nor clock cell}

    # Instances of every topology, then those of each option. The gate of the
    # clock switch, of the reset pfets and of the equaliser is written RESET
    # and stands for rst or clk. The pair lines must match units, which the
    # record check holds at 4. The equaliser joins the two integration nodes
    # through the reset, because the latch nfets alone stop charging them in
    # subthreshold and leave them apart after a large decision.
    variable common {
        xpair_p1        pair            nfet  dip     inp    tail     vss
        xpair_p2        pair            nfet  dip     inp    tail     vss
        xpair_p3        pair            nfet  dip     inp    tail     vss
        xpair_p4        pair            nfet  dip     inp    tail     vss
        xpair_n1        pair            nfet  din     inn    tail     vss
        xpair_n2        pair            nfet  din     inn    tail     vss
        xpair_n3        pair            nfet  din     inn    tail     vss
        xpair_n4        pair            nfet  din     inn    tail     vss
        xsw_clk         switch_clk      nfet  tail    RESET  tail_a   vss
        CUT
        xmirror_tail    mirror_tail     nfet  tail_b  ibias  tail_s   vss
        xsw_tail_en     switch_tail_en  nfet  tail_s  en     vss      vss
        xmirror_diode   mirror_diode    nfet  ibias   ibias  diode_s  vss
        xsw_diode_en    switch_diode_en nfet  diode_s en     vss      vss
        xlatch_np       latch_n         nfet  lp      ln     dip      vss
        xlatch_nn       latch_n         nfet  ln      lp     din      vss
        xlatch_pp       latch_p         pfet  lp      ln     vdd      vdd
        xlatch_pn       latch_p         pfet  ln      lp     vdd      vdd
        xreset_lp       reset           pfet  lp      RESET  vdd      vdd
        xreset_ln       reset           pfet  ln      RESET  vdd      vdd
        xequalize       equalize        pfet  dip     RESET  din      vdd
        xbuf_np         buffer_n        nfet  outp    lp     vss      vss
        xbuf_pp         buffer_p        pfet  outp    lp     vdd      vdd
        xbuf_nn         buffer_n        nfet  outn    ln     vss      vss
        xbuf_pn         buffer_p        pfet  outn    ln     vdd      vdd
        NOR
        GATING
    }

    # Each half stack of the latch cut has the two latch nodes in swapped
    # order, so that lp and ln see the same gates.
    variable cut_instances {
        nor {
            xsw_cut     switch_cut      nfet  tail_a  go     tail_b   vss
        }
        latch {
            xcut_p1     switch_cut      nfet  tail_a  lp     cut_p    vss
            xcut_p2     switch_cut      nfet  cut_p   ln     tail_b   vss
            xcut_n1     switch_cut      nfet  tail_a  ln     cut_n    vss
            xcut_n2     switch_cut      nfet  cut_n   lp     tail_b   vss
        }
    }
    variable nor_instances {
        nor {
            xnor_n1     nor_n           nfet  go      outp   vss      vss
            xnor_n2     nor_n           nfet  go      outn   vss      vss
            xnor_p1     nor_p           pfet  nor_m   outp   vdd      vdd
            xnor_p2     nor_p           pfet  go      outn   nor_m    vdd
        }
        latch {}
    }
    variable gating_instances {
        cell {
            xnand_n1    enable_nand_n   nfet  rst_b   clk    nand_m   vss
            xnand_n2    enable_nand_n   nfet  nand_m  en     vss      vss
            xnand_p1    enable_nand_p   pfet  rst_b   clk    vdd      vdd
            xnand_p2    enable_nand_p   pfet  rst_b   en     vdd      vdd
            xrst_n      reset_driver_n  nfet  rst     rst_b  vss      vss
            xrst_p      reset_driver_p  pfet  rst     rst_b  vdd      vdd
        }
        controller {}
    }

    # Nets of the first cut's instances, kept for code that reads them
    # without a record
    variable instances

    variable models {
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
    }
}

proc kowcompsizer::topology::fail {message} {
    return -code error -errorcode {KOWCOMPSIZER TOPOLOGY} $message
}

# The topology of a record, with the first cut's options where it has none
proc kowcompsizer::topology::of {record} {
    variable first_cut
    if {[dict exists $record topology]} {
        return [dict get $record topology]
    }
    return $first_cut
}

# Problems of a topology dict, one sentence each
proc kowcompsizer::topology::problems {topology} {
    variable options
    set problems {}
    dict for {key values} $options {
        if {![dict exists $topology $key]} {
            lappend problems "topology.$key is missing"
        } elseif {[dict get $topology $key] ni $values} {
            lappend problems "topology.$key is \"[dict get $topology $key]\", not one of [join $values {, }]"
        }
    }
    foreach key [dict keys $topology] {
        if {![dict exists $options $key]} {
            lappend problems "topology.$key is not a known key"
        }
    }
    return $problems
}

# Instances of a topology, seven words each: name, group, type, drain, gate,
# source and body
proc kowcompsizer::topology::instances_of {topology} {
    variable common
    variable cut_instances
    variable nor_instances
    variable gating_instances
    set problems [problems $topology]
    if {[llength $problems]} {
        fail [join $problems "; "]
    }
    set cut [dict get $topology tail_cut]
    set clock [dict get $topology clock]
    set reset [expr {$clock eq "cell" ? "rst" : "clk"}]
    set list {}
    foreach word $common {
        switch -- $word {
            CUT {lappend list {*}[dict get $cut_instances $cut]}
            NOR {lappend list {*}[dict get $nor_instances $cut]}
            GATING {lappend list {*}[dict get $gating_instances $clock]}
            RESET {lappend list $reset}
            default {lappend list $word}
        }
    }
    return $list
}

# Device groups of a topology with their keys, in record order
proc kowcompsizer::topology::groups_of {topology} {
    variable groups
    set used {}
    foreach {name group type drain gate source body} [instances_of $topology] {
        dict set used $group 1
    }
    dict filter $groups script {group keys} {dict exists $used $group}
}

set kowcompsizer::topology::instances [kowcompsizer::topology::instances_of $kowcompsizer::topology::first_cut]
