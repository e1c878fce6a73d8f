* mirror start-up from a discharged gate at ss_cold (0 C, 1.14 V), 0.8 of the bias
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.include ../../build/views/comparator_800k/comparator_800k.spice
.temp 0

vdd vdd 0 1.14
vclk clk 0 0
ven en 0 pwl(0 0 10n 1.14)
iref vdd ibias pwl(0 0 10n 4n)
vinp inp 0 0.6
vinn inn 0 0.6
xdut vdd 0 clk en ibias inp inn outp outn comparator_800k

.tran 1u 300u
.control
run
let settled = v(ibias)[length(v(ibias))-1]
* 1 % of a subthreshold current is 0.01 n kT/q, about 0.33 mV of gate voltage at 0 C
meas tran t_settle when v(ibias)=settled-0.33m rise=1
let t_settle_us = t_settle*1e6
meas tran gate_at_625ns find v(ibias) at=625n
print settled t_settle_us gate_at_625ns
.endc
.end
