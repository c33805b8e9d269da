* Section 2 lossless integrator, Type II
.subckt section2_lossless vdd vss in out pbias on_b fc2_0 fc2_1

* input diode at B, copy into the state node X2
* Vov near 0.47 V at 25 uA, l=7 for the offset
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=49.5 l=7 ad=14.35 as=14.35 pd=99.58 ps=99.58
XMPC x2 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=49.5 l=7 ad=14.35 as=14.35 pd=99.58 ps=99.58

* state diode with C2, Vov near 0.5 V at 25 uA, l=12 for the offset of the cancelling pair
XMND x2 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58
* C2, switched MIM units per fc2 code
* about twice section 1's C2 at code 0, because the adder ratio of 4 doubles k_f again
XC2 x2 vss fc2_0 fc2_1 section2_c2

* X2 clamp, on in second order
* The loss-cancelling loop of an unbiased lossless integrator holds its own current for
* hundreds of microseconds, so the state is clamped to vss rather than left to decay.
XMCL x2 on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X2 start-up, on until X2 carries about a third of its working current
* Out of second order X2 must charge C2 from vss past threshold, and the sensor's share
* of about 10 uA alone takes near 40 us at code 3 and slow_cold. The sense gate, a tenth of
* the X2 diode against a fifth of a P_B gate, lets go near 5 uA in X2 by the width ratios,
* well below P_C's 20 uA. The sense pair lies in other model bins than the X2 diode and P_B,
* so the threshold is only approximate, which a start-up branch can afford.
XMSS kick x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.6 l=12 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMSP kick pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=16 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMSO kick on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI inject pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSW inject kick x2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loss-cancelling copy back into B, output copy
* The copy's larger Vds over-cancels by about 0.6 %, but the output conductances at B and X2
* add about 1.1 % of loss, so the residual loss e is about +0.5 % at tt.
XMNF in x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58
XMNO out x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58

* P_B bias source, four pbias2 units at 5 uA
XMPB1A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB1B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB2A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB2B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB3A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB3B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB4A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB4B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends section2_lossless
