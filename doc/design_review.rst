Design review
=============

This is the project's own table of the faults that the design review of the architecture found before design started, of the cases from the second review of the architecture, of the review of the energy and budget changes, of the review of the sized comparator with its new topology, and of the review of the ranking, the offset check and the simulation budget. Each row gives the failing case, how severe it is, what was done about it, and the run or test that covers it. A row whose test belongs to a later issue says so. "Sign-off run" means ``signoff run signoff/comparator_800k.toml`` on the extracted layout, as CI runs it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - The lookup grid stopped short of the bias points of the latch nfets (VSB up to 0.74 V), the off devices of the power-down path (negative VGS), the clock switch (millivolts of VDS) and the 1.26 V corners, so every such lookup was an error.
     - high
     - The grid of the architecture, section Lookup tables, reaches nfet VSB 1.0 V, VGS -0.3 V, VDS from 0 V with points below 50 mV, and ends on 1.26 V.
     - ``tests/lut.test``, cases ``lut.finding-1-tt`` and ``lut.finding-1-ff_hot``: lookups at VSB 0.7 V, VGS -0.1 V and VDS 1.26 V agree with a direct ``.op`` within 2 % for id and gm (``doc/lookup_tables.md``). A sizing run that completes at all 11 table corners comes with the sizer.
   * - 2
     - With the mirror gate grounded in power-down, the first decisions after ``en`` rose were lost, and an ideal reference that stayed on pushed the cut ``ibias`` pin far outside the rails.
     - high
     - The mirror gate is the ``ibias`` pin and holds its voltage while ``en`` is low, because only the sources of the diode and of the tail mirror are switched. The benches switch the reference off with ``en`` and clamp the pin to vdd with a diode.
     - Dynamic bench at ss_cold with the bias at 0.8, the first decision after ``en`` included (sign-off run). Powerdown bench, which prints ``ibias_pin_v`` at every corner. The adc bench comes in a later issue.
   * - 3
     - Without a cut, the tail and the integration nodes fell to ground after every decision and the next reset bought the channel charge of the pair back, so offset and energy could not be met together.
     - high
     - The NOR of the outputs drives a second switch in the tail, which stops the tail current once either output rises. The energy is measured over a whole conversion (see case 3 of the second review).
     - Energy at all nine corners and both bias points (sign-off run). The latch model's energy against a hand C V^2: ``tests/model.test``, cases ``model.cv2-output`` and ``model.cv2-go`` (10 fF more on ``outp`` or ``go`` adds 14.4 fJ at 1.2 V, within 3 %). ``doc/first_cut.md`` compares the first cut's energy with a hand estimate at tt.
   * - 4
     - The lvt pfets at 0.35 um leak hundreds of nA at the hot fast corners, so a leaking reset pfet held an integration node up and the latch did not decide.
     - high
     - Every reset and latch pfet is 1 um long, and the integration nodes have no reset pfet. Each latch node then leaks at most 11.9 nA at fs_hot, inside a tenth of half the tail current (``doc/first_cut.md``). The sized cell's equaliser between the integration nodes is off with its gate at vdd whenever they can differ.
     - Decisions at ff_hot and fs_hot in the dynamic bench (sign-off run). The sizer test at the leakage constraint's edge comes with the sizer.
   * - 5
     - The wrong-L-column fault could not fail the prediction check, because the compared figures moved by less than its 30 % bar.
     - high
     - ``kowcompsizer check prediction`` biases each device at its predicted terminal voltages and compares id and gm, and the whole cell's tail current, tail node and pair VGS at the frozen point.
     - The ``wrong_l_column`` fault entry of the sign-off run (``tests/faults/wrong_l_column.patch``, command ``check prediction --devices``). With the patch the check fails on 87 of 204 figures at fs_cold alone, worst -49.7 %, and the pair itself is 30 % to 31 % off at ff_hot and sf_hot (scratch run of the patched copy at the commit that added the entry). ``tests/check.test`` holds the unit cases of the check.
   * - 6
     - With the latch outputs shorted the bench gave no decision time, which voids a run instead of failing the row.
     - high
     - The dynamic bench prints ``tdec_ns`` for every run, and a missing, wrong, double or unheld decision counts as the evaluate half period (about 625 ns).
     - The fault entry ``latch_outputs_shorted_decision`` on ``spec:decision_time``, and ``latch_outputs_shorted`` on ``lvs`` (sign-off run). The cases in ``tests/dynamic_figures.test``.
   * - 7
     - CI did not fit on two cores: the offset search ran five times per CI run and paid a ``reset`` per step.
     - high
     - The offset search runs inside one transient without ``reset``. The budget is counted in ngspice processes.
     - A whole CI run pinned to two cores, with process counts, in ``doc/ci_budget.md``.
   * - 8
     - Nine S-curve levels of 40 decisions leave the noise sigma with about 9.5 % error, so a met noise row could fail at random.
     - medium
     - Noise target 0.7 of the limit, at least 500 decisions per corner, and the fit's standard error written down.
     - Later issue (S-curve bench and fit tests).
   * - 9
     - The total-offset row binds before the sigma row, and systematic offset had no budget.
     - medium
     - Offset target 1.4 mV with 0.3 mV of systematic offset, and a row that holds the S-curve centre within 0.5 mV.
     - Offset rows with 40 samples (sign-off run). The systematic-offset row comes with the S-curve bench in a later issue.
   * - 10
     - Builders wrote into ``design/``, so the rebuilt check compared each view with itself.
     - medium
     - ``kowcompsizer views`` and the layout write only under ``build/``, and the committed views in ``design/comparator_800k/`` are compared with the built ones.
     - The ``rebuilt`` check of the sign-off run (netlist, ``bench.param``, LEF). The sizing record joins it with the sizer.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Result
     - What was done
     - Covered by
   * - 1
     - After the tail is cut, the low latch node floats, and leakage could lift it until the NOR turns the tail on again, so the output would not stay at the rail until it is read.
     - already handled
     - The low latch node is not alone on a few femtofarads. The on latch nfet and the input pair tie it to the tail node, which carries the gate-source capacitance of both pair halves (about 140 fF), so 12 nA of leakage at fs_hot moves it by about 12 nA x 525 ns / 150 fF = 42 mV before ``clk`` falls (a hand estimate). In the sign-off run every decision at every corner, ff_hot and fs_hot included, stayed at the rails until ``clk`` fell. The dynamic bench now fails ``tdec_ns`` unless both outputs stay at the rails until ``clk`` falls.
     - Dynamic bench at every corner (sign-off run). The hold cases in ``tests/dynamic_figures.test``.
   * - 2
     - The first conversion after power-up or a long idle starts from a discharged mirror gate and loses its first decisions.
     - not built yet (listed)
     - Held in the rule for the controller: after power-up, or after ``en`` has been low for more than 100 us (1 ms before row R5 below), ``en`` must stay high for at least 80 us before the first evaluate edge. From a discharged gate the mirror settles to 1 % of its current in 71 us at ss_cold and 0.8 of the bias (``doc/first_cut/startup_ss_cold.sp``). With ``en`` low the gate drifts by 0.45 mV in the first 10 us and by 18 mV in 1 ms at ff_hot (``doc/first_cut/hold_ff_hot.sp``), so an idle of a few conversions costs about 1 % of the current.
     - ``kowcompsizer:controller`` in ``signoff/pending``. The adc bench in a later issue starts from a discharged gate with 0xFF first.
   * - 3
     - Averaging the energy over the eight compare periods counts eight decisions but only seven recharges, so a cell over the limit can pass.
     - fixed
     - The dynamic bench integrates over a whole nine-period conversion after a warm-up conversion and divides by the eight decisions. On the same schematic waveforms the compare periods alone read 151 fJ instead of 163 fJ at tt and 204 fJ instead of 219 fJ at ff_hot, 7 % low (``doc/first_cut/energy_window.tcl`` on the runs of ``signoff sim ... dynamic --schematic``).
     - Energy at every corner (sign-off run). The energy cases in ``tests/dynamic_figures.test``.
   * - 4
     - If the bias generator needs time to restart when ``en`` rises, the diode drains the held gate meanwhile and the first decision slows down, while benches with an instantly switched reference pass.
     - fixed
     - The port table now states that ``ibias`` must be valid within 300 ns of ``en`` rising, and the dynamic bench delays its reference by that much. The mirror gate carries about 1.3 pF, so at ss_cold and 0.8 of the bias a delay of 300 ns, 625 ns and 1.2 us raised the first decision from 81 ns to 83 ns, 86 ns and 86 ns (``doc/first_cut/bias_delay_ss_cold.sp``).
     - Dynamic bench at every corner (sign-off run).

Review of the energy and budget changes
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - With the clock switch at the mirror's source, the source steps at every evaluate edge and drags the held gate through the mirror's gate-source capacitance, so the first decisions of a conversion were lost and energy at ff_hot rose to 314 fJ.
     - high
     - The clock and cut switches stay at the mirror's drain. The ``en`` switch at the source moves only at the start and end of a conversion. A drain-side switch still lifts the gate a little: in a scratch schematic run the gate rose by 35 mV at tt and 42 mV at ff_hot when the clock switch closed (``doc/energy.md``).
     - ``doc/startup/gate_step.tcl`` on the sign-off's dynamic runs at tt, ff_hot, ss_cold and sf_cold: the gate's step at every evaluate edge and the first decision after ``en`` rises, in ``doc/sizing.md``. The sizer never offers a switch at the mirror's source.
   * - R2
     - No mirror change closes the energy gap, because most of the tail charge is discharge that every decision needs.
     - high
     - The latch model counts the tail charge as the swings of the switched nodes and splits its energy by supply branch. A study deck puts a 0 V meter on each branch.
     - ``make energy-study`` and ``doc/energy.md``: at tt every branch is within 20 % of its meter, at ff_hot the buffers (-21 % at 0.8 of the bias) and the latch pfets (-27 %, -31 %) are not, and the misses are listed as ``kowcompsizer:energy-branches``. The model's total against the dynamic bench at all 18 points is in ``doc/energy.md``. The branches of the first cut and of the sized cell at tt and ff_hot, and the energy at all 18 points before and after sizing, are in ``doc/energy.md``.
   * - R3
     - The S-curve, kickback and adc benches cannot fit the CI budget at their planned decision counts on the extracted cell.
     - high
     - Budget each bench as decisions times measured CPU per decision on the extracted cell, and place the S-curve levels where they carry most information.
     - The S-curve issue: a CI run on two cores with the benches in.
   * - R4
     - The tail cut by series switches on the latch nodes saves 6 fJ but costs about 2 fJ per fF of latch-node load, and 0.5 fF of asymmetry gave 0.75 mV of offset.
     - medium
     - The sizer took the latch-node cut. The four devices sit on the axis above the latch as two half stacks of swapped order, mirror images with ``lp`` and ``ln`` swapped, and the low-swing tail nets are routed to them.
     - ``signoff sim signoff/comparator_800k.toml offset --samples 0`` on the extracted sized cell at every corner, and the wiring of ``lp`` and ``ln`` read from the sign-off's extracted netlist, both in ``doc/sizing.md``.
   * - R5
     - The warm-up threshold of 1 ms let the gate droop 18 mV to 27 mV at the hot corners, and the first decision took almost twice as long.
     - medium
     - The warm-up rule now applies after any idle longer than 100 us (port table of ``doc/sizing.md``, the ``kowcompsizer:controller`` row of ``signoff/pending``). The latch model predicts the held gate's droop over 100 us, and the sizer holds it within 1 % of the gate voltage at every corner.
     - Sign-off run: the idle bench (``benches/idle.sp``, 99 us with ``en`` and ``clk`` low before the judged conversion) and its row ``decision_time_after_idle`` at sf_hot and ff_hot. ``tests/model.test``, case ``model.startup-hand``. The controller issue.

Review of the sized comparator
------------------------------

The latch-node cut and the clock gated by the controller change the architecture, so the sized cell was reviewed once by a reviewer who had no part in it and got only the specification and the changed netlist, and was asked to break it with concrete cases. The reviewer ran about 200 schematic simulations at a candidate of the sizes (bias 5 nA and 6 nA). Its decks stayed in a scratch folder and are not in the repository, so the figures below name the review runs only where no run of the project covers the case. Row S10 was found later, in the residue sequences of the ADC, and its fix was reviewed the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - S1
     - ``clk`` high while ``en`` is low. Nothing holds the latch in reset any more, so it decides on the tail's charge. A free-running ``clk`` in the sample period cost 196 fJ instead of 90 fJ in that period at ff_hot and put the energy row over 200 fJ on the schematic (208.9 fJ at ff_hot and 0.8 of the bias). A ``clk`` stuck high through a 100 us idle drew 168 nA on average at ff_hot and left the outputs between the rails for microseconds.
     - medium
     - The port table requires ``clk`` low whenever ``en`` is low, and the controller must hold it so (``kowcompsizer:controller`` row). Two ``en``-gated pull-up pfets on the latch nodes made the cell safe against a stuck ``clk`` for 1.2 fJ to 1.9 fJ in the review runs. They were not added, because the rule is the controller's and the energy row is already over its limit.
     - Sign-off run: the dynamic bench holds ``clk`` low in every sample period. The controller issue: an assertion in its testbench.
   * - S2
     - The benches include ``design/comparator_800k/bench.param``, which in the reviewed tree still held the first cut's 5 nA, so schematic runs paired the new netlist with the old bias.
     - medium
     - The committed views are rebuilt with the record. The sign-off's ``rebuilt`` check fails whenever they differ.
     - Sign-off run, ``rebuilt``.
   * - S3
     - The energy margin on the schematic (7.8 fJ at ff_hot) cannot take the wiring of the extraction.
     - medium
     - Confirmed after extraction: the sized cell draws up to 221 fJ at ff_hot. The row stays open with three recorded attempts in ``doc/energy.md``.
     - Sign-off run, energy row.
   * - S4
     - The held-low latch node rests at 0.25 V to 0.35 V, so the buffer nfet under it conducts through the hold (10.3 nA, 6.8 fJ per decision at sf_hot).
     - low
     - The model's buffer branch already counts this current until ``clk`` falls (``settling`` in ``lib/kowcompsizer/model.tcl``).
     - ``make energy-study``: buffers within 10 % of the meter at ff_hot.
   * - S5
     - A 3 ns low glitch on ``clk`` 300 ns into evaluate flips the held decision at ff_hot, fs_hot and tt (the first cut flipped on 1 ns).
     - low
     - The port table requires ``clk`` to come glitch-free from a flop or a clock-gating cell.
     - The controller issue.
   * - S6
     - The winning output leaves 0.9 vdd 2.6 ns after ``clk`` falls at ff_hot (2.7 ns at fs_hot), against 3.3 ns in the first cut.
     - low
     - The port table gives 2.0 ns as the output's hold after ``clk`` falls, for the controller's capture path, because the review of row S10 found 2.05 ns at ff_cold with a 0.7 V common mode.
     - The controller issue.
   * - S7
     - 1 fF on ``dip`` alone gives 0.94 mV of offset at tt and 1.16 mV at ff_hot, and the 0.1 fF rule covered only ``lp`` and ``ln``.
     - low
     - The extracted ``dip`` and ``din`` are held to the same 0.1 fF as ``lp`` and ``ln``.
     - The wiring of ``dip`` and ``din`` from the sign-off's extracted netlist, in ``doc/sizing.md``.
   * - S8
     - The offset bench's 5 ns step limit read -0.148 mV at ff_hot without mismatch on the schematic, where 2 ns read -0.047 mV.
     - low
     - On the extracted sized cell the bench reads -0.047 mV at ff_hot with 5 ns, the same as the 2 ns schematic figure. The bench's last step is 0.05 mV, so that is its resolution.
     - ``signoff sim ... offset --samples 0`` on the extracted cell at every corner (``doc/sizing.md``).
   * - S9
     - The dynamic bench stops on "Timestep too small" with 10 ns ``clk`` edges, where a ``clk`` fall meets the breakpoints of ``vid`` and ``en``.
     - low
     - None. The bench runs with 2 ns edges, and 10 ns and 20 ns edges changed the decision time by 0.6 ns to 3.4 ns and the energy not at all in the review runs.
     - None in the repository.
   * - S10
     - After a large decision, the next half-LSB residue of the other sign was decided wrongly: the latch nfets alone left the integration nodes 350 mV apart.
     - high
     - The equaliser, a pfet on ``clk``, joins them through reset.
     - Sign-off run, ``residue_decisions``.

The reviewer found sound: the hold of the decision until ``clk`` falls at ff_hot, fs_hot and sf_hot (winner at or above 1.245 V, loser at or below 32 uV), the powered-down current at every corner (0.017 nA to 3.31 nA), the offset without mismatch (under 0.2 uV from a 3 uV search at every corner), 0.1 fF on one latch node (56 uV to 100 uV, 0.5 fF gave up to 488 uV), the first decision after one period and after 98.75 us idle at ff_hot, sf_hot and ss_cold, inputs down to 1 nV, 10 ns and 20 ns ``clk`` edges, and kickback unchanged from the first cut (9.9 mV to 11.9 mV onto 500 fF, against the 1 mV stretch row).

Review of the ranking, the offset check and the simulation budget
-----------------------------------------------------------------

After the sizer landed, the sized cell missed the energy row while a recorded attempt with the 32 um2 pair met every limit, and the prediction check failed on the offset against the sign-off's low 40-sample draw. The plan changed in the sizer's ranking, the prediction check's own Monte Carlo, the solver of the benches and the budget, and one reviewer who had no part in the changes read it and checked it by hand calculation. Rows T2 and T4 concern the S-curve bench of a later issue and are not entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - T1
     - The limit step was pass or fail, so when no candidate passed it the target step decided alone, and it returned a 204 fJ, 140 ns candidate over a 190 fJ, 200 ns one that kept every limit.
     - high
     - Step 1 of the ranking is graded: the largest ratio over every figure, corner and bias point of the figure with its allowance to its limit, counted as 1 at or below 1. Candidates that keep every limit tie there and go on to the targets and then to the energy at tt. When none keeps them, the closest wins and the sizer names the rows that bind (``doc/sizing.md``).
     - ``tests/size.test``: ``size.rank-energy-limit-first`` and ``size.rank-energy-limit-second`` (the two candidates in both orders, the 190 fJ one wins), ``size.rank-energy-limit-allowed`` (the same with the model's allowances, where both break the limit and the closer wins), ``size.rank-none-kept`` (no candidate keeps every limit, the closest wins and its binding rows are named), ``size.rank-limits-before-targets`` and ``size.rank-targets-after-limits``.
   * - T3
     - The CPU budget left out the loading of the models in each process and a second sizer run, and came to 93 min to 113 min of CPU, over 60 min on two cores.
     - high
     - Every budget figure is a whole process as ``/usr/bin/time`` measured it. The wrong-L fault runs only the device part of the check. The energy-offset curve comes from candidates the search has already refined, and the search is bounded by a count of candidates (240).
     - Whole CI runs pinned to two cores before and after the solver change, in ``doc/ci_budget.md``.
   * - T5
     - Only the offset-sigma row had an allowance for the spread of its 40-sample estimate. At the 1.47 mV cap the total-offset row's 99.9 % point is 6.38 mV, and noise let up to 333 uV fails a fresh draw at one of nine corners 3.1 % of the time.
     - medium
     - The limit step holds the offset sigma with its model allowance, sigma', under 2.0 mV / 1.36, and systematic + 3 x 1.36 sigma' + 3.09 sigma' / sqrt(40) inside 6.0 mV, with 1.36 and 3.09 computed from the limits file's 40 samples at 99.9 %. The model has no noise row yet, so the noise allowance comes with the noise method.
     - ``tests/size.test``: ``size.offset-sigma-allowance`` and ``size.offset-total-allowance`` (just inside and just past each bound), ``size.pair-floor``. ``tests/stats.test``: ``stats.sigma-spread`` (1.3592 against chi-square(39) = 72.055 at 99.9 %) and the normal quantile 3.0902.
