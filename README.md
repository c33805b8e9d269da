# prism-biquad

prism-biquad is a second-order, 1 MHz Butterworth current-mode low-pass filter for the current-output sensor channel of an automotive sensor-interface chip, in SKY130. It takes a sensor current biased at 10 uA with up to 5 uA peak of signal at `iin` and delivers the filtered current at `iout` into the diode-connected nMOS input of the next stage. Two Type-II lossless current-mirror integrators on g5v0d10v5 devices are closed into a biquad by negative current feedback, and a constant-gm bias with a 4-bit resistor trim sets the cutoff. It runs from 2.97 to 3.63 V and from -40 to 125 C.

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

Every figure below comes from the schematic (transistors, junction areas and 20 fF estimated wire loads, no layout yet), from the run `signoff run signoff/prism_biquad.toml` that `make test` starts. The worst value over the three corners (tt; slow_cold = ss, 2.97 V, -40 C, res and cap high; fast_hot = ff, 3.63 V, 125 C, res and cap low) and over the supply and temperature ends that each row names is given.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| f0 after trim, 27 C | +/-4 % | 2.81 % | fast_hot, code 11 | met |
| f0 drift with the code held | +/-15 % | -13.7 % | slow_cold, 125 C, 2.97 V | met |
| DC gain | +/-0.8 dB | -0.57 dB | fast_hot, 125 C, 2.97 V | met |
| DC gain over 30 mismatch samples | +/-0.8 dB | -0.50 dB | tt | met |
| peaking | 1.0 dB | 0.33 dB | fast_hot | met |
| peaking over 30 mismatch samples | 1.0 dB | 0.32 dB | tt | met |
| output offset sigma, untrimmed | 300 nA | 229 nA | tt, 30 samples | met |
| THD, 5 uA peak, 100 kHz | -36 dB | -41.7 dB | slow_cold | met |
| supply current | 300 uA | 175 uA | tt | met |
| tone gain, whole filter, tt | +/-0.8 dB | -0.32 dB | tt | met |
| tone gain, whole filter, supply and temperature ends | +/-0.8 dB | -0.55 dB | fast_hot, 125 C, 2.97 V | met |
| settling to 1 % of a 1 uA step | 3 us | 1.34 us | slow_cold | met |
| start-up, reference after the ramp | 95 to 105 % | 100 % | every corner | met |
| model f0 against transistors | +/-3 % | not measured | | open, the model is not built yet |
| output noise, 1 kHz to 10 MHz (stretch) | 12 nA | 13.0 nA | tt | missed, stretch |

The project holds its trim ladder and the trimmed part to rows of its own. The trimmed rows take the code picked at 27 C and 3.3 V at each corner and run the part at that corner's supply and temperature ends.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| f0 at code 0 over the default code | at least 1.30 | 1.339 | slow_cold | met |
| f0 at code 15 over the default code | at most 0.70 | 0.659 | slow_cold | met |
| largest f0 step between adjacent codes | 6 % | 7.22 % | fast_hot, codes 14 to 15 | missed, open |
| DC gain at the picked code | +/-0.8 dB | -0.62 dB | slow_cold, 125 C, 2.97 V | met |
| peaking at the picked code | 1.0 dB | 0.60 dB | fast_hot, -40 C, 3.63 V | met |
| tone gain at the picked code | +/-0.8 dB | -0.61 dB | slow_cold, 125 C, 2.97 V | met |
| THD at the picked code | -36 dB | -42.9 dB | fast_hot, -40 C, 2.97 V | met |
| settling at the picked code | 3 us | 1.43 us | fast_hot, -40 C, 3.63 V | met |
| headroom (vds - vdsat) at the picked code | at least 0.15 V | 0.60 V | slow_cold, 125 C, 2.97 V | met |
| headroom at the default code | at least 0.15 V | 0.72 V | fast_hot | met |

The output DC current also carries a systematic error, because every mirror copy sits at a larger Vds than its diode. It is +0.78 uA at tt (the dc bench at tt, schematic), +0.34 uA at slow_cold on 2.97 V and near zero at fast_hot on 2.97 V (the dc bench run by hand at those points). The specification bounds only the mismatch sigma.

![ac response at tt](doc/plots/ac_tt.png)

![load current for the 100 kHz tone at tt](doc/plots/tran_tt.png)

Both plots are written by `benches/plot_main.py` from the tt runs of `make main` (schematic).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints.

## Set-up and use

You need ngspice 45, the SKY130A PDK under `$PDK_ROOT`, `signoff`, GNU make and Python 3 with numpy. On a fresh machine these two commands do all the set-up.

Run the main job (the whole filter at tt, printing its figures and writing the two plots):

```
python3 -m pip install scipy pytest matplotlib && make main
```

Pass the tests (pytest of the measurement code, then `signoff run` on each configuration in `signoff/`, then the pending list):

```
python3 -m pip install scipy pytest matplotlib && make test
```

`.ci/run` installs the same packages and calls `make test`. To run one bench at one corner while you work, use `make BENCH CORNER=...`, for example `make step CORNER=slow_cold`. The benches are `ac`, `dc`, `tran`, `step`, `startup`, `trim`, `drift` and `noise`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks, their shared fixture, the trim and drift command and the measurement code |
| `signoff/` | the configuration, its copy of the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with hand-made inputs in `tests/cases/` |
| `doc/` | the design review table, design-failure notes and the plots |

The benches drive `iin` from the sensor's Norton model (10 uA and signal, 200 kohm in parallel with 1 pF, returned to the pin's operating point) and load `iout` with a diode-connected nMOS sized as the input diode. The settling band is 1 % of the step (10 nA), which is tighter than 1 % of the 11 uA final value.
