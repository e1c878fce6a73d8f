* Resistive stand-in of comparator_800k for the powerdown bench tests, set by .param lines

.subckt comparator_800k vdd vss clk en ibias inp inn outp outn
rsupply vdd vss {supply_resistance}
rupper vdd ibias {bias_upper}
rlower ibias vss {bias_lower}
ipush vss ibias {bias_push}
routp outp vss 1g
routn outn vss 1g
.ends
