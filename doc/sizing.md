# Sizing comparator_800k with kowcompsizer size

`kowcompsizer size` (`make size`) sizes the comparator from `spec/comparator_800k.tcl` and writes `build/views/comparator_800k/sizing.json`. The committed record, `design/comparator_800k/sizing.json`, is a copy of that output, and every view is built from the committed copy. The sign-off's `rebuilt` check compares the two, so a change to the sizer, the model, the tables or the spec that moves the design shows up in CI until the record is committed again.

## The comparator as sized

The sizer chose the latch-node cut and the clock gated by the controller (see below), so the cell differs from the first cut of `doc/first_cut.md` in two places. The tail is cut by two half stacks of series nfets between `tail_a` and `tail_b`, gated by the latch nodes, so the tail stops as soon as either latch node falls. The stacks have the latch nodes in swapped order (`xcut_p1` gated by `lp` over `xcut_p2` gated by `ln`, and `xcut_n1` gated by `ln` over `xcut_n2` gated by `lp`), so `lp` and `ln` see the same gates. There is no NAND and no reset driver in the cell, and `clk` drives the reset pfets and the clock switch directly. The controller must therefore hold `clk` low while `en` is low, which the port table states.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.14 V to 1.26 V |
| vss | ground | substrate and guard ring |
| clk | input | high evaluates, low resets. Must be low whenever `en` is low, and must come glitch-free from a flop or a clock-gating cell. |
| en | input | high enables the bias, low powers the latch down. After power-up, or after `en` has been low for more than 100 us, `en` must be high for at least 80 us before the first evaluate edge. |
| ibias | input | bias current into the mirror diode (the nominal value is in the record), valid at most 300 ns after `en` rises, off while `en` is low |
| inp, inn | input | differential input around 0.6 V |
| outp, outn | output | rail-to-rail decision held until `clk` falls and for 2.5 ns after it, `outp` high when `inp` is above `inn`, both low during reset |

The sign-off's dynamic bench (`benches/dynamic.sp`) drives `clk` that way: the clock has no pulse in the sample period of each conversion. The idle bench (`benches/idle.sp`) holds `en` and `clk` low for 99 us, the longest idle that the warm-up rule lets through, before the conversion it judges.

## Design targets

The targets are fractions of the sign-off limits, given once in the spec's `targets` dict and multiplied by the limits that the sizer reads from `signoff/comparator_800k.limits.toml`.

| Figure | Target | Where the model judges it |
|---|---|---|
| offset sigma | 0.7 of 2.0 mV | tt, both bias points |
| decision time at 1 mV | 0.5 of 300 ns | every corner, both bias points |
| energy per decision | 0.8 of 200 fJ | every corner, both bias points |
| powered-down current | 0.5 of 20 nA | every corner |
| area | 0.8 of 1500 um2 | the cell |
| leakage onto a fallen latch node | 0.1 of half the tail current | every corner, both bias points |
| start-up | the held gate's droop over a 100 us idle within 0.01 of its voltage | every corner |

The start-up figure is the leakage of the held gate through the diode into its off `en` switch, times 100 us, over the gate's capacitance from the tables. The energy is predicted with the wiring capacitance that the spec's `wiring` dict budgets for each net, so it is an estimate of the energy after extraction.

## The search

The search is deterministic and runs the latch model (`doc/latch_model.md`) in worker processes, one `kowcompsizer predict` per candidate, each in its own folder under `build/size/`. Results are kept in the order the candidates were made, so the number of jobs does not change the outcome. Candidates are compared on three numbers in turn: the summed excess over every target except energy, the excess of energy over its target, and the energy at tt (mean of the two bias points). While the search runs, each candidate is predicted at tt, ff_hot, fs_hot, sf_hot and sf_cold at 0.8 and 1.2 of the bias. The chosen record is then predicted at all 11 table corners at 0.8, 1.0 and 1.2 of the bias, and every target is printed with its worst ratio.

1. **Feasibility.** The offset target needs at least 2 (A_VT / sigma)^2 of pair area per side from the pair alone. The smallest grid pair with that area is predicted with the start sizes, the latch cut and the controller's clock at every tail current of the grid. If even the least worst-corner energy of those is over the energy target, energy binds and the sizer says so. If no grid pair has the area, offset binds.
2. **Grid.** Pair finger width and length (2/3, 2/4, 4/2, 4/3 and 4/4 um, four units of one finger per side) against the tail current (mirror of 19 or 24 fingers, diode length 2 or 4 um). The grid judges only the targets that these set, offset and decision time, and prints gm/ID and the tail current of each point.
3. **Refinement.** Each pass predicts every single move of the latch, reset and buffer devices, the cut switches, the diode's `en` switch and the bias current from the present point, and takes the best. It stops when no move is better or after five passes.
4. **Topology.** The refined sizes are predicted with each combination of the tail cut (NOR of the outputs or latch nodes) and the clock gating (in the cell or by the controller). If another option wins, the refinement runs again from it. Switches at the mirror's source are not an option (review finding R1).

A spec may narrow the search with a `search` dict (passes, pair_grid, current_grid). Only the sizer's tests use it.

## The sized record

`make size` in the CI run of commit f988acf (`.ci/run` on a fresh clone, 2026-12-23) wrote the record below, the same as the committed one and as the run here on that tree. Here on 8 cores, on the sources of that commit, it took 2 min 18 s of wall time and 13.9 min of CPU (12.9 min user and 1.0 min system) with 8 jobs (`doc/ci_budget.md`).

| Group | Devices | W (um) | L (um) | nf |
|---|---|---|---|---|
| pair | 4 per side | 4 | 3 | 1 |
| switch_clk | 1 | 0.42 | 0.35 | 1 |
| switch_cut | 4, two half stacks | 0.42 | 0.35 | 1 |
| mirror_tail | 1 | 4 | 2 | 24 |
| switch_tail_en | 1 | 2 | 0.35 | 1 |
| mirror_diode | 1 | 1 | 4 | 1 |
| switch_diode_en | 1 | 0.42 | 0.35 | 1 |
| latch_n | 2 | 0.42 | 1 | 1 |
| latch_p, reset | 2 each | 0.42 | 1 | 1 |
| buffer_n | 2 | 0.42 | 0.5 | 1 |
| buffer_p | 2 | 0.42 | 3 | 1 |

The bias is 6 nA. The feasibility stage said that energy binds: the offset target needs at least 30.4 um2 of pair per side, and with the 32 um2 pair and the start sizes the model gives 270 fJ at fs_hot against the 160 fJ target. The grid put the 48 um2 pair first, because the 32 um2 pairs miss the offset target by 1 % to 16 % (printed per point). The refinement then took buffer pfets of L = 2 um and then 3 um, a bias of 6 nA (for the start-up and decision-time targets), latch nfets of 0.42/1 um and buffer nfets of 0.42/0.5 um. Of the four topologies, the latch-node cut with the controller's clock gave the least energy by 28 fJ to 63 fJ at fs_hot. The final prediction misses only the energy target (1.28 of it at fs_hot), and the start-up droop is 0.99 of its target at sf_hot.

## After extraction

The sign-off in the CI run of commit f988acf passed lock, lef, rebuilt, lvs, pex, drc and its four faults, and ended SIGNOFF OPEN with the spec rows of `signoff/pending` open. The cell is 35.96 um by 29.915 um (1075.7 um2), wider than the pair because the 24-finger mirror row sets the ring.

| Row | Limit | Sized cell |
|---|---|---|
| offset sigma, 40 samples at tt | 2.0 mV | 0.857 mV |
| total offset, mean and 3 sigma | 6.0 mV | -3.45 mV |
| decision time at 1 mV | 300 ns | 47.2 ns to 97.8 ns (sf_cold, 0.8 of the bias) |
| decision time after a 99 us idle (sf_hot, ff_hot) | 300 ns | 55.0 ns to 81.7 ns |
| energy per decision | 200 fJ | 137.8 fJ to 221.2 fJ, over at 5 of 18 points (`doc/energy.md`) |
| powered-down current | 20 nA | 0.017 nA to 1.94 nA (fs_hot) |
| area | 1500 um2 | 1075.7 um2 |

The 40 samples of the sign-off's fixed seeds gave 0.857 mV. `signoff sim signoff/comparator_800k.toml offset --samples 300`, run here on the same extracted cell (sources of f988acf, 2026-12-23), gave 1.129 mV, with mean plus and minus three sigma from -3.49 mV to 3.28 mV, so the 40 seeds drew low. The model predicts 1.20 mV (`doc/latch_model.md`).

Without mismatch (`signoff sim ... offset --samples 0`, the same run here) the extracted cell reads -0.047 mV to -0.050 mV at every corner. The bench's last step is 0.05 mV, so the offset is within 0.1 mV at every corner (review finding R4). The wiring of the switched nets from the sign-off's extracted netlist (`kowcompsizer::model::read_wiring`) is below. The latch and integration nodes each differ by about 0.02 fF between the two sides, under the 0.1 fF of findings R4 and S7.

| Net | lp | ln | dip | din | tail | clk | outp, outn | tail_b | ibias |
|---|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 6.073 | 6.055 | 6.624 | 6.645 | 5.471 | 3.349 | 0.594 | 13.725 | 24.646 |

## The held mirror gate

`make gate-step` reads the sign-off's dynamic runs at tt, ff_hot, ss_cold and sf_cold and writes `build/startup/gate_step.md` (review finding R1). At every evaluate edge the held gate is lifted through the mirror's gate-drain capacitance when the clock switch closes, and it comes back before the next edge. The first decision after `en` rises is right at every corner, and it is the slowest of the conversion.

| Corner | Bias | Gate at en rise (mV) | Step at the evaluate edges (mV) | First decision (ns) |
|---|---|---|---|---|
| tt | 0.8 | 344.1 | +39.0 to +39.4 | 66.1 |
| tt | 1.2 | 359.7 | +38.3 to +39.3 | 55.8 |
| ff_hot | 0.8 | 269.2 | +47.2 to +47.5 | 58.7 |
| ff_hot | 1.2 | 287.0 | +47.9 to +48.5 | 47.2 |
| ss_cold | 0.8 | 391.7 | +33.4 to +34.0 | 89.8 |
| ss_cold | 1.2 | 406.3 | +31.6 to +32.7 | 78.4 |
| sf_cold | 0.8 | 338.2 | +37.5 to +37.9 | 97.8 |
| sf_cold | 1.2 | 352.8 | +37.6 to +38.3 | 83.2 |

The idle bench's first conversion after 99 us with `en` low took at most 81.7 ns at sf_hot and 70.3 ns at ff_hot, against 69.9 ns and 58.7 ns in the dynamic bench, both at 0.8 of the bias. On the schematic of a candidate of these sizes, scratch runs here of the idle bench at all nine corners (2026-12-23, not kept) found the slowest first decision after the idle at sf_cold (86.2 ns), not at the two corners of the row, because the integration nodes precharge further during a long idle. The row is measured only at sf_hot and ff_hot, where the gate droops most, and the sf_cold case is 214 ns inside the limit.
