# First cut of comparator_800k

The first comparator is sized by hand so that the layout, benches and sign-off can be proven on a real cell before the sizer exists. The sizer has since replaced `design/comparator_800k/sizing.json` with its own record (`doc/sizing.md`), so the committed design is no longer this cut. This note gives the calculation behind each size, the figure it predicts, and the run that checked it.

## Circuit

The latch is a StrongARM with an nfet input pair (`inp` drives integration node `dip`, `inn` drives `din`) and cross-coupled latch devices above it (latch nodes `lp` and `ln`). The tail is a stack of four nfets: the reset switch, the cut switch, the mirror device and the `en` switch at the mirror's source. One inverter per side buffers the latch node (`outp` is the inverse of `lp`), and a NOR of `outp` and `outn` drives the cut switch, so the tail current stops as soon as either output rises. The bias diode has its own `en` switch at its source. While `en` is low both sources are open and the mirror gate, which is the `ibias` pin, keeps its voltage on the gate capacitance of the mirror.

A NAND of `clk` and `en` with an inverter makes `rst`, which is high only while both are high. `rst` drives the two reset pfets on the latch nodes and the top switch of the tail, so the latch stays in reset whenever `en` is low. Without this the latch went on evaluating in the sample period on the charge stored in the tail node. It left the latch nodes between the rails for the whole half period, and the buffers drew crossover current (1.1 pJ in one sample period at fs_hot, in the sign-off run of the first layout at commit 7030304). The integration nodes have no reset pfets to vdd. They are precharged through the latch nfets to about a threshold below vdd, which saves their clock load and part of their swing. The offset with 40 samples did not get worse. The latch nfets alone run into subthreshold within the reset half, though, and after a large decision they left one integration node some 350 mV above the other at the next evaluate edge, so the next small input of the other sign was decided wrongly. The sized cell therefore joins the two nodes through the reset with one small pfet, the equaliser (`doc/sizing.md`).

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.14 V to 1.26 V |
| vss | ground | substrate and guard ring |
| clk | input | high evaluates, low resets |
| en | input | high enables the bias, low powers the latch down and holds it in reset |
| ibias | input | 5 nA into the mirror diode, valid at most 300 ns after `en` rises, off while `en` is low |
| inp, inn | input | differential input around 0.6 V |
| outp, outn | output | rail-to-rail decision held until `clk` falls, `outp` high when `inp` is above `inn`, both low during reset |

The mirror gate needs time to charge from zero. After power-up, or after `en` has been low for more than 100 us, `en` must be high for at least 80 us before the first evaluate edge of a conversion (see the design review, case 2 of the second review and row R5 of the review of the energy and budget changes).

All devices are `sky130_fd_pr__nfet_01v8_lvt` or `sky130_fd_pr__pfet_01v8_lvt`. Width in the table is the width of one finger.

| Group | Devices | W (um) | L (um) | nf | Why |
|---|---|---|---|---|---|
| pair | 4 per side | 2 | 4 | 1 | offset (32 um2 per side), ABBA over BAAB |
| mirror_tail | 1 | 4 | 2 | 19 | 76:1 with the diode, large held gate capacitance |
| mirror_diode | 1 | 1 | 2 | 1 | |
| switch_clk, switch_cut | 1 each | 0.42 | 0.35 | 1 | small gate charge |
| switch_tail_en | 1 | 2 | 0.35 | 1 | negligible drop at the tail current |
| switch_diode_en | 1 | 0.42 | 0.35 | 1 | |
| latch_n | 2 | 1 | 1 | 1 | latch offset divided by the integration gain |
| latch_p, reset | 2 each | 0.42 | 1 | 1 | leakage at the hot corners |
| buffer_n, buffer_p | 2 each | 0.42 | 1 | 1 | leakage, crossover current |
| nor_n | 2 | 0.42 | 0.35 | 1 | |
| nor_p | 2 | 0.42 | 2 | 1 | leakage after a decision |
| enable_nand_n | 2 | 0.42 | 0.35 | 1 | |
| enable_nand_p | 2 | 0.42 | 1 | 1 | leakage while `clk` is high |
| reset_driver_n | 1 | 0.42 | 0.35 | 1 | |
| reset_driver_p | 1 | 0.42 | 2 | 1 | leakage while powered down |

The bias current is 5 nA. The reference must be valid 300 ns after `en` rises (`bias.valid_after_en_s`), and the benches delay it by that much.

## Calculation

The numbers below are for tt, 27 C, 1.2 V unless stated. The decks in `doc/first_cut/` are run by `make first-cut`, on the netlist written by `kowcompsizer views`. Bench figures marked "schematic" come from `signoff sim signoff/comparator_800k.toml BENCH --schematic` on the same netlist, before layout.

### Tail current

The mirror is 76 um over 1 um at equal length, so the tail carries 76 x 5 nA = 380 nA, or 304 nA and 456 nA at 0.8 and 1.2 of the nominal bias. `frozen_point.sp` gives 417 nA with the tail device at 0.1 V. The ratio is 83 instead of 76 because the 1 um diode finger has a higher threshold than the 4 um fingers of the tail device.

### Frozen integration point

Each pair device carries half the tail current, about 190 nA at W/L = 8/4, which is weak inversion. With a subthreshold slope factor n of about 1.5 we expect gm/ID = 1/(n kT/q) = 26 /V and gm = 4.9 uS. `frozen_point.sp` gives gm/ID = 24.7 /V, gm = 4.70 uS, VGS = 0.423 V and a tail node at 0.177 V. That leaves about 0.18 V for the two switches and the mirror, which needs roughly 4 kT/q = 0.1 V to stay saturated.

### Offset

The kit's mismatch is on vth0 only, with `sw_mm_vth0` = 5.456e-3 V um for the nfet and 1.089e-2 V um for the pfet, divided by sqrt(W L). For the pair, sigma of the threshold difference is sqrt(2) x 5.456 mV / sqrt(8 x 4) = 1.36 mV. The latch nfets give sqrt(2) x 5.456 mV / sqrt(1 x 1) = 7.7 mV, which is divided by the integration gain. That gain is roughly gm/ID times the drop of the latch node before the latch pfets conduct, 24.7 /V x 0.53 V = 13, so the latch nfets add about 0.59 mV. Together this is sqrt(1.36^2 + 0.59^2) = 1.48 mV. The latch pfets join later in the decision, and their share is left to the simulation.

The offset bench (schematic, tt, 40 samples) gave sigma = 1.38 mV and a mean of 0.16 mV, so mean plus 3 sigma is 4.30 mV. The hand estimate is 7 % high, so the latch devices are divided by a larger gain than the rough figure above. The design target of 1.4 mV is met on the schematic.

### Integration and regeneration

The integration node has 4.1 fF of device capacitance (`frozen_point.sp`) before wiring, and the latch node about 17 fF (buffer gates 3.6 fF, the other side's latch gates and the drains). Because the integration node is precharged through the latch nfet, the latch nfet conducts from the start, and both nodes discharge together with half the tail current until the latch node has fallen by the latch pfet's VSG, 0.53 V: 21 fF x 0.53 V / 208 nA = 54 ns. Regeneration has a time constant of C/gm = 17 fF / (4.2 + 2.2 uS) = 2.7 ns, and growing the 13 mV left by integration at 1 mV input to 0.6 V takes ln(46) = 3.8 time constants, or 10 ns. The estimate is about 64 ns.

The dynamic bench (schematic, tt) gave 64 ns and 52 ns at 0.8 and 1.2 of the bias. Over all nine corners the slowest decision was 78 ns (sf_cold, 0.8 of the bias), inside the 150 ns target.

### Energy

Per decision at tt the switched charges are:

| Part | Hand estimate (fJ) |
|---|---|
| load on the winning output, 20 fF x 1.2 V^2 | 29 |
| latch nodes, one fully and one by 0.4 V | 33 |
| integration nodes, both by about 0.5 V from their precharge | 5 |
| tail node, 0.12 V on about 140 fF of pair gate-source capacitance | 20 |
| clock input, NAND gates of about 5 fF | 7 |
| `rst` and `rst_b`, about 19 fF together | 27 |
| bias branch, 5 nA x 1.2 V x 1.25 us | 8 |
| total, without crossover currents | 129 |

The dynamic bench (schematic) gave 153 fJ and 163 fJ at tt for 0.8 and 1.2 of the bias, and 139 fJ to 229 fJ over the nine corners. The difference to the hand estimate is mostly crossover current in the output inverters, whose input falls slowly because the tail current is limited, and leakage at 85 C. The first cut misses the 160 fJ design target at most corners, and the 200 fJ limit at ff_hot (223 fJ) and fs_hot (229 fJ).

Before settling we ran exploratory schematic variants, which are not kept in the repository: a shorter and wider pair of the same area, a 24 um2 pair, a longer or a three-stage output buffer, a static latch behind the buffers, half or twice the tail current, and the present circuit with lumped wiring capacitance taken from the first extraction. None of them brought ff_hot and fs_hot under 200 fJ. The lumped wiring made every corner worse, so the layout has to keep the switched nodes short (see After layout for the extracted figures).

### Leakage on the latch nodes

An off lvt pfet of 0.42/1 um with 1.26 V across it leaks 1.89 nA at ff_hot and 5.95 nA at fs_hot (`leakage_ff_hot.sp`, `leakage_fs_hot.sp`). The latch node carries two of them (reset and latch pfet), 3.8 nA and 11.9 nA. The integration node sees this leakage only through the latch nfet. Its one pfet is the sized cell's equaliser to the other integration node, whose gate is at vdd while the nodes can differ, and whose source then sits at most about 0.8 V, so it passes picoamperes. The design target is a tenth of half the tail current, 417 nA x 0.8 / 20 = 16.7 nA at 0.8 of the bias, so every node is inside it.

### Power-down current

With `en` and `clk` low the latch nodes rest at vdd. The two output inverters and the `rst` driver each have an off pfet with the whole supply across it. The powerdown bench (schematic) gave 0.02 nA to 13.6 nA, the largest at fs_hot. This is inside the 20 nA limit but above the 10 nA target. Buffer pfets of 2 um would bring it to about 6 nA, but cost 10 fJ to 15 fJ per decision at the cold corners.

## After layout

`layout/comparator.tcl` draws the cell in 33.45 um x 32.49 um (1087 um2). The two halves are electrical mirror images: the pair array is symmetric under a half turn about its centre, the rest about the vertical axis, and the latch nodes cross once on the axis with a dummy crossing of the other layer order beside it. The first layout of the earlier circuit was not symmetric, and its extraction showed an offset of -1.2 mV without mismatch, which turned every -1 mV decision of the dynamic bench into a wrong one. With mismatch off, the present layout gives +0.047 mV at all nine corners (`signoff sim signoff/comparator_800k.toml offset --samples 0`), which is inside the last 0.05 mV step of the search.

In the sign-off run at commit 79c1387, extraction added 103 fF of wiring. Summed from the capacitors of its extracted netlist, the switched nodes carry 5.9 fF (`dip`, `din`), 5.1 fF (`lp`, `ln`), 4.4 fF (`tail`), 6.9 fF (`rst`) and 2.8 fF (`outp`, `outn`). The same run gave, on the extracted netlist at every corner:

| Row | Target | Limit | After extraction | Met |
|---|---|---|---|---|
| offset sigma (40 samples, tt) | 1.4 mV | 2.0 mV | 1.22 mV | yes |
| total offset (mean and 3 sigma) | | 6.0 mV | -3.73 mV to 3.58 mV, mean -0.08 mV | yes |
| decision time | 150 ns | 300 ns | 62 ns to 101 ns (sf_cold, 0.8 of the bias) | yes |
| energy per decision | 160 fJ | 200 fJ | 180 fJ to 283 fJ (ff_hot, 0.8 of the bias) | no |
| powered-down current | 10 nA | 20 nA | 13.6 nA (fs_hot) | limit only |
| area | 1200 um2 | 1500 um2 | 1087 um2 | yes |
| `ibias` pin with `en` low | | 0 V to 1.14 V | 5 uV to 0.8 mV | yes |

The energy is over 200 fJ at 10 of the 18 corner and bias points: at every 1.26 V corner, at sf_hot, and at tt and ss_hot with 1.2 of the bias. The wiring added about 45 fJ at tt and 50 fJ to 60 fJ at the hot corners over the schematic. The row stays open in `signoff/pending` until the sizer trades pair area, tail current and buffer sizes against it.

## Summary

| Figure | Target | Schematic | Extracted | Met |
|---|---|---|---|---|
| offset sigma | 1.4 mV | 1.38 mV | 1.22 mV | yes |
| decision time | 150 ns | 78 ns | 101 ns | yes |
| energy | 160 fJ | 229 fJ | 283 fJ | no, and over the 200 fJ limit at 10 of 18 points |
| powered-down current | 10 nA | 13.6 nA | 13.6 nA | no, inside the limit |
| leakage on a node | 16.7 nA | 11.9 nA | | yes |
| area | 1200 um2 | | 1087 um2 | yes |
