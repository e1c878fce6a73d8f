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

The equaliser joins the integration nodes through the reset, so the model's symmetric start, both nodes at one precharge level, holds after any decision. It enters the model as a device like the others, with its capacitance on `dip`, `din` and `clk`. Its ends sit up to 1.26 V below its n-well, and the pfet tables end at 0.3 V of body bias, so it is looked up at the tables' last body bias and does not bound the solves of the integration nodes. At the frozen point both its ends are at one voltage, so the prediction check leaves it out. The model does not count the kick of the integration nodes above vdd at the `clk` edge, which the equaliser's junctions clamp into its n-well.

## The hold

Once the winning latch node has fallen, one device of each half stack of the cut has that node's resting level as its gate-source voltage, with the mirror holding its source near vss. At tt that passes well under a nanoampere, but where the nfets are fast and the cell is at 85 C it passes about 9 nA (ff_hot) to 14 nA (sf_hot) per stack at 0.27 V, and it pulls the winning latch node, both integration nodes and the tail further down until `clk` falls. The reset then refills them from that lower level. The model steps this discharge in 5 ns steps over the rest of the evaluate half (`hold_decay`), with the cut device's current from the tables, and reports the level as `hold_level_v` beside the charge-shared `end_level_v`.

We found it by probing the nodes of the extracted cell in copies of the sign-off's dynamic runs of a 4/2 um pair candidate (scratch runs here, 2026-12-24, not kept). At ff_hot the nodes had come down to 0.264 V at the end of the hold, where the charge-shared level of the model was 0.271 V, and at sf_hot to 0.252 V against 0.268 V. Without the hold, the model read the bench's energy 7 % to 11 % low at ff_hot and sf_hot on the sized cell of 7c5f2d8 and on that candidate, and up to 5 % high at fs_hot, where the cut passes little. With it, the same comparisons run from 0.941 to 1.052 of the bench on the old sized cell and from 0.961 to 1.082 on the candidate. `tests/model.test` checks one step against 2 I t / C by hand (`model.hold-decay-hand`) and that the level falls at ff_hot and hardly at tt (`model.hold-decay-corners`).

## Comparisons

Each kind of figure is compared once with a second simulation or a hand calculation. The figures of the sized cell are from the sign-off run and `make check` here on the sources of this commit (2026-12-24), which CI repeats, and from `signoff sim` runs where a row names them. The earlier sized cell (pair 4/3 um, at 7c5f2d8) is compared with the sign-off figures of the CI run of that commit, predicted again with the present model and the wiring of its extraction. The first cut's figures are from the CI run of commit 16cffd9.

| Figure | Compared with | Result |
|---|---|---|
| id and gm of every device | `.op` of the device alone at its predicted voltages, 11 corners and 3 bias points (`make check`) | within 7.0 % and 6.3 % on the sized cell (the mirror device at sf_cold). The equaliser has both ends at one voltage there and is not compared |
| tail current, tail node, pair VGS | `.op` of the whole cell held at the frozen point (`make check`) | within 4.1 %, 2.3 % and 0.5 % |
| offset sigma | the check's own 240 samples of the extracted cell at tt (seed 1) | 1.411 mV predicted against 1.431 mV (95 % 1.31 to 1.57 mV), -1.4 %. The cell before the equaliser: 1.407 mV against 1.378 mV, pooled over two draws of 240 samples. Earlier sized cell: 1.203 mV against 1.126 mV, +6.8 %. First cut: 1.39 mV against about 1.40 mV pooled over 160 samples of three seeds, -0.7 % |
| systematic offset | `signoff sim ... offset --samples 0` on the extracted cell at every corner | the model predicts none; the cell reads -0.15 mV at every corner (the bench's last step is 0.05 mV), and the cell before the equaliser read -0.15 mV to -0.25 mV |
| integration kick | a scratch schematic probe with the 48 um2 pair at ff_hot, not kept in the repository | 0.46 V against 0.51 V; `tests/model.test`, `model.kick-hand`, checks the arithmetic |
| pair gm/ID in weak inversion | 1/(n kT/q) with n from the table's subthreshold slope (`tests/model.test`, `model.weak-inversion`) | within 3 % |
| energy per branch | a 0 V meter on each branch of the schematic (`make energy-study`) | within 12 % but the latch pfets at ff_hot, -35 % and -38 % (`doc/energy.md`) |
| energy, total | the sign-off's dynamic bench at 18 points, with extracted wiring | 0.98 to 1.10 of the bench on the sized cell, 0.941 to 1.052 on the earlier sized cell (`doc/energy.md`) |
| one C V^2 term | 10 fF more on `outp`, on `go` and on the controller's `clk` (`tests/model.test`) | 14.4 fJ at 1.2 V, within 3 % |
| decision time | the sign-off's dynamic bench, as information | 0.70 to 1.34 of the bench on the sized cell, 0.74 to 1.44 on the earlier one |
| powered-down current | the sign-off's powerdown bench | 1.89 nA against 1.92 nA at fs_hot on the sized cell, 0.66 nA against 0.71 nA at ff_hot on the earlier one |
| start-up droop | the idle bench on the schematic of a candidate of the earlier sizes, 99 us with `en` low (scratch runs here, 2026-12-23, not kept) | the model gave 2.6 mV at sf_hot and 1.8 mV at ff_hot; the bench showed the gate 3.0 mV to 3.8 mV below a one-period idle, which also has the bias's recovery in it. `tests/model.test`, `model.startup-hand`, checks I t / C |
| leakage on a latch node | the first cut's `.op` decks of the two off pfets (`doc/first_cut.md`) | 11.9 nA at fs_hot in both |
| area | the cell as drawn by Magic, for a test record, the sized record and about twenty changed ones (`tests/area.test`) | exact |

The offset sigma, the tail current, tail node and pair VGS, and every device's id and gm are judged by the prediction check at 30 %. The others are tests or written comparisons.

### Allowances of the sizer

The sizer raises each predicted figure by the model's worst error so far against simulation before it compares it with a limit (`doc/sizing.md`). The worst error is the lowest ratio of prediction to simulation in the table above, and the sizer's factor is its inverse.

| Figure | Worst case | Factor or addition |
|---|---|---|
| offset sigma | the sized cell, 1.411 mV against 1.431 mV | 1.0142 |
| systematic offset | -0.25 mV without mismatch at the hot corners on the cell before the equaliser | 0.25 mV added |
| decision time | 32.1 ns against 46.7 ns at fs_hot, 1.2 of the bias | 1.455 |
| energy | 207.5 fJ against 220.5 fJ on the earlier sized cell at sf_hot, 1.2 of the bias | 1.0627 |
| powered-down current | 0.66 nA against 0.71 nA on the earlier sized cell, and 0.02 nA to 0.07 nA read where the model gives less | 1.076 and 0.07 nA added |

The offset factor comes from the check's own 240 samples of the sized cell, taken alone. Its 95 % interval is 1.31 mV to 1.57 mV, so the factor mostly measures the draw. Pooling the sign-off's 40 samples with them would put the model 0.2 % high. Adding the 0.25 mV of systematic offset to the total raises the bound by about 3 %, and with it the sizer traded about 3 % more energy for a 0.2 % lower offset bound on the cell before the equaliser and returned a cell that drew 205.8 fJ at ff_hot after extraction (record 7 of `doc/energy.md`). So the choice matters, and it is written here as the one made.

## Not in the model yet

The noise row comes with the noise method and is listed as `kowcompsizer:model-noise` in `signoff/pending`.
