* Lossy integrator
.subckt int_lossy vdd vss in out nbias

* input diode at A, copy into the state node X1
* Vov near 0.45 V at 20 uA, 204 um2 for a copy mismatch sigma near 0.3 %
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=34 l=6 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMPC x1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=34 l=6 ad=9.86 as=9.86 pd=68.58 ps=68.58

* state diode with C1, copy out of B
* Vov near 0.5 V at 20 uA sets gm1 near 80 uS, so t1 = C1/gm1
XMND x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMNC out x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
* C1 near 8.3 pF, set with C2 in an ac run of the whole filter for Q with the mirror poles
XC1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=64.5 l=64.5

* N_A bias sink, four nbias units at 5 uA
XMNA1 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA2 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA3 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA4 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load
CW1 x1 vss 20f

.ends int_lossy
