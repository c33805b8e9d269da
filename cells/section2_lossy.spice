* Section 2 lossy integrator
.subckt section2_lossy vdd vss in out nbias on_b fc2_0 fc2_1

* input diode at A, copy into the state node X1
* Vov near 0.47 V at 20 uA, l=7 for the offset at a small cost in the node-A pole
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=39 l=7 ad=11.31 as=11.31 pd=78.58 ps=78.58
XMPC x1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=39 l=7 ad=11.31 as=11.31 pd=78.58 ps=78.58

* state diode with C1, copy out of B
* w=68, 2.4 times section 1's, lowers t1 against t2. C1 cannot move by less than one unit
* (25 % at code 0), and the slower node C of the ratio-4 adder raises Q, so this width sets
* Q near 0.707 at code 0 with four units. l=12 for the offset.
XMND x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=68 l=12 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMNC out x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=68 l=12 ad=19.72 as=19.72 pd=136.58 ps=136.58

* C1, switched MIM units per fc2 code
XC1 x1 vss fc2_0 fc2_1 section2_c1

* X1 clamp, on in second order
* Clamping the state to vss keeps the unbiased pair from holding charge between modes.
XMCL x1 on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N_A bias sink, four nbias2 units at 5 uA
XMNA1A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA1B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA2A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA2B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA3A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA3B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA4A in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNA4B in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends section2_lossy
