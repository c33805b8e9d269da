* Lossless integrator, Type II
.subckt int_lossless vdd vss in out pbias

* input diode at B, copy into the state node X2
* Vov near 0.47 V at 25 uA, l=7 for the offset
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=49.5 l=7 ad=14.35 as=14.35 pd=99.58 ps=99.58
XMPC x2 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=49.5 l=7 ad=14.35 as=14.35 pd=99.58 ps=99.58

* state diode with C2, Vov near 0.5 V at 25 uA, l=12 for the offset of the cancelling pair
XMND x2 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58
* C2, thirty MIM units of 1.58 pF (47.5 pF), twice the 1:1 value because the adder ratio of 2 doubles k_f in Q
XC2A x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2B x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2C x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2D x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2E x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2F x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2G x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2H x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2I x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2J x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2K x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2L x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2M x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2N x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2O x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2P x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2Q x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2R x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2S x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2T x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2U x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2V x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2W x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2X x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2Y x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2Z x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2AA x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2AB x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2AC x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2AD x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* loss-cancelling copy back into B, output copy
* The copy's larger Vds over-cancels by about 0.6 %, but the output conductances at B and X2
* add about 1.1 % of loss, so the residual loss e is about +0.5 % at tt.
XMNF in x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58
XMNO out x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58

* P_B bias source, four pbias units at 5 uA
XMPB1A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB1B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB2A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB2B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB3A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB3B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB4A in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB4B in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends int_lossless
