# Latch model

`lib/kowcompsizer/model.tcl` predicts what comparator_800k does in one decision, at each of the 11 table corners and at 0.8, 1.0 and 1.2 of the nominal bias, in closed form from the lookup tables. It reads the sizing record and the topology's instance list, so every device of the netlist is in the model with its own terminal voltages. `kowcompsizer predict` prints the figures and writes them to `build/predict/comparator_800k.json`, and `kowcompsizer check prediction` simulates them again.

## How a point is solved

Every device is looked up at its terminal voltages, with drain and source swapped where the current runs the other way. Nets are solved along series chains: for a trial current, each net is found from the bottom up where its segment passes that current, and the current is then searched until the top segment agrees. Both searches run in decades, because a switch that is fully on carries picoamperes of leakage with picovolts across it. This solves the diode and the mirror gate, the NAND, the `rst` driver, the buffers, the NOR, and the tail stack from the pair down through the clock switch, the cut switch, the mirror and the `en` switch.

The frozen integration point has `clk` and `en` high and both inputs at the common mode. The latch nodes are halfway down their common fall, a half pfet threshold below vdd (the threshold is the table's `vth` of the latch pfet). Each integration node sits where its latch nfet passes its share of half the tail current, the share being the latch node's part of the two nodes' capacitance. A few passes settle the tail current, the integration nodes and the capacitances together. The mirror ratio therefore comes from the tables, with the VDS of both mirror devices, and not from W/L. At tt and nominal bias the tail carries 423 nA for 5 nA of bias, a ratio of 85 where W/L gives 76.

| Figure | Model |
|---|---|
| tail current, tail node, pair VGS | the DC solution at the frozen point |
| integration time | the integration nodes fall alone from their precharge until the latch nfets conduct, then fall with the latch nodes from the level that the `rst` edge lifts them to (the reset pfets' channel share) until they are a pfet threshold below vdd, on half the tail current less the leakage onto the node |
| integration gain | the pair's gm times the integration time over the two nodes' capacitance |
| regeneration time | C/gm of the latch at the end of the common fall, from the gain times 1 mV to the buffer's switching point, and no faster than the tail current can slew the node |
| decision time | `clk` to `rst`, integration, regeneration, and the buffer driving its output and load to half supply |
| offset sigma | the pair's Pelgrom term with the kit's `sw_mm_vth0` from the tables' header, and the latch nfets and pfets weighted by their share of the regeneration gm and divided by the integration gain |
| energy | seven supply branches, described in `doc/energy.md` |
| leakage on a latch node | the off reset pfet and latch pfet with the node at vss |
| powered-down current | every path from vdd to vss with `en` and `clk` low, solved as chains |
| area | the bounding box that `layout/comparator.tcl` draws, from its own placement rules (`lib/kowcompsizer/area.tcl`) |

The end of reset sets the starting levels. The tail node and each integration node go on rising slowly through the pair and the latch nfets, and each is taken to stop where its device's gm times the half period equals the node's capacitance, so that the rest of the half period would move it by less than one n kT/q. At tt and 0.8 of the bias this puts the integration nodes at 0.740 V and the tail at 0.273 V, where a scratch transient of one conversion, not kept in the repository, showed 0.750 V and 0.294 V.

## Comparisons

Each kind of figure is compared once with a second simulation or a hand calculation. The check, energy, offset and decision-time figures are from the CI run of commit 16cffd9 (`.ci/run` on a fresh clone, 2026-12-23, its `build/check/prediction.md` and `build/energy/branches.md`). The powered-down current, leakage, gain and the reset levels are from `kowcompsizer predict` run here on the tree of the commit that added this sentence, against the sign-off figures of that same CI run.

| Figure | Compared with | Result |
|---|---|---|
| id and gm of every device | `.op` of the device alone at its predicted voltages, 11 corners and 3 bias points (`make check`) | within 7.2 % (the mirror device at sf_cold) |
| tail current, tail node, pair VGS | `.op` of the whole cell held at the frozen point (`make check`) | within 3.1 %, 1.8 % and 0.6 % |
| offset sigma | the sign-off's 40 samples at tt | 1.487 mV against 1.219 mV, +22 %. Other seeds gave 1.38 mV to 1.61 mV on the same cell, about 1.40 mV pooled over 160 samples |
| pair gm/ID in weak inversion | 1/(n kT/q) with n from the table's subthreshold slope (`tests/model.test`, `model.weak-inversion`) | within 3 % |
| energy per branch | a 0 V meter on each branch of the schematic (`make energy-study`) | within 20 % at tt, three misses at ff_hot (`doc/energy.md`) |
| energy, total | the sign-off's dynamic bench at 18 points, with extracted wiring | 0.90 to 0.97 of the bench (`doc/energy.md`) |
| one C V^2 term | 10 fF more on `outp` or `go` (`tests/model.test`) | 14.4 fJ at 1.2 V, within 3 % |
| decision time | the sign-off's dynamic bench, as information | 1.00 to 1.78 of the bench with extracted wiring, because the model leaves out the mirror gate's lift at the `clk` edge (`doc/energy.md`) |
| powered-down current | the sign-off's powerdown bench | 13.5 nA against 13.6 nA at fs_hot and 4.43 nA against 4.48 nA at ff_hot. At the cold corners and tt the bench reads 0.02 nA to 0.07 nA where the model gives less; the difference is under 0.1 nA and its source was not traced |
| leakage on a latch node | the first cut's `.op` decks of the two off pfets (`doc/first_cut.md`) | 11.9 nA at fs_hot in both |
| area | the cell as drawn by Magic, for the committed record and ten changed ones (`tests/area.test`) | exact |
| integration gain | the first cut's hand estimate at tt, 13 (gm/ID of 24.7 /V times 0.53 V) | 14.2 at nominal bias, 14.4 at 0.8 |

The offset sigma, the tail current, tail node and pair VGS, and every device's id and gm are judged by the prediction check at 30 %. The others are tests or written comparisons.

The mirror gate's lift at the `clk` edge is computed (`gate_lift_v` among the details: 36.6 mV at tt and 42.0 mV at ff_hot, both at 0.8 of the bias) and matches the scratch transient's 35 mV and 42 mV. It is not yet applied to the timing, because the same edge also lifts the integration nodes through the pair's channel, which the tables cannot give. Applied alone, the lift would raise the tail current during integration by about e^(0.0366 x 24) = 2.4 times at tt (a hand estimate with the pair's gm/ID), and the decision times would come out far shorter than the bench's.

## Not in the model yet

The start-up row (the held gate within 1 % at the first evaluate edge after a 100 us idle) and the noise row come with the sizer and the noise method, and are listed as `kowcompsizer:model-startup-noise` in `signoff/pending`.
