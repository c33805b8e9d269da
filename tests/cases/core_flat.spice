* flat biquad, MIM units only
.subckt biquad vdd vss in out nbias pbias
X3 xlossy_x1 vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X9 xlossy_x1 vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X4 xlossless_x2 vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X5 xlossless_x2 vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X6 xlossless_x2 vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X8 b xlossy_x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.435 pd=7.41 as=1.435 ps=7.41 w=7 l=12
Cw0 b in 2.1e-15
.ends biquad
