* Output current adder
.subckt out_adder vdd vss in fb out pbias

* adder diode at C, 5 uA
* Vov near 0.45 V at 5 uA, the same density as the copies below
* l=4 keeps the gate load on C small, because the 5 uA diode sets a lag inside the loop
* that does not track the bias and raises Q at the low-current trimmed ends.
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.66 l=4 ad=1.641 as=1.641 pd=11.9 ps=11.9

* feedback copy into node A, two units for 10 uA
* The diode carries half the sensor bias, so X2 holds more bias-tracking current.
XMPF1 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.66 l=4 ad=1.641 as=1.641 pd=11.9 ps=11.9
XMPF2 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.66 l=4 ad=1.641 as=1.641 pd=11.9 ps=11.9

* output copy into iout, two units for 10 uA
XMPO1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.66 l=4 ad=1.641 as=1.641 pd=11.9 ps=11.9
XMPO2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.66 l=4 ad=1.641 as=1.641 pd=11.9 ps=11.9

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
