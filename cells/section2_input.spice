* Section 2 input mirror
.subckt section2_input vss in out

* input diode and 1:1 copy sinking from section 2's node A, four 7.5 um gates each side
* The diode stands where the next stage's w30/l5 diode stood, and section 1's output copy
* drives it as a high-impedance source, so its 1/gm divides nothing.
XMD1A in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD1B in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD2A in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD2B in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC1A out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC1B out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC2A out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC2B out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends section2_input
