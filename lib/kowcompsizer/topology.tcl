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
        buffer_n        {w l nf}
        buffer_p        {w l nf}
        nor_n           {w l nf}
        nor_p           {w l nf}
        enable_nand_n   {w l nf}
        enable_nand_p   {w l nf}
        reset_driver_n  {w l nf}
        reset_driver_p  {w l nf}
    }

    # The pair lines must match units, which the record check holds at 4.
    variable instances {
        xpair_p1        pair            nfet  dip     inp    tail     vss
        xpair_p2        pair            nfet  dip     inp    tail     vss
        xpair_p3        pair            nfet  dip     inp    tail     vss
        xpair_p4        pair            nfet  dip     inp    tail     vss
        xpair_n1        pair            nfet  din     inn    tail     vss
        xpair_n2        pair            nfet  din     inn    tail     vss
        xpair_n3        pair            nfet  din     inn    tail     vss
        xpair_n4        pair            nfet  din     inn    tail     vss
        xsw_clk         switch_clk      nfet  tail    rst    tail_a   vss
        xsw_cut         switch_cut      nfet  tail_a  go     tail_b   vss
        xmirror_tail    mirror_tail     nfet  tail_b  ibias  tail_s   vss
        xsw_tail_en     switch_tail_en  nfet  tail_s  en     vss      vss
        xmirror_diode   mirror_diode    nfet  ibias   ibias  diode_s  vss
        xsw_diode_en    switch_diode_en nfet  diode_s en     vss      vss
        xlatch_np       latch_n         nfet  lp      ln     dip      vss
        xlatch_nn       latch_n         nfet  ln      lp     din      vss
        xlatch_pp       latch_p         pfet  lp      ln     vdd      vdd
        xlatch_pn       latch_p         pfet  ln      lp     vdd      vdd
        xreset_lp       reset           pfet  lp      rst    vdd      vdd
        xreset_ln       reset           pfet  ln      rst    vdd      vdd
        xbuf_np         buffer_n        nfet  outp    lp     vss      vss
        xbuf_pp         buffer_p        pfet  outp    lp     vdd      vdd
        xbuf_nn         buffer_n        nfet  outn    ln     vss      vss
        xbuf_pn         buffer_p        pfet  outn    ln     vdd      vdd
        xnor_n1         nor_n           nfet  go      outp   vss      vss
        xnor_n2         nor_n           nfet  go      outn   vss      vss
        xnor_p1         nor_p           pfet  nor_m   outp   vdd      vdd
        xnor_p2         nor_p           pfet  go      outn   nor_m    vdd
        xnand_n1        enable_nand_n   nfet  rst_b   clk    nand_m   vss
        xnand_n2        enable_nand_n   nfet  nand_m  en     vss      vss
        xnand_p1        enable_nand_p   pfet  rst_b   clk    vdd      vdd
        xnand_p2        enable_nand_p   pfet  rst_b   en     vdd      vdd
        xrst_n          reset_driver_n  nfet  rst     rst_b  vss      vss
        xrst_p          reset_driver_p  pfet  rst     rst_b  vdd      vdd
    }

    variable models {
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
    }
}
