* Stand-in of comparator_800k that lacks its outn port

.subckt comparator_800k vdd vss clk en ibias inp inn outp
rsupply vdd vss 120meg
routp outp vss 1g
.ends
