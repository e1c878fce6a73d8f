# Lookup tables

The sizer reads device behaviour from tables that `kowcompsizer lut` builds from ngspice sweeps of the kit's `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`. The models come from the kit's `combined/sky130.lib.spice`. There is one table per device and corner, 22 in all, in `build/lut/<device>.<corner>.lut`. Tables are never committed. `make lut` builds them, and CI builds them fresh in every run.

## Grid

| Axis | nfet_01v8_lvt | pfet_01v8_lvt |
|---|---|---|
| corner | tt at 27 C, and tt, ss, ff, sf, fs at 0 C (`_cold`) and 85 C (`_hot`) | the same |
| L (um) | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | the same |
| W per finger (um) | 0.42, 1, 2, 4 | the same |
| VGS (V) | -0.3 to 1.26 in 20 mV steps | VSG, the same values |
| VDS (V) | 0, 0.005, 0.01, 0.02, 0.05, then 0.1 to 1.2 in 50 mV steps, and 1.26 | VSD, the same values |
| VSB (V) | 0 to 1.0 in 0.1 V steps | VBS 0, 0.15 and 0.3 |

The pfet is wired in its deck so that every bias and every result is a magnitude. A pfet with its gate 0.6 V below its source is looked up at `vgs 0.6`.

Each device is simulated as one finger (nf = 1) with the diffusion areas, perimeters and squares that `kowcompsizer views` writes for the netlist, so the junctions in the tables are the ones of the sized cell.

## Quantities

| Name | Meaning | Unit |
|---|---|---|
| id | drain current (source to drain for the pfet) | A |
| gm, gds, gmbs | small-signal conductances | S |
| vth | threshold voltage as the model reports it | V |
| cgg | total gate capacitance | F |
| cgs, cgd | gate-source and gate-drain capacitance, positive | F |
| cdd | drain capacitance, including the drain junction | F |

ngspice reports `cgs` and `cgd` as derivatives of the gate charge, which are negative, and its `cdd` leaves out the drain junction, which it reports as `capbd`. The tables keep ngspice's own ten values, and the lookup returns the positive capacitances and `cdd + capbd`. For a 2/1 um pfet at VSG 0.8 V, VSD 0.6 V and VBS 0.3 V at tt, the junction is 0.83 fF and the intrinsic `cdd` only 0.007 fF (a scratch `.op` on 2026-12-23, which the table's lookup at the same point gave back exactly), so a `cdd` without the junction would be useless for the latch nodes.

## Building

`kowcompsizer lut` writes one deck per device and corner into `build/lut/run/<device>.<corner>/`, with the sign-off's start-up file (one thread, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`). All 32 sizes of a device sit in parallel on the same four nodes, and a control loop steps VSB and VDS and runs one `.dc` sweep of VGS at each. As many decks run at once as `--jobs` says, by default `nproc`, and a line is printed as each table is finished. The raw output is checked plot by plot (the sweep values against the grid, the variable list, the point count, no NaN or infinity) and deleted once the table is written.

A table starts with one line of JSON and continues with little-endian doubles. The header holds the kit's library path, the SHA-256 of the library and of every file its corner section includes, the grid, the tool version, the ngspice version, the start-up options, and the kit's mismatch coefficient `sw_mm_vth0` for the device, read from the model files. The body is ordered by VSB, then VDS, then VGS, and each row holds the VGS value followed by the ten values of each L and W in turn. `kowcompsizer lut` keeps a table whose header equals the one it would write and whose body has the right length, and builds every other one again.

In the `build/lut/` of `make lut` here, an nfet table is 65 MB and a pfet table 18 MB, 866 MB for all 22. Loading one takes about 0.08 s. A lookup on a grid point takes about 35 us and one between grid points about 140 us. These times come from a scratch Tcl script, not kept, that loaded the nfet tt table and timed 100 lookups of each kind on this machine on 2026-12-23.

## Lookup

The lookup is multilinear in L, W, VGS, VDS and VSB, and scales every quantity but `vth` by the number of fingers. The gm/ID form finds the VGS at which gm/ID reaches a given value at fixed L, W, VDS and VSB. It takes the crossing nearest strong inversion, where gm/ID falls with VGS. Within one VGS step the interpolated id and gm are both linear, so the crossing is solved exactly and reading gm/ID back at that VGS gives the target.

A point outside the grid, a missing table, a header that does not parse or lacks a key, a body of the wrong length and a NaN next to the point are each an error that names the file and the point. Nothing is clamped. gm/ID where id is zero (at VDS = 0) is an error, too.

For example, an nfet of L = 1 um and W = 2 um at tt, VDS 0.6 V and VSB 0 reaches gm/ID = 15 /V at VGS = 0.576 V (the same scratch script).

## Checks against simulation

The figures below were printed by `tests/lut.test` (it writes them to `build/test/work/lut/compare.txt`) in the CI run of commit 1e3865b (`.ci/run` on a fresh clone, two cores, 2026-12-23, ngspice-45), on the tables that `make lut` had just built there. CI runs the same test in every run.

### Finding 1 of the design review

The latch nfets start to conduct with their sources 0.5 V to 0.75 V above vss, the power-down stack holds devices at negative VGS, and the 1.26 V corners put 1.26 V across off devices. At VSB 0.7 V, VGS -0.1 V and VDS 1.26 V the table and a direct `.op` of the same device agree at tt and at ff_hot. The test's bar is 2 %.

| Corner | L / W (um) | id, table | id, .op | gm, table | gm, .op |
|---|---|---|---|---|---|
| tt | 1 / 2 | 5.8273e-16 A | 5.8273e-16 A | 1.85e-14 S | 1.85e-14 S |
| tt | 0.35 / 0.42 | 2.0681e-16 A | 2.0681e-16 A | 6.4805e-15 S | 6.4805e-15 S |
| tt | 4 / 4 | 2.0264e-16 A | 2.0264e-16 A | 6.9162e-15 S | 6.9162e-15 S |
| ff_hot | 1 / 2 | 8.2785e-14 A | 8.2785e-14 A | 2.1998e-12 S | 2.1998e-12 S |
| ff_hot | 0.35 / 0.42 | 5.2983e-14 A | 5.2983e-14 A | 1.3761e-12 S | 1.3761e-12 S |
| ff_hot | 4 / 4 | 2.6727e-14 A | 2.6727e-14 A | 7.6482e-13 S | 7.6482e-13 S |

These are grid points, so the agreement shows that the deck, its polarity and the body's indexing are right, not the interpolation.

### A point between grid values

At tt, nfet at VGS 0.51 V, VDS 0.33 V and VSB 0.25 V, and pfet at VSG 0.63 V, VSD 0.47 V and VBS 0.2 V, with L and W on the grid. The test's bar is 10 %.

| Device | L / W (um) | id, table | id, .op | error | gm, table | gm, .op | error |
|---|---|---|---|---|---|---|---|
| nfet | 1 / 2 | 363.0 nA | 348.6 nA | 4.1 % | 8.214 uS | 7.969 uS | 3.1 % |
| nfet | 0.5 / 1 | 155.6 nA | 148.9 nA | 4.5 % | 3.655 uS | 3.521 uS | 3.8 % |
| pfet | 1 / 1 | 857.8 nA | 850.2 nA | 0.9 % | 7.828 uS | 7.831 uS | 0.0 % |
| pfet | 2 / 0.42 | 134.0 nA | 132.3 nA | 1.3 % | 1.395 uS | 1.394 uS | 0.1 % |

The nfet point lies near threshold, where the current still grows almost exponentially with VGS. A straight line between points 20 mV apart then reads high by a few percent, and the error is largest halfway between them. The sizer must allow for this near threshold and in weak inversion. A factor of 2 or a swapped axis would show as tens of percent.

### gm/ID in weak inversion

For an nfet of L = 1 um, W = 2 um at tt, VDS 0.6 V and VSB 0, the current rises by one decade in 78.4 mV around VGS 0.2 V (taken from the table's id at 0.18 V and 0.22 V). That gives n = 1.317 and a hand value 1/(n kT/q) = 29.37 /V at 27 C. The table's gm/ID at 0.2 V is 29.37 /V, 0.02 % from the hand value. The threshold there is 0.489 V, so the point is well inside weak inversion. The test's bar is 5 %.

## Plots

`kowcompsizer plot` draws gm/ID and ID/W against VGS for every L of the grid at one corner, VDS, VSB and finger width, with gnuplot, into `build/plots/`. It keeps the data and the gnuplot script beside each PNG. For the pfet the axes are labelled VSG, VSD and VBS.

The plots at tt, ss_cold and ff_hot (VDS 0.6 V, VSB 0, W 1 um), drawn by `kowcompsizer plot` on 2026-12-23 from tables that `kowcompsizer lut` had built on this machine the same day in a scratch folder, show a few things about these models that matter for sizing:

- The nfet's gm/ID in weak inversion does not follow L in order. It is 27.9 /V at L = 0.35 um, rises to 31.9 /V at 2 um and falls to 30.5 /V at 4 um. Short nfets also carry less current per width in weak inversion than L = 0.5 um.
- Every pfet curve has a shoulder in gm/ID around VSG 0.3 V to 0.4 V. The pfet gm/ID curves of L = 2, 3 and 4 um lie almost on one another.
- The short lvt pfet conducts at VSG = 0. At L = 0.35 um and tt it carries 1.4 nA per um of width, and at ff_hot its gm/ID is still climbing as VSG falls to -0.3 V, the end of the grid (21.9 /V there), so it never reaches its weak-inversion plateau inside the table. This is the leakage that sets the pfet lengths of the latch (finding 4 of the design review).
