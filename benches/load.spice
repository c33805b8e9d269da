* prism-biquad bench load

* next-stage input diode, w 30 and l 5
vload iout load 0
XLOAD load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
