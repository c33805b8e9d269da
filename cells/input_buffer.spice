* Input buffer
.subckt input_buffer vss iin out

* sensor diode, 1:1 copy sinking from node A
* L=4 keeps the input pole above 10 MHz; 96 um2 holds the copy mismatch sigma near 0.8 % at 10 uA
XMD iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMC out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends input_buffer
