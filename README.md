# prism-biquad

prism-biquad is a second-order, 1 MHz Butterworth current-mode low-pass filter for the current-output sensor channel of an automotive sensor-interface chip, in SKY130. It takes a sensor current biased at 10 uA with up to 5 uA peak of signal at `iin` and delivers the filtered current at `iout` into the diode-connected nMOS input of the next stage. A lossy current-mirror integrator and a Type-II lossless one, both on g5v0d10v5 devices, are closed into a biquad by negative current feedback, and a constant-gm bias with a 4-bit resistor trim sets the cutoff. It runs from 2.97 to 3.63 V and from -40 to 125 C.

Every block is drawn, and the whole filter is one macro with a LEF abstract. Every row of the specification is judged with all four blocks extracted from their layouts. A Verilog-A model, whose parameters come from block runs at each corner, stands in for the filter in long system records. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
                    trim[3:0]
                       |
                 +-----------+  nbias, pbias (to every bias source)
                 | bias_cgm  |--------------------------------------+
                 +-----------+                                      |
  sensor    +--------------+  A  +-----------+  B  +--------------+  C  +-----------+  iout
  --------->| input_buffer |---->| int_lossy |---->| int_lossless |---->| out_adder |------> next stage
  iin       +--------------+  ^  +-----------+     +--------------+     +-----------+        (nMOS diode)
                              |         C1               C2 (+feedback)       |
                              +-------------------------------------------- fb (2x pMOS copy)
                                   biquad core = int_lossy + int_lossless
```

| block | ports | contents |
|---|---|---|
| `bias_cgm` | vdd vss trim0 trim1 trim2 trim3 nbias pbias iref_p iref_n | nMOS beta multiplier (K = 4) on a res_high_po conductance ladder, start-up branch, the nbias and pbias diode masters built from the N_A and P_B units, and one P_B and one N_A unit copy of the reference for the pins `iref_p` and `iref_n` |
| `input_buffer` | vss iin out | nMOS mirror 1:1 of sixteen 7.5 um gates each side, sinks the sensor current from node A |
| `int_lossy` | vdd vss in out nbias | pMOS diode at A, copy into the nMOS state diode X1 with C1, copy out, N_A sink (20 uA) |
| `int_lossless` | vdd vss in out pbias | the same pair with C2 at X2, the loss-cancelling copy of X2 into B, P_B source (20 uA) |
| `out_adder` | vdd vss in fb out pbias | pMOS diode at C (5 uA), P_C source (20 uA), copies of ratio 2 to node A and to `iout` |
| `biquad` | vdd vss in out nbias pbias | int_lossy and int_lossless, drawn as one core |
| `prism_biquad` | vdd vss iin iout trim0 trim1 trim2 trim3 iref_p iref_n | the whole filter, drawn as one macro |

The trim pins are static 3.3 V CMOS levels. Code 0 gives the highest f0 and code 15 the lowest, and the default code is 0111 (trim2, trim1 and trim0 high), the code that tt picks. The code for a part is picked at 27 C and 3.3 V from an ac sweep of the 16 codes. The adder diode carries half of the sensor bias and its copies have a ratio of 2, so most of the state current X2 tracks the bias and f0 follows the trim across the full span.

C1 is four and C2 thirty units of one 28 um cap_mim_m3_1 square (C2/C1 7.5). With the node lags at A, B and C this puts the dominant pole pair at Q near 0.707 at tt, as the model bench reports.

## Results

Every figure is stated once, in the datasheet's row table (section "Figures over the corners"), which `make datasheet` writes from the values of the last `signoff run signoff/prism_biquad.toml`. In that run every block is simulated from its drawn layout, extracted by Magic with capacitance only, and the nets between the blocks carry an estimated 20 fF each (`benches/wires.spice`). Rows of the model bench come from the Verilog-A model beside the transistor filter. The status below is that of the same run.

| row | limit | status |
|---|---|---|
| f0 after trim, 27 C, every corner (f0_trimmed) | +/-4 % | met |
| f0 drift with the code held (f0_drift) | +/-15 % | met |
| DC gain at every corner and supply and temperature end (dc_gain) | +/-0.8 dB | met |
| DC gain over 30 mismatch samples (dc_gain_mismatch) | +/-0.8 dB | met |
| peaking (peaking, peaking_mismatch) | 1.0 dB | met |
| output offset sigma, untrimmed, 30 samples (offset_sigma) | 300 nA | met |
| THD, 5 uA peak, 100 kHz (thd) | -36 dB | met |
| supply current at tt (supply_current) | 300 uA | met |
| tone gain, whole filter (function_typical, function_corners) | +/-0.8 dB | met |
| settling to 1 % of a 1 uA step (stability) | 3 us | met |
| start-up, reference after the ramp (startup) | 95 to 105 % | met |
| model f0 against transistors (model_f0) | +/-3 % | met |
| output noise, 1 kHz to 10 MHz, stretch (noise) | 12 nA | missed, stretch |

The project holds its trim ladder, the trimmed part, the step response and the loss cancellation to rows of its own.

| row | limit | status |
|---|---|---|
| f0 at code 0 and code 15 over the default code (trim_span_up, trim_span_down) | at least 1.30, at most 0.70 | met |
| largest f0 step between adjacent codes (trim_step) | 6 % | missed, out of reach after three attempts |
| DC gain, peaking, tone gain, THD and settling at the picked code, at the supply and temperature ends (trimmed_*) | as the specification's rows | met |
| headroom, vds - vdsat of every source and copy (headroom, trimmed_headroom) | at least 0.15 V | met |
| step overshoot at every corner (overshoot) | 6 % | met |
| step overshoot at the picked code, supply and temperature ends (trimmed_overshoot) | 6 % | missed at fast_hot, -40 C, out of reach after three attempts |
| residual loss e of int_lossless, and over 30 samples (loss_residue, loss_residue_mismatch) | +/-3 % | met |
| model's core fit to 2 MHz (model_core_fit) | 3 % | met |

The two rows that are missed stand in `signoff/pending` with the design notes "Trim step above 6 %" and "Overshoot at the trimmed fast_hot cold end", which give their analysis and attempts.

Each drawn block has an analog configuration of its own, whose run ends SIGNOFF PASS with zero errors in the PDK's KLayout deck and in Magic's full rules, an LVS match in netgen and one row on that block alone.

| configuration | drawn cell | row |
|---|---|---|
| `signoff/prism_biquad_core.toml` | biquad | core_peaking, the whole filter's peaking with the core extracted |
| `signoff/prism_biquad_bias.toml` | bias_cgm | bias_startup, the bias block's start-up from a supply ramp |
| `signoff/prism_biquad_buffer.toml` | input_buffer | buffer_dc_gain, the whole filter's 1 kHz gain with the buffer extracted |
| `signoff/prism_biquad_adder.toml` | out_adder | adder_dc_gain, the same with the adder extracted |
| `signoff/prism_biquad_macro.toml` | prism_biquad | macro_peaking, the whole filter's peaking with the macro extracted, and the LEF check |

The output DC current also carries a systematic error, because every mirror copy sits at a larger Vds than its diode. `make offset`, which CI runs, prints it from the dc bench's nominal sample at each corner and both supply ends with every block extracted, and the datasheet's section "DC output" gives it. The specification bounds only the mismatch sigma.

![ac response at tt](doc/plots/ac_tt.png)

![load current for the 100 kHz tone at tt](doc/plots/tran_tt.png)

Both plots are written by `benches/plot_main.py` from the tt runs of `make main` (every block extracted).

## Fourth-order mode

`prism_biquad4` (`cells/prism_biquad4.spice`) builds a fourth-order low-pass around the unchanged macro. Its pin `order4` selects second order (low) or fourth order (high), and `fc2_1`, `fc2_0` set the second section's cutoff to 1.00, 0.71, 0.50 or 0.35 times the first section's f0. Series pMOS switches steer the macro's output either to `iout` or into section 2, which repeats the integrator pair, the adder (at a ratio of 4) and the loss cancellation, with bias lines fed from the macro's `iref_p` and `iref_n` and capacitor units switched at their bottom plates. In second order section 2's states are clamped to vss and it carries no signal current. Section 2, its bias, the mode control and the steering switches are schematics, one block a file in `cells/`, and the capacitor arrays are written by `cells/section2_capacitors.py` from its count table.

`signoff/prism_biquad4.toml` runs the cascade with the macro's four blocks extracted and holds it to rows of the project's own at the three corners: the cutoff ratio and section 2's Q at every code, the cascade's gain, peaking (also over 30 mismatch samples), THD and stop band, the supply in both modes, the output's voltage range, the mode change in both directions while running, start-up in fourth order, and the cascade model's f0 against the transistors'. Every row is met, and the datasheet's section "Fourth-order mode" gives the table, the ac curves at the four codes, the printed offset and noise, and the integration notes. In fourth order the supply lies above the second-order limit, and so does the offset sigma.

`model/prism_biquad4.va` models the cascade from block runs of both sections, and `make cards` writes its fitted parameters at the three corners into `model/cards/`, so that a system simulation needs only ngspice and the compiled model.

To run one cascade bench at one corner, use `make BENCH CORNER=...` with `cascade_ac`, `cascade_tone`, `cascade_dc`, `mode_change`, `cascade_startup` or `cascade_iout_range`, for example `make mode_change CORNER=slow_cold`.

## Layout

Each block is drawn by a short klayout.db script in `layout/` into `build/gds/CELL.gds` (`make layout`), from the unit devices of `layout/units.py`: the two-gate nMOS and pMOS units (source, gate, drain, gate, source), the tap strip and ring, the MIM unit and one straight res_high_po strip. Every mirror device is built from equal two-gate units with its source on the rail, each diode is interleaved with its copies about a common centroid, and every row ends in a dummy unit wholly on its rail. Thick oxide covers every device, and vss is the only substrate tie.

| block | script | drawn as |
|---|---|---|
| biquad | `layout/biquad.py` | ABBA rows for the mirror pairs, ABCCBA for the int_lossless diode, loss-cancelling and output copies, N_A and P_B as rows of their units, and C1 and C2 in an 8 by 8 MIM array above the transistors, with C1 the 2 by 2 square at its centre, C2 around it and dummy units with both plates on vss at its edge |
| bias_cgm | `layout/bias_cgm.py` | the master row and the K row from the N_A unit (the K row on `ref` as its common source, with its dummies on `ref`), the PU mirror and the `iref_p` copy from the P_B unit, the `iref_n` copy in the master row, and the trim ladder of 16 straight strips with each branch symmetric about the centre, a dummy strip at each end and the series joins on metal 1 |
| input_buffer | `layout/input_buffer.py` | diode and copy, eight units each, in four rows alternating ABBA and BAAB about one common centroid |
| out_adder | `layout/out_adder.py` | diode, feedback and output copies interleaved 1:2:2 about the diode, P_C as a row of P_B units, in its own n-well |
| prism_biquad | `layout/prism_biquad.py` | the four blocks placed and joined by straight straps on metal 1 to 3, a vdd and a vss ring of metal 4 (metal 3 under the sides), each ring the whole of its supply pin in the LEF, nothing over the MIM array but its own leads, the other ports labelled at the macro's edge |

Magic writes the macro's LEF abstract `build/lef/prism_biquad.lef` (`make lef`, script `layout/lef.tcl`), and `layout/plot_layout.py` writes the picture below from the macro's GDS (`make layout-plot`). Neither GDS nor LEF is committed.

![layout of the prism_biquad macro](doc/plots/layout.png)

## Model

`model/prism_biquad.va` is a Verilog-A model of the whole filter, compiled by OpenVAF into `build/model/prism_biquad.osdi` (`make model`) and loaded by the configuration's `[spice] osdi` key. Its two states integrate with `ddt` on C1 and C2, each state diode follows its square law about its DC current, nodes A, B and C are first-order lags, and the pins present the input diode and the output copy, so the input and load poles form against the bench's sensor and load. The model bench (`benches/model.py model`) picks the code at 27 C and 3.3 V as the trim bench does, then characterises the flat core at its ports (held by a proportional current feedback of gain 0.2), the input buffer, the adder, one MIM unit and one bias resistor unit at the corner, fits them (`model/model_fit.py`), and runs the model beside the transistor filter. Nothing is fitted to the whole filter. The datasheet's section "Model" gives its figures at each corner, `make budget` splits the model's f0 and Q errors into R, C, mirror, bias-share and loss terms, and `make system` runs the linearity, a long spectrum and a 1 ms sensor record on the model (page "System records on the model", `doc/system.rst`).

## Planted faults

Six faults are planted in copies of the project by `signoff run`, each a patch in `tests/faults/` whose first lines say that it is a deliberate test bug.

| fault | listed in | slip | caught by |
|---|---|---|---|
| startup_pullup_gates_vdd | `signoff/prism_biquad.toml` | the gates of the start-up pull-up stack tied to vdd instead of vss, in the schematic and the layout alike | row startup, at every corner |
| layout_c1_extra_unit | `signoff/prism_biquad_core.toml` | a fifth unit typed into C1's square in the core's layout script | LVS of the drawn core |
| ladder_join_wrong_strip | `signoff/prism_biquad_bias.toml` | one series join of the trim ladder drawn on the wrong strip | LVS of the drawn bias |
| loss_copy_half | `signoff/prism_biquad.toml` | the loss-cancelling copy of int_lossless sized as half its diode, in the schematic and the layout alike | row loss_residue, at every corner |
| model_node_c_lag_missing | `signoff/prism_biquad.toml` | the node-C lag left out of the Verilog-A model | row model_f0 |
| section2_x2_clamp_on_b | `signoff/prism_biquad4.toml` | section 2's X2 clamp typed onto node B instead of X2 | row mode2_supply, at tt |

There is no logic in this design, so the specification's logic rows and logic fault do not apply, and signoff's logic, liberty, arcs and reference checks report not applicable.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints.

## Set-up and use

You need ngspice 45, Magic, netgen, OpenVAF (`openvaf`), the SKY130A PDK under `$PDK_ROOT`, `signoff`, GNU make, Python 3 with numpy, and a Python with the klayout module, named by `$PYTHON_EXE` (`.ci/run` installs klayout from PyPI when that Python has none). On a fresh machine these two commands do all the set-up.

Run the main job (the whole filter at tt with every block extracted, printing its figures and writing the two plots):

```
python3 -m pip install scipy pytest matplotlib && make main
```

Pass the tests (pytest of the measurement code, the drawn blocks, the macro and its LEF, the model, then `signoff run` on each configuration in `signoff/`, the pending list, the systematic offset, and the cascade's offset sigma and noise, which have no row):

```
python3 -m pip install scipy pytest matplotlib && make test
```

`.ci/run` installs the same packages, runs the main command and then the test command, and prints its wall time. To run one bench at one corner while you work, use `make BENCH CORNER=...`, for example `make step CORNER=slow_cold`. The benches are `ac`, `dc`, `tran`, `step`, `startup`, `trim`, `drift`, `noise` and `iref`, and `signoff sim signoff/prism_biquad.toml model` (or `core`) runs the model bench.

These targets run outside CI and write the pages that hold their figures:

| target | what it runs | page |
|---|---|---|
| `make datasheet` | the model bench, the error budget, the ac, trim, drift, tran, step and noise benches, then the plots and the row table from the last `signoff run signoff/prism_biquad.toml` (run `make test` first, or name another run's `values.csv` with `DATASHEET_VALUES=...`) | `doc/datasheet.rst`, `doc/plots/` |
| `make budget` | the model bench and the error budget | `doc/datasheet.rst`, section "Error budget" |
| `make system` | the model fitted at the three corners, and the system records at tt | `doc/system.rst` |
| `make crossings` | the shortest bench of each block at the crossings of the corners; it exits non-zero when a figure is missed or a bench fails | `doc/crossings.rst` |
| `make layout-plot` | the picture of the macro | `doc/plots/layout.png` |
| `make datasheet-cascade` | the cascade's ac bench at tt, its plot, and its row table from the last `signoff run signoff/prism_biquad4.toml` (also part of `make datasheet`) | `doc/datasheet.rst`, section "Fourth-order mode", `doc/plots/cascade_ac.png` |
| `make cards` | the cascade model bench at the three corners, then the model cards | `model/cards/` |
| `make cascade-offset` | the cascade ac bench's 30 mismatch samples at tt, fc2 code 0, and the offset sigma of both modes | printed |

`signoff sim` exits 1 on any missed row, trim_step and trimmed_overshoot among them, so `make datasheet` does not stop on it, but the plot script fails on a run that is missing or garbled.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the generator of section 2's capacitor arrays |
| `layout/` | the unit devices, one klayout.db script a block and one for the macro, the LEF script and the picture script |
| `model/` | the Verilog-A models of the filter and of the cascade, their fit, the model cards, the error budget and the system records |
| `benches/` | ngspice decks, their shared fixture and wire loads, the trim, drift and model commands, the crossings and the measurement code |
| `signoff/` | the configurations of the whole filter, of each drawn block, of the macro and of the fourth-order cascade, their copies of the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with hand-made inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the crossings, the system records, design-failure notes, the plots and, in `doc/scripts/`, the datasheet's plot and table scripts |

The benches drive `iin` from the sensor's Norton model (10 uA and signal, 200 kohm in parallel with 1 pF, returned to the pin's operating point) and load `iout` with a diode-connected nMOS of w 30 and l 5, which stands for the next stage. The settling band is 1 % of the step (10 nA), which is tighter than 1 % of the 11 uA final value.
