* drift of the held mirror gate with en low at ff_hot (85 C, 1.26 V), 1.2 of the bias
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ff
.include ../../build/views/comparator_800k/comparator_800k.spice
.temp 85

vdd vdd 0 1.26
vclk clk 0 0
ven en 0 pwl(0 1.26 10n 0)
iref vdd ibias pwl(0 6n 10n 0)
bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)
vinp inp 0 0.6
vinn inn 0 0.6
xdut vdd 0 clk en ibias inp inn outp outn comparator_800k

.tran 1u 1m
.control
run
meas tran gate_start find v(ibias) at=20n
meas tran gate_10us find v(ibias) at=10u
meas tran gate_1ms find v(ibias) at=999u
let drift_10us_mv = (gate_10us - gate_start)*1000
let drift_1ms_mv = (gate_1ms - gate_start)*1000
print gate_start drift_10us_mv drift_1ms_mv
.endc
.end
