# layout parameters of comparator_800k, written by kowcompsizer views from the sizing record
set cell comparator_800k
set topology {tail_cut nor clock cell}
set instances {
    xpair_p1 {group pair type nfet d dip g inp s tail b vss}
    xpair_p2 {group pair type nfet d dip g inp s tail b vss}
    xpair_p3 {group pair type nfet d dip g inp s tail b vss}
    xpair_p4 {group pair type nfet d dip g inp s tail b vss}
    xpair_n1 {group pair type nfet d din g inn s tail b vss}
    xpair_n2 {group pair type nfet d din g inn s tail b vss}
    xpair_n3 {group pair type nfet d din g inn s tail b vss}
    xpair_n4 {group pair type nfet d din g inn s tail b vss}
    xsw_clk {group switch_clk type nfet d tail g rst s tail_a b vss}
    xsw_cut {group switch_cut type nfet d tail_a g go s tail_b b vss}
    xmirror_tail {group mirror_tail type nfet d tail_b g ibias s tail_s b vss}
    xsw_tail_en {group switch_tail_en type nfet d tail_s g en s vss b vss}
    xmirror_diode {group mirror_diode type nfet d ibias g ibias s diode_s b vss}
    xsw_diode_en {group switch_diode_en type nfet d diode_s g en s vss b vss}
    xlatch_np {group latch_n type nfet d lp g ln s dip b vss}
    xlatch_nn {group latch_n type nfet d ln g lp s din b vss}
    xlatch_pp {group latch_p type pfet d lp g ln s vdd b vdd}
    xlatch_pn {group latch_p type pfet d ln g lp s vdd b vdd}
    xreset_lp {group reset type pfet d lp g rst s vdd b vdd}
    xreset_ln {group reset type pfet d ln g rst s vdd b vdd}
    xequalize {group equalize type pfet d dip g rst s din b vdd}
    xbuf_np {group buffer_n type nfet d outp g lp s vss b vss}
    xbuf_pp {group buffer_p type pfet d outp g lp s vdd b vdd}
    xbuf_nn {group buffer_n type nfet d outn g ln s vss b vss}
    xbuf_pn {group buffer_p type pfet d outn g ln s vdd b vdd}
    xnor_n1 {group nor_n type nfet d go g outp s vss b vss}
    xnor_n2 {group nor_n type nfet d go g outn s vss b vss}
    xnor_p1 {group nor_p type pfet d nor_m g outp s vdd b vdd}
    xnor_p2 {group nor_p type pfet d go g outn s nor_m b vdd}
    xnand_n1 {group enable_nand_n type nfet d rst_b g clk s nand_m b vss}
    xnand_n2 {group enable_nand_n type nfet d nand_m g en s vss b vss}
    xnand_p1 {group enable_nand_p type pfet d rst_b g clk s vdd b vdd}
    xnand_p2 {group enable_nand_p type pfet d rst_b g en s vdd b vdd}
    xrst_n {group reset_driver_n type nfet d rst g rst_b s vss b vss}
    xrst_p {group reset_driver_p type pfet d rst g rst_b s vdd b vdd}
}
set devices {
    pair {w 2 l 4 nf 1 units 4}
    switch_clk {w 0.42 l 0.35 nf 1}
    switch_cut {w 0.42 l 0.35 nf 1}
    mirror_tail {w 4 l 2 nf 19}
    switch_tail_en {w 2 l 0.35 nf 1}
    mirror_diode {w 1 l 2 nf 1}
    switch_diode_en {w 0.42 l 0.35 nf 1}
    latch_n {w 1 l 1 nf 1}
    latch_p {w 0.42 l 1 nf 1}
    reset {w 0.42 l 1 nf 1}
    equalize {w 0.42 l 0.35 nf 1}
    buffer_n {w 0.42 l 1 nf 1}
    buffer_p {w 0.42 l 1 nf 1}
    nor_n {w 0.42 l 0.35 nf 1}
    nor_p {w 0.42 l 2 nf 1}
    enable_nand_n {w 0.42 l 0.35 nf 1}
    enable_nand_p {w 0.42 l 1 nf 1}
    reset_driver_n {w 0.42 l 0.35 nf 1}
    reset_driver_p {w 0.42 l 2 nf 1}
}
