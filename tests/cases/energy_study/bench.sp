* dynamic bench cut down for the deck assembly
.include bench.param

vdd vdd 0 {vdd}
* the cell
xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
.tran 2n {tclk}
.control
run
wrdata dynamic.txt v(clk) i(vdd)
.endc
