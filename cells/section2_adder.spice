* Section 2 output adder
.subckt section2_adder vdd vss in fb out pbias on on_b

* adder diode at C, one gate at 2.5 uA
* A quarter of the output current halves X2's signal swing against a ratio of 2, which cuts
* section 2's HD2 by about 6 dB so that the two sections' harmonics, which add in amplitude,
* stay under the THD limit; the price is a slower node-C pole and more node-C noise.
XMPD in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24

* feedback copy into node A, four gates for 10 uA
XMPF1 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPF2 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPF3 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPF4 fb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24

* output copy, four gates for 10 uA
XMPO1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPO2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPO3 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XMPO4 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24

* P_C bias source, eight P_B gates at 2.5 uA each
* X2 carries 25 uA as in section 1 with the share copy below, because every uA more in X2
* costs about three in the supply (the B diode and P_C carry it too).
XMPC1 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC2 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC3 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC4 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC5 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC6 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC7 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC8 in pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

* share copy, two thirds of a diode gate, at DC only
* It adds about 1.9 uA of the sensor's current to X2, which brings the share of X2 that
* does not track the bias from 2.5 toward section 1's 5 of 25 uA and holds section 2's
* cutoff to section 1's over the trim codes. Its gate follows C through four long pMOS (8 to
* 140 Mohm over the corners, wells on vdd) into 6.3 pF, a corner of 3.3 kHz or lower, so
* near the cutoff X2 still sees the ratio of 4.
XMPX in share vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.84 l=4 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
XMRA in vss share1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB share1 vss share2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRC share2 vss share3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD share3 vss share vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSA share vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCSB share vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCSC share vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCSD share vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* share gate preset to pbias in second order, a transmission gate
* C sits at vdd in second order, and pbias lies near C's working level (65 mV above it at
* slow_cold in the mode-change bench).
* The nMOS alone has almost no overdrive at slow_cold and 2.97 V, so a pMOS takes the preset
* there. While X2 starts after a change to fourth order, C stays near vdd for some 5 to
* 15 us and the chain pulls the gate up again, by 0.35 V at slow_cold, from where it settles
* through the chain's resistance (design note "Section 2 cutoff drifts against section 1
* over the trim codes").
XMPRE share on_b pbias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPREP share on pbias vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends section2_adder
