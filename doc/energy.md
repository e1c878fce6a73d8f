# Energy of comparator_800k by supply branch

The latch model (`lib/kowcompsizer/model.tcl`) predicts the energy per decision as the sum of seven branches. Six of them are the groups of pfets that draw from vdd, and the seventh is the charge that the `clk` and `en` sources deliver. Every figure is per decision over a whole nine-period conversion with eight decisions, as the sign-off's dynamic bench counts it.

| Branch | Devices | What the model counts |
|---|---|---|
| buffers | `xbuf_pp`, `xbuf_pn` | the winning output with its 20 fF load, crossover while the winning latch node falls through the buffer and while the reset pfet lifts it back, the losing buffer while its latch node dips, the buffer nfet that still conducts after the cut while the winning latch node settles at the tail's level, and the off pfets |
| reset | `xreset_lp`, `xreset_ln` | the refill of the winning latch node, of both integration nodes and of the tail node from the level that the decision leaves them at, with the pair's channel, and the channel share that the reset pfets push onto the latch nodes when `rst` rises |
| clock_gating | `xnand_p1`, `xnand_p2`, `xrst_p` | `rst_b` and `rst` charged once a period, crossover in the `rst` driver, and the off pfets |
| latch | `xlatch_pp`, `xlatch_pn` | the losing latch node lifted back from its lowest level, both pfets conducting before regeneration, the loser's pfet feeding the loser's latch nfet while the winner falls, and the off devices until `clk` falls |
| nor | `xnor_p1`, `xnor_p2` | `go` charged in every reset, the series pfet's channel in the resets after `outn` won, `nor_m` in those after `outp` won, crossover in the NOR, and the off nfets |
| bias | the reference | the bias current times vdd while it is valid, over the eight compare periods |
| inputs | `clk`, `en` sources | the gate charge of the NAND and the `en` switches, `clk` in all nine periods and `en` once |

Each charge is taken over the swing of its node, by summing the tables' capacitances of every device terminal on the node at twelve points between the start and end voltages. So a gate that turns on or off on the way counts with its channel. The tail charge follows review finding R2: it is the swings of the switched nodes, not the tail current times a time. The charge that the mirror drain takes from the tail node at the `clk` edge (about 27 fC at tt) is already part of the tail node's swing, and the mirror returns it to vss, so the model keeps it only as a detail (`q_shared_c`). The sample period, with `en` low, adds the powered-down current of each branch for one period in nine.

## Second simulation: a meter on each branch

`make energy-study` runs `doc/energy/branches.tcl`. It builds the dynamic bench as the sign-off runs it on the schematic, with every pfet group of the cell on its own 0 V source from vdd, and integrates each meter over the bench's window. The sum of the meters equals the bench's own energy figure to 2e-6 fJ at every point, and the same runs without meters (`signoff sim signoff/comparator_800k.toml dynamic --schematic`) gave the same totals to 0.07 %. Each run costs about 2.5 s of CPU.

The table below is from `make energy-study` in the CI run of commit 16cffd9 (`.ci/run` on a fresh clone, 2026-12-23, `build/energy/branches.md`), which printed the same figures as the run here on the tree of commit 7fc790f. Each cell gives the meter, the model and the model's error, (predicted - measured) / measured, in fJ per decision. The model is run without wiring, because the study simulates the schematic.

| Branch | tt, 0.8 | tt, 1.2 | ff_hot, 0.8 | ff_hot, 1.2 |
|---|---|---|---|---|
| buffers | 40.0 / 39.6 (-1 %) | 39.3 / 38.7 (-2 %) | 87.7 / 69.4 (-21 %) | 73.4 / 61.8 (-16 %) |
| reset | 67.9 / 66.7 (-2 %) | 75.6 / 73.5 (-3 %) | 68.3 / 73.3 (+7 %) | 75.6 / 80.0 (+6 %) |
| clock_gating | 19.3 / 16.0 (-17 %) | 19.3 / 16.1 (-17 %) | 29.8 / 25.5 (-14 %) | 29.8 / 25.5 (-14 %) |
| latch | 7.8 / 8.4 (+8 %) | 7.8 / 8.0 (+3 %) | 11.7 / 8.6 (-27 %) | 11.9 / 8.1 (-31 %) |
| nor | 6.5 / 6.4 (-1 %) | 6.6 / 6.4 (-3 %) | 11.6 / 10.7 (-8 %) | 11.3 / 10.4 (-7 %) |
| bias | 5.8 / 5.8 (0 %) | 8.7 / 8.7 (0 %) | 6.1 / 6.1 (0 %) | 9.2 / 9.2 (0 %) |
| inputs | 6.1 / 5.5 (-10 %) | 6.1 / 5.5 (-10 %) | 7.8 / 7.1 (-9 %) | 7.8 / 7.1 (-9 %) |
| total | 153.4 / 148.4 (-3 %) | 163.5 / 156.8 (-4 %) | 223.1 / 200.6 (-10 %) | 218.8 / 202.2 (-8 %) |

The ff_hot, 0.8 column agrees with the meters taken once by hand at commit 1350f20 (reset 69 fJ, buffers 85 fJ, NAND and `rst` driver 30.5 fJ, NOR 11 fJ, latch 12 fJ, bias 6 fJ, bench 223 fJ).

Every branch is within 20 % of its meter at tt. At ff_hot three are not:

- **buffers at ff_hot, 0.8 (-21 %).** Most of the missing charge is drawn before the output crosses half supply. The model lets the winning latch node fall through the buffer's switching region at the tail current over its capacitance, taken across that region (12 fF at ff_hot). In the simulation the node falls at about 17 mV/ns there, which is about 18 fF, because the rising output pulls on the buffer's gate through its gate-drain capacitance. The tables hold ngspice's `cgd`, which leaves out the overlap capacitance, so that Miller charge is missing. At 1.2 of the bias the node falls faster and the miss is 16 %.
- **latch at ff_hot (-27 % and -31 %).** Most of this branch's charge flows in the 30 ns around the decision, while the loser's latch pfet, already on at ff_hot, feeds the loser's latch nfet. The model stops that current at the buffer's switching point, which is where the loser's nfet turns off only roughly. At tt the same term is within 8 %.
- The `clk` edge of the bench (2 ns) drives crossover in the NAND, which the model leaves out because the record does not hold the edge time. This is most of the 14 % to 17 % that clock_gating is short.

These three misses are listed as `kowcompsizer:energy-branches` in `signoff/pending`. The model reached them after three rounds of changes, each run through the study: node charges taken over their swings, then the settling of the winning node and the NOR's series pfet, then the loser's pfet during the fall.

## Total against the dynamic bench

The sign-off measures energy on the extracted cell, so the model is compared there with the wiring capacitance of each net read from the sign-off's extracted netlist (`kowcompsizer predict --wiring FILE`, and `kowcompsizer check prediction`, which does this on its own). The figures are from the CI run of commit 16cffd9 (`.ci/run` on a fresh clone, 2026-12-23): the sign-off's dynamic bench from its `spec/values.csv`, and the predictions from `make check` in `build/check/prediction.md`. The layout is still the one of 79c1387, and the sign-off run here at 72d4741 gave the same bench figures. The ratio is predicted over simulated.

| Corner | Bias | Model (fJ) | Dynamic bench (fJ) | Ratio |
|---|---|---|---|---|
| tt | 0.8 | 191.9 | 198.1 | 0.97 |
| tt | 1.2 | 200.4 | 208.8 | 0.96 |
| ss_cold | 0.8 | 171.8 | 182.4 | 0.94 |
| ss_cold | 1.2 | 179.4 | 193.4 | 0.93 |
| ss_hot | 0.8 | 180.6 | 189.8 | 0.95 |
| ss_hot | 1.2 | 188.4 | 201.8 | 0.93 |
| ff_cold | 0.8 | 213.2 | 219.3 | 0.97 |
| ff_cold | 1.2 | 218.9 | 226.0 | 0.97 |
| ff_hot | 0.8 | 258.2 | 282.6 | 0.91 |
| ff_hot | 1.2 | 254.7 | 274.0 | 0.93 |
| sf_cold | 0.8 | 166.8 | 181.3 | 0.92 |
| sf_cold | 1.2 | 174.0 | 194.4 | 0.90 |
| sf_hot | 0.8 | 221.7 | 234.2 | 0.95 |
| sf_hot | 1.2 | 228.5 | 240.4 | 0.95 |
| fs_cold | 0.8 | 173.0 | 180.3 | 0.96 |
| fs_cold | 1.2 | 181.3 | 189.8 | 0.96 |
| fs_hot | 0.8 | 272.2 | 279.4 | 0.97 |
| fs_hot | 1.2 | 273.1 | 281.5 | 0.97 |

The model is 3 % to 10 % low at every point. Of the ten points where the bench is over 200 fJ, the model puts nine over it too and misses ss_hot at 1.2 of the bias (188 fJ against 202 fJ). Without wiring it reads 0.68 to 0.80 of the bench, so the extracted wiring (about 5 fF to 7 fF on each switched node and on `rst`) is worth 40 fJ to 55 fJ, as the first cut's extraction showed.

## What the model leaves out

- **The mirror gate's lift at the `clk` edge.** When the clock switch closes, the mirror drain jumps from 0 V to the tail's level and pulls the held gate up through the mirror's gate-drain capacitance. In a scratch schematic run of one conversion, not kept in the repository, the gate rose from 0.323 V to 0.358 V at tt and from 0.239 V to 0.281 V at ff_hot, both at 0.8 of the bias, and fell back once the tail was cut. The model computes this lift from the tables (`gate_lift_v`, 36.6 mV and 42.0 mV, see `doc/latch_model.md`) but does not yet apply it. The tail current during integration is then well above the mirror's DC value, which the model uses, so the model's decision times run long: 1.00 to 1.78 of the bench with wiring (the same CI run of 16cffd9) and 0.70 to 1.24 without it (`kowcompsizer predict` here on the tree of 7fc790f). Decision time is information only in the prediction check.
- **The pair's channel at the `clk` edge.** The same edge drops the tail node by about 0.14 V, the pair's channel grows, and its drain share lifts the integration nodes to 1.7 V (tt) and 2.1 V (ff_hot) before they discharge. That charge lengthens integration and goes through the tail, and the model counts it only in the reset branch's swing of the integration nodes.
- **Overlap capacitance.** ngspice's `cgs` and `cgd`, which the tables store, hold only the intrinsic part. Miller charge through overlaps is missing everywhere, most visibly in the buffers.
- **The pfet tables end at 0.3 V of body bias**, so the NOR's series pfet is taken with its source at vdd.
