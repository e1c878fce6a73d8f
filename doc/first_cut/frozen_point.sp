* frozen integration point of the first cut at tt, 27 C, 1.2 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* mirror: 5 nA into the diode, tail device at 0.1 V
iref 0 g 5n
xdiode g g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail dt g 0 0 sky130_fd_pr__nfet_01v8_lvt w=76 l=2 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8
vdt dt 0 0.1

* one side of the input pair at half the tail current, drain halfway down
vg gp 0 0.6
vd dp 0 0.9
xpair dp gp s 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=18.32 ps=18.32
ihalf s 0 190n

* latch nfet and pfet diode-connected at the same current, for the regeneration gm
ilatn 0 ln 190n
xlatn ln ln 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlps lps 0 1.2
ilatp lp 0 190n
xlatp lp lp lps lps sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* devices on one integration node, for its capacitance
vrs rs 0 1.2
vls ls 0 0.9
vlg lg 0 1.2
xlatns lg lg ls 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* devices on one latch node: reset, latch pair gates and drains, buffer gates
xbufn bo lg 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp bo lg rs rs sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vbo bo 0 0

.control
op
let itail_na = -i(vdt)*1e9
let vtail_v = v(s)
let vgs_pair_v = 0.6 - v(s)
let gm_pair_us = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm_over_id = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]/190e-9
let cgg_pair_ff = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e15
let gm_latn_us = @m.xlatn.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm_latp_us = @m.xlatp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let vgs_latn_v = v(ln)
let vsg_latp_v = 1.2 - v(lp)
let cdi_ff = (@m.xpair.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xpair.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xlatns.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xlatns.msky130_fd_pr__nfet_01v8_lvt[capbs])*1e15
let cbuf_ff = (@m.xbufn.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xbufp.msky130_fd_pr__pfet_01v8_lvt[cgg])*1e15
print cdi_ff cbuf_ff
print itail_na vtail_v vgs_pair_v gm_pair_us gm_over_id cgg_pair_ff gm_latn_us gm_latp_us vgs_latn_v vsg_latp_v
.endc
.end
