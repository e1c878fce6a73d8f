# Sizing comparator_800k with kowcompsizer size

`kowcompsizer size` (`make size`) sizes the comparator from `spec/comparator_800k.tcl` and writes `build/views/comparator_800k/sizing.json`. The committed record, `design/comparator_800k/sizing.json`, is a copy of that output, and every view is built from the committed copy. The sign-off's `rebuilt` check compares the two, so a change to the sizer, the model, the tables or the spec that moves the design shows up in CI until the record is committed again.

## The comparator as sized

The sizer chose the latch-node cut and the clock gated by the controller (see below), so the cell differs from the first cut of `doc/first_cut.md` in two places. The tail is cut by two half stacks of series nfets between `tail_a` and `tail_b`, gated by the latch nodes, so the tail stops as soon as either latch node falls. The stacks have the latch nodes in swapped order (`xcut_p1` gated by `lp` over `xcut_p2` gated by `ln`, and `xcut_n1` gated by `ln` over `xcut_n2` gated by `lp`), so `lp` and `ln` see the same gates. There is no NAND and no reset driver in the cell, and `clk` drives the reset pfets and the clock switch directly. The controller must therefore hold `clk` low while `en` is low, which the port table states.

The integration nodes `dip` and `din` are precharged through the latch nfets, and one pfet of 0.42/0.35 um, the equaliser `xequalize`, joins them while `clk` is low. The latch nfets alone stop charging once their current runs into subthreshold, so without the equaliser a large decision leaves one node some 350 mV above the other at the next evaluate edge, and a small input of the other sign that follows is decided wrongly. The equaliser's gate is `clk`, so it also adds to the clock load. The sizer keeps it at its start size, because the model sees one decision at a time and cannot weigh what it buys. The residue bench (`benches/residue.sp`, written by `benches/residue_deck.tcl`) runs the conversions of codes 0xBF, 0x40, 0xDF, 0x20, 0xEF and 0x10, where a residue of half an LSB follows a large one of the other sign, and the sign-off's `residue_decisions` row allows no wrong decision at any corner.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.14 V to 1.26 V |
| vss | ground | substrate and guard ring |
| clk | input | high evaluates, low resets. Must be low whenever `en` is low, and must come glitch-free from a flop or a clock-gating cell. |
| en | input | high enables the bias, low powers the latch down. After power-up, or after `en` has been low for more than 100 us, `en` must be high for at least 80 us before the first evaluate edge. |
| ibias | input | bias current into the mirror diode (the nominal value is in the record), valid at most 300 ns after `en` rises, off while `en` is low |
| inp, inn | input | differential input around 0.6 V. The cell needs no settling time of its own beyond the input's accuracy at the evaluate edge: a half-LSB residue after a large one of the other sign is decided right when its source settles a quarter period before that edge through 100 kohm into 500 fF (residue bench), which leaves 1.83 mV of its 2.34 mV at the pins. |
| outp, outn | output | rail-to-rail decision held until `clk` falls and for 2.0 ns after it (2.05 ns at ff_cold and 0.7 V common mode in the review of row S10), `outp` high when `inp` is above `inn`, both low during reset |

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

The search is deterministic and runs the latch model (`doc/latch_model.md`) in worker processes, one `kowcompsizer predict` per candidate, each in its own folder under `build/size/`. Results are kept in the order the candidates were made, so the number of jobs does not change the outcome. While the search runs, each candidate is predicted at tt, ff_hot, fs_hot, sf_hot and sf_cold at 0.8 and 1.2 of the bias, with the wiring that the spec's `wiring` dict budgets. Candidates are numbered in the order they are made, and the sizer prints them with that number.

### Ranking

Candidates are compared in three steps, and no figure is ranked ahead of another inside a step.

1. **Limits.** For every row of the limits file that the model predicts, the figure is raised by its allowance and divided by the limit at its worst corner and bias point. The key is the largest of these ratios, counted as 1 where it is 1 or less. Every candidate that keeps all limits therefore ties at 1 and goes on to step 2. When none does, the one closest to keeping them all wins, and the sizer names the rows that bind.
2. **Targets.** The largest ratio of a figure to its design target, over all figures together, energy included, counted as 1 where it is 1 or less.
3. **Energy at tt**, the mean of the two bias points.

The allowance of a figure is the model's worst error against simulation for that kind of figure so far, as listed in `doc/latch_model.md` (Comparisons). A prediction p stands for a simulated value of up to p times the factor plus the addition below.

| Row | Factor | Addition | From |
|---|---|---|---|
| offset sigma | 1.0142 | | the sized cell, 1.411 mV predicted against 1.431 mV from the prediction check's 240 samples (`doc/latch_model.md` gives the other comparisons) |
| systematic offset | | 0.25 mV | the model predicts none, and the cell before the equaliser read -0.15 mV to -0.25 mV without mismatch (the sized cell -0.15 mV) |
| decision time | 1.455 | | record 5 of `doc/energy.md` at fs_hot, 1.2 of the bias, 32.1 ns against 46.7 ns |
| energy | 1.0627 | | the same cell at sf_hot, 1.2 of the bias, 207.5 fJ against 220.5 fJ |
| powered-down current | 1.076 | 0.07 nA | 0.66 nA against 0.71 nA at ff_hot, and up to 0.07 nA at tt and the cold corners where the model reads less |
| area | 1 | | the area model repeats the layout script exactly |

The offset rows also carry the spread of the sign-off's estimate from its 40 samples, because a fixed draw is judged on every landing. The sigma of 40 samples stays under 1.3592 times the true sigma with 99.9 % probability (chi-square with 39 degrees of freedom), and their mean within 3.0902 sigma / sqrt(40). So the predicted sigma with its allowance, sigma', must stay under 2.0 mV / 1.3592 = 1.471 mV, and the predicted systematic offset + 3 x 1.3592 sigma' + 3.0902 sigma' / sqrt(40) inside 6.0 mV. The model's cell is symmetric and predicts no systematic offset, so the total takes none, and the systematic row alone takes the 0.25 mV allowance. The total binds first: it leaves room for a predicted sigma of 1.296 mV, which the pair alone reaches only with 35.5 um2 per side, against the 30.4 um2 that the 1.4 mV offset target needs. Both factors are computed from the `samples` of the limits file. The model has no noise row yet, so noise is not ranked.

### Stages

1. **Grid at the start sizes.** Pair finger width and length (2/3, 2/4, 4/2, 4/3 and 4/4 um, four units of one finger per side) against the tail current (mirror of 19 or 24 fingers, diode length 2 or 4 um), with the first cut's other sizes. It prints gm/ID and the tail current of each point.
2. **Refinement.** Each pass predicts every single move of the latch, reset and buffer devices, the cut switches, the diode's `en` switch and the bias current from the present candidate and takes the best. It stops when no move ranks ahead, after five passes, or when the budget is spent.
3. **Grid at the refined sizes.** The pair and the tail current again, with the refined sizes. If a point ranks ahead, the refinement runs again from it.
4. **Feasibility.** The energy-offset curve from the candidates of stage 3 onward: for each pair area, the least worst-corner energy and the offset sigma that comes with it. It then says whether the best of them keeps every limit with its allowance, and which limits and targets bind and by how much.
5. **Topology.** The refined sizes with each other combination of the tail cut (NOR of the outputs or latch nodes) and the clock gating (in the cell or by the controller). If another option wins, the refinement runs again from it. The layout script draws only the latch cut with the controller's clock, so the others are printed for their energy and never chosen. Switches at the mirror's source are not an option (review finding R1).
6. **Final.** The three leading candidates, each record once, are predicted at all 11 table corners at 0.8, 1.0 and 1.2 of the bias, in rank order, until one keeps every limit there. The best of those predicted is the record.

The search is bounded by a count of 240 candidates, the final predictions aside, and the sizer prints the count it used. A candidate that the model cannot predict (a root that does not exist at some corner, for example a latch nfet too weak to carry the integration current at the start of regeneration) is printed with the reason and left out.

A spec may narrow the search with a `search` dict (passes, budget, finalists, pair_grid, current_grid). Only the sizer's tests use it.

## The sized record

`make size` here on the sources of this commit (2026-12-24) wrote the record below, the same as the committed one. The CI run that timed it on two cores is in `doc/ci_budget.md`.

| Group | Devices | W (um) | L (um) | nf |
|---|---|---|---|---|
| pair | 4 per side | 2 | 4 | 1 |
| switch_clk | 1 | 0.42 | 0.35 | 1 |
| switch_cut | 4, two half stacks | 0.42 | 0.35 | 1 |
| mirror_tail | 1 | 4 | 2 | 24 |
| switch_tail_en | 1 | 2 | 0.35 | 1 |
| mirror_diode | 1 | 1 | 4 | 1 |
| switch_diode_en | 1 | 0.42 | 0.35 | 1 |
| latch_n | 2 | 1 | 1 | 1 |
| latch_p, reset | 2 each | 0.42 | 1 | 1 |
| equalize | 1 | 0.42 | 0.35 | 1 |
| buffer_n | 2 | 0.42 | 0.5 | 1 |
| buffer_p | 2 | 0.42 | 3 | 1 |

The bias is 5 nA. The grid at the start sizes put the 48 um2 pair of 4/3 um with the 24-finger mirror first, and the refinement took buffer pfets of L = 3 um, latch nfets of 0.42/1 um and buffer nfets of 0.42/0.5 um. In the grid at those sizes the 32 um2 pair of 2/4 um ranked ahead (limits key 1.120), and the refinement from it took latch nfets of 1/1 um, after which no single move ranked ahead. The feasibility stage printed the energy-offset curve below (model figures at the search's five corners).

| Pair per side | Least worst-corner energy | Offset sigma at tt | Limits key |
|---|---|---|---|
| 24 um2 | 185.5 fJ at ff_hot | 1.658 mV | 1.280 |
| 32 um2 | 194.1 fJ at ff_hot | 1.451 mV | 1.120 |
| 48 um2 | 214.6 fJ at ff_hot | 1.208 mV | 1.140 |
| 64 um2 | 234.3 fJ at ff_hot | 1.066 mV | 1.245 |

No candidate keeps every limit with its allowance. The record is the closest, where energy binds at 1.101 (207 fJ at ff_hot and 0.8 of the bias, raised by the 6.3 % allowance) and the total offset row at 1.091. A smaller pair trades the energy ratio for a worse offset ratio, and a larger one the other way round. The three finalists at every corner were candidates #83, #108 (a bias of 6 nA) and #106 (the diode's `en` switch at L = 1 um), at limits keys of 1.101, 1.102 and 1.102, and #83 ranked first. The spec's wiring budget is taken from the extraction of record 9 of `doc/energy.md`, the first record with the equaliser, and sizing with it returned this record. This record's own extraction lies within 0.04 fF of the budget on every net but `en`, which has 0.21 fF less.

Decision time (0.95 of its target at sf_cold), powered-down current (0.19), leakage (0.36) and area (0.78) meet their targets. Energy (1.29), offset sigma (1.01) and start-up (1.02 at sf_hot) miss theirs.

## After extraction

The sign-off here on the sources of this commit (2026-12-24) passed lock, lef, rebuilt, lvs, pex, drc and its four faults, and ended SIGNOFF OPEN with the spec rows of `signoff/pending` open. CI repeats it. The cell is 35.96 um by 26.14 um.

| Row | Limit | Sized cell |
|---|---|---|
| offset sigma, 40 samples at tt | 2.0 mV | 1.256 mV |
| total offset, mean and 3 sigma | 6.0 mV | -3.86 mV |
| decision time at 1 mV | 300 ns | 55.6 ns to 107.7 ns (ss_cold, 0.8 of the bias) |
| decision time after a 99 us idle (sf_hot, ff_hot) | 300 ns | 62.1 ns to 87.3 ns |
| energy per decision | 200 fJ | 125.0 fJ to 211.4 fJ, over at ff_hot at both bias points, 196.9 fJ at sf_hot and 1.2 of the bias next (`doc/energy.md`) |
| powered-down current | 20 nA | 0.017 nA to 1.92 nA (fs_hot) |
| area | 1500 um2 | 940.0 um2 |
| wrong decisions in the residue bench | 0 | 0 at every corner |

The prediction check's own 240 samples (`make check`, seed 1) gave 1.43 mV with a 95 % interval of 1.31 mV to 1.57 mV and a mean of -0.32 mV, against 1.41 mV predicted. So the total of mean and 3 sigma of that draw is 4.6 mV. In the same sign-off the quarter-area fault (pair units of 2/1 um) read 2.915 mV on the 40 samples, and the latch-output short 625 ns at every point.

Without mismatch (`signoff sim signoff/comparator_800k.toml offset --samples 0`, run here) the extracted cell reads -0.15 mV at every corner, the bench's last step being 0.05 mV. The extracted wiring of `lp` and `ln` differs by 0.011 fF and that of `dip` and `din` by 0.035 fF, inside the 0.1 fF of findings R4 and S7. `clk` couples 0.344 fF onto `din` against 0.299 fF onto `dip`, most of the difference at the clock switch's gate contact east of the axis. In the review of row S10 (`doc/design_review.rst`), 0.1 fF more from `clk` onto `dip` alone moved the trip point of the schematic by 0.4 mV to 0.7 mV (scratch runs, not kept), so the equaliser is drawn on the axis with mirrored `dip` and `din` routes. The systematic offset is 0.15 mV of the 0.5 mV row, which the S-curve bench of a later issue measures, and the sizer carries 0.25 mV as that row's allowance.

The equaliser sits on the axis between the latch pfets, in their n-well, and `dip` and `din` climb to it from the latch nfet sources on met4. That route adds about 1.47 fF to each integration node.

| Net | lp | ln | dip | din | tail | clk | outp, outn | tail_b | ibias |
|---|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 6.434 | 6.423 | 7.199 | 7.234 | 4.019 | 3.990 | 0.597 | 13.637 | 24.763 |

## The held mirror gate

`make gate-step` reads the sign-off's dynamic runs at tt, ff_hot, ss_cold and sf_cold and writes `build/startup/gate_step.md` (review finding R1). At every evaluate edge the held gate is lifted through the mirror's gate-drain capacitance when the clock switch closes, and it comes back before the next edge. The first decision after `en` rises is right at every corner, and it is the slowest of the conversion.

| Corner | Bias | Gate at en rise (mV) | Step at the evaluate edges (mV) | First decision (ns) |
|---|---|---|---|---|
| tt | 0.8 | 337.9 | +34.6 to +35.2 | 75.2 |
| tt | 1.2 | 353.4 | +33.0 to +34.0 | 63.9 |
| ff_hot | 0.8 | 262.0 | +43.1 to +43.5 | 70.1 |
| ff_hot | 1.2 | 279.7 | +42.7 to +43.4 | 55.6 |
| ss_cold | 0.8 | 386.0 | +28.6 to +29.3 | 107.7 |
| ss_cold | 1.2 | 400.4 | +26.1 to +27.2 | 94.0 |
| sf_cold | 0.8 | 332.6 | +33.9 to +34.3 | 106.6 |
| sf_cold | 1.2 | 347.0 | +33.0 to +33.8 | 90.1 |

The table is `make gate-step` on the sign-off's runs here on the sources of this commit. The idle bench's first conversion after 99 us with `en` low took at most 87.3 ns at sf_hot. For the cell sized at 7c5f2d8, scratch runs of the idle bench on the schematic at all nine corners (2026-12-23, not kept) found the slowest first decision after the idle at sf_cold (86.2 ns), not at the two corners of the row, because the integration nodes precharge further during a long idle. The row is measured only at sf_hot and ff_hot, where the gate droops most, and that sf_cold case was 214 ns inside the limit. It was not run again on the present cell.
