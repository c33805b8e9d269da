* Output current adder
.subckt out_adder vdd vss in fb out pbias

* adder diode at C, 5 uA
* Vov near 0.45 V at 5 uA, the same density as the copies below
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=6 ad=2.465 as=2.465 pd=17.58 ps=17.58

* feedback copy into node A, two units for 10 uA
* The diode carries half the sensor bias, so X2 holds more bias-tracking current.
XMPF1 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=6 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMPF2 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=6 ad=2.465 as=2.465 pd=17.58 ps=17.58

* output copy into iout, two units for 10 uA
XMPO1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=6 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMPO2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=6 ad=2.465 as=2.465 pd=17.58 ps=17.58

* P_C bias source, four P_B units at 5 uA
XMPC1 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC2 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC3 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC4 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC5 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC6 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC7 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC8 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends out_adder
