* powerdown: supply current with en and clk low
.include design/comparator_800k/bench.param

vdd vdd 0 {vdd}
vclk clk 0 0
ven en 0 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* Bias reference, switched off by en, with its output diode to vdd. It has a
* supply of its own, so that its current is not also in i(vdd).
vref refsupply 0 {vdd}
vmeter refsupply ref 0
bref ref ibias i = v(en) > v(vdd)/2 ? ibias_nom : 0
bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)

xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
cp outp 0 {cload}
cn outn 0 {cload}

.control
op
let idd_na = (-i(vdd) + i(vmeter))*1e9
let ibias_pin_v = v(ibias)
print idd_na ibias_pin_v
.endc
