* Section 2 bias lines
.subckt section2_bias vdd vss iref_p pbias2 nbias2 pcbias2 on on_b

* nbias2 master, one N_A unit fed from iref_p
* Both masters stay fed in second order, so the macro's reference copies never leave
* saturation and a mode change does not kick section 1's bias lines.
XMNMA iref_p iref_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNMB iref_p iref_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nbias2 line switch and pull-down, so N_A is off in second order
XMLN nbias2 on iref_p vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMON nbias2 on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias2 master, one P_B unit sinking into the macro's iref_n copy
* pbias2 is never switched. In second order P_B finds no sink at B, so it carries nothing.
XMPMA pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPMB pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

* low-pass of pbias2 for P_C, about 510 kohm and 6.5 pF (50 kHz)
* pbias2 carries section 1's signal through iref_n and section 2's own through the gate
* overlaps at B. P_C injects at C, which the adder copies four times to the output with no
* integrator between. Unfiltered, this path held the stop band at code 3 near 47 dB.
XRF1 pbias2 filter1 vss sky130_fd_pr__res_high_po w=0.69 l=135
XRF2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.69 l=135
XRF3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.69 l=135
XRF4 filter3 filter4 vss sky130_fd_pr__res_high_po w=0.69 l=135
XRF5 filter4 filter5 vss sky130_fd_pr__res_high_po w=0.69 l=135
XRF6 filter5 filter6 vss sky130_fd_pr__res_high_po w=0.69 l=135
XRF7 filter6 filter7 vss sky130_fd_pr__res_high_po w=0.69 l=135
XRF8 filter7 pfilter vss sky130_fd_pr__res_high_po w=0.69 l=135
XCFA pfilter vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCFB pfilter vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCFC pfilter vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCFD pfilter vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* pcbias2 master, fed from the filtered line through half-width P_B and N_A gates
* The filter sits ahead of a master of its own, so P_C's gates see a low impedance and
* recover at once from the kick when C leaves vdd at a mode change. Half-width gates at
* half the current keep the unit density for 1.25 uA each at the nominal bias.
XMPK nfilter pfilter vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNKD nfilter nfilter vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNK pcbias2 nfilter vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPCM pcbias2 pcbias2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pcbias2 bypass, eight MIM units to vdd
* The master chain at 1.25 uA a branch is noisy, and P_C copies it sixteen times into node C,
* which reaches iout four times over above the second cutoff. 12.5 pF against the master's
* 1/gm puts a pole near 0.5 MHz by hand, and took the output noise at tt from 26.9 to 22.0 nA.
XCPCA pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCPCB pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCPCC pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCPCD pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCPCE pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCPCF pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCPCG pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCPCH pcbias2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends section2_bias
