* bench with two wrdata lines
xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
.control
run
wrdata dynamic.txt v(clk) i(vdd)
wrdata other.txt v(en)
.endc
