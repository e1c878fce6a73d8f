* idle: decision time and energy of the first conversion after a 99 us idle
.include design/comparator_800k/bench.param
.param tedge=2n

* en is low for tidle before the measured conversion, the longest idle that the
* controller follows without a warm-up (it warms up after more than 100 us).
.param tidle=99u
.param tconv={9*tclk+tidle}

* Steps are left to the truncation error from tcoarse to tfine, where the cell
* sits powered down, and limited to 2 ns elsewhere (see the control block).
.csparam tcoarse={10*tclk}
.csparam tfine={tconv-tclk}

vdd vdd 0 {vdd}

* clk runs only while en is high. Each conversion has a burst of eight pulses,
* so no clock breakpoints fall into the idle.
vclkfirst clkfirst 0 pulse(0 {vdd} {1.5*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} 8)
vclkmeasured clkmeasured 0 pulse(0 {vdd} {tconv+tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk} 8)
bclk clkdrive 0 v = v(clkfirst) + v(clkmeasured)
vclk clk clkdrive 0

* The run starts at the end of a conversion, as the dynamic bench does, and
* runs one more conversion before the idle. Its en falls give the post script
* the three falls it needs, so the measured window runs from the start of the
* idle to the end of the last conversion. Note that energy_fj therefore holds
* the leakage of the whole idle as well.
ven en 0 pwl(0 {vdd} {tedge} 0 {tclk} 0 {tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0
+ {tconv} 0 {tconv+tedge} {vdd} {tconv+8*tclk} {vdd} {tconv+8*tclk+tedge} 0)

* Bias reference, switched by en and valid tbias_valid after en rises. It has
* a supply of its own, so that its charge is not also in i(vdd).
vref refsupply 0 {vdd}
vmeter refsupply ref 0
iref ref ibias pwl(0 {ibias_nom*ibias_scale} {tedge} 0 {tclk+tbias_valid} 0 {tclk+tbias_valid+tedge} {ibias_nom*ibias_scale}
+ {9*tclk} {ibias_nom*ibias_scale} {9*tclk+tedge} 0
+ {tconv+tbias_valid} 0 {tconv+tbias_valid+tedge} {ibias_nom*ibias_scale}
+ {tconv+8*tclk} {ibias_nom*ibias_scale} {tconv+8*tclk+tedge} 0)
bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)

* 1 mV of alternating sign, new value at the start of each compare period
vid vid 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} 1m {2*tclk} 1m {2*tclk+tedge} -1m {3*tclk} -1m {3*tclk+tedge} 1m
+ {4*tclk} 1m {4*tclk+tedge} -1m {5*tclk} -1m {5*tclk+tedge} 1m {6*tclk} 1m {6*tclk+tedge} -1m
+ {7*tclk} -1m {7*tclk+tedge} 1m {8*tclk} 1m {8*tclk+tedge} -1m {9*tclk} -1m {9*tclk+tedge} 0
+ {tconv} 0 {tconv+tedge} 1m {tconv+1*tclk} 1m {tconv+1*tclk+tedge} -1m
+ {tconv+2*tclk} -1m {tconv+2*tclk+tedge} 1m {tconv+3*tclk} 1m {tconv+3*tclk+tedge} -1m
+ {tconv+4*tclk} -1m {tconv+4*tclk+tedge} 1m {tconv+5*tclk} 1m {tconv+5*tclk+tedge} -1m
+ {tconv+6*tclk} -1m {tconv+6*tclk+tedge} 1m {tconv+7*tclk} 1m {tconv+7*tclk+tedge} -1m
+ {tconv+8*tclk} -1m {tconv+8*tclk+tedge} 0)
einp inp 0 vol = {vcm} + v(vid)/2
einn inn 0 vol = {vcm} - v(vid)/2

xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
cp outp 0 {cload}
cn outn 0 {cload}

* Solver and step limit as in the dynamic bench
.options klu rshunt=1e13
.tran 2n {tconv+8*tclk+20n}

.control
* The step limit of 2 ns comes from the .tran step. nostepsizelimit lifts it
* and is read again when a stopped run resumes, so it is set for the idle only.
* The first pause may print "Too many iterations without convergence", which
* is left over from the operating point's gmin stepping and not a transient
* error.
stop when time = $&tcoarse
stop when time = $&tfine
run
set nostepsizelimit
resume
unset nostepsizelimit
resume
set wr_singlescale
set wr_vecnames
option numdgt=10
* Written as dynamic.txt, the file that dynamic_figures.tcl reads
wrdata dynamic.txt v(clk) v(en) v(outp) v(outn) v(vid) v(vdd) i(vdd) i(vclk) i(ven) i(vmeter) v(ibias)
.endc
