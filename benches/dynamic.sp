* dynamic: decision time and energy over two conversions, the second measured
.include design/comparator_800k/bench.param
.param tedge=2n

vdd vdd 0 {vdd}
* The controller holds clk low while en is low, so the sample periods have
* no clk pulse.
vclkfree clkfree 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vgate gate 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+tedge} 1 {9.25*tclk} 1 {9.25*tclk+tedge} 0
+ {10.25*tclk} 0 {10.25*tclk+tedge} 1 {18.25*tclk} 1 {18.25*tclk+tedge} 0)
bclk clkdrive 0 v = v(clkfree)*v(gate)
vclk clk clkdrive 0

* The run starts at the end of a conversion, so the operating point holds the
* mirror gate where a running ADC leaves it. en is low for each sample period
* and high for the eight compare periods.
ven en 0 pwl(0 {vdd} {tedge} 0 {tclk} 0 {tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0
+ {10*tclk} 0 {10*tclk+tedge} {vdd} {18*tclk} {vdd} {18*tclk+tedge} 0)

* Bias reference, switched by en and valid tbias_valid after en rises. It has
* a supply of its own, so that its charge is not also in i(vdd).
vref refsupply 0 {vdd}
vmeter refsupply ref 0
iref ref ibias pwl(0 {ibias_nom*ibias_scale} {tedge} 0 {tclk+tbias_valid} 0 {tclk+tbias_valid+tedge} {ibias_nom*ibias_scale}
+ {9*tclk} {ibias_nom*ibias_scale} {9*tclk+tedge} 0
+ {10*tclk+tbias_valid} 0 {10*tclk+tbias_valid+tedge} {ibias_nom*ibias_scale}
+ {18*tclk} {ibias_nom*ibias_scale} {18*tclk+tedge} 0)
bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)

* 1 mV of alternating sign, new value at the start of each period
vid vid 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} 1m {2*tclk} 1m {2*tclk+tedge} -1m {3*tclk} -1m {3*tclk+tedge} 1m
+ {4*tclk} 1m {4*tclk+tedge} -1m {5*tclk} -1m {5*tclk+tedge} 1m {6*tclk} 1m {6*tclk+tedge} -1m
+ {7*tclk} -1m {7*tclk+tedge} 1m {8*tclk} 1m {8*tclk+tedge} -1m {9*tclk} -1m {9*tclk+tedge} 0
+ {10*tclk} 0 {10*tclk+tedge} 1m {11*tclk} 1m {11*tclk+tedge} -1m {12*tclk} -1m {12*tclk+tedge} 1m
+ {13*tclk} 1m {13*tclk+tedge} -1m {14*tclk} -1m {14*tclk+tedge} 1m {15*tclk} 1m {15*tclk+tedge} -1m
+ {16*tclk} -1m {16*tclk+tedge} 1m {17*tclk} 1m {17*tclk+tedge} -1m {18*tclk} -1m {18*tclk+tedge} 0)
einp inp 0 vol = {vcm} + v(vid)/2
einn inn 0 vol = {vcm} - v(vid)/2

xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
cp outp 0 {cload}
cn outn 0 {cload}

* KLU in place of the default Sparse solver makes a run on the extracted cell
* about twice as cheap (CI budget, section Solver settings). KLU alone needed
* more Newton iterations and stopped on "timestep too small" with a noise
* source, so rshunt goes with it. rshunt puts 1e13 ohm from every node to
* ground, so it is set in the transient decks and not in the configuration,
* to keep it out of the powerdown current. The step limit stays at 2 ns: with
* 5 ns the schematic of the sized cell took the last 1 mV decision at ff_hot
* and 1.2 of the bias the wrong way, with either solver.
.options klu rshunt=1e13
.tran 2n {18*tclk+20n}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata dynamic.txt v(clk) v(en) v(outp) v(outn) v(vid) v(vdd) i(vdd) i(vclk) i(ven) i(vmeter) v(ibias)
.endc
