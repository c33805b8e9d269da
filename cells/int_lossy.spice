* Lossy integrator
.subckt int_lossy vdd vss in out nbias

* input diode at A, copy into the state node X1
* Vov near 0.47 V at 20 uA, l=7 for the offset at a small cost in the node-A pole
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=39 l=7 ad=11.31 as=11.31 pd=78.58 ps=78.58
XMPC x1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=39 l=7 ad=11.31 as=11.31 pd=78.58 ps=78.58

* state diode with C1, copy out of B
* Vov near 0.43 V at 20 uA sets gm1 near 92 uS, so t1 = C1/gm1
* l=12 for the offset; the gate load on X1 adds to C1, so w is set for the loaded Q
XMND x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=12 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMNC out x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=12 ad=8.12 as=8.12 pd=56.58 ps=56.58
* C1, four MIM units of 1.58 pF, 6.3 pF in all
* C2 is thirty of the same unit, so C2/C1 is exactly 7.5 and tracks over process.
* The ratio sets Q near 0.707 at tt with the node lags (overshoot 4.0 % on the schematic).
XC1A x1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC1B x1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC1C x1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC1D x1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* N_A bias sink, four nbias units at 5 uA
XMNA1A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA1B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA2A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA2B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA3A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA3B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA4A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA4B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends int_lossy
