* prism-biquad bench load

* next-stage diode load, sized as the input diode
vload iout load 0
XLOAD load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
