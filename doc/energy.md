# Energy of comparator_800k by supply branch

The latch model (`lib/kowcompsizer/model.tcl`) predicts the energy per decision as the sum of its branches. Each of them but the last two is a group of pfets that draws from vdd, and the last is the charge that the `clk` and `en` sources deliver. The NOR and clock-gating branches exist only in the topologies that have those gates. The sized cell (`doc/sizing.md`) has the latch-node cut and takes its reset straight from `clk`, so it has five branches. Every figure is per decision over a whole nine-period conversion with eight decisions, as the sign-off's dynamic bench counts it.

| Branch | Devices | What the model counts |
|---|---|---|
| buffers | `xbuf_pp`, `xbuf_pn` | the winning output with its 20 fF load, crossover while the winning latch node falls through the buffer and while the reset pfet lifts it back, the losing buffer while its latch node dips, the buffer nfet that still conducts after the cut while the winning latch node settles at the tail's level, and the off pfets |
| reset | `xreset_lp`, `xreset_ln`, and `xequalize` through its n-well | the refill of the winning latch node, of both integration nodes and of the tail node from the level that the decision leaves them at, with the pair's channel, and the channel share that the reset pfets push onto the latch nodes when `rst` rises |
| clock_gating | `xnand_p1`, `xnand_p2`, `xrst_p` | `rst_b` and `rst` charged once a period, crossover in the `rst` driver, and the off pfets |
| latch | `xlatch_pp`, `xlatch_pn` | the losing latch node lifted back from its lowest level, both pfets conducting before regeneration, the loser's pfet feeding the loser's latch nfet while the winner falls, and the off devices until `clk` falls |
| nor | `xnor_p1`, `xnor_p2` | `go` charged in every reset, the series pfet's channel in the resets after `outn` won, `nor_m` in those after `outp` won, crossover in the NOR, and the off nfets |
| bias | the reference | the bias current times vdd while it is valid, over the eight compare periods |
| inputs | `clk`, `en` sources | the gate charge on `clk` and `en`, `clk` in all nine periods (eight when the controller holds it low in the sample period) and `en` once |

Each charge is taken over the swing of its node, by summing the tables' capacitances of every device terminal on the node at twelve points between the start and end voltages. So a gate that turns on or off on the way counts with its channel. The tail charge follows review finding R2: it is the swings of the switched nodes, not the tail current times a time. The charge that the mirror drain takes from the tail node at the `clk` edge (about 27 fC at tt) is already part of the tail node's swing, and the mirror returns it to vss, so the model keeps it only as a detail (`q_shared_c`). The sample period, with `en` low, adds the powered-down current of each branch for one period in nine.

## Second simulation: a meter on each branch

`make energy-study` runs `doc/energy/branches.tcl`. It builds the dynamic bench as the sign-off runs it on the schematic, with every pfet group of the committed record's topology on its own 0 V source from vdd, and integrates each meter over the bench's window. The sum of the meters equals the bench's own energy figure at every point. Each run costs about 2 s of CPU. Each cell below gives the meter, the model and the model's error, (predicted - measured) / measured, in fJ per decision, without wiring because the study simulates the schematic.

The sized cell, from `make energy-study` here on the sources of this commit (2026-12-24), which CI repeats. The study takes the bench's 2 ns step limit with it. With the 5 ns limit that the benches had for a while, the schematic took the last decision at ff_hot and 1.2 of the bias the wrong way.

| Branch | tt, 0.8 | tt, 1.2 | ff_hot, 0.8 | ff_hot, 1.2 |
|---|---|---|---|---|
| buffers | 32.5 / 32.9 (+1 %) | 32.3 / 31.9 (-1 %) | 54.2 / 48.7 (-10 %) | 48.7 / 44.2 (-9 %) |
| reset | 66.7 / 70.8 (+6 %) | 71.3 / 76.3 (+7 %) | 83.3 / 91.7 (+10 %) | 86.1 / 96.6 (+12 %) |
| latch | 9.3 / 9.9 (+6 %) | 9.3 / 9.4 (+2 %) | 16.3 / 10.6 (-35 %) | 16.3 / 10.1 (-38 %) |
| bias | 5.8 / 5.8 (0 %) | 8.7 / 8.7 (0 %) | 6.1 / 6.1 (0 %) | 9.2 / 9.2 (0 %) |
| inputs | 8.3 / 7.9 (-4 %) | 8.3 / 7.9 (-4 %) | 11.2 / 10.7 (-5 %) | 11.2 / 10.7 (-5 %) |
| total | 122.6 / 127.3 (+4 %) | 130.0 / 134.4 (+3 %) | 171.1 / 167.9 (-2 %) | 171.4 / 170.8 (0 %) |

The cell sized at 7c5f2d8 (48 um2 pair), from `make energy-study` in the CI run of commit f988acf, with the model of that commit:

| Branch | tt, 0.8 | tt, 1.2 | ff_hot, 0.8 | ff_hot, 1.2 |
|---|---|---|---|---|
| buffers | 32.1 / 31.8 (-1 %) | 32.1 / 31.2 (-3 %) | 52.0 / 47.0 (-10 %) | 47.6 / 43.0 (-10 %) |
| reset | 84.4 / 80.2 (-5 %) | 91.0 / 87.0 (-4 %) | 111.7 / 96.0 (-14 %) | 117.3 / 104.6 (-11 %) |
| latch | 4.4 / 7.2 (+64 %) | 4.5 / 6.9 (+53 %) | 8.3 / 8.6 (+3 %) | 8.5 / 8.1 (-4 %) |
| bias | 7.0 / 7.0 (0 %) | 10.5 / 10.5 (0 %) | 7.3 / 7.3 (0 %) | 11.0 / 11.0 (0 %) |
| inputs | 7.6 / 7.4 (-2 %) | 7.6 / 7.5 (-2 %) | 10.0 / 9.8 (-3 %) | 10.0 / 9.8 (-3 %) |
| total | 135.6 / 133.6 (-1 %) | 145.6 / 143.1 (-2 %) | 189.5 / 168.7 (-11 %) | 194.4 / 176.5 (-9 %) |

The first cut before sizing, from `make energy-study` in the CI run of commit 16cffd9 (the same table at 7fc790f):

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

Sizing took out the NOR and the clock gating (41 fJ at ff_hot), and the latch-node cut with longer buffer pfets took 26 fJ to 36 fJ off the buffers at ff_hot. The reset branch grows with the pair, because the pair's drains and channel sit on the integration and tail nodes: at ff_hot it drew 112 fJ to 117 fJ with the 48 um2 pair and 86 fJ to 90 fJ with the 32 um2 pair of the present cell.

The model of the present cell is within 12 % of every meter but the latch pfets at ff_hot, which it reads 35 % and 38 % low (5.7 fJ and 6.2 fJ). The winner's latch pfet is off through the hold but leaks into the held node, and the model counts that only roughly. The miss is listed as `kowcompsizer:energy-branches`. At ff_hot the model reads the reset branch 10 % to 12 % high. Part of that is the kick of the integration nodes above vdd at the `clk` edge, which the equaliser's junctions clamp into its n-well and so return to vdd (see What the model leaves out).

## Energy at the 18 points

All columns but the model's are the sign-off's dynamic bench on the extracted cell. The first cut is from the CI run of commit 16cffd9, the cell sized at 7c5f2d8 (48 um2 pair) from the CI run of f988acf, the cell before the equaliser from the sign-off run here on ba1022f (2026-12-24), and the cell sized now from the sign-off run here on the sources of this commit (2026-12-24, KLU with a 2 ns step limit), which CI repeats. The model's column is `make check` on the cell sized now, with the wiring of its extracted netlist (`build/check/prediction.md`).

| Corner | Bias | First cut (fJ) | Sized at 7c5f2d8 (fJ) | Before the equaliser, ba1022f (fJ) | Sized now (fJ) | Model, sized now (fJ) | Model over bench |
|---|---|---|---|---|---|---|---|
| tt | 0.8 | 198.1 | 157.6 | 142.0 | 145.4 | 154.5 | 1.06 |
| tt | 1.2 | 208.8 | 167.9 | 149.8 | 152.9 | 160.1 | 1.05 |
| ss_cold | 0.8 | 182.4 | 137.8 | 122.6 | 125.0 | 130.1 | 1.04 |
| ss_cold | 1.2 | 193.4 | 146.6 | 129.1 | 131.3 | 136.8 | 1.04 |
| ss_hot | 0.8 | 189.8 | 156.9 | 138.4 | 141.7 | 144.9 | 1.02 |
| ss_hot | 1.2 | 201.8 | 167.1 | 145.6 | 148.7 | 151.3 | 1.02 |
| ff_cold | 0.8 | 219.3 | 167.4 | 154.5 | 159.9 | 175.6 | 1.10 |
| ff_cold | 1.2 | 226.0 | 177.9 | 161.5 | 165.7 | 178.3 | 1.08 |
| ff_hot | 0.8 | 282.6 | 217.4 | 200.8 | 211.4 | 207.0 | 0.98 |
| ff_hot | 1.2 | 274.0 | 221.2 | 200.8 | 209.8 | 206.2 | 0.98 |
| sf_cold | 0.8 | 181.3 | 139.7 | 127.9 | 130.2 | 133.3 | 1.02 |
| sf_cold | 1.2 | 194.4 | 149.8 | 135.9 | 137.6 | 139.7 | 1.02 |
| sf_hot | 0.8 | 234.2 | 214.3 | 186.1 | 193.4 | 193.1 | 1.00 |
| sf_hot | 1.2 | 240.4 | 220.5 | 191.2 | 196.9 | 196.5 | 1.00 |
| fs_cold | 0.8 | 180.3 | 139.1 | 123.7 | 126.8 | 135.4 | 1.07 |
| fs_cold | 1.2 | 189.8 | 147.8 | 130.2 | 133.1 | 139.7 | 1.05 |
| fs_hot | 0.8 | 279.4 | 190.8 | 179.0 | 185.7 | 204.0 | 1.10 |
| fs_hot | 1.2 | 281.5 | 201.0 | 184.1 | 189.4 | 204.2 | 1.08 |

The cell sized now draws 125.0 fJ to 211.4 fJ, over the 200 fJ limit at ff_hot at both bias points (by 5.7 % and 4.9 %). Next comes sf_hot at 1.2 of the bias with 196.9 fJ, 3.1 fJ inside the limit. The equaliser and its route add 3 fJ to 11 fJ to every point against the cell before it, although on the schematic the equaliser alone saved about 2.5 fJ at ff_hot: each integration node carries about 1.47 fF more wiring, and `clk` 0.6 fF more. The step limit matters at small margins. On the cell before the equaliser, at ff_hot and 0.8 of the bias, the same run read 199.4 fJ with a 5 ns step limit, 200.8 fJ with 2 ns, 201.2 fJ with 1 ns and 201.1 fJ with 0.5 ns (copies of the sign-off's run here), so the benches keep 2 ns.

The model reads high at most corners of this cell, by up to 10 % at ff_cold and fs_hot, and within 2 % at ff_hot and sf_hot, where the bench is highest. Before the model counted the hold of the latch cut (`doc/latch_model.md`, The hold), it read ff_hot and sf_hot 7 % to 11 % low.

## Records signed off for the energy row

Each record below was laid out with `layout/comparator.tcl` and judged by `signoff run signoff/comparator_800k.toml --only drc,lvs,pex,spec` on its extracted cell (runs here, 2026-12-23 and 2026-12-24). The first three are from the previous sizing, the others from the present ranking. All have the latch-node cut and the clock gated by the controller, buffer nfets of 0.42/0.5 um and a 1/4 um diode.

| Record | Pair, mirror, bias | Latch nfets, buffer pfets, diode `en` switch | Worst energy | Offset sigma, 40 samples | Other rows |
|---|---|---|---|---|---|
| 1, sized at 7c5f2d8 | 4/3 um, 24 fingers, 6 nA | 0.42/1, 0.42/3, 0.42/0.35 | 221.2 fJ, 5 points over | 0.857 mV | met |
| 2, the first cut's pair | 2/4 um, 19 fingers, 5 nA | 0.42/1, 0.42/2, 0.42/0.35 | 190.8 fJ, none over | 1.215 mV | met |
| 3, record 2 with wider latch nfets | 2/4 um, 19 fingers, 5 nA | 1/1, 0.42/2, 0.42/0.35 | 206.4 fJ, 2 points over | 1.51 mV | met |
| 4, ranking with the earlier model | 4/2 um, 24 fingers, 6 nA | 1/1, 0.42/3, 0.42/0.35 | 212.9 fJ, 4 points over | 1.318 mV | met |
| 5, first ranking with the hold in the model | 2/4 um, 24 fingers, 6 nA | 1/1, 0.42/2, 0.42/1 | 199.9 fJ with a 5 ns step limit | 1.330 mV | met |
| 6, the record before the equaliser | 2/4 um, 24 fingers, 6 nA | 1/1, 0.42/2, 0.42/0.35 | 199.5 fJ with 5 ns, 200.8 fJ with 2 ns | 1.404 mV | met |
| 7, with the systematic offset in the total | 2/4 um, 24 fingers, 6 nA | 1/1, 0.42/2, 0.42/1, reset pfets 0.42/1.5 | 205.8 fJ, 2 points over (5 ns) | 1.368 mV | met |
| 8, with no offset allowance | 2/4 um, 24 fingers, 6 nA | 1/1, 0.42/3, 0.42/1 | 203.5 fJ, 2 points over (5 ns) | 1.471 mV | met |
| 9, the first record with the equaliser | 2/4 um, 24 fingers, 6 nA | 1/1, 0.42/3, 0.42/1 | 211.1 fJ, 3 points over (200.03 fJ at sf_hot) | 1.641 mV | met |
| 10, the committed record | 2/4 um, 24 fingers, 5 nA | 1/1, 0.42/3, 0.42/0.35 | 211.4 fJ, 2 points over | 1.256 mV | met |

Records 5 and 6 were the two leading candidates of one search and differ only in the diode's `en` switch. Record 6 had the larger worst margin after extraction (0.5 fJ against 0.1 fJ with the 5 ns step). With the 2 ns step limit the benches keep, both are over the limit. Records 9 and 10 have the equaliser. Record 9 is what the sizer returned with the wiring budget of record 6's layout, and record 10, which the sizer returns now, what it returned with the budget of record 9's layout. Records 1 to 8 were signed off before the residue bench existed, and records 9 and 10 decide every residue right.

Record 4 led the ranking while the model still read the hot corners low. Once the model counted the hold, the search moved to the narrow 2/4 um pair. Records 7 and 8 show how flat the search is here. With the measured systematic offset of 0.25 mV added to the total, or without the offset allowance, the ranking moved 3 fJ to 6 fJ up or down the energy axis for a few tenths of a percent of the offset bound.

## Why the energy row is still open

The sizer's ranking (`doc/sizing.md`) finds no candidate that keeps every limit with the model's allowances. The total offset row needs a predicted sigma under 1.296 mV (40 samples, 99.9 %), which the pair alone reaches only with 35.5 um2 per side, and the energy row needs the model under 188 fJ at every corner. The energy-offset curve of the search has 194 fJ at 32 um2 and 215 fJ at 48 um2. The closest candidate breaks energy by 10 % and the total offset by 9 % in the model's terms, and after extraction it draws 211.4 fJ.

Record 2, without the equaliser, met every row on the sign-off's draw with 9 fJ to spare. Its model sigma of 1.44 mV puts the total-offset bound at 1.106 of the limit, so the ranking places it behind the committed record, and the sizer cannot return it. The two demands on the sizer (keep every limit with the spread of a fresh 40-sample draw, and meet the energy row on the fixed draw) cannot both be met by any candidate of this search, and the row stays open with its figure. Energy could come down through less capacitance on the switched nets of the layout (about 2 fJ per fF on a latch node), for example an equaliser in a well of its own beside the latch nfets, which would save most of the 1.47 fF per integration node of its present route, or a lower latch-node swing. Neither the search nor the layout script offers these yet.

## What the model leaves out

- **The latch pfets through the hold.** The loser's latch pfet holds its node at vdd while the winner's off pfet leaks into the held node, and at ff_hot the meter shows 16 fJ against the model's 10 fJ (`kowcompsizer:energy-branches`).
- **The mirror gate's lift at the `clk` edge.** When the clock switch closes, the mirror drain jumps from 0 V to the tail's level and pulls the held gate up through the mirror's gate-drain capacitance. On the sized cell the gate rose by 26 mV to 44 mV at every evaluate edge in the sign-off's dynamic runs (`make gate-step`, `build/startup/gate_step.md`) and came back before the next edge. The model computes the lift (`gate_lift_v`, see `doc/latch_model.md`) but does not apply it to the tail current.
- **The pair's channel at the `clk` edge.** The same edge drops the tail node, the pair's channel forms, and its drain share kicks the integration nodes up (from 0.855 V to 1.37 V at ff_hot in a scratch probe of a schematic with the 48 um2 pair, not kept in the repository). The model now counts this kick in the integration gain, and so in the offset (`kick_v`, `doc/latch_model.md`), but not in the timing, where it and the gate lift act against each other. The decision times of the sized cell run 0.70 to 1.34 of the bench (`make check`). On the schematic of the sized cell at fs_hot the kick took both nodes from 1.01 V to 2.9 V without the equaliser, and to 2.0 V with it, where the equaliser's drain and source junctions conduct into its n-well and return the charge to vdd (a scratch probe of the residue bench here, not kept). The model counts neither the kick's height nor that return.
- **Overlap capacitance.** ngspice's `cgs` and `cgd`, which the tables store, hold only the intrinsic part. Miller charge through overlaps is missing everywhere, most visibly in the buffers and the reset branch at ff_hot.
- **The pfet tables end at 0.3 V of body bias.**
