* leakage onto a latch node at ff_hot (85 C, 1.26 V)
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ff
.temp 85

* an off reset or latch pfet with the whole supply across it
vs s 0 1.26
vd d 0 0
xoff d s s s sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
op
let pfet_off_na = i(vd)*1e9
let latch_node_na = 2*pfet_off_na
print pfet_off_na latch_node_na
.endc
.end
