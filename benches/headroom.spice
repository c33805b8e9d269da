* Core headroom replicas
* The extracted core is flat and renumbered, so its devices cannot be probed.
* Each replica has the model and geometry of one core device and is held by
* ideal copies at the voltages of that device's nets, so its vds - vdsat is the
* core device's at the same bias. The copies load no net and draw nothing from vdd.

* net copies
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_a copy_a 0 a 0 1
ecopy_b copy_b 0 xcore.b 0 1
ecopy_c copy_c 0 c 0 1
ecopy_x1 copy_x1 0 xcore.xlossy.x1 0 1
ecopy_x2 copy_x2 0 xcore.xlossless.x2 0 1
ecopy_nbias copy_nbias 0 nbias 0 1
ecopy_pbias copy_pbias 0 pbias 0 1

* int_lossy: diode at A, copy into X1, copy out of X1 into B, N_A unit
XHEAD_LOSSY_MPD copy_a copy_a copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=39 l=7 ad=11.31 as=11.31 pd=78.58 ps=78.58
XHEAD_LOSSY_MPC copy_x1 copy_a copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=39 l=7 ad=11.31 as=11.31 pd=78.58 ps=78.58
XHEAD_LOSSY_MNC copy_b copy_x1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=28 l=12 ad=8.12 as=8.12 pd=56.58 ps=56.58
XHEAD_LOSSY_MNA copy_a copy_nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* int_lossless: copy into X2, loss-cancelling copy into B, output copy into C, P_B unit
XHEAD_LOSSLESS_MPC copy_x2 copy_b copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=49.5 l=7 ad=14.35 as=14.35 pd=99.58 ps=99.58
XHEAD_LOSSLESS_MNF copy_b copy_x2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58
XHEAD_LOSSLESS_MNO copy_c copy_x2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25.5 l=12 ad=7.395 as=7.395 pd=51.58 ps=51.58
XHEAD_LOSSLESS_MPB copy_b copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
