Design review
=============

This is the project's own table of the faults that the design review of the architecture found before design started, of the cases from the second review of the architecture, and of the review of the energy and budget changes. Each row gives the failing case, how severe it is, what was done about it, and the run or test that covers it. A row whose test belongs to a later issue says so. "Sign-off run" means ``signoff run signoff/comparator_800k.toml`` on the extracted layout, as CI runs it.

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
     - Every reset and latch pfet is 1 um long, and the integration nodes have no reset pfet. Each latch node then leaks at most 11.9 nA at fs_hot, inside a tenth of half the tail current (``doc/first_cut.md``).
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
     - The sizer issue: the gate's step and the first decision at tt, ff_hot, ss_cold and sf_cold for the chosen mirror.
   * - R2
     - No mirror change closes the energy gap, because most of the tail charge is discharge that every decision needs.
     - high
     - The latch model counts the tail charge as the swings of the switched nodes and splits its energy by supply branch. A study deck puts a 0 V meter on each branch.
     - ``make energy-study`` and ``doc/energy.md``: at tt every branch is within 20 % of its meter, at ff_hot the buffers (-21 % at 0.8 of the bias) and the latch pfets (-27 %, -31 %) are not, and the misses are listed as ``kowcompsizer:energy-branches``. The model's total against the dynamic bench at all 18 points is in ``doc/energy.md``. Branches before and after sizing come with the sizer.
   * - R3
     - The S-curve, kickback and adc benches cannot fit the CI budget at their planned decision counts on the extracted cell.
     - high
     - Budget each bench as decisions times measured CPU per decision on the extracted cell, and place the S-curve levels where they carry most information.
     - The S-curve issue: a CI run on two cores with the benches in.
   * - R4
     - The tail cut by series switches on the latch nodes saves 6 fJ but costs about 2 fJ per fF of latch-node load, and 0.5 fF of asymmetry gave 0.75 mV of offset.
     - medium
     - Not built here. The present cell keeps the NOR cut. If the sizer takes the latch-node cut, the devices sit on the axis as two half stacks of swapped order and the extracted ``lp`` and ``ln`` must differ by less than 0.1 fF.
     - The sizer issue: ``offset --samples 0`` at every corner and the extracted ``lp`` and ``ln`` capacitances.
   * - R5
     - The warm-up threshold of 1 ms let the gate droop 18 mV to 27 mV at the hot corners, and the first decision took almost twice as long.
     - medium
     - The warm-up rule now applies after any idle longer than 100 us (``doc/first_cut.md``, the ``kowcompsizer:controller`` row of ``signoff/pending``). The latch model has no start-up row yet.
     - The sizer issue: a dynamic-bench case that idles just under 100 us at sf_hot and ff_hot, and the start-up row of the model. The controller issue.
