* pieces of an extracted netlist for the wiring reader
.subckt cell vdd vss a b
X0 a__a_1_2t0 b vss__label0xt1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Rw0 a a__a_1_2t0 12.5
Cw0 a__a_1_2t0 vss__label0xt3 1.5e-15
Cw1 a b__label2xt0 0.25f
Cw2 b vdd__label1xt4 2e-16
C3 a__a_1_2t0 0 1f
.ends cell
