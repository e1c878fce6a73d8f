* Behavioural stand-in of comparator_800k for the bench tests, set by .param lines

.subckt comparator_800k vdd vss clk en ibias inp inn outp outn

* sample while clk is low, hold while it is high
bsample held vss i = v(clk) > v(vdd)/2 ? 0 : 1m*(v(held) - (v(inp) - v(inn) - vos + memory*v(last)))
cheld held vss 1p

* Sign of the last decision, taken while clk is high and held through the
* reset half, so that memory (V) pulls the next sample towards it. It is held
* at 0 in the operating point, where the hold has no DC path, and throughout
* when memory is 0, so that it takes no part in the time step control.
blast last vss i = memory == 0 || time <= 0 ? 1m*v(last) : (v(clk) > v(vdd)/2 ? 1m*(v(last) - (v(held) > 0 ? 1 : -1)) : 0)
clast last vss 1p

* The timer charges in proportion to v(clk) along the rising edge, so once the
* edge is over it reads the time since clk crossed half supply, at 1 V per us.
* It runs on through the falling edge and is reset once clk is at 0, so the
* outputs fall a few ns after clk does.
bclock clock_timer vss i = v(clk) > 1u ? -1u*min(v(clk)/v(vdd), 1) : 1m*v(clock_timer)
cclock_timer clock_timer vss 1p

* time since en rose, settling at 5 V so that an operating point exists with en high
benable enable_timer vss i = v(en) > v(vdd)/2 ? max(-1u, 1m*(v(enable_timer) - 5)) : 1m*v(enable_timer)
cenable_timer enable_timer vss 1p

* The outputs ramp over 10 ns centred on the delay. A ramp longer than the
* bench's 2 ns time step is sampled on both sides of half supply, so the
* interpolated crossing falls on the delay. The first evaluate after en rises
* has its own delay when first_delay is above zero.
bdelay delay vss v = first_delay > 0 && v(enable_timer) < 1.2 ? first_delay : (v(held) > 0 ? delay_p : delay_n)
bgo go vss v = min(max((v(clock_timer) - v(delay)*1e6)*100 + 0.5, 0), 1)
boutp outp vss v = v(vdd)*v(go)*(v(held) > 0 ? win_level : lose_level)
boutn outn vss v = v(vdd)*v(go)*(v(held) > 0 ? lose_level : win_level)

* loads
isupply vdd vss {supply_current}
rclk clk clock_load {clock_resistance}
cclk clock_load vss {clock_cap}
rbias ibias vss {bias_load}

.ends
