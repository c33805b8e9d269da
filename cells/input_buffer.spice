* Input buffer
.subckt input_buffer vss iin out

* sensor diode, 1:1 copy sinking from node A
* l=5 because the copy's offset falls as 1/L; with the sensor's 1 pF the input pole sits near 9 MHz
XMD iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends input_buffer
