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

The offset search avoids `reset` and runs inside one transient, so a sample is a single process. Both transient benches miss the figures of the architecture's budget (section Sign-off and CI). The extracted netlist has 408 resistors, and Magic gives the body of every device its own node, joined to the others through the well and substrate resistance. In a scratch run, not kept in the repository, with the nodes of vss, vdd, ibias and the two tail nets merged by hand in the extracted netlist, an offset sample took 6.2 s, so most of the cost lies in that network. The sign-off's extraction is not ours to change, so the budget and the layout have to live with it. The misses are listed in `signoff/pending` as `kowcompsizer:ci-budget`.

The run at 7fc790f took about 16 min on two cores against the 60 min limit. The architecture's budget adds about 18 min of CPU for the S-curve, kickback and adc benches, but at three times its cost per transient they would need about 50 min, so those benches will need shorter decks.
