* offset: successive-approximation search of the input offset in one transient
.include design/comparator_800k/bench.param
.param tedge=2n
.param first_step=6.4m

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
ven en 0 {vdd}
iref vdd ibias {ibias_nom}
bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)

* The input moves by half the last step after each decision, 20 ns before clk
* falls. It moves down only after a clean outp decision (outp above and outn
* below half supply) and up otherwise, so a latch that does not decide ends at
* the top of the range instead of at a plausible offset. Period 1 is a warm-up
* whose decision is not used, and the eighth step is first_step/128 = 0.05 mV.
vstep step 0 pwl(0 0
+ {2*tclk-30n} 0 {2*tclk-29n} {first_step} {2*tclk-20n} {first_step} {2*tclk-19n} 0
+ {3*tclk-30n} 0 {3*tclk-29n} {first_step/2} {3*tclk-20n} {first_step/2} {3*tclk-19n} 0
+ {4*tclk-30n} 0 {4*tclk-29n} {first_step/4} {4*tclk-20n} {first_step/4} {4*tclk-19n} 0
+ {5*tclk-30n} 0 {5*tclk-29n} {first_step/8} {5*tclk-20n} {first_step/8} {5*tclk-19n} 0
+ {6*tclk-30n} 0 {6*tclk-29n} {first_step/16} {6*tclk-20n} {first_step/16} {6*tclk-19n} 0
+ {7*tclk-30n} 0 {7*tclk-29n} {first_step/32} {7*tclk-20n} {first_step/32} {7*tclk-19n} 0
+ {8*tclk-30n} 0 {8*tclk-29n} {first_step/64} {8*tclk-20n} {first_step/64} {8*tclk-19n} 0
+ {9*tclk-30n} 0 {9*tclk-29n} {first_step/128} {9*tclk-20n} {first_step/128} {9*tclk-19n} 0)
* Each step pulse holds its height for an effective 10 ns, so 1 nF / 10 ns
* turns it into a change of the same size on vid.
bsearch 0 vid i = v(step)*1n/10n*((v(outp) > v(vdd)/2 && v(outn) < v(vdd)/2) ? -1 : 1)
csearch vid 0 1n
rsearch vid 0 1e15
einp inp 0 vol = {vcm} + v(vid)/2
einn inn 0 vol = {vcm} - v(vid)/2

xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
cp outp 0 {cload}
cn outn 0 {cload}

* Solver as in the dynamic bench. With it, 2 ns and 5 ns step limits gave the
* same decisions on ten samples at tt, and 10 ns moved five of them by one
* 0.1 mV step, so the limit stays at 5 ns.
.options klu rshunt=1e13
.tran 5n {9*tclk}
.control
run
let last = length(v(vid)) - 1
let vos_mv = v(vid)[last]*1000
print vos_mv
.endc
