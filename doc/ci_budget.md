# CI budget

A CI run must finish within 60 minutes on two cores. Loading the kit's models is cheap in the sign-off's decks, which name only the sections they need, so nearly all of the time goes into the transient runs on the extracted netlist. The budget is therefore counted in ngspice processes and their CPU time.

## Whole run on two cores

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

The dynamic, idle and offset benches run ngspice's KLU solver with `rshunt=1e13`, set by `.options` in each deck, and step at most 5 ns. This ngspice build otherwise uses its Sparse solver, and the dynamic and idle benches used to step at most 2 ns. KLU alone needed more Newton iterations and stopped on "timestep too small" with a noise source, so `rshunt` always goes with it.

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

At about 3.4 s for a dynamic or idle run and 2 s for an offset sample, the 22 dynamic and idle runs and the 40 offset samples fit the 2 min and 1.5 min of the architecture's budget.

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

`doc/solver/compare.tcl` runs `signoff sim` on the decks of an older commit (7c5f2d8 by default) and on the current decks, and fails when a run fails or a figure is missing. The corners of the dynamic and offset runs are its arguments (tt and sf_cold by default). The table below is its output for `taskset -c 3,4 tclsh doc/solver/compare.tcl tt sf_cold ff_hot` at 1714baf, where ff_hot is the corner of the highest energy. The idle bench runs at its own corners, sf_hot and ff_hot.

| Bench | Point | Figure | Old | New | New - old |
|---|---|---|---|---|---|
| dynamic | tt ibias_scale=0.8 | tdec_ns | 66.085 ns | 66.068 ns | -0.017 ns (-0.03 %) |
| dynamic | tt ibias_scale=0.8 | energy_fj | 157.55 fJ | 157.28 fJ | -0.28 fJ (-0.18 %) |
| dynamic | tt ibias_scale=1.2 | tdec_ns | 55.794 ns | 56.013 ns | +0.219 ns (+0.39 %) |
| dynamic | tt ibias_scale=1.2 | energy_fj | 167.93 fJ | 167.81 fJ | -0.12 fJ (-0.07 %) |
| dynamic | sf_cold ibias_scale=0.8 | tdec_ns | 97.760 ns | 97.470 ns | -0.289 ns (-0.30 %) |
| dynamic | sf_cold ibias_scale=0.8 | energy_fj | 139.71 fJ | 139.83 fJ | +0.12 fJ (+0.09 %) |
| dynamic | sf_cold ibias_scale=1.2 | tdec_ns | 83.216 ns | 83.031 ns | -0.185 ns (-0.22 %) |
| dynamic | sf_cold ibias_scale=1.2 | energy_fj | 149.79 fJ | 149.87 fJ | +0.08 fJ (+0.05 %) |
| dynamic | ff_hot ibias_scale=0.8 | tdec_ns | 58.710 ns | 58.706 ns | -0.004 ns (-0.01 %) |
| dynamic | ff_hot ibias_scale=0.8 | energy_fj | 217.41 fJ | 217.11 fJ | -0.30 fJ (-0.14 %) |
| dynamic | ff_hot ibias_scale=1.2 | tdec_ns | 47.166 ns | 47.279 ns | +0.112 ns (+0.24 %) |
| dynamic | ff_hot ibias_scale=1.2 | energy_fj | 221.16 fJ | 220.77 fJ | -0.39 fJ (-0.18 %) |
| idle | sf_hot ibias_scale=0.8 | tdec_ns | 81.659 ns | 81.996 ns | +0.337 ns (+0.41 %) |
| idle | sf_hot ibias_scale=1.2 | tdec_ns | 65.719 ns | 65.803 ns | +0.084 ns (+0.13 %) |
| idle | ff_hot ibias_scale=0.8 | tdec_ns | 70.258 ns | 70.288 ns | +0.030 ns (+0.04 %) |
| idle | ff_hot ibias_scale=1.2 | tdec_ns | 54.995 ns | 55.215 ns | +0.220 ns (+0.40 %) |
| offset | tt | vos_mv | -0.0500 mV | -0.0500 mV | +0.0000 mV |
| offset | sf_cold | vos_mv | -0.0468 mV | -0.0468 mV | -0.0000 mV |
| offset | ff_hot | vos_mv | -0.0469 mV | -0.0469 mV | -0.0000 mV |
| offset | tt sample 1 | vos_mv | 0.4500 mV | 0.4500 mV | -0.0000 mV |
| offset | tt sample 2 | vos_mv | 0.6500 mV | 0.6500 mV | -0.0000 mV |
| offset | tt sample 3 | vos_mv | 0.1500 mV | 0.1510 mV | +0.0010 mV |
| offset | tt sample 4 | vos_mv | -0.3500 mV | -0.3500 mV | +0.0000 mV |
| offset | tt sample 5 | vos_mv | -0.5500 mV | -0.5500 mV | +0.0000 mV |
| offset | tt sample 6 | vos_mv | 0.5474 mV | 0.5472 mV | -0.0002 mV |
| offset | tt sample 7 | vos_mv | -0.0500 mV | -0.0500 mV | +0.0000 mV |
| offset | tt sample 8 | vos_mv | -0.4500 mV | -0.4500 mV | +0.0000 mV |
| offset | tt sample 9 | vos_mv | 0.2500 mV | 0.2500 mV | -0.0000 mV |
| offset | tt sample 10 | vos_mv | 0.0500 mV | 0.0500 mV | -0.0000 mV |

The powerdown deck is the same in both, so it was not run.

| signoff sim | ngspice runs | CPU old | CPU new | Old / new |
|---|---|---|---|---|
| dynamic --corner tt,sf_cold,ff_hot | 6 | 92.7 s | 24.2 s | 3.82 |
| idle --corner sf_hot,ff_hot | 4 | 67.1 s | 16.7 s | 4.02 |
| offset --corner tt,sf_cold,ff_hot --samples 0 | 3 | 15.1 s | 7.6 s | 2.00 |
| offset --corner tt --samples 10 | 10 | 44.0 s | 21.9 s | 2.01 |

The CPU of a command is user plus system time of the whole `signoff sim`, extraction included. Every offset sample made the same search decisions, and the differences in the table are a few microvolts of settling in the search capacitor.

### Sign-off

`signoff run signoff/comparator_800k.toml --only spec -j 2`, pinned with `taskset -c 3,4` and timed with `/usr/bin/time -v`, was run on a copy of the configuration pointing at the decks of 7c5f2d8 and on the decks of 5762521, which differ from 1714baf only in a comment. Both runs hold 71 ngspice processes (18 dynamic, 4 idle, 9 powerdown and 40 offset samples).

| Decks | Wall time | CPU |
|---|---|---|
| 7c5f2d8, Sparse | 4 min 7 s | 489 s |
| 5762521, KLU and rshunt | 1 min 27 s | 168 s |

Every row kept its status. Over the 18 corner and bias points of the dynamic bench, decision time moved by at most 0.41 ns (ss_cold at 1.2 of the bias, 78.39 ns to 77.98 ns) and energy by at most 0.48 % (fs_cold at 0.8, 139.07 fJ to 138.40 fJ). The energy row misses at the same five points as before, and the closest of them, fs_hot at 1.2, reads 200.48 fJ against 200.95 fJ. The 40 offset samples moved by at most 2.5 uV, none by a search step, and the offset sigma reads 0.8575 mV against 0.8573 mV.

`signoff run signoff/comparator_800k.toml --only faults -j 2` on the decks of 1714baf, pinned the same way, caught all four faults in 6 min 35 s of wall time and 484 s of CPU. With the latch outputs shorted, the dynamic bench read 625 ns at all 18 points.
