* Mode steering
.subckt mode_steering vdd vss s1out iout s2in s2out on on_b

* section 1's output copy to iout in second order
* w=10 l=0.5 drops about 0.4 V at 10 uA with its well on vdd, which the output copy's
* headroom takes at 2.97 V (0.70 V of vds - vdsat left at fast_hot on the schematic)
XMS1 iout on s1out vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* section 1's output copy to section 2's input diode in fourth order
XMS2 s2in on_b s1out vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* section 2's output copy to iout in fourth order, cut in second order
XMS3 iout on_b s2out vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends mode_steering
