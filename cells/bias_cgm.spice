* Constant-gm bias
.subckt bias_cgm vdd vss trim0 trim1 trim2 trim3 nbias pbias iref_p iref_n

* beta multiplier, K = 4
* Every device is built of the N_A and P_B units (two gates each) that the core's
* sources are drawn from, so each copy sees its master's geometry and model bin.
* nbias master, one N_A unit
XM1A nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1B nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four N_A units over the trim ladder at ref
XM2A pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2B pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2C pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2D pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2E pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2F pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2G pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2H pbias nbias ref vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PU mirror, one P_B unit each; its diode is the pbias master for the core sources
XMP1A nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP1B nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2A pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2B pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

* reference pins for a second filter section, one unit each, about 5 uA at the default code
* Left open, each copy falls out of saturation and draws nothing.
XMRPA iref_p pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRPB iref_p pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRNA iref_n nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRNB iref_n nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up
* weak pull-up, three pMOS in series
* Stack minimum-width devices because 20 um is the longest binned length
* and a single one would draw over 1 uA after start.
XMW1 weak1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2 weak2 vss weak1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3 start vss weak2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release, sinks far more than the pull-up once nbias is up
XMR start nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injector, w=1 l=2 pulls pbias down hard from the zero-current state
XMI pbias start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim ladder
* Every branch repeats one unit RU (res_high_po w=0.69 l=135, near 64 kohm),
* whose length sets the 5 uA unit current at the default code 0111.
* Rescale the ladder by changing l on every XR line. One unit is 8 dg.
* fixed G15, one unit
XR1 ref vss vss sky130_fd_pr__res_high_po w=0.69 l=135

* trim3, 8 dg, one unit
XR5 ref tap3 vss sky130_fd_pr__res_high_po w=0.69 l=135
* switch at vss, Ron near 400 ohm is under 1 % of one unit
* Invert the pin because a high trim bit must open its branch.
* The inverters carry no static current, so they stay small.
XMS3 tap3 on3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP3 on3 trim3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN3 on3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim2, 4 dg, two units in series
XR6 ref leg2_1 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR7 leg2_1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=135
XMS2 tap2 on2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP2 on2 trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 on2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim1, 2 dg, four units in series
XR8 ref leg1_1 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR9 leg1_1 leg1_2 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR10 leg1_2 leg1_3 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR11 leg1_3 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=135
XMS1 tap1 on1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP1 on1 trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 on1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim0, 1 dg, eight units in series
XR12 ref leg0_1 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR13 leg0_1 leg0_2 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR14 leg0_2 leg0_3 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR15 leg0_3 leg0_4 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR16 leg0_4 leg0_5 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR17 leg0_5 leg0_6 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR18 leg0_6 leg0_7 vss sky130_fd_pr__res_high_po w=0.69 l=135
XR19 leg0_7 tap0 vss sky130_fd_pr__res_high_po w=0.69 l=135
XMS0 tap0 on0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP0 on0 trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN0 on0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_cgm
