* first decision after en rises with the reference late by tdelay, ss_cold (0 C, 1.14 V), 0.8 of the bias
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.include ../../build/views/comparator_800k/comparator_800k.spice
.temp 0
.param tdelay=0 tclk=1.25u

vdd vdd 0 1.14
vclk clk 0 pulse(0 1.14 {tclk/2} 2n 2n {tclk/2-2n} {tclk})
ven en 0 pwl(0 1.14 2n 0 {tclk} 0 {tclk+2n} 1.14)
iref vdd ibias pwl(0 4n 2n 0 {tclk+tdelay} 0 {tclk+tdelay+2n} 4n)
bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)
vinp inp 0 0.6005
vinn inn 0 0.5995
xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
cp outp 0 20f
cn outn 0 20f

.tran 2n 2.5u
.control
foreach delay 0 300n 625n 1.2u
  alterparam tdelay = $delay
  reset
  run
  meas tran tdec when v(outp)=0.57 rise=1 from=1.875u
  let tdec_ns = (tdec - 1.876e-6)*1e9
  echo "delay $delay"
  print tdec_ns
end
.endc
.end
