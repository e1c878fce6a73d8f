# Energy of comparator_800k by supply branch

The latch model (`lib/kowcompsizer/model.tcl`) predicts the energy per decision as the sum of its branches. Each of them but the last two is a group of pfets that draws from vdd, and the last is the charge that the `clk` and `en` sources deliver. The NOR and clock-gating branches exist only in the topologies that have those gates. The sized cell (`doc/sizing.md`) has the latch-node cut and takes its reset straight from `clk`, so it has five branches. Every figure is per decision over a whole nine-period conversion with eight decisions, as the sign-off's dynamic bench counts it.

| Branch | Devices | What the model counts |
|---|---|---|
| buffers | `xbuf_pp`, `xbuf_pn` | the winning output with its 20 fF load, crossover while the winning latch node falls through the buffer and while the reset pfet lifts it back, the losing buffer while its latch node dips, the buffer nfet that still conducts after the cut while the winning latch node settles at the tail's level, and the off pfets |
| reset | `xreset_lp`, `xreset_ln` | the refill of the winning latch node, of both integration nodes and of the tail node from the level that the decision leaves them at, with the pair's channel, and the channel share that the reset pfets push onto the latch nodes when `rst` rises |
| clock_gating | `xnand_p1`, `xnand_p2`, `xrst_p` | `rst_b` and `rst` charged once a period, crossover in the `rst` driver, and the off pfets |
| latch | `xlatch_pp`, `xlatch_pn` | the losing latch node lifted back from its lowest level, both pfets conducting before regeneration, the loser's pfet feeding the loser's latch nfet while the winner falls, and the off devices until `clk` falls |
| nor | `xnor_p1`, `xnor_p2` | `go` charged in every reset, the series pfet's channel in the resets after `outn` won, `nor_m` in those after `outp` won, crossover in the NOR, and the off nfets |
| bias | the reference | the bias current times vdd while it is valid, over the eight compare periods |
| inputs | `clk`, `en` sources | the gate charge on `clk` and `en`, `clk` in all nine periods (eight when the controller holds it low in the sample period) and `en` once |

Each charge is taken over the swing of its node, by summing the tables' capacitances of every device terminal on the node at twelve points between the start and end voltages. So a gate that turns on or off on the way counts with its channel. The tail charge follows review finding R2: it is the swings of the switched nodes, not the tail current times a time. The charge that the mirror drain takes from the tail node at the `clk` edge (about 27 fC at tt) is already part of the tail node's swing, and the mirror returns it to vss, so the model keeps it only as a detail (`q_shared_c`). The sample period, with `en` low, adds the powered-down current of each branch for one period in nine.

## Second simulation: a meter on each branch

`make energy-study` runs `doc/energy/branches.tcl`. It builds the dynamic bench as the sign-off runs it on the schematic, with every pfet group of the committed record's topology on its own 0 V source from vdd, and integrates each meter over the bench's window. The sum of the meters equals the bench's own energy figure at every point. Each run costs about 2 s of CPU. Each cell below gives the meter, the model and the model's error, (predicted - measured) / measured, in fJ per decision, without wiring because the study simulates the schematic.

The sized cell, from `make energy-study` in the CI run of commit f988acf (`.ci/run` on a fresh clone, 2026-12-23), which printed the same table as the run here on that tree:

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

Sizing took out the NOR and the clock gating (41 fJ at ff_hot), and the latch-node cut with buffer pfets of L = 3 um took 26 fJ to 36 fJ off the buffers at ff_hot. The reset branch grew by 42 fJ to 43 fJ at ff_hot, because the sized pair has 48 um2 per side against 32 um2, so the integration and tail nodes carry more junction and the pair's channel more charge (see the three attempts below).

The model is within 20 % of every meter but the sized cell's latch pfets at tt, which draw only 4.4 fJ and 4.5 fJ. There the model counts the loser's latch pfet feeding the loser's latch nfet up to the buffer's switching point, and with the latch nfets of the sized cell that fight ends earlier in the simulation. The miss is listed as `kowcompsizer:energy-branches`. At ff_hot the reset branch is 11 % to 14 % low, and the buffers 10 %, from Miller charge through overlaps that the tables' `cgd` leaves out.

## Energy at the 18 points before and after sizing

Both columns are the sign-off's dynamic bench on the extracted cell. The first cut is from the CI run of commit 16cffd9 (layout of 79c1387), the sized cell from the CI run of commit f988acf, which printed the same figures as the sign-off run here on that tree. The model's column is `make check` on the sized cell, with the wiring of its extracted netlist, in `build/check/prediction.md`.

| Corner | Bias | First cut (fJ) | Sized (fJ) | Model, sized (fJ) | Model over bench |
|---|---|---|---|---|---|
| tt | 0.8 | 198.1 | 157.6 | 156.6 | 0.99 |
| tt | 1.2 | 208.8 | 167.9 | 165.2 | 0.98 |
| ss_cold | 0.8 | 182.4 | 137.8 | 133.0 | 0.96 |
| ss_cold | 1.2 | 193.4 | 146.6 | 140.4 | 0.96 |
| ss_hot | 0.8 | 189.8 | 156.9 | 149.5 | 0.95 |
| ss_hot | 1.2 | 201.8 | 167.1 | 158.3 | 0.95 |
| ff_cold | 0.8 | 219.3 | 167.4 | 171.6 | 1.03 |
| ff_cold | 1.2 | 226.0 | 177.9 | 178.5 | 1.00 |
| ff_hot | 0.8 | 282.6 | 217.4 | 199.6 | 0.92 |
| ff_hot | 1.2 | 274.0 | 221.2 | 205.0 | 0.93 |
| sf_cold | 0.8 | 181.3 | 139.7 | 135.2 | 0.97 |
| sf_cold | 1.2 | 194.4 | 149.8 | 143.3 | 0.96 |
| sf_hot | 0.8 | 234.2 | 214.3 | 190.2 | 0.89 |
| sf_hot | 1.2 | 240.4 | 220.5 | 197.9 | 0.90 |
| fs_cold | 0.8 | 180.3 | 139.1 | 137.4 | 0.99 |
| fs_cold | 1.2 | 189.8 | 147.8 | 145.5 | 0.98 |
| fs_hot | 0.8 | 279.4 | 190.8 | 200.4 | 1.05 |
| fs_hot | 1.2 | 281.5 | 201.0 | 206.8 | 1.03 |

Sizing brought the worst point from 282.6 fJ to 221.2 fJ, and the points over 200 fJ from 10 to 5 (ff_hot, sf_hot and fs_hot at 1.2 of the bias). The model ranks fs_hot worst, where the bench has ff_hot and sf_hot, and it is 7 % to 11 % low at those two corners. The extracted wiring of the sized layout is listed in `doc/sizing.md`.

## Three attempts at the energy row

The energy row is not met, and it stays in `signoff/pending` with the worst figure. Each attempt below was laid out with `layout/comparator.tcl` of commit f988acf and judged by `signoff run signoff/comparator_800k.toml --only drc,lvs,pex,spec` on its extracted cell (runs here, 2026-12-23). All three have the latch-node cut and the clock gated by the controller.

| Attempt | Record | Worst energy | Offset sigma, model at tt | Offset sigma, sign-off's 40 samples | Other rows |
|---|---|---|---|---|---|
| 1, the sizer's record | pair 4/3 um per unit, mirror 24 fingers, diode 1/4 um, bias 6 nA, latch nfets 0.42/1 um, buffer nfets 0.42/0.5 um, buffer pfets 0.42/3 um | 221.2 fJ at ff_hot, 1.2 of the bias, 5 points over | 1.20 mV | 0.857 mV | all met |
| 2, the pair of the first cut | pair 2/4 um, mirror 19 fingers, diode 1/4 um, bias 5 nA, latch nfets 0.42/1 um, buffer pfets 0.42/2 um | 190.8 fJ at ff_hot, 0.8 of the bias, none over | 1.44 mV, over the 1.4 mV target | 1.215 mV | all met |
| 3, attempt 2 with latch nfets of 1/1 um | as attempt 2 | 206.4 fJ at ff_hot, 0.8 of the bias, 2 points over | 1.39 mV | 1.51 mV | all met |

What binds is the offset target of the architecture's Sizing search section, 0.7 of the limit with the model. The pair's own Pelgrom term is 1.364 mV at 32 um2 per side, so a 32 um2 pair leaves only 0.32 mV for the latch term, against 0.47 mV with latch nfets of 0.42/1 um. The latch nfets need more than twice that area, and the gate load of 1/1 um devices on the latch nodes cost 16 fJ at ff_hot in attempt 3. The next pair of the grid, 48 um2, puts attempt 1 30 fJ over attempt 2 at ff_hot (the two also differ in bias and mirror). Attempt 2 meets every limit after extraction, but its model offset is 3 % over the target, so the sizer cannot return it. The sizer already takes every topology option of the Energy section and the buffer length that the model favours, and the reworked layout cut the extracted wiring of the whole cell from 103 fF (first cut) to 82 fF (attempt 2).

The rows' `out_of_reach` records belong in the configuration, but the energy row is in the locked limits file, and `signoff validate` refuses a second `[[spec]]` row of the same name in `signoff/comparator_800k.toml` ("needs a name of its own"). The attempts are therefore recorded here and named in the pending row.

## What the model leaves out

- **The mirror gate's lift at the `clk` edge.** When the clock switch closes, the mirror drain jumps from 0 V to the tail's level and pulls the held gate up through the mirror's gate-drain capacitance. On the sized cell the gate rose by 33 mV to 48 mV at every evaluate edge in the sign-off's dynamic runs (`make gate-step`, `build/startup/gate_step.md`) and came back before the next edge. The model computes the lift (`gate_lift_v`, see `doc/latch_model.md`) but does not apply it to the tail current.
- **The pair's channel at the `clk` edge.** The same edge drops the tail node, the pair's channel forms, and its drain share kicks the integration nodes up (from 0.855 V to 1.37 V at ff_hot in a scratch probe of a schematic with the 48 um2 pair, not kept in the repository). The model now counts this kick in the integration gain, and so in the offset (`kick_v`, `doc/latch_model.md`), but not in the timing, where it and the gate lift act against each other. The decision times of the sized cell run 0.74 to 1.44 of the bench (`make check`).
- **Overlap capacitance.** ngspice's `cgs` and `cgd`, which the tables store, hold only the intrinsic part. Miller charge through overlaps is missing everywhere, most visibly in the buffers and the reset branch at ff_hot.
- **The pfet tables end at 0.3 V of body bias.**
