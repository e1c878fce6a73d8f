# CI budget

A CI run must finish within 60 minutes on two cores. Loading the kit's models is cheap in the sign-off's decks, which name only the sections they need, so nearly all of the time goes into the transient runs on the extracted netlist. The budget is therefore counted in ngspice processes and their CPU time.

## Whole run on two cores

`.ci/run` was run in a fresh clone of commit e737672, with an empty HOME, pinned to two cores:

```
git clone -q . ../main-ci && cd ../main-ci
HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run
```

It passed (`389 passed, 0 failed`, sign-off verdict OPEN with only pending rows open) in 18 min 0 s of wall time and 25.6 min of CPU.

| Part | ngspice processes | Wall time on two cores |
|---|---|---|
| apt-get, unit tests (including 32 stand-in runs of the bench decks), views and layout | 32, without kit models | 51 s |
| DRC, LVS, extraction, LEF, lock and rebuilt views | | 8 s |
| spec: dynamic, 9 corners at 2 bias points | 18 | 475 s for the three benches |
| spec: powerdown, 9 corners | 9 | |
| spec: offset, 40 samples at tt | 40 | |
| faults: latch outputs shorted, LVS | | 553 s for both entries |
| faults: latch outputs shorted, dynamic bench at every corner and bias | 18 | |
| total | 117, of which 85 on the extracted cell | 18 min 0 s |

The sign-off runs the second fault's 18 dynamic runs one after another, so only one of the two cores works for most of those 553 s.

## Cost of one run

Each figure is the CPU time of one ngspice process on the extracted cell, measured alone on one core of the same machine with `/usr/bin/time` on the decks of the sign-off run at commit 79c1387.

| Bench | CPU per run | Architecture's budget |
|---|---|---|
| dynamic, two conversions (22.5 us) | 31 s | 10 s |
| offset, one sample (11.25 us, 5 ns step limit) | 8.2 s | 6 s |
| offset, one sample with the earlier 2 ns step limit | 15.7 s | |
| powerdown, operating point | 0.4 s | |

The offset search avoids `reset` and runs inside one transient, so a sample is a single process. Both transient benches miss the figures of the architecture's budget (section Sign-off and CI). The extracted netlist has 408 resistors, and Magic gives the body of every device its own node, joined to the others through the well and substrate resistance. In a scratch run, not kept in the repository, with the nodes of vss, vdd, ibias and the two tail nets merged by hand in the extracted netlist, an offset sample took 6.2 s, so most of the cost lies in that network. The sign-off's extraction is not ours to change, so the budget and the layout have to live with it. The misses are listed in `signoff/pending` as `kowcompsizer:ci-budget`.

Today the run takes 18 min on two cores against the 60 min limit. The architecture's budget adds about 18 min of CPU for the S-curve, kickback and adc benches, but at three times its cost per transient they would need about 50 min, so those benches will need shorter decks.
