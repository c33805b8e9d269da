* Input buffer
.subckt input_buffer vss iin out

* sensor diode and 1:1 copy sinking from node A, eight two-gate units each
* w=120 in 7.5 um gates puts the diode near moderate inversion, so its 1/gm against the
* sensor's 200 kohm costs about 0.2 dB; l=5 because the copy's offset falls as 1/L, and
* the sensor's own 1 pF holds the input pole near 9 MHz against the larger gate load
XMD1A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD1B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD2A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD2B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD3A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD3B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD4A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD4B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD5A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD5B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD6A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD6B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD7A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD7B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD8A iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMD8B iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58

XMC1A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC1B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC2A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC2B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC3A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC3B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC4A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC4B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC5A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC5B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC6A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC6B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC7A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC7B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC8A out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMC8B out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends input_buffer
