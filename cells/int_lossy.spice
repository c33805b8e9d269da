* Lossy integrator
.subckt int_lossy vdd vss in out nbias

* input diode at A, copy into the state node X1
* Vov near 0.45 V at 20 uA, 204 um2 for a copy mismatch sigma near 0.3 %
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=34 l=6 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMPC x1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=34 l=6 ad=9.86 as=9.86 pd=68.58 ps=68.58

* state diode with C1, copy out of B
* Vov near 0.5 V at 20 uA sets gm1 near 80 uS, so t1 = C1/gm1
* w=13 rather than 14 restores the loaded Q that the whole-unit ratio C2/C1 = 6 lowers.
XMND x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMNC out x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
* C1, five MIM units of 1.61 pF, 8.0 pF in all
* C2 is thirty of the same unit, so C2/C1 is exactly 6 and tracks over process.
XC1A x1 vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XC1B x1 vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XC1C x1 vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XC1D x1 vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XC1E x1 vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2

* N_A bias sink, four nbias units at 5 uA
XMNA1 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA2 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA3 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA4 in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends int_lossy
