# prism-biquad

prism-biquad is a second-order, 1 MHz Butterworth current-mode low-pass filter for the current-output sensor channel of an automotive sensor-interface chip, in SKY130. It takes a sensor current biased at 10 uA with up to 5 uA peak of signal at `iin` and delivers the filtered current at `iout` into the diode-connected nMOS input of the next stage. Two Type-II lossless current-mirror integrators on g5v0d10v5 devices are closed into a biquad by negative current feedback, and a constant-gm bias with a 4-bit resistor trim sets the cutoff. The biquad core is drawn, and every row is judged with it extracted. A Verilog-A model, whose parameters come from block runs at each corner, stands in for the filter in long system records. It runs from 2.97 to 3.63 V and from -40 to 125 C. The datasheet is `doc/datasheet.rst`.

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
| `bias_cgm` | vdd vss trim0 trim1 trim2 trim3 nbias pbias | nMOS beta multiplier (K = 4) on a res_high_po conductance ladder, start-up branch, the nbias and pbias diode masters |
| `input_buffer` | vss iin out | nMOS mirror 1:1, sinks the sensor current from node A |
| `int_lossy` | vdd vss in out nbias | pMOS diode at A, copy into the nMOS state diode X1 with C1, copy out, N_A sink (20 uA) |
| `int_lossless` | vdd vss in out pbias | the same pair with C2 at X2, the loss-cancelling copy of X2 into B, P_B source (20 uA) |
| `out_adder` | vdd vss in fb out pbias | pMOS diode at C (5 uA), P_C source (20 uA), copies of ratio 2 to node A and to `iout` |
| `biquad` | vdd vss in out nbias pbias | int_lossy and int_lossless |
| `prism_biquad` | vdd vss iin iout trim0 trim1 trim2 trim3 | the whole filter |

The trim pins are static 3.3 V CMOS levels. Code 0 gives the highest f0 and code 15 the lowest, and the default code is 0111 (trim2, trim1 and trim0 high). The code for a part is picked at 27 C and 3.3 V from an ac sweep of the 16 codes. The adder diode carries half of the sensor bias and its copies have a ratio of 2, so most of the state current X2 tracks the bias and f0 follows the trim across the full span.

## Results

Every figure in the column "extracted core" comes from the run `signoff run signoff/prism_biquad.toml` that `make test` starts. In it the biquad core (both integrators with their mirrors, N_A, P_B, C1 and C2) is simulated from its drawn layout, extracted by Magic with capacitance only, and the bias, input buffer and adder are schematics (transistors, junction areas and 20 fF estimated wire loads). The column "schematic" comes from the same benches run by hand on the schematic of every block, `signoff sim signoff/prism_biquad.toml BENCH --schematic`, for comparison. The worst value over the three corners (tt; slow_cold = ss, 2.97 V, -40 C, res and cap high; fast_hot = ff, 3.63 V, 125 C, res and cap low) and over the supply and temperature ends that each row names is given. Note that signoff's own table marks every row "on the schematic", because three of the four listed blocks stay schematics, and the trim command's log names the core it simulates ("flat biquad of 139 devices and 31 capacitors, as extracted").

| row | limit | extracted core | where | schematic | status |
|---|---|---|---|---|---|
| f0 after trim, 27 C | +/-4 % | 2.73 % | fast_hot, code 11 | -1.90 % | met |
| f0 drift with the code held | +/-15 % | -12.6 % | slow_cold, 125 C, 2.97 V | -12.8 % | met |
| DC gain | +/-0.8 dB | -0.57 dB | fast_hot, 125 C, 2.97 V | -0.57 dB | met |
| DC gain over 30 mismatch samples | +/-0.8 dB | -0.47 dB | tt | -0.49 dB | met |
| peaking | 1.0 dB | 0.39 dB | fast_hot | 0.34 dB | met |
| peaking over 30 mismatch samples | 1.0 dB | 0.34 dB | tt | 0.31 dB | met |
| output offset sigma, untrimmed | 300 nA | 232 nA | tt, 30 samples | 227 nA | met |
| THD, 5 uA peak, 100 kHz | -36 dB | -41.1 dB | slow_cold | -41.4 dB | met |
| supply current | 300 uA | 174 uA | tt | 174 uA | met |
| tone gain, whole filter, tt | +/-0.8 dB | -0.33 dB | tt | -0.34 dB | met |
| tone gain, whole filter, supply and temperature ends | +/-0.8 dB | -0.54 dB | fast_hot, 125 C, 2.97 V | -0.55 dB | met |
| settling to 1 % of a 1 uA step | 3 us | 1.36 us | slow_cold | 1.32 us | met |
| start-up, reference after the ramp | 95 to 105 % | 100 % | every corner | 100 % | met |
| model f0 against transistors | +/-3 % | +0.75 % | fast_hot, code 11 | +0.74 % | met |
| output noise, 1 kHz to 10 MHz (stretch) | 12 nA | 12.8 nA | tt | 12.9 nA | missed, stretch |

The drawn core has a configuration of its own, `signoff/prism_biquad_core.toml`, whose run `signoff run signoff/prism_biquad_core.toml` (also started by `make test`) ends SIGNOFF PASS: zero errors in the PDK's KLayout deck and in Magic's full rules, an LVS match in netgen (52 devices and 6 ports), and its row core_peaking, the whole filter's peaking with the core extracted, at 0.39 dB worst (fast_hot) against 1.0 dB.

The project holds its trim ladder and the trimmed part to rows of its own. The trimmed rows take the code picked at 27 C and 3.3 V at each corner and run the part at that corner's supply and temperature ends.

| row | limit | extracted core | where | schematic | status |
|---|---|---|---|---|---|
| f0 at code 0 over the default code | at least 1.30 | 1.343 | slow_cold | 1.340 | met |
| f0 at code 15 over the default code | at most 0.70 | 0.659 | slow_cold | 0.661 | met |
| largest f0 step between adjacent codes | 6 % | 7.27 % | fast_hot, codes 14 to 15 | 7.24 % | missed, open |
| DC gain at the picked code | +/-0.8 dB | -0.61 dB | slow_cold, 125 C, 2.97 V | -0.59 dB | met |
| peaking at the picked code | 1.0 dB | 0.70 dB | fast_hot, -40 C, 3.63 V | 0.69 dB | met |
| tone gain at the picked code | +/-0.8 dB | -0.60 dB | slow_cold, 125 C, 2.97 V | -0.58 dB | met |
| THD at the picked code | -36 dB | -42.4 dB | fast_hot, -40 C, 2.97 V | -41.5 dB | met |
| settling at the picked code | 3 us | 1.48 us | fast_hot, -40 C, 3.63 V | 1.53 us | met |
| headroom (vds - vdsat) at the picked code | at least 0.15 V | 0.58 V | slow_cold, 125 C, 2.97 V | 0.66 V | met |
| headroom at the default code | at least 0.15 V | 0.73 V | fast_hot | 0.72 V | met |
| residual loss e of int_lossless, default code | +/-3 % | +0.81 % | fast_hot | +0.81 % | met |
| residual loss e over 30 mismatch samples | +/-3 % | +0.94 % | tt, sample 26 | +1.03 % | met |
| model's core fit, largest error to 2 MHz | 3 % | 1.53 % | fast_hot | 2.00 % | met |

The headroom of the core's devices is read from replicas in the benches, each one gate of a core device as drawn and held by ideal voltage copies at the voltages of that device's nets, because the extracted core is flat and its devices cannot be probed. Note that the schematic lists each core device as one wide transistor, while the layout builds it of gates of 5 to 12.4 um that the PDK's models bin apart, so part of the difference between the two columns comes from the devices' widths and not from the wiring.

At the default code the extracted core runs at 1007 kHz (tt), 876 kHz (slow_cold) and 1166 kHz (fast_hot), against 1030, 900 and 1189 kHz on the schematic (ac bench of the same two runs). The trim picks codes 7, 2 and 11.

The output DC current also carries a systematic error, because every mirror copy sits at a larger Vds than its diode. With no mismatch and at the default code it is +747 nA at tt and 3.3 V on the schematic (+632 nA with the core extracted, in the run above), and it follows the supply by 1.0 to 1.6 uA per volt. The specification bounds only the mismatch sigma.

| corner | 2.97 V | 3.63 V |
|---|---|---|
| tt | +361 nA | +1117 nA |
| slow_cold | +335 nA | +997 nA |
| fast_hot | +65 nA | +1120 nA |

These come from `make crossings` on the schematic. The design note "Systematic output offset" splits them into the copies that cause them, and "Crossings of the corners" in `doc/crossings.rst` gives the crossings of process, passives, temperature and supply, where every block works and only the trim step is missed.

![ac response at tt](doc/plots/ac_tt.png)

![load current for the 100 kHz tone at tt](doc/plots/tran_tt.png)

Both plots are written by `benches/plot_main.py` from the tt runs of `make main` (extracted core).

## Drawn core

`layout/biquad.py` draws the core with klayout.db into `build/gds/biquad.gds` (`make layout`), and `layout/plot_layout.py` writes the picture below from that GDS (`make layout-plot`). Every MOS is built from equal two-gate units (source, gate, drain, gate, source) with its source on the rail, and each diode is interleaved with its copies along one row with a common centroid (ABBA for the pairs, ABCCBA for the int_lossless diode, loss-cancelling copy and output copy), with a dummy unit wholly on the rail at each row end. The pMOS rows share one n-well tied to vdd and the nMOS rows sit on the substrate, each block in its own tap ring, and vss is the only substrate tie. C1 and C2 are 5 and 30 units of one 28 um cap_mim_m3_1 square in one 7 by 9 array, with C1 the plus at its centre, C2 around it and dummy units with both plates on vss at its edge. The array is stacked above the transistor rows, and the core measures 277 by 329 um (0.091 mm2).

![layout of the biquad core](doc/plots/layout.png)

## Model

`model/prism_biquad.va` is a Verilog-A model of the whole filter, compiled by OpenVAF into `build/model/prism_biquad.osdi` (`make model`) and loaded by the configuration's `[spice] osdi` key. Its two states integrate with `ddt` on C1 and C2, each state diode follows its square law about its DC current, nodes A, B and C are first-order lags, and the pins present the input diode and the output copy, so the input and load poles form against the bench's sensor and load. The model bench (`benches/model.py model`) picks the code at 27 C and 3.3 V as the trim bench does, then characterises the flat core at its ports (held by a proportional current feedback of gain 0.2), the input buffer, the adder, one MIM unit and one bias resistor unit at the corner, fits them (`benches/model_fit.py`), and runs the model beside the transistor filter. Nothing is fitted to the whole filter.

| corner | code | model f0 | transistor f0 | error | model Q | model THD | transistor THD | e |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 1013.7 kHz | 1007.4 kHz | +0.63 % | 0.829 | -44.3 dB | -43.9 dB | +0.53 % |
| slow_cold | 2 | 1077.7 kHz | 1071.8 kHz | +0.55 % | 0.808 | -45.0 dB | -44.5 dB | +0.95 % |
| fast_hot | 11 | 930.3 kHz | 923.4 kHz | +0.75 % | 0.842 | -43.4 dB | -43.0 dB | +0.24 % |

These come from the full run with the core extracted. Q is that of the dominant pole pair of the model's loop with its node lags, and THD that of the 5 uA, 100 kHz tone at the picked code. `make budget` splits the model's f0 and Q errors into R, C, mirror, bias-share and loss terms, and `make system` runs the linearity, a long spectrum and a 1 ms sensor record on the model (page "System records on the model", `doc/system.rst`). The datasheet gives both.

## Planted faults

Four faults are planted in copies of the project by `signoff run`, each a patch in `tests/faults/` whose first lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| startup_injector_drain | the start-up injector's drain on ref instead of pbias | row startup, at every corner |
| layout_c1_extra_unit | a sixth unit typed into C1's plus shape in the layout script | LVS of the drawn core |
| loss_copy_half | the loss-cancelling copy of int_lossless sized as half its diode, in the schematic and the layout alike | row loss_residue, e near 50 % at every corner |
| model_node_c_lag_missing | the node-C lag left out of the Verilog-A model | row model_f0, -6.4 to -7.0 % |

There is no logic in this design, so the specification's logic rows and logic fault do not apply, and signoff's logic, liberty, arcs and reference checks report not applicable.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints.

## Set-up and use

You need ngspice 45, Magic, netgen, OpenVAF (`openvaf`), the SKY130A PDK under `$PDK_ROOT`, `signoff`, GNU make, Python 3 with numpy, and a Python with the klayout module, named by `$PYTHON_EXE` (`.ci/run` installs klayout from PyPI when that Python has none). On a fresh machine these two commands do all the set-up.

Run the main job (the whole filter at tt, printing its figures and writing the two plots):

```
python3 -m pip install scipy pytest matplotlib && make main
```

Pass the tests (pytest of the measurement code, the layout of the core, then `signoff run` on each configuration in `signoff/`, then the pending list):

```
python3 -m pip install scipy pytest matplotlib && make test
```

`.ci/run` installs the same packages and calls `make test`. To run one bench at one corner while you work, use `make BENCH CORNER=...`, for example `make step CORNER=slow_cold`. The benches are `ac`, `dc`, `tran`, `step`, `startup`, `trim`, `drift` and `noise`, and `signoff sim signoff/prism_biquad.toml model` (or `core`) runs the model bench. `make crossings` runs the shortest bench of each block at the crossings of the corners, outside CI.

`make datasheet` (outside CI, about 2 minutes on 4 cores) runs the model bench and the error budget (`make budget`, which writes `doc/budget.rst`), then the ac, trim, drift, tran, step and noise benches with the core extracted, and writes the datasheet's plots in `doc/plots` and its row table `doc/datasheet_rows.rst` from the values of the last `signoff run signoff/prism_biquad.toml`, so run `make test` first (or name another run's `values.csv` with `DATASHEET_VALUES=...`). `signoff sim` exits 1 on any missed row, trim_step among them, so the target does not stop on it, but the plot script fails on a run that is missing or garbled. `make system` (outside CI, about 1 minute) fits the model at the three corners and runs the system records at tt.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | the klayout.db script of the drawn core and its picture |
| `model/` | the Verilog-A model of the filter |
| `benches/` | ngspice decks, their shared fixture, the trim, drift and model commands, the error budget, the system records, the datasheet scripts and the measurement code |
| `signoff/` | the configurations of the whole filter and of the drawn core, their copies of the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with hand-made inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the crossings, the system records, design-failure notes and the plots |

The benches drive `iin` from the sensor's Norton model (10 uA and signal, 200 kohm in parallel with 1 pF, returned to the pin's operating point) and load `iout` with a diode-connected nMOS sized as the input diode. The settling band is 1 % of the step (10 nA), which is tighter than 1 % of the 11 uA final value.
