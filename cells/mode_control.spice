* Mode control
.subckt mode_control vdd vss order4 on on_b

* two inverters, so the pin drives one gate pair and both polarities are buffered
* The mode pin is static, so small devices at l=0.5 serve; pMOS twice as wide for a centred threshold.
XMP1 on_b order4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 on_b order4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 on on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 on on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends mode_control
