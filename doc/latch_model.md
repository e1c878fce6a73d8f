# Latch model

`lib/kowcompsizer/model.tcl` predicts what comparator_800k does in one decision, at each of the 11 table corners and at 0.8, 1.0 and 1.2 of the nominal bias, in closed form from the lookup tables. It reads the sizing record and the instance list of the record's topology (the tail cut by the NOR of the outputs or by the latch nodes, the reset from the cell's NAND or straight from `clk`), so every device of the netlist is in the model with its own terminal voltages. The two half stacks of the latch cut are solved as one, which is exact at the symmetric frozen point, and their middle nets get the same voltage. `kowcompsizer predict` prints the figures and writes them to `build/predict/comparator_800k.json`, and `kowcompsizer check prediction` simulates them again.

## How a point is solved

Every device is looked up at its terminal voltages, with drain and source swapped where the current runs the other way. Nets are solved along series chains: for a trial current, each net is found from the bottom up where its segment passes that current, and the current is then searched until the top segment agrees. Both searches run in decades, because a switch that is fully on carries picoamperes of leakage with picovolts across it. This solves the diode and the mirror gate, the NAND and the `rst` driver where the cell gates its own clock, the buffers, the NOR where it cuts the tail, and the tail stack from the pair down through the clock switch, the cut, the mirror and the `en` switch.

The frozen integration point has `clk` and `en` high and both inputs at the common mode. The latch nodes are halfway down their common fall, a half pfet threshold below vdd (the threshold is the table's `vth` of the latch pfet). Each integration node sits where its latch nfet passes its share of half the tail current, the share being the latch node's part of the two nodes' capacitance. A few passes settle the tail current, the integration nodes and the capacitances together. The mirror ratio therefore comes from the tables, with the VDS of both mirror devices, and not from W/L. At tt and nominal bias the tail carries 423 nA for 5 nA of bias, a ratio of 85 where W/L gives 76.

| Figure | Model |
|---|---|
| tail current, tail node, pair VGS | the DC solution at the frozen point |
| integration time | the integration nodes fall alone from their precharge until the latch nfets conduct, then fall with the latch nodes from the level that the `rst` edge lifts them to (the reset pfets' channel share) until they are a pfet threshold below vdd, on half the tail current less the leakage onto the node |
| integration gain | the pair's gm/ID times the swing over which the difference grows: the integration node's fall from its precharge, kicked up at the `clk` edge, to where the latch nfets conduct, and the common fall of both nodes. The kick is the Ward-Dutton drain share of 0.4 of the pair's channel charge that forms as the tail falls from its reset level to the frozen point, over the integration node's capacitance (`kick_v`) |
| regeneration time | C/gm of the latch at the end of the common fall, from the gain times 1 mV to the buffer's switching point, and no faster than the tail current can slew the node |
| decision time | `clk` to `rst` where the cell gates its clock, integration (without the kick, see below), regeneration, and the buffer driving its output and load to half supply |
| offset sigma | the pair's Pelgrom term with the kit's `sw_mm_vth0` from the tables' header, and the latch nfets and pfets weighted by their share of the regeneration gm and divided by the integration gain |
| energy | the supply branches of the topology, described in `doc/energy.md` |
| leakage on a latch node | the off reset pfet and latch pfet with the node at vss |
| powered-down current | every path from vdd to vss with `en` and `clk` low, solved as chains |
| start-up | the held gate's droop over a 100 us idle with `en` low: the diode's leakage into its off `en` switch, solved as a chain, times the idle over the gate's capacitance |
| area | the bounding box that `layout/comparator.tcl` draws, from its own placement rules (`lib/kowcompsizer/area.tcl`) |

The end of reset sets the starting levels. The tail node and each integration node go on rising slowly through the pair and the latch nfets, and each is taken to stop where its device's gm times the half period equals the node's capacitance, so that the rest of the half period would move it by less than one n kT/q. At tt and 0.8 of the bias this puts the integration nodes at 0.740 V and the tail at 0.273 V, where a scratch transient of one conversion, not kept in the repository, showed 0.750 V and 0.294 V.

## Comparisons

Each kind of figure is compared once with a second simulation or a hand calculation. The figures of the sized cell are from the sign-off run, `make check` and `make energy-study` in the CI run of commit f988acf (`.ci/run` on a fresh clone, 2026-12-23), which printed the same figures as the runs here on that tree, and from `signoff sim` runs here on that tree where a row names them. The first cut's are from the CI run of commit 16cffd9.

| Figure | Compared with | Result |
|---|---|---|
| id and gm of every device | `.op` of the device alone at its predicted voltages, 11 corners and 3 bias points (`make check`) | within 6.6 % and 5.9 % on the sized cell (the mirror device at sf_cold), 7.2 % on the first cut |
| tail current, tail node, pair VGS | `.op` of the whole cell held at the frozen point (`make check`) | within 3.3 %, 2.0 % and 0.6 % on the sized cell |
| offset sigma | samples of the extracted cell at tt | sized cell: 1.203 mV against 1.126 mV (95 % 1.034 to 1.237 mV) from the check's own 240 samples of seed 1, +6.8 % (`make check` here at commit d68e591), and against 1.129 mV from 300 samples (`signoff sim ... offset --samples 300`, run here on the sources of f988acf, 2026-12-23), +6.6 %. The sign-off's 40 samples gave 0.857 mV (95 % 0.702 to 1.101 mV), which the check lists as information only. First cut: 1.39 mV against about 1.40 mV pooled over 160 samples of three seeds |
| integration kick | a scratch schematic probe with the 48 um2 pair at ff_hot, not kept in the repository | 0.46 V against 0.51 V; `tests/model.test`, `model.kick-hand`, checks the arithmetic |
| pair gm/ID in weak inversion | 1/(n kT/q) with n from the table's subthreshold slope (`tests/model.test`, `model.weak-inversion`) | within 3 % |
| energy per branch | a 0 V meter on each branch of the schematic (`make energy-study`) | within 20 % but the sized cell's latch pfets at tt (`doc/energy.md`) |
| energy, total | the sign-off's dynamic bench at 18 points, with extracted wiring | 0.89 to 1.05 of the bench on the sized cell (`doc/energy.md`) |
| one C V^2 term | 10 fF more on `outp`, on `go` and on the controller's `clk` (`tests/model.test`) | 14.4 fJ at 1.2 V, within 3 % |
| decision time | the sign-off's dynamic bench, as information | 0.74 to 1.44 of the bench on the sized cell |
| powered-down current | the sign-off's powerdown bench | 1.89 nA against 1.94 nA at fs_hot and 0.66 nA against 0.71 nA at ff_hot on the sized cell |
| start-up droop | the idle bench on the schematic of a candidate of the sizes, 99 us with `en` low (scratch runs here, 2026-12-23, not kept) | the model gives 2.6 mV at sf_hot and 1.8 mV at ff_hot on the sized cell; the bench showed the gate 3.0 mV to 3.8 mV below a one-period idle on the candidate, which also has the bias's recovery in it. `tests/model.test`, `model.startup-hand`, checks I t / C |
| leakage on a latch node | the first cut's `.op` decks of the two off pfets (`doc/first_cut.md`) | 11.9 nA at fs_hot in both |
| area | the cell as drawn by Magic, for a test record, the sized record and about twenty changed ones (`tests/area.test`) | exact |

The offset sigma, the tail current, tail node and pair VGS, and every device's id and gm are judged by the prediction check at 30 %. The others are tests or written comparisons.

The offset model changed in this issue. Without the kick, the gain was the pair's gm times the integration time over both nodes' capacitance, and the model put the first cut at 1.487 mV and the sized cell at 1.37 mV, well over the pooled and 300-sample figures. The kick is in the gain, and so in the offset, but not in the timing. The same `clk` edge lifts the held mirror gate through the mirror's gate-drain capacitance (`gate_lift_v`, and 33 mV to 48 mV in the sign-off's runs of the sized cell, `doc/sizing.md`), which raises the tail current while the kicked node falls, so the two were left out of the timing together.

## Not in the model yet

The noise row comes with the noise method and is listed as `kowcompsizer:model-noise` in `signoff/pending`.
