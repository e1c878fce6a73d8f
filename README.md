# kowcompsizer

kowcompsizer sizes clocked comparators on SKY130 and writes the views that the layout and the sign-off start from. The first design is `comparator_800k`, the StrongARM latch with an nfet input pair and a current-limited tail that serves the 800 kHz binary-search ADC. Its bias is switched off by `en` while the ADC samples. The committed sizing record `design/comparator_800k/sizing.json` is the design, and every view is built from it under `build/`.

## Getting started

Two commands do all of the work on a fresh machine, from the repository root:

```
make
make test
```

`make` runs the main job. It builds the lookup tables, prints the figures of the spec, plots the tables at tt, sizes the comparator, writes the views of the committed record, runs the layout script in Magic, runs the sign-off and then the prediction check on the sign-off's report. `make test` builds the tables, prints the figures and plots the tables as its first three cases, runs our own tests, and then sizes the comparator, writes the views, draws the layout, runs the sign-off, the prediction check, the mirror-gate study and the energy study as seven more cases. It must pass before a change goes in, and it is what CI runs (`.ci/run`).

The sign-off is done by `signoff`, a tool that must be installed on the machine (it is not part of this repository). Only a run whose last line reads `SIGNOFF PASS` is signed off. Open items that are still allowed to fail are listed in `signoff/pending`, one row each, as a key followed by the reason.

## Tools

| Tool | Version |
|---|---|
| tclsh with tcllib | Tcl 8.6 |
| ngspice | 45 |
| Magic | 8.3 |
| Netgen | as installed |
| python3 | 3.11 or later (for `tomllib`) |
| gnuplot | as packaged by Debian (`gnuplot-nox`) |
| signoff | as installed |

kowcompsizer and its tests are written in Tcl and run in plain tclsh. The sign-off runs the testbenches in ngspice and LVS in Netgen, and the layout is drawn in Magic. CI installs Tcl, tcllib, make, patch, python3 and gnuplot-nox with apt-get. The EDA tools, the PDK (under `$PDK_ROOT`) and `signoff` come with the machine, and CI only checks that they are there.

The sizer and the comparator it sized are explained in `doc/sizing.md`, the hand-sized first cut in `doc/first_cut.md`, the lookup tables in `doc/lookup_tables.md`, the latch model in `doc/latch_model.md` and its energy by supply branch in `doc/energy.md`. `make first-cut` runs the small decks in `doc/first_cut/` that check its hand calculation. The project's own table of design-review findings is `doc/design_review.rst`, and `doc/ci_budget.md` records what a CI run costs.

## Lookup tables, figures and plots

`kowcompsizer lut` (`make lut`) sweeps the kit's nfet_01v8_lvt and pfet_01v8_lvt in ngspice at 11 corners and writes 22 tables into `build/lut/`. It runs `--jobs` decks at once (default `nproc`), prints a line per table and a last line with the CPU time and the number of processes, and builds again only the tables whose header no longer matches the kit or the tool. `--kit` names another kit folder under `$PDK_ROOT` (default `sky130A`). `doc/lookup_tables.md` describes the grid, the file format and the lookup.

`kowcompsizer figures [SPEC]` (`make figures`) reads the spec dict `spec/comparator_800k.tcl` and the limits it names, and prints the LSB, the cycles per conversion and the conversion rates at 800 kHz and 200 kHz, with the reference paper's quoted rates beside them, followed by the limits and corners. It also writes the text to `build/figures/<cell>.txt`.

`kowcompsizer plot` (`make plot`) draws gm/ID and ID/W against VGS for every channel length, one PNG each per device, into `build/plots/`. The options are `--corner`, `--vds`, `--vsb`, `--w`, `--tables` and `--out`.

## Sizer

`kowcompsizer size [SPEC] [--out FOLDER] [--jobs N]` (`make size`, with `JOBS` processes, default `nproc`) sizes the comparator of a spec dict (default `spec/comparator_800k.tcl`) against the limits of the limits file it names and the design targets of its `targets` dict, with the wiring capacitance of its `wiring` dict, and writes `build/views/<cell>/sizing.json`: the sizes, the bias, the topology, the predicted figures at every corner and the tables' headers. Candidates are ranked first by how far they break any limit once each predicted figure is raised by the model's worst error so far (and the offset rows by the spread of the sign-off's 40 samples), then by the design targets, then by the energy at tt. The search is bounded by a count of candidates. It prints a line per stage (the grid, each refinement pass, the grid again at the refined sizes, the energy-offset curve with the rows that bind, the topology options, the finalists at every corner, and every limit and target at its worst point). A spec with a missing or garbled key or a kit that is not under `$PDK_ROOT` fails with a message naming it and writes nothing. The committed `design/comparator_800k/sizing.json` is a copy of that output, and the sign-off's `rebuilt` check compares the two. The tables' headers and the record name the kit's model library relative to `$PDK_ROOT`, so the record does not depend on where the kit is installed, and the Makefile exports its `PDK_ROOT` (default `/opt/pdk`) to Magic and the tools. `doc/sizing.md` describes the ranking, the targets and the search.

## Latch model and prediction check

`kowcompsizer predict [--record FILE] [--wiring NETLIST | --wiring-estimate SPEC] [--corners A,B] [--scales X,Y] [--area yes|no] [--out FOLDER]` runs the latch model of `lib/kowcompsizer/model.tcl` on a sizing record, by default at the 11 table corners and at 0.8, 1.0 and 1.2 of the nominal bias. It prints one table per bias scale (figures and energy branches against corners), the powered-down current and the area, with a progress line per corner on stderr, and writes `build/predict/<cell>.json`. `--wiring` adds the capacitance of each net of an extracted netlist, such as the sign-off's `build/signoff/comparator_800k/netlists/comparator_800k.spice`, and `--wiring-estimate` the `wiring` dict of a spec.

`kowcompsizer check prediction [--devices] [--record FILE] [--jobs N]` (`make check`, after the sign-off) simulates what the model predicts. Every device is biased on its own at its predicted terminal voltages and `.op` at every table corner compares its id and gm. The whole cell is held at the frozen integration point and its tail current, tail node and pair VGS are compared. A figure more than 30 % off fails and is named. A device with the same predicted voltage on its drain and source carries no current and has no gm there, so it is left out and listed as not compared (the equaliser between the integration nodes at the frozen point). The check writes `build/check/prediction.md`, which also lists the decision time and energy against the sign-off's dynamic bench, with the extracted wiring, as information.

The offset sigma at tt is judged against a Monte Carlo run of our own, because the sign-off's 40 samples leave about 11 % of relative standard error on a sigma. The check runs `signoff sim signoff/comparator_800k.toml offset --samples 240 --seed 1 --out build/check/offset_mc -j N` (log in `build/check/offset_mc.log`) and reads every sample's `vos_mv` from the run folders under `build/check/offset_mc/spec/offset/`, whose `spec/values.csv` must give the same sigma. With `--seed 1` signoff numbers the samples 10001 to 10240, so they never repeat the sign-off's draw (seeds 1 to 40). The 95 % interval of the sigma comes from the chi-square distribution with n - 1 degrees of freedom, and it must lie within 10 % of the estimate on both sides, which takes at least 234 samples. A smaller count fails the check as too few samples. The check also fails when signoff sim exits non-zero or cannot be started, when a sample is missing, printed no number, logged an ngspice error or ended its search at the end of the bench's range (12.75 mV, a latch that never decided), and when there are fewer or more samples than asked for. The sign-off's 40-sample sigma from `build/signoff/comparator_800k/report.json` is printed beside the result with its own interval, as information only, and a missing or unreadable report is noted without failing anything. `make check` here on the committed record (2026-12-24, after the sign-off, six cores) printed:

```
check prediction: xequalize not compared at 33 points, where the model puts the same voltage on its drain and source
check prediction: offset sigma 1.43 mV from 240 samples (95 % 1.31 to 1.57 mV), predicted 1.41 mV (-1.4 %)
check prediction: sign-off's offset sigma 1.26 mV from 40 samples (95 % 1.03 to 1.61 mV), information only
```

signoff sim extracts the cell again into its own folder, so the Monte Carlo does not depend on what `build/signoff/comparator_800k` holds. There the Monte Carlo took 1035 s of CPU, about 4.3 s per sample with the KLU solver of the offset bench, with other runs sharing the machine (the two-core CI figure is in `doc/ci_budget.md`). `--devices` runs only the device part, without the Monte Carlo.

`make gate-step` (after the sign-off) runs `doc/startup/gate_step.tcl` on the sign-off's dynamic runs at tt, ff_hot, ss_cold and sf_cold and writes the held mirror gate's step at every evaluate edge and the first decision after `en` rises to `build/startup/gate_step.md`.

`make energy-study` runs the dynamic bench on the schematic at tt and ff_hot, 0.8 and 1.2 of the bias, with each supply branch on its own 0 V meter, and compares each branch with the model (`build/energy/branches.md`, described in `doc/energy.md`).

## Views

`kowcompsizer views` reads a sizing record, checks it, and writes three files into `build/views/<cell>/`:

| File | Contents |
|---|---|
| `<cell>.spice` | sized netlist of lvt devices, with diffusion areas and perimeters from the finger width and count |
| `bench.param` | `.param` lines that the testbenches include (nominal bias, supply, clock, common mode, load, full scale, bits) |
| `layout_params.tcl` | the topology, every instance with its group and nets (the list the netlist is written from), and the device sizes, for the layout script |

```
tclsh bin/kowcompsizer views --record design/comparator_800k/sizing.json --out build/views/comparator_800k
```

Both options default to the values shown. A record with a missing or unknown key, a value that is not a number, a length under 0.35 um, a finger width other than 0.42, 1, 2 or 4 um, a finger count that is not a positive integer, or a pair with other than 4 units is refused. The message names the key (for example `devices.latch_p.l`), and nothing is written. The topology of the comparator is kept in `lib/kowcompsizer/topology.tcl`, not in the record.

## Tests

`tclsh tests/all.tcl` runs every `tests/*.test` file and prints each case with its result, ending with a line such as `250 passed, 0 failed`. With `--flow` it also runs `make lut`, `make figures` and `make plot` before the test files, and `make size`, `make views`, `make layout`, the sign-off, `make check`, `make gate-step` and `make energy-study` after them, as cases that keep their output in `build/test/`. A case listed in `signoff/pending` as `kowcompsizer:test:<case>` is a known miss. It is printed but not counted while it fails, and it fails the run once it passes, until its row is removed.
