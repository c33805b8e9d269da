* Headroom replicas
* Extracted blocks are flat and renumbered, so their devices cannot be probed.
* Each replica is one gate of a drawn device (the finger width of its
* row in the layout, because the PDK bins its models by width) and is held by
* ideal copies at the voltages of that device's nets, so its vds - vdsat is the
* core device's at the same bias. The copies load no net and draw nothing from vdd.

* net copies
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_a copy_a 0 a 0 1
ecopy_b copy_b 0 xcore.b 0 1
ecopy_c copy_c 0 c 0 1
ecopy_iin copy_iin 0 iin 0 1
ecopy_iout copy_iout 0 iout 0 1
ecopy_x1 copy_x1 0 xcore.xlossy.x1 0 1
ecopy_x2 copy_x2 0 xcore.xlossless.x2 0 1
ecopy_nbias copy_nbias 0 nbias 0 1
ecopy_pbias copy_pbias 0 pbias 0 1

* int_lossy: diode at A, copy into X1, copy out of X1 into B, N_A unit
XHEAD_LOSSY_MPD copy_a copy_a copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.75 l=7 ad=2.827 as=2.827 pd=20.08 ps=20.08
XHEAD_LOSSY_MPC copy_x1 copy_a copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.75 l=7 ad=2.827 as=2.827 pd=20.08 ps=20.08
XHEAD_LOSSY_MNC copy_b copy_x1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=12 ad=2.03 as=2.03 pd=14.58 ps=14.58
XHEAD_LOSSY_MNA copy_a copy_nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* int_lossless: copy into X2, loss-cancelling copy into B, output copy into C, P_B unit
XHEAD_LOSSLESS_MPC copy_x2 copy_b copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.375 l=7 ad=3.589 as=3.589 pd=25.33 ps=25.33
XHEAD_LOSSLESS_MNF copy_b copy_x2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.375 l=12 ad=1.849 as=1.849 pd=13.33 ps=13.33
XHEAD_LOSSLESS_MNO copy_c copy_x2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.375 l=12 ad=1.849 as=1.849 pd=13.33 ps=13.33
XHEAD_LOSSLESS_MPB copy_b copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input_buffer: copy out of node A
XHEAD_BUFFER_MC copy_a copy_iin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* out_adder: P_C unit, feedback copy into A, output copy into iout
XHEAD_ADDER_MPC copy_c copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XHEAD_ADDER_MPF copy_a copy_c copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
XHEAD_ADDER_MPO copy_iout copy_c copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.83 l=4 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
