* bench without the cell
vdd vdd 0 {vdd}
.control
run
wrdata dynamic.txt v(clk) i(vdd)
.endc
