* comparator_800k without xrst_p
.subckt helper a b vdd
xhelper_p a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
.ends helper
.subckt comparator_800k vdd vss clk en ibias inp inn outp outn
xpair_p1 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
xlatch_np lp ln dip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
xlatch_pp lp ln vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xlatch_pn ln lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xreset_lp lp rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xreset_ln ln rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xequalize dip rst din vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
* buffers
xbuf_np outp lp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1
xbuf_pp outp lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xbuf_pn  outn  ln  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xnor_p1 nor_m outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1
xnor_p2 go outn nor_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1
xnand_p1 rst_b clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xnand_p2 rst_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
xrst_n rst rst_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
xspare_h outp outn vdd helper
.ends comparator_800k
