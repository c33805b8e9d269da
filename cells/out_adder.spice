* Output current adder
.subckt out_adder vdd vss in fb out pbias

* adder diode at C, 5 uA
* Vov near 0.45 V at 5 uA, the same density as the copies below
* l=4 keeps the gate load on C small, because the 5 uA diode sets a lag inside the loop
* that does not track the bias and raises Q at the low-current trimmed ends.
XMPDA in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPDB in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24

* feedback copy into node A, two units for 10 uA
* The diode carries half the sensor bias, so X2 holds more bias-tracking current.
XMPF1A fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPF1B fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPF2A fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPF2B fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24

* output copy into iout, two units for 10 uA
XMPO1A out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPO1B out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPO2A out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPO2B out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24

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
