* schematic biquad, MIM units only
.subckt int_lossy vdd vss in out nbias
XC1A x1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC1B x1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XMND x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=12
.ends int_lossy
.subckt int_lossless vdd vss in out pbias
XC2A x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2B x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2C x2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends int_lossless
