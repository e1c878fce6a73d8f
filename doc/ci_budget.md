# CI budget

A CI run must finish within 60 minutes on two cores. Loading the kit's models is cheap in the sign-off's decks, which name only the sections they need, so nearly all of the time goes into the transient runs on the extracted netlist. The budget is therefore counted in ngspice processes and their CPU time.

## Whole run on two cores

`.ci/run` was run in fresh clones with `../shared` beside them and an empty HOME, pinned to two cores, once before the solver change and the new ranking (commit 7c5f2d8) and once after them (commit be39918):

```
git clone -q main ci-after && cd ci-after
HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run
```

Other jobs used the other six cores during both runs. The times of the parts are read from the modification times of the files and folders that each run left in `build/`.

| Part | 7c5f2d8 (Sparse, old ranking) | be39918 (KLU, graded ranking) |
|---|---|---|
| apt-get, `make lut`, figures, plots | about 2.3 min | about 2.3 min |
| our tests (the sizer's test sizes a narrowed spec twice) | about 6.5 min | about 6.1 min |
| `make size` | about 7.6 min (89 predictions) | 7 min 48 s (98 predictions and 3 finalists at every corner) |
| views and layout | a few seconds | a few seconds |
| sign-off | 9 min 49 s | 6 min 47 s (spec rows 142 s, faults 264 s) |
| `make check` | 57 s, no Monte Carlo of its own | 5 min 25 s, with its 240 offset samples |
| `make gate-step`, `make energy-study` | 50 s | 37 s |
| whole run, wall time | 27 min 55 s | 29 min 6 s |
| whole run, CPU (user and system) | 48.5 min | 50.1 min |
| result | 710 passed, 0 failed | 799 passed, 0 failed |

The prediction check's Monte Carlo took 514 s of CPU for its 240 samples (about 2.1 s a sample with the offset bench's KLU solver) and about 4.5 min of wall time on the two cores, and the whole check 603 s of CPU. The sign-off on its 71 spec runs and four faults took about 3 min less than before, which pays for most of the Monte Carlo. `make` alone, on a fresh clone of be39918 with an empty HOME and six cores (`HOME=$(mktemp -d) make JOBS=6`), exited 0 in 9 min 52 s.

## Run with the equaliser and the residue bench

`.ci/run` on a fresh clone of 003d872 (the equaliser and the residue bench), run the same way, passed with `843 passed, 0 failed` and the sign-off OPEN with only pending rows open, in 60 min 25 s of wall time and 106.1 min of CPU (101.8 min user, 4.2 min system). No other job ran on the machine. The machine ran at about half the speed of the runs above that day: the unchanged table build took 490 s of CPU against 248 s, and `make size` on six cores with a record of the same search took 26 min of CPU there against about 15 min before. The run therefore shows neither that the 60 min are kept nor that they are not, and the `kowcompsizer:ci-budget` row says so.

| Part | 003d872, wall time on two cores |
|---|---|
| apt-get, `make lut`, figures, plots | 4.2 min |
| our tests (the residue bench's three stand-in runs included) | 13.8 min |
| `make size` | 16.8 min |
| views and layout | a few seconds |
| sign-off, now with the residue bench at nine corners | 16.3 min (faults 368 s) |
| `make check` | 8.1 min |
| `make gate-step`, `make energy-study` | 0.9 min |

One run of the residue bench on the extracted cell (135 us, 2 ns step limit) took 57.4 s of CPU with one thread, measured alone with `/usr/bin/time` on a copy of the sign-off's tt run of ba1022f, so its nine runs add about 8.6 min of CPU to the sign-off at the speed of the runs above.

## Earlier runs

`.ci/run` was run in a fresh clone of commit f988acf, with an empty HOME, pinned to two cores (`taskset -c 0,1`, with `/usr/bin/time -v`), while another CI run of the same commit used the other six cores. It passed (`710 passed, 0 failed`, sign-off verdict OPEN with only pending rows open) in 29 min 43 s of wall time and 51.8 min of CPU (49.5 min user, 2.3 min system). The times of its parts are read from the modification times of the files and folders that the run left in `build/`.

| Part | Wall time on two cores at f988acf |
|---|---|
| apt-get, `make lut`, figures, plots | about 3 min |
| our tests (the sizer's test sizes a narrowed spec twice) | about 6.5 min |
| `make size`, 89 predictions in worker processes, 2 jobs | 7 min 35 s |
| views and layout | a few seconds |
| sign-off: spec rows 275 s, faults 390 s (quarter area, two output-short entries, wrong L) | 11 min |
| `make check`, `make gate-step`, `make energy-study` | about 1.5 min |

The sizer is the largest new part. Here on eight cores `make size` takes 2 min 18 s of wall time and 13.9 min of CPU, and most of that CPU is the latch model in Tcl, about 1 s per corner and bias point of a candidate. The sign-off grew by the idle bench (4 runs) and the quarter-area fault, which builds the views and the layout and runs the 40 offset samples again.

The run before, at commit 7fc790f, with an empty HOME, pinned to two cores:

```
git clone -q . ../main-ci && cd ../main-ci
HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run
```

It passed (`651 passed, 0 failed`, sign-off verdict OPEN with only pending rows open) in 15 min 51 s of wall time and 25.4 min of CPU. The same run at commit 43b4d79, before the latch model and the prediction check, took 14 min 46 s and 22.4 min of CPU.

| Part | ngspice processes | Wall time on two cores |
|---|---|---|
| lookup tables (`make lut`), 22 tables | 23, loading the kit's combined library | 2 min 10 s at 43b4d79 |
| apt-get, unit tests (32 stand-in runs of the bench decks, 4 direct `.op` runs of the lookup tests, 2 runs of the prediction check's tests), figures, plots, views and layout | 38 | |
| sign-off: DRC, LVS, extraction, LEF, lock, rebuilt views, spec benches and faults | 109 on the extracted cell and for the wrong-L fault | faults 345 s |
| prediction check (`make check`), 11 corners and a version query | 12 | |
| energy study (`make energy-study`), schematic | 4 | |
| total | 186 | 15 min 51 s |

The process counts of this run were taken from the run folders it left, on top of the 144 counted at 43b4d79. The wrong-L fault runs `kowcompsizer check prediction --devices` twice, on a clean copy and on the patched one, with 12 ngspice processes each, and the model runs in each at about 25 s of CPU.

The parts of the sign-off were timed on two cores at commit e737672 (18 min 0 s in all then), and this run did not time them again:

| Sign-off part | ngspice processes | Wall time on two cores at e737672 |
|---|---|---|
| DRC, LVS, extraction, LEF, lock and rebuilt views | | 8 s |
| spec: dynamic, 9 corners at 2 bias points | 18 | 475 s for the three benches |
| spec: powerdown, 9 corners | 9 | |
| spec: offset, 40 samples at tt | 40 | |
| faults: latch outputs shorted, LVS | | 553 s for both entries |
| faults: latch outputs shorted, dynamic bench at every corner and bias | 18 | |

The sign-off runs the second fault's 18 dynamic runs one after another, so only one of the two cores works for most of those 553 s.

## Lookup tables

The architecture gives the table build 8 min of CPU. `make lut` on an empty `build/lut/`, pinned to two cores in the clone above (`taskset -c 0,1 /usr/bin/time -v make --no-print-directory lut`), took 2 min 10 s of wall time and 253 s of CPU, with 29 processes: 22 ngspice sweeps, `ngspice -v`, `nproc` and five `sha256sum` runs. The ngspice sweeps took 222 s of it, about 12 s for an nfet table and 6 s for a pfet table, and reading the raw files into tables 31 s. The CI run above printed 248 s of CPU and 29 processes for the same build. The tables take 866 MB of disk, and no process of the build grew beyond 99 MB of memory.

## Cost of one run

Each figure is the CPU time of one ngspice process on the extracted cell, measured alone on one core of the same machine with `/usr/bin/time` on the decks of the sign-off run at commit 79c1387.

| Bench | CPU per run | Architecture's budget |
|---|---|---|
| dynamic, two conversions (22.5 us) | 31 s | 10 s |
| offset, one sample (11.25 us, 5 ns step limit) | 8.2 s | 6 s |
| offset, one sample with the earlier 2 ns step limit | 15.7 s | |
| powerdown, operating point | 0.4 s | |

The offset search avoids `reset` and runs inside one transient, so a sample is a single process. With ngspice's default solver both transient benches missed the figures of the architecture's budget (section Sign-off and CI). The solver settings below bring them inside it. The extracted netlist has 408 resistors, and Magic gives the body of every device its own node, joined to the others through the well and substrate resistance. In a scratch run, not kept in the repository, with the nodes of vss, vdd, ibias and the two tail nets merged by hand in the extracted netlist, an offset sample took 6.2 s, so most of the cost lies in that network. The sign-off's extraction is not ours to change, so the budget and the layout have to live with it.

The run at 7fc790f took about 16 min on two cores against the 60 min limit. The architecture's budget adds about 18 min of CPU for the S-curve, kickback and adc benches, but at three times its cost per transient they would need about 50 min, so those benches will need shorter decks.

## Solver settings

The dynamic, idle and offset benches run ngspice's KLU solver with `rshunt=1e13`, set by `.options` in each deck. This ngspice build otherwise uses its Sparse solver. KLU alone needed more Newton iterations and stopped on "timestep too small" with a noise source, so `rshunt` always goes with it. The dynamic and idle benches keep their 2 ns step limit and the offset bench its 5 ns. For a while the dynamic and idle benches stepped at most 5 ns, as measured below, but on the sized cell of this release that read 0.7 % less energy than finer steps at ff_hot (199.4 fJ against 200.8 fJ at 2 ns, 201.2 fJ at 1 ns and 201.1 fJ at 0.5 ns, at 0.8 of the bias, copies of the sign-off's run here), right at the limit, and on the schematic it took the last 1 mV decision at ff_hot and 1.2 of the bias the wrong way with either solver.

We set the options in the three transient decks and not in the configuration's `[spice] options`, because those apply to every simulation, the powerdown bench included. `rshunt` puts 1e13 ohm from every node to ground, and on the powerdown deck at tt it raised `idd_na` from 0.0204 nA to 0.0327 nA and moved `ibias_pin_v` from 0.21 mV to 0.12 mV. The powerdown deck is unchanged, so its figures are still judged on the Sparse solver without `rshunt`. A deck also carries its options into every other run of it, such as the stand-in tests and the prediction check's offset samples.

### Cost per run

Each figure is the CPU time (user plus system) of one ngspice process on the extracted cell. The run folders of `signoff sim` with the decks of 7c5f2d8 were copied, the options were added to the copied decks, and each deck was run with `ngspice -b` under `/usr/bin/time -v`, pinned to one core and with the sign-off's start-up file found through `SPICE_USERINIT_DIR`. Two rounds were run, two processes at a time on two cores, while other jobs used the rest of the machine, and the table gives both.

| Run | Sparse, 2 ns | KLU and rshunt, 2 ns | KLU and rshunt, 5 ns |
|---|---|---|---|
| dynamic, tt, 0.8 of the bias | 18.4 s, 14.9 s | 7.8 s, 6.8 s | 4.2 s, 3.4 s |
| dynamic, ff_hot, 0.8 of the bias | 19.5 s, 15.1 s | 9.9 s, 6.6 s | 4.4 s, 3.1 s |
| idle, sf_hot, 0.8 of the bias | 17.7 s, 16.1 s | 8.3 s, 6.4 s | 3.5 s, 3.2 s |
| offset, tt, sample 1 (5 ns in all columns) | 5.0 s, 4.4 s | 3.0 s, 1.9 s | as KLU and rshunt |
| powerdown, tt, operating point | 0.5 s, 0.3 s | 0.6 s, 0.5 s | no transient |

At about 7 s for a dynamic or idle run with KLU and 2 ns, the 22 dynamic and idle runs take about 2.6 min of CPU, over the 2 min of the architecture's budget, and the 40 offset samples at about 2 s fit its 1.5 min.

### Step limit

The output of the sized cell crosses half supply on an edge of about 35 ns, and at a 5 ns limit ngspice takes full 5 ns steps across it. `dynamic_figures.tcl` interpolates each crossing linearly between time points, and the edge is nearly straight there, so the decision time does not depend on where the time points fall (test `dynamic_figures.tdec.inside_step`). To see what the step limit itself costs, single runs with KLU and a finer limit were compared with both settings:

| Run | Fine limit | Sparse, 2 ns | KLU and rshunt, 5 ns |
|---|---|---|---|
| dynamic, tt, 0.8, tdec_ns (0.2 ns limit) | 66.22 ns | 66.08 ns | 66.07 ns |
| dynamic, tt, 0.8, energy_fj (0.2 ns limit) | 157.47 fJ | 157.55 fJ | 157.28 fJ |
| dynamic, sf_cold, 0.8, tdec_ns (0.5 ns limit) | 97.96 ns | 97.76 ns | 97.47 ns |
| dynamic, sf_cold, 0.8, energy_fj (0.5 ns limit) | 139.57 fJ | 139.71 fJ | 139.83 fJ |
| idle, sf_hot, 0.8, tdec_ns (0.5 ns limit) | 81.76 ns | 81.66 ns | 82.00 ns |

The 5 ns limit reads decision time up to 0.5 ns and energy up to 0.2 % off the fine limit, against 0.2 ns and 0.1 % for the old settings. The offset bench keeps its 5 ns limit. With KLU, 2 ns and 5 ns gave the same search decisions on samples 1 to 10 at tt, and 10 ns moved five of them by one 0.1 mV step.

### Old decks against new

`doc/solver/compare.tcl` runs `signoff sim` on the decks of an older commit (7c5f2d8 by default, Sparse with the 2 ns and 5 ns limits) and on the current decks, and fails when a run fails or a figure is missing. The corners of the dynamic and offset runs are its arguments (tt and sf_cold by default). The table below is its output for `taskset -c 4,5 tclsh doc/solver/compare.tcl tt sf_cold ff_hot` here at bbc662e, whose decks and design are the ones committed, on the sized cell of this release. ff_hot is the corner of the highest energy, and the idle bench runs at its own corners, sf_hot and ff_hot.

| Bench | Point | Figure | Old | New | New - old |
|---|---|---|---|---|---|
| dynamic | tt ibias_scale=0.8 | tdec_ns | 57.801 ns | 57.807 ns | +0.006 ns (+0.01 %) |
| dynamic | tt ibias_scale=0.8 | energy_fj | 142.02 fJ | 142.04 fJ | +0.02 fJ (+0.01 %) |
| dynamic | tt ibias_scale=1.2 | tdec_ns | 49.794 ns | 49.797 ns | +0.003 ns (+0.01 %) |
| dynamic | tt ibias_scale=1.2 | energy_fj | 149.75 fJ | 149.77 fJ | +0.02 fJ (+0.01 %) |
| dynamic | sf_cold ibias_scale=0.8 | tdec_ns | 79.334 ns | 79.342 ns | +0.009 ns (+0.01 %) |
| dynamic | sf_cold ibias_scale=0.8 | energy_fj | 127.88 fJ | 127.90 fJ | +0.01 fJ (+0.01 %) |
| dynamic | sf_cold ibias_scale=1.2 | tdec_ns | 67.628 ns | 67.632 ns | +0.004 ns (+0.01 %) |
| dynamic | sf_cold ibias_scale=1.2 | energy_fj | 135.86 fJ | 135.86 fJ | -0.00 fJ (-0.00 %) |
| dynamic | ff_hot ibias_scale=0.8 | tdec_ns | 51.378 ns | 51.384 ns | +0.006 ns (+0.01 %) |
| dynamic | ff_hot ibias_scale=0.8 | energy_fj | 200.82 fJ | 200.85 fJ | +0.02 fJ (+0.01 %) |
| dynamic | ff_hot ibias_scale=1.2 | tdec_ns | 41.775 ns | 41.778 ns | +0.002 ns (+0.01 %) |
| dynamic | ff_hot ibias_scale=1.2 | energy_fj | 200.78 fJ | 200.80 fJ | +0.02 fJ (+0.01 %) |
| idle | sf_hot ibias_scale=0.8 | tdec_ns | 66.464 ns | 66.509 ns | +0.044 ns (+0.07 %) |
| idle | sf_hot ibias_scale=1.2 | tdec_ns | 54.058 ns | 54.081 ns | +0.023 ns (+0.04 %) |
| idle | ff_hot ibias_scale=0.8 | tdec_ns | 60.212 ns | 60.256 ns | +0.044 ns (+0.07 %) |
| idle | ff_hot ibias_scale=1.2 | tdec_ns | 47.770 ns | 47.793 ns | +0.023 ns (+0.05 %) |
| offset | tt | vos_mv | -0.1500 mV | -0.1500 mV | +0.0000 mV |
| offset | sf_cold | vos_mv | -0.1500 mV | -0.1500 mV | +0.0000 mV |
| offset | ff_hot | vos_mv | -0.1468 mV | -0.1468 mV | -0.0000 mV |
| offset | tt sample 1 | vos_mv | 1.2500 mV | 1.2511 mV | +0.0011 mV |
| offset | tt sample 2 | vos_mv | -1.1500 mV | -1.1506 mV | -0.0006 mV |
| offset | tt sample 3 | vos_mv | -1.2500 mV | -1.2500 mV | +0.0000 mV |
| offset | tt sample 4 | vos_mv | -1.5471 mV | -1.5495 mV | -0.0024 mV |
| offset | tt sample 5 | vos_mv | 1.2500 mV | 1.2478 mV | -0.0022 mV |
| offset | tt sample 6 | vos_mv | 1.5500 mV | 1.5500 mV | -0.0000 mV |
| offset | tt sample 7 | vos_mv | 0.7500 mV | 0.7519 mV | +0.0019 mV |
| offset | tt sample 8 | vos_mv | -1.8500 mV | -1.8500 mV | +0.0000 mV |
| offset | tt sample 9 | vos_mv | -0.1500 mV | -0.1500 mV | +0.0000 mV |
| offset | tt sample 10 | vos_mv | -1.6500 mV | -1.6483 mV | +0.0017 mV |

The powerdown deck is the same in both, so it was not run. Every figure of the dynamic and idle benches moved by less than 0.1 %, and every offset sample made the same search decisions, the differences being a few microvolts of settling in the search capacitor. The energy at ff_hot reads 200.82 fJ and 200.78 fJ on the old decks as well, so the solver does not decide the energy row. The CPU of each command, user plus system time of the whole `signoff sim` with its extraction:

| signoff sim | ngspice runs | CPU old | CPU new | Old / new |
|---|---|---|---|---|
| dynamic --corner tt,sf_cold,ff_hot | 6 | 96.0 s | 41.8 s | 2.30 |
| idle --corner sf_hot,ff_hot | 4 | 62.8 s | 29.5 s | 2.13 |
| offset --corner tt,sf_cold,ff_hot --samples 0 | 3 | 14.2 s | 7.7 s | 1.85 |
| offset --corner tt --samples 10 | 10 | 44.3 s | 19.8 s | 2.24 |

An earlier run of the script on the cell sized at 7c5f2d8, with the 5 ns limit in the dynamic and idle decks, moved decision time by up to 0.41 % and energy by up to 0.18 % at these points.

### Sign-off

The runs below were made while the dynamic and idle decks stepped at most 5 ns. Those decks have since gone back to 2 ns with KLU, and the whole-run table at the top gives the sign-off's time with the committed decks.

`signoff run signoff/comparator_800k.toml --only spec -j 2`, pinned with `taskset -c 3,4` and timed with `/usr/bin/time -v`, was run on a copy of the configuration pointing at the decks of 7c5f2d8 and on the decks of 5762521, which differ from 1714baf only in a comment. Both runs hold 71 ngspice processes (18 dynamic, 4 idle, 9 powerdown and 40 offset samples).

| Decks | Wall time | CPU |
|---|---|---|
| 7c5f2d8, Sparse | 4 min 7 s | 489 s |
| 5762521, KLU and rshunt | 1 min 27 s | 168 s |

Every row kept its status. Over the 18 corner and bias points of the dynamic bench, decision time moved by at most 0.41 ns (ss_cold at 1.2 of the bias, 78.39 ns to 77.98 ns) and energy by at most 0.48 % (fs_cold at 0.8, 139.07 fJ to 138.40 fJ). The energy row misses at the same five points as before, and the closest of them, fs_hot at 1.2, reads 200.48 fJ against 200.95 fJ. The 40 offset samples moved by at most 2.5 uV, none by a search step, and the offset sigma reads 0.8575 mV against 0.8573 mV.

`signoff run signoff/comparator_800k.toml --only faults -j 2` on the decks of 1714baf, pinned the same way, caught all four faults in 6 min 35 s of wall time and 484 s of CPU. With the latch outputs shorted, the dynamic bench read 625 ns at all 18 points.
