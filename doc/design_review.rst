Design review
=============

The plan was reviewed before design by reading, and a second set of cases was read against the plan and the specification later. The trim and adder change that followed the first simulations was reviewed again by one fresh reviewer, by reading only. Each finding below has its failing case, its severity, the fix (or the reason for none) and the rows, benches and runs of this project that cover it. The figures in the columns "Failing case" and "Fix" describe the design as it stood when each entry was written. Those of entries 1 to 14 come from the schematic, before the core was drawn and resized, and later entries name the source of a figure where it matters. The column "Covered by" names the rows, benches and runs only. Their current figures are in the datasheet's row table and in the pages that the runs write.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Mirror-node poles near 10 f0 at tt (4 to 6 ns a gate at A, B, C) make the loop peak up to 1.15 dB at slow_cold and move the -3 dB frequency 10 % from 1/sqrt(t1 t2).
     - blocks model_f0, risks peaking
     - Loop designed loaded. C1 and C2 set from an ac run of the whole filter. f0 is the -3 dB frequency in every bench.
     - Rows peaking, peaking_mismatch and stability (ac and step benches at every corner, default code). Row model_f0, whose model carries the lags at A, B and C from the block runs.
   * - 2
     - At ff, res low, 125 C the N_C sink on ``iout`` leaves saturation, and at 2.97 V node A sits at N_A's Vdsat.
     - misses dc_gain and function_corners
     - N_C removed. P_C sources into the adder diode. Bias sources and pMOS mirrors at Vov at most 0.5 V at tt and default code.
     - Rows headroom and trimmed_headroom (vds - vdsat in the dc bench and the drift command at every corner and supply end), and rows dc_gain and function_corners.
   * - 3
     - Both copies of the cancellation loop sit at larger Vds than their diodes, so e is negative, and int_lossless alone has no defined bias.
     - blocks model_f0, margin risk on dc_gain
     - e expected at 0 to -2 %, gain centred with that sign. The int_lossless bench is to hold I(X2) with a DC servo.
     - Rows loss_residue and loss_residue_mismatch (core bench, which replaces the servo by a proportional hold, entry 19) and row dc_gain. The core bench found the opposite sign to the plan's (design note "Residual loss of the lossless integrator is positive").
   * - 4
     - With the start-up branch missing, the filter still passes about 9.8 uA, so an output-current row cannot see a dead bias.
     - the row proved nothing
     - The startup row reads the reference against a kicked second ramp. The other decks stop with an error when the reference node reads under 5 mV.
     - Row startup (startup bench at every corner). The planted fault that wires the injector's drain to ref must fail that row (faults check of ``signoff run``).
   * - 5
     - The trim span was sized in R, and f0 moves less than 1/R, so the fast corner could not be trimmed to 1 MHz.
     - margin risk on f0_trimmed
     - Ladder sized in f0 terms from the whole filter's f0 against the code (see the design note "Trim span short at the low-f0 end").
     - Rows f0_trimmed, trim_span_up and trim_span_down (trim bench at every corner). The trim bench's log gives the picked code at each corner.
   * - 6
     - The bias masters add about 95 nA to the offset, so a 30-sample sigma can read near 290 nA.
     - margin risk on offset_sigma
     - Masters built from the same unit devices as the sources.
     - Row offset_sigma (dc bench over 30 mismatch samples).
   * - 7
     - A trim sweep by ``alterparam`` and ``reset`` re-reads the PDK for every code, about 40 minutes of CPU.
     - CI time
     - One ngspice session a corner steps the trim-pin sources with ``alter``.
     - The trim bench's log, which times the 16 codes at each corner, and the wall time of ``make test`` in CI.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Gain, THD, peaking, headroom and settling were run at the default code only, while a slow part is used near code 0 and a fast part near code 15. The tightest headroom moves to slow process, 125 C, 2.97 V at the picked code.
     - a trimmed part could fail with every row met
     - The drift command picks the code at 27 C and 3.3 V for each corner, then runs the ac sweep, the operating point, the tone and the step at that code at the corner's supply and temperature ends.
     - Rows trimmed_dc_gain, trimmed_peaking, trimmed_gain, trimmed_thd, trimmed_stability, trimmed_headroom and trimmed_overshoot (drift command). The model bench uses the picked code too.
   * - 9
     - No figure held the trim span or the largest step between codes, so a ladder short of its span or with a wide step passed every row.
     - a mistrimmed part could pass
     - The trim bench reports f0 at codes 0 and 15 over the default code and the largest adjacent step.
     - Rows trim_span_up, trim_span_down and trim_step (trim bench). trim_step is out of reach after three recorded attempts and listed as open (design note "Trim step above 6 %").

Review of the trim and adder change
-----------------------------------

The change makes the output adder 1:2 (diode at 5 uA, P_C at 20 uA, C2 doubled), reshapes the trim as a conductance ladder and moves the default code to 0111. The DC plan and trim budget of the architecture are superseded by the README's block table and the design note "Trim span short at the low-f0 end".

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A 4-bit ladder linear in G cannot hold a 6 % step with the span at every corner. With G15 at 10 dg the estimate is 5.6 % at tt and about 6.2 % at fast_hot, with no span margin left.
     - blocks trim_step
     - None within a 4-bit ladder of this form. The row stays open with its best figure, and f0_trimmed still holds.
     - Row trim_step (trim bench), design note "Trim step above 6 %".
   * - 11
     - The adder copies have a ratio of 2, so noise injected at node C (P_C, the adder diode, the int_lossless output copy) reaches ``iout`` with k_o squared in power, about 1.5 nA rms more than a 1:1 adder by the reviewer's hand estimate.
     - margin risk on the noise stretch row
     - Kept. The 1:2 adder gives the span margin at slow_cold (1.339 against 1.307 with a 1:1 adder and a conductance ladder) and halves the tone swing in X2. The noise cost is not split further. The datasheet gives the noise density and its total.
     - Row noise (stretch), noise bench at tt, listed as open.
   * - 12
     - The dead-bias guard at 0.05 V sat about 10 mV above the live code-15 reference at -40 C, so one low code could abort the whole drift bench at a corner.
     - margin risk on every drift row
     - The guard is 5 mV in every deck and in the trim command. A dead bias reads a few nV.
     - Row f0_drift and the trimmed rows (drift bench at every corner and end).
   * - 13
     - The 5 uA adder diode drives four copy units and four P_C drains, so the node-C pole falls near 6 MHz and does not track the bias. Q rises at fast_hot.
     - margin risk on peaking
     - Kept, checked at the picked code at every corner and end.
     - Rows peaking, trimmed_peaking, overshoot and trimmed_overshoot (design note "Overshoot at the trimmed fast_hot cold end").
   * - 14
     - The architecture's DC plan, trim ladder, default code and pole figures no longer match the design.
     - cosmetic
     - The project's README and design notes carry the current plan.
     - Read, not simulated.

The reviewer also worked through the DC balance, signal range at the picked codes, THD (about -44 dB worst by hand), headroom at ss, 125 C, 2.97 V, offset (about 233 nA by hand), DC gain, drift, supply, trim decode, switch resistance and the MIM rules, and found them to hold.

Review of the first circuit and the drawn-core plan
---------------------------------------------------

The landed first circuit was read as at a design review and its benches were run at the three corners. The plan for the drawn core and the model was then read by one fresh reviewer against the specification and the landed design. Entries 15 to 17 come from the review of the circuit and 18 to 22 from the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The systematic output offset is several times the sigma limit and follows the supply, because the nMOS copies and sinks at the pMOS-diode nodes (A, B, C) and the pMOS copies into the nMOS-diode nodes (X1, X2, ``iout``) sit at a Vds that follows vdd while their diodes do not.
     - no row (the specification bounds only the sigma), seen by a user as DC error
     - None in the circuit. Reported at each corner and supply end and explained in the design note "Systematic output offset".
     - ``make offset`` in every CI run (dc bench, nominal sample, every corner and supply end), and ``make crossings`` with its terms on the schematic (page "Crossings of the corners").
   * - 16
     - The 200 kohm sensor resistance against the input diode's 1/gm takes 0.3 to 0.5 dB of the DC gain band, so the trimmed slow part at 125 C and 2.97 V reads close to -0.8 dB.
     - margin risk on dc_gain and function_corners after extraction
     - None. Raising the input diode's gm is the lever if a row moves.
     - Rows dc_gain, trimmed_dc_gain and function_corners.
   * - 17
     - Drift had 1.3 % of margin on the schematic (slow_cold, 125 C, 2.97 V).
     - margin risk on f0_drift, judged on the extracted core
     - Judged on the extracted core. A miss is mended in the circuit or the layout.
     - Row f0_drift (drift command at every corner and end), and the drift split in the datasheet's section "Error budget" (``make budget``).
   * - 18
     - The dc bench and the drift command read vds and vdsat of core devices through device probes, which are ngspice errors on the flat, renumbered extracted core, and the command decks included the schematic core beside the extracted one.
     - blocks f0_drift, offset_sigma, supply_current and every trimmed row
     - Benches see the core through its nets. Core headroom comes from replicas of the core devices held by ideal voltage copies at the voltages of their nets. The trim and drift decks include the sources, the load and ``prism_biquad.spice`` only.
     - Rows headroom and trimmed_headroom. The trim command's log names the core it simulates and whether it is extracted. pytest checks each replica's size against its cell and that no deck includes a block that its configuration lists.
   * - 19
     - int_lossless alone has a right-half-plane pole when e < 0, so no integrating servo can hold it, and the extracted core's inner nets can be probed but not driven.
     - blocks model_f0
     - The core is to be characterised at its ports with a proportional current feedback of known gain.
     - The model bench holds the core with a gain of 0.2 and fits t1, t2, e and the lag at B from its response with the feedback removed (pytest of the fit on known responses). Rows model_f0 and model_core_fit.
   * - 20
     - With t1 = C1/gm1 and t2 = C2/gm2 no parameter group of the model carries R or C alone, and the fixed sensor share of X2 falls in no group.
     - blocks the error budget
     - The model is to take C1, C2, gm1 and gm2 apart, C from the MIM units at the corner, with a bias-share term and a printed residue.
     - The budget in the datasheet's section "Error budget" (``make budget``), which gives each group's term and the residue at every corner and drift end.
   * - 21
     - Rows of one-gate fingers end on a drain, so an end dummy is not shorted and netgen reports extra devices. ABCCBA cannot be drawn with one-gate fingers.
     - blocks the core's LVS
     - Rows of two-gate units (source, gate, drain, gate, source) with the sources on the rail, so every row ends on the rail and each end dummy is wholly on it. Dummy MIM units have both plates on vss.
     - ``signoff run signoff/prism_biquad_core.toml`` (DRC in both decks and LVS). Its planted layout fault layout_c1_extra_unit, an extra C1 unit, must fail LVS.
   * - 22
     - A linear model shows no distortion, so the linearity records sent to the model would be false.
     - a false record
     - Each state diode is to follow its square law in the model, with the model's THD printed beside the tran bench's.
     - The model bench, which prints the model's THD of the 5 uA, 100 kHz tone beside the transistor filter's at every corner.

Review of the drawn core and the resizing
-----------------------------------------

The drawn core, the MIM units, the resizing for the offset sigma and the benches that see the core through its nets were read by one fresh reviewer, by reading only. The reviewer found no fault that blocks a row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The headroom replicas had the schematic's widths (10 to 49.5 um), while the extracted core is built of single gates of 5 to 12.375 um. The PDK bins its g5v0d10v5 models by width and scales each device's corner threshold shift with 1/w, so a replica read a device that the core does not contain (about 0.7 mV of threshold at ss, by hand).
     - a weak check
     - Each replica is one gate of its core device as drawn.
     - pytest checks that each replica's size is a gate of the layout script's rows and a whole part of its cell's device. Rows headroom and trimmed_headroom.
   * - 24
     - With the core's wire loads removed for LVS, the crossings ran on a schematic core with no load on B, X1 or X2, where the extraction shows about 113 fF on B alone, so their peaking read low (0.34 dB on the schematic against 0.39 dB extracted at fast_hot).
     - a weak check on the crossings record
     - ``make crossings`` runs its bias, ac, dc and trim benches with the core extracted. Only the systematic offset and its terms stay on the schematic, because the term deck probes core devices and a DC current does not see wire capacitance.
     - ``make crossings``, page "Crossings of the corners".

Review of the model and its bench
---------------------------------

The Verilog-A model, the model bench, its fits and the error budget were read by one fresh reviewer, by reading and with Python on the runs' data files. No finding blocks a row. Figures marked "hand run" come from ``signoff sim signoff/prism_biquad.toml model`` or ``core``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Node C carries a pole-zero pair from the coupling of the P_C drains into the adder bench's bias line (its capacitance reads 0.78 pF at 10 kHz and 0.54 pF at 1 MHz), which the one-pole fit of k_f folds into one lag. The reviewer's rebuild of the filter from the unfitted block responses (schematic run) lands within 0.3 % of the transistor f0, so the fit causes most of the model's f0 error.
     - margin risk on model_f0
     - Bias lines copied ideally from the in-circuit filter were tried and moved the model's f0 error at tt from +0.63 % to +1.79 % (hand runs, fit band to 2 MHz), because the filter's own bias line does couple. Each bench keeps its own bias cell. The pair stays folded into one lag, listed in the datasheet's "What is not covered".
     - Row model_f0.
   * - 26
     - The core fit depends on its band. Taking fmax from 0.3 to 3 MHz moved the model's f0 by 1.5 %, and the fit's worst error (3.3 % at a 3 MHz band edge) had no limit.
     - margin risk on model_f0
     - The fit ends at 2 MHz, and the project row model_core_fit holds its worst error to 3 %. With the band ending at 1, 2 or 3 MHz the model's f0 at tt read 1009.8, 1013.7 and 1015.9 kHz against 1007.4 kHz on transistors (refits of the tt data of the full run at the time).
     - Rows model_core_fit and model_f0.
   * - 27
     - In the mismatch run the bench's core and the in-circuit filter are separate samples, so the proportional feedback holds I(X2) only within -5 to +8 % of the in-circuit filter's current, and the row reads a core of its own rather than the filter's.
     - weak check
     - None. e moves by about 0.016 % for each % of I(X2) (reviewer's regression), under 0.2 % over that range. The core bench prints the hold beside e.
     - Row loss_residue_mismatch (core bench over 30 mismatch samples).
   * - 28
     - The planted loss fault takes e to about 50 %, so it shows that the row catches a gross slip and not that it resolves e near 3 %. A circuit fault moves the model and the transistors together, so model_f0 cannot catch one.
     - weak check
     - The fault stays, because one unit of a two-unit copy is the smallest slip that the layout's unit rows allow. The fit's resolution is held by pytest on known responses (e to 1e-6). A second planted fault leaves the node-C lag out of the model and is aimed at model_f0.
     - Faults check of ``signoff run``: loss_copy_half must fail loss_residue, and model_node_c_lag_missing must fail model_f0. pytest of the core fit on known responses.
   * - 29
     - The drift budget split only each corner's own end, so the worst drift row (slow_cold, 125 C, 2.97 V) was never split.
     - weak check
     - The model bench characterises the four supply and temperature ends at each corner, and the budget splits all twelve.
     - The drift split of ``make budget`` in the datasheet's section "Error budget", read beside row f0_drift.
   * - 30
     - The residue was the total less the sum of percentage terms, which is mostly product arithmetic. i1 comes from a DC balance that uses the small-signal e. The loss-residue note claimed a sign at every code.
     - cosmetic
     - Terms are 100 ln ratios, so they add and the residue holds only the interaction. i1 is left as it is, because it sets only the square law of X1 (about 0.6 %). The note now gives the codes at which e was measured.
     - pytest of the budget's split, and the column "residue" of the budget that ``make budget`` writes.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landed drawn core, model and datasheet were read as at a design review, CI was rerun on a clean clone, the main command and the documents' make targets were run on a fresh clone with an empty HOME, and the tran, step and start-up decks were rerun at slow_cold with every core device probed. The plans for the whole macro and for the fourth-order mode were then read by one fresh reviewer. Entries 31 to 36 come from the review of the landed design, entry 37 from the review of the macro plan, and entries 38 to 41 from the review of the fourth-order plan, which was not built then.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The nbias master and the K devices were single gates of w 10, across the PDK's nMOS bin edge from the drawn N_A gates of w 5, and the pbias master and P_C were w 24 gates against the drawn P_B gates of w 12, so the drawn sources did not copy their masters and the systematic offset with the core extracted differed from the published schematic figure.
     - a published figure untrue, the offset budget's matching fix not held in the layout
     - The nbias master and the K devices are built from the N_A unit, and the pbias master, the PU mirror and P_C from the P_B unit, in the schematic and in the drawn bias and adder. The systematic offset is printed from the blocks' extraction at each corner and supply end.
     - ``make offset`` in every CI run (dc bench, nominal sample, every block extracted), and the datasheet's section "DC output". LVS of the bias and adder configurations.
   * - 32
     - The loop was tuned to Q near 0.83, so the step overshot 9 to 10 % against the 4.3 % of a Butterworth pair, and the peaking row's margin went to it.
     - the response is not the specified Butterworth
     - C1 four units and C2 thirty (C2/C1 7.5), the adder mirror shortened to l 4 so that its lag on node C is smaller, which puts the model's dominant pair at Q 0.72 at tt. Project rows overshoot and trimmed_overshoot hold the step at every corner and at the trimmed supply and temperature ends.
     - Rows overshoot and trimmed_overshoot, and the model bench's Q (full run). trimmed_overshoot is not met at fast_hot, -40 C: the fixed sensor share of X2 lifts Q where the trimmed bias current is lowest, and any share small enough to hold it pushes f0_drift past 15 % (design note "Overshoot at the trimmed fast_hot cold end", three recorded attempts).
   * - 33
     - ``make main`` and every bench target failed on a fresh clone, because the configuration loads the compiled model and those targets built only the layout.
     - the README's first command failed for every new user
     - The main and bench targets depend on the model, and ``.ci/run`` runs the README's main command on its clean checkout before the test command.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 34
     - Figures were copied into the README, the datasheet, the notes and this table, and went stale. The datasheet's row table and budget came in by ``include``, which a web view renders as nothing.
     - a reader could not tell which figure is current
     - The row table and the budget are generated into the datasheet itself between markers, and the README, the notes and this table name rows and runs rather than repeat their figures.
     - pytest of the table and budget writers (markers found once and in order, page left unchanged on a bad run).
   * - 35
     - ``make crossings`` exited 0 when a crossing missed a figure or a bench failed.
     - a long sweep's failures never showed as a failure
     - The command exits non-zero after writing its table when anything is missed or failed.
     - pytest of the crossings command on simulated runs (all met, a missed figure, a failed bench).
   * - 36
     - Two system-header test inputs included the PDK's models by an install path, and the layout picture fell back to one when ``PDK_ROOT`` was unset.
     - hygiene, a test could pass on a header that another machine cannot read
     - The test headers keep only the conditions that the code reads, and the picture script and the LEF script find the PDK through ``PDK_ROOT`` only and stop with an error without it.
     - pytest of the header reader. Read, not simulated, for the scripts.
   * - 37
     - With the adder and buffer drawn, ``benches/dc.sp`` and the drift command would probe P_C, the feedback and output copies and the input copy inside flat extracted blocks, which is an ngspice error, and the model bench found the ladder unit by one exact device name that Magic writes differently.
     - blocks offset_sigma, supply_current, f0_drift, headroom and the trimmed rows
     - One-gate replicas of those devices join the core's, no bench reads a device inside a drawn block, and the model bench takes the ladder unit under the name and size that Magic writes for the single unit (design note "Ladder resistor unit").
     - Rows headroom and trimmed_headroom, and the model bench, with every block extracted (full run). pytest checks each replica against a drawn gate of its block and the resistor probe on both netlist forms.
   * - 38
     - In second-order mode an unbiased lossless integrator of the second section would hold its own current for hundreds of microseconds through its loss-cancelling loop, and reach the output.
     - fails the second-order mode and the mode change
     - Steer with series pMOS switches, turn every source of the second section off and clamp its states to vss. The mode-change bench prints the reference and the first section's X2 beside ``iout``. As built, the second section's bias masters stay fed (entry 56).
     - Rows mode2_dc_gain, mode2_peaking, mode2_supply and mode_change (full run of ``signoff/prism_biquad4.toml``). The planted fault section2_x2_clamp_on_b, caught by row mode2_supply.
   * - 39
     - Gating the second section's sources on the first section's bias lines would share their charge and kick the first section and its reference on every toggle.
     - the first section would not stay untouched
     - The second section has its own bias lines with diode masters fed by unit copies of the reference.
     - Row mode_change and the mode-change bench's printed reference and X2 excursions (full run).
   * - 40
     - Two equal sections make the same H2 with nearly the same phase, so their harmonics add in amplitude and the cascade misses the THD limit at slow_cold.
     - misses the cascade's THD row
     - The second section runs its X2 at twice the current. Superseded by entry 53: X2 keeps the first section's current and the second section's adder has a ratio of 4.
     - Row mode4_thd at every code and corner (full run).
   * - 41
     - The second cutoff is not a count of units, because the fixed gate loads and node lags do not scale, so proportional counts miss the ratio and let Q fall at the low codes.
     - fails the ratio row at codes 2 and 3
     - Each code's counts are picked from an ac run of the second section with its real loads, and rows hold the ratio and Q at every code.
     - Rows mode4_ratio and mode4_q (full run). The picking runs in design note "Capacitor counts of section 2".

Review of the drawn blocks and the macro
----------------------------------------

The drawn bias, buffer, adder and macro, the bias masters and P_C built from the core's units, the Q retune and the shorter adder mirror, the wire-load file, the replicas and the overshoot rows were read by one fresh reviewer, by reading only, with the extracted netlists and run logs of this change and the PDK's model cards.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - Shortening the adder mirror from l 6 to l 4 cuts the area of the feedback and output copies by more than half, and their mismatch reaches the output directly. By hand the output offset sigma rises by about 16 nA, and no offset run had been made since the change.
     - margin risk on offset_sigma
     - None in the circuit. The dc bench over 30 mismatch samples was run with every block extracted.
     - Row offset_sigma (full run).
   * - 43
     - The schematics still listed N_A as w 10 gates, P_B as w 24 and the adder copies as w 5.66, in other model bins than their masters and than the drawn gates of w 5, 12 and 2.83, so every run with a block as schematic copied its master with a bin error, and LVS could not see it because it merges parallel devices.
     - weak check on every schematic run
     - N_A, P_B and the adder's diode and copies are written gate by gate as drawn.
     - pytest checks each replica against its cell's gate. The buffer, adder and core configurations, whose other blocks run as schematics.
   * - 44
     - The datasheet's row table, model table, captions and DC output section predated the retune and the drawn blocks, and the missed trimmed_overshoot row's figure stood in no committed page.
     - published figures untrue
     - ``make datasheet`` after the final full run writes the row table, with every row, and the plots. The hand-written sections name their run.
     - The datasheet's section "Figures over the corners".
   * - 45
     - The bias block's own start-up bench loaded nbias and pbias with 20 fF each, about a fifth of the gate load of the sources that they drive in the filter.
     - weak check
     - The bench loads each bias line with the gates of the sources that it drives, as units of N_A, P_B and P_C, beside the wire estimate.
     - Row bias_startup.
   * - 46
     - The LEF abstract gave vdd and vss no USE and no pin a DIRECTION, so a power-grid tool would not take the supplies as such.
     - hygiene
     - The LEF script marks vdd as power, vss as ground and every pin's direction before writing.
     - The macro configuration's LEF check (read, since it does not judge USE).
   * - 47
     - The start-up fault patched the bias schematic only, against context that had moved. The reviewer found the stale patch, and the faults check of the models configuration then showed it no longer caught, because the drawn bias and not its schematic runs there.
     - a planted fault that proved nothing
     - The start-up fault now ties the pull-up gates to vdd in the schematic and the layout alike.
     - Faults check of the models configuration (startup_pullup_gates_vdd caught by row startup).

Review of the macro landing and of the margins plan
---------------------------------------------------

Entries 48 to 51 come from the review of the landed macro, which ran ``.ci/run`` on a fresh clone with an empty HOME and the whole extracted macro at 36 trimmed supply and temperature ends. Entries 52 to 55 come from one fresh reviewer who read the plan for the margins and the integration of the macro against the rest of the plan and the landed cells, by reading only. The figures in the column "Failing case" are those of the landed macro.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The LEF gave ``vdd`` as a 1 by 3.84 um rectangle of metal 4 and ``vss`` as one side of the metal 3 ring, with metal 4 blocked over the whole macro, so a chip's power grid had nowhere to strap.
     - integration
     - Each supply's pin is its whole ring on one layer, at least 2 um wide and 100 um long, as the datasheet's section "Macro" gives.
     - The macro configuration's LEF check. The macro picture, which shows the supply pins.
   * - 49
     - f0_drift read -14.22 % at slow_cold, 125 C, 2.97 V at the picked code, 0.78 % inside its band, split into the resistor's -6.5 %, the sensor's share of X2 -4.7 % and a supply-dependent mirror term -2.8 %.
     - a binding row without margin
     - Three routes were tried on the schematic: longer nMOS state pairs, a smaller share through more X2 current, and a cascode on the X2 output copy. None reached the aim of 13.5 % within the supply, offset and headroom limits, so the circuit keeps its present share and mirrors, and the row stays met within its 15 % (design note "Drift margin", three attempts).
     - Row f0_drift (drift command, every block extracted, full run).
   * - 50
     - trimmed_dc_gain read -0.627 dB at the same end, 0.17 dB inside its band, most of it the sensor's 200 kohm dividing against the input diode's 1/gm of about 9 kohm.
     - a binding row with thin margin
     - The input diode and its copy are four times as wide at the same length, eight two-gate units of 7.5 um each, drawn common-centroid. The bench load keeps its size.
     - Rows dc_gain, dc_gain_mismatch, trimmed_dc_gain, trimmed_gain, function_typical and function_corners (full run). The buffer configuration's row buffer_dc_gain with the buffer extracted.
   * - 51
     - The README's fault table named ``startup_injector_drain``, which the drawn bias had replaced by ``startup_pullup_gates_vdd``. The noise stretch had risen from 12.80 to 13.56 nA with C1 of four units.
     - a stale published table, a stretch row further off
     - The README's table names the five faults that the configurations list, with the configuration of each. Each drift attempt prints its noise beside its drift.
     - pytest compares the README's fault table with the configurations' fault lists. The stretch row noise (full run) and the drift attempt notes.
   * - 52
     - A smaller sensor share of X2 makes the trim step at the low-conductance codes larger (about 7.2 to 8.2 % at codes 11 to 13 for a share of 0.1), so the picked code could sit 4.1 % off and miss f0_trimmed.
     - a binding row at risk
     - The share is not cut, because the share-cut attempt missed the supply aim, so the ladder keeps its size.
     - Rows f0_trimmed at the three corners and trim_step (trim command, full run).
   * - 53
     - The fourth-order budget doubled the second section's X2 at a third of its cost, since every added uA also flows in the B diode and in P_C. The cascade would draw about 430 uA against its 400 uA row.
     - the mode's supply row fails as planned
     - The mode's plan keeps the first section's X2 current in the second section and halves its swing with an adder of ratio 4. The first section's supply at tt stays at most 200 uA.
     - Row supply_current at tt for the first section (dc bench, full run). Rows mode4_supply and mode4_thd (full run of ``signoff/prism_biquad4.toml``).
   * - 54
     - Raising P_C with X2's widths doubled at the same length would take the offset sigma from 222 to about 254 nA.
     - a binding row at risk
     - The adopted circuit leaves X2's current alone. The share-cut attempt, which raised it, was not taken. The widened input mirror moves the 300-sample sigma by about 2 %, but the 30-sample row's draw reads above the 245 nA aim, which three further attempts did not reach (design note "Offset sigma aim").
     - Row offset_sigma (dc bench, 30 mismatch samples, full run). The 300-sample dc run named in the design note, outside CI.
   * - 55
     - The macro had no pin for the second section's reference, so that section would need its own beta multiplier and would track the trim only as well as two ladders match.
     - the mode's ratio row and its plan fail
     - The macro gains ``iref_p``, one P_B unit on pbias sourcing, and ``iref_n``, one N_A unit on nbias sinking, about 5 uA each at the default code, labelled at the macro's edge and carried into the LEF. Left open, each copy carries no current.
     - The iref bench, which prints each pin's current into a diode of one unit at the three corners and the filter's figures with the pins open and loaded. LVS and the LEF check of the macro configuration.

Review of the fourth-order mode as built
----------------------------------------

The fourth-order mode changed its architecture while it was built: the second section's bias masters stay fed in second order, P_C takes a filtered line of its own, X2 has a start-up branch and the adder a share copy. One fresh reviewer read the changed architecture, the new cells, benches and configuration, the capacitor-count note and the logs of one full run, by reading only and without simulating. Entries 56 to 62 come from that review, entry 63 from the trim-code runs that followed it. Figures in the column "Fix" come from ``signoff sim`` runs of the bench named, section 1 extracted and section 2 a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - The plan turned the second section's bias masters off in second order. The first circuit did so, and each toggle then kicked section 1's reference by -12 to +17 %, because the macro's reference copies left saturation and their drains coupled into pbias and nbias.
     - the first section would not stay untouched
     - Both masters and the pcbias2 master stay fed in second order, and only N_A's line is switched. This costs about 15 uA in second order (design note "Section 2 mode change kicks section 1's reference"). The reviewer found the reason sound.
     - Row mode_change and the bench's printed reference and X2 excursions. Row mode2_supply (full run).
   * - 57
     - The half-width master chain that feeds the filtered pcbias2 line is noisy, and P_C copies it sixteen times into node C, which reaches ``iout`` four times over above the second cutoff. The cascade's output noise read 26.9 nA at tt and code 0, most of it from the chain.
     - a published figure far above the plan's 15 nA
     - Eight MIM units bypass pcbias2 to vdd, which took the noise to 22.0 nA at tt (cascade_dc bench). The bypass moved the cutoff ratio by up to +4.9 %, so the capacitor counts were picked again.
     - The cascade_dc bench's printed noise at tt (full run). Rows mode4_ratio and mode4_q.
   * - 58
     - The X2 start-up branch's threshold was stated as 33 to 44 % of X2's current, which no run gave, and by the width ratios it lets go near 5 uA. Its sense pair lies in other model bins than the X2 diode and P_B.
     - a figure unverified
     - The cell comment and the design note give the width-ratio estimate and say that it was not simulated on its own. The bins stay, because only a threshold depends on them. The note records the run without the branch, 39.3 us against 11.0 us at slow_cold and fc2 code 3.
     - Row mode_change_code3 (full run).
   * - 59
     - The share gate's preset was a single nMOS with almost no overdrive at slow_cold and 2.97 V. After a change to fourth order, the share chain pulls the gate up while node C still sits near vdd, and the gate then settles through the chain's high resistance.
     - the second cutoff settles slowly after a mode change
     - A pMOS joins the preset as a transmission gate. The recharge during X2's start remains: the gate is 0.35 to 0.38 V from its settled offset 40 us after the rise at slow_cold, and the cutoff sits up to about 4 % low until it settles. The datasheet states this.
     - The mode-change bench's printed share_shift_mv (no row). Design note "Section 2 cutoff drifts against section 1 over the trim codes".
   * - 60
     - The second-order mode of ``prism_biquad4`` is not the signed-off path, because its mode switch drops about 0.49 V from the output copy's headroom, and only its gain, peaking and supply have rows.
     - a signed-off claim unproven for the cascade's second order
     - Row iout_range holds the output's voltage range in both modes at 2.97 V. The trimmed rows, drift and offset of the second order are not rerun with the switch, which the datasheet lists as not covered.
     - Rows iout_range, mode2_dc_gain (supply and temperature ends) and mode2_peaking (full run).
   * - 61
     - The start-up row reads only section 1's reference, no second-order power-up is run, and section 2's wire loads are estimates that hold about 8 % of C1 at code 0.
     - weak checks
     - None in this change. The bench's printed load current after the ramp shows section 2 running. Section 2's extraction waits for its layout, which stands in the pending list. The reviewer's case that a pin swap in ``prism_biquad4`` would pass the hand-built decks does not hold, because pytest compares both decks with the cell opened.
     - Row mode4_startup. pytest of the mode-change and start-up decks against ``prism_biquad4``.
   * - 62
     - The architecture gave C2/C1 as 8 falling toward 5.5, some 110 to 130 units, an offset sigma near 330 nA and a supply near 365 uA, against 15.3 falling to 6.75, 186 array units and 16 more on the bias filter, bypass and share lines, and the runs' figures.
     - published figures untrue
     - The architecture gives the built counts and names the runs for the rest. The datasheet's section "Fourth-order mode" gives each figure once, from the run.
     - The datasheet's cascade row table, written from the full run.
   * - 63
     - Section 2's Q rises at the low-bias trim codes, as section 1's does, to 0.81 at trim code 15 at tt, above the 0.76 that row mode4_q holds at the default code. Without the share copy the ratio drifts by 5 points between trim codes 0 and 15.
     - margin risk where a fast part is trimmed low
     - None. The share copy holds the ratio over the trim codes at this cost, and the cascade's peaking stays at most 0.30 dB. The design note "Section 2 cutoff drifts against section 1 over the trim codes" records both runs.
     - The trim-code runs of that note, outside CI.

