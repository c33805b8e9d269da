* Section 2 capacitor arrays
* Written by cells/section2_capacitors.py from its count table; edit the table, not this file.
* Each switched unit's bottom plate goes to vss through nMOS switches, so no switch sees the
* signal at the top plate. The CP capacitors stand for the bottom plate's load to the
* substrate and the CT capacitors for the top plate's strap until the array is drawn
* and extracted.

.subckt section2_c1 top vss fc2_0 fc2_1

* fixed units, code 0
XCF1 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF1 top vss 21f
XCF2 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF2 top vss 21f
XCF3 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF3 top vss 21f
XCF4 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF4 top vss 21f

* 5 units in from code 1, either fc2 pin high
XCA1 top bottom_a1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA1 top bottom_a1 21f
XMA1P bottom_a1 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1Q bottom_a1 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA1 bottom_a1 vss 14f
XCA2 top bottom_a2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA2 top bottom_a2 21f
XMA2P bottom_a2 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2Q bottom_a2 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA2 bottom_a2 vss 14f
XCA3 top bottom_a3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA3 top bottom_a3 21f
XMA3P bottom_a3 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3Q bottom_a3 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA3 bottom_a3 vss 14f
XCA4 top bottom_a4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA4 top bottom_a4 21f
XMA4P bottom_a4 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4Q bottom_a4 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA4 bottom_a4 vss 14f
XCA5 top bottom_a5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA5 top bottom_a5 21f
XMA5P bottom_a5 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA5Q bottom_a5 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA5 bottom_a5 vss 14f

* 6 units in from code 2, fc2_1 high
XCB1 top bottom_b1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB1 top bottom_b1 21f
XMB1 bottom_b1 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB1 bottom_b1 vss 14f
XCB2 top bottom_b2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB2 top bottom_b2 21f
XMB2 bottom_b2 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB2 bottom_b2 vss 14f
XCB3 top bottom_b3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB3 top bottom_b3 21f
XMB3 bottom_b3 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB3 bottom_b3 vss 14f
XCB4 top bottom_b4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB4 top bottom_b4 21f
XMB4 bottom_b4 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB4 bottom_b4 vss 14f
XCB5 top bottom_b5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB5 top bottom_b5 21f
XMB5 bottom_b5 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB5 bottom_b5 vss 14f
XCB6 top bottom_b6 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB6 top bottom_b6 21f
XMB6 bottom_b6 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB6 bottom_b6 vss 14f

* 9 units in at code 3, both fc2 pins high
XCC1 top bottom_c1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC1 top bottom_c1 21f
XMC1P bottom_c1 fc2_0 middle_c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1Q middle_c1 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC1 bottom_c1 vss 14f
XCC2 top bottom_c2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC2 top bottom_c2 21f
XMC2P bottom_c2 fc2_0 middle_c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2Q middle_c2 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC2 bottom_c2 vss 14f
XCC3 top bottom_c3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC3 top bottom_c3 21f
XMC3P bottom_c3 fc2_0 middle_c3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3Q middle_c3 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC3 bottom_c3 vss 14f
XCC4 top bottom_c4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC4 top bottom_c4 21f
XMC4P bottom_c4 fc2_0 middle_c4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4Q middle_c4 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC4 bottom_c4 vss 14f
XCC5 top bottom_c5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC5 top bottom_c5 21f
XMC5P bottom_c5 fc2_0 middle_c5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC5Q middle_c5 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC5 bottom_c5 vss 14f
XCC6 top bottom_c6 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC6 top bottom_c6 21f
XMC6P bottom_c6 fc2_0 middle_c6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6Q middle_c6 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC6 bottom_c6 vss 14f
XCC7 top bottom_c7 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC7 top bottom_c7 21f
XMC7P bottom_c7 fc2_0 middle_c7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC7Q middle_c7 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC7 bottom_c7 vss 14f
XCC8 top bottom_c8 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC8 top bottom_c8 21f
XMC8P bottom_c8 fc2_0 middle_c8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8Q middle_c8 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC8 bottom_c8 vss 14f
XCC9 top bottom_c9 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC9 top bottom_c9 21f
XMC9P bottom_c9 fc2_0 middle_c9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC9Q middle_c9 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC9 bottom_c9 vss 14f

.ends section2_c1

.subckt section2_c2 top vss fc2_0 fc2_1

* fixed units, code 0
XCF1 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF1 top vss 21f
XCF2 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF2 top vss 21f
XCF3 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF3 top vss 21f
XCF4 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF4 top vss 21f
XCF5 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF5 top vss 21f
XCF6 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF6 top vss 21f
XCF7 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF7 top vss 21f
XCF8 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF8 top vss 21f
XCF9 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF9 top vss 21f
XCF10 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF10 top vss 21f
XCF11 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF11 top vss 21f
XCF12 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF12 top vss 21f
XCF13 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF13 top vss 21f
XCF14 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF14 top vss 21f
XCF15 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF15 top vss 21f
XCF16 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF16 top vss 21f
XCF17 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF17 top vss 21f
XCF18 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF18 top vss 21f
XCF19 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF19 top vss 21f
XCF20 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF20 top vss 21f
XCF21 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF21 top vss 21f
XCF22 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF22 top vss 21f
XCF23 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF23 top vss 21f
XCF24 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF24 top vss 21f
XCF25 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF25 top vss 21f
XCF26 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF26 top vss 21f
XCF27 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF27 top vss 21f
XCF28 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF28 top vss 21f
XCF29 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF29 top vss 21f
XCF30 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF30 top vss 21f
XCF31 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF31 top vss 21f
XCF32 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF32 top vss 21f
XCF33 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF33 top vss 21f
XCF34 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF34 top vss 21f
XCF35 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF35 top vss 21f
XCF36 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF36 top vss 21f
XCF37 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF37 top vss 21f
XCF38 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF38 top vss 21f
XCF39 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF39 top vss 21f
XCF40 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF40 top vss 21f
XCF41 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF41 top vss 21f
XCF42 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF42 top vss 21f
XCF43 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF43 top vss 21f
XCF44 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF44 top vss 21f
XCF45 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF45 top vss 21f
XCF46 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF46 top vss 21f
XCF47 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF47 top vss 21f
XCF48 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF48 top vss 21f
XCF49 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF49 top vss 21f
XCF50 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF50 top vss 21f
XCF51 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF51 top vss 21f
XCF52 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF52 top vss 21f
XCF53 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF53 top vss 21f
XCF54 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF54 top vss 21f
XCF55 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF55 top vss 21f
XCF56 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF56 top vss 21f
XCF57 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF57 top vss 21f
XCF58 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF58 top vss 21f
XCF59 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF59 top vss 21f
XCF60 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF60 top vss 21f
XCF61 top vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTF61 top vss 21f

* 23 units in from code 1, either fc2 pin high
XCA1 top bottom_a1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA1 top bottom_a1 21f
XMA1P bottom_a1 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1Q bottom_a1 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA1 bottom_a1 vss 14f
XCA2 top bottom_a2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA2 top bottom_a2 21f
XMA2P bottom_a2 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2Q bottom_a2 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA2 bottom_a2 vss 14f
XCA3 top bottom_a3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA3 top bottom_a3 21f
XMA3P bottom_a3 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3Q bottom_a3 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA3 bottom_a3 vss 14f
XCA4 top bottom_a4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA4 top bottom_a4 21f
XMA4P bottom_a4 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4Q bottom_a4 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA4 bottom_a4 vss 14f
XCA5 top bottom_a5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA5 top bottom_a5 21f
XMA5P bottom_a5 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA5Q bottom_a5 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA5 bottom_a5 vss 14f
XCA6 top bottom_a6 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA6 top bottom_a6 21f
XMA6P bottom_a6 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA6Q bottom_a6 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA6 bottom_a6 vss 14f
XCA7 top bottom_a7 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA7 top bottom_a7 21f
XMA7P bottom_a7 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA7Q bottom_a7 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA7 bottom_a7 vss 14f
XCA8 top bottom_a8 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA8 top bottom_a8 21f
XMA8P bottom_a8 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA8Q bottom_a8 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA8 bottom_a8 vss 14f
XCA9 top bottom_a9 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA9 top bottom_a9 21f
XMA9P bottom_a9 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA9Q bottom_a9 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA9 bottom_a9 vss 14f
XCA10 top bottom_a10 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA10 top bottom_a10 21f
XMA10P bottom_a10 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA10Q bottom_a10 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA10 bottom_a10 vss 14f
XCA11 top bottom_a11 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA11 top bottom_a11 21f
XMA11P bottom_a11 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA11Q bottom_a11 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA11 bottom_a11 vss 14f
XCA12 top bottom_a12 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA12 top bottom_a12 21f
XMA12P bottom_a12 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA12Q bottom_a12 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA12 bottom_a12 vss 14f
XCA13 top bottom_a13 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA13 top bottom_a13 21f
XMA13P bottom_a13 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA13Q bottom_a13 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA13 bottom_a13 vss 14f
XCA14 top bottom_a14 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA14 top bottom_a14 21f
XMA14P bottom_a14 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA14Q bottom_a14 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA14 bottom_a14 vss 14f
XCA15 top bottom_a15 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA15 top bottom_a15 21f
XMA15P bottom_a15 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA15Q bottom_a15 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA15 bottom_a15 vss 14f
XCA16 top bottom_a16 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA16 top bottom_a16 21f
XMA16P bottom_a16 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA16Q bottom_a16 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA16 bottom_a16 vss 14f
XCA17 top bottom_a17 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA17 top bottom_a17 21f
XMA17P bottom_a17 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA17Q bottom_a17 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA17 bottom_a17 vss 14f
XCA18 top bottom_a18 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA18 top bottom_a18 21f
XMA18P bottom_a18 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA18Q bottom_a18 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA18 bottom_a18 vss 14f
XCA19 top bottom_a19 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA19 top bottom_a19 21f
XMA19P bottom_a19 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA19Q bottom_a19 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA19 bottom_a19 vss 14f
XCA20 top bottom_a20 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA20 top bottom_a20 21f
XMA20P bottom_a20 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA20Q bottom_a20 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA20 bottom_a20 vss 14f
XCA21 top bottom_a21 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA21 top bottom_a21 21f
XMA21P bottom_a21 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA21Q bottom_a21 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA21 bottom_a21 vss 14f
XCA22 top bottom_a22 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA22 top bottom_a22 21f
XMA22P bottom_a22 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA22Q bottom_a22 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA22 bottom_a22 vss 14f
XCA23 top bottom_a23 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTA23 top bottom_a23 21f
XMA23P bottom_a23 fc2_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA23Q bottom_a23 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPA23 bottom_a23 vss 14f

* 32 units in from code 2, fc2_1 high
XCB1 top bottom_b1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB1 top bottom_b1 21f
XMB1 bottom_b1 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB1 bottom_b1 vss 14f
XCB2 top bottom_b2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB2 top bottom_b2 21f
XMB2 bottom_b2 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB2 bottom_b2 vss 14f
XCB3 top bottom_b3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB3 top bottom_b3 21f
XMB3 bottom_b3 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB3 bottom_b3 vss 14f
XCB4 top bottom_b4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB4 top bottom_b4 21f
XMB4 bottom_b4 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB4 bottom_b4 vss 14f
XCB5 top bottom_b5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB5 top bottom_b5 21f
XMB5 bottom_b5 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB5 bottom_b5 vss 14f
XCB6 top bottom_b6 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB6 top bottom_b6 21f
XMB6 bottom_b6 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB6 bottom_b6 vss 14f
XCB7 top bottom_b7 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB7 top bottom_b7 21f
XMB7 bottom_b7 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB7 bottom_b7 vss 14f
XCB8 top bottom_b8 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB8 top bottom_b8 21f
XMB8 bottom_b8 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB8 bottom_b8 vss 14f
XCB9 top bottom_b9 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB9 top bottom_b9 21f
XMB9 bottom_b9 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB9 bottom_b9 vss 14f
XCB10 top bottom_b10 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB10 top bottom_b10 21f
XMB10 bottom_b10 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB10 bottom_b10 vss 14f
XCB11 top bottom_b11 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB11 top bottom_b11 21f
XMB11 bottom_b11 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB11 bottom_b11 vss 14f
XCB12 top bottom_b12 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB12 top bottom_b12 21f
XMB12 bottom_b12 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB12 bottom_b12 vss 14f
XCB13 top bottom_b13 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB13 top bottom_b13 21f
XMB13 bottom_b13 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB13 bottom_b13 vss 14f
XCB14 top bottom_b14 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB14 top bottom_b14 21f
XMB14 bottom_b14 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB14 bottom_b14 vss 14f
XCB15 top bottom_b15 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB15 top bottom_b15 21f
XMB15 bottom_b15 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB15 bottom_b15 vss 14f
XCB16 top bottom_b16 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB16 top bottom_b16 21f
XMB16 bottom_b16 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB16 bottom_b16 vss 14f
XCB17 top bottom_b17 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB17 top bottom_b17 21f
XMB17 bottom_b17 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB17 bottom_b17 vss 14f
XCB18 top bottom_b18 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB18 top bottom_b18 21f
XMB18 bottom_b18 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB18 bottom_b18 vss 14f
XCB19 top bottom_b19 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB19 top bottom_b19 21f
XMB19 bottom_b19 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB19 bottom_b19 vss 14f
XCB20 top bottom_b20 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB20 top bottom_b20 21f
XMB20 bottom_b20 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB20 bottom_b20 vss 14f
XCB21 top bottom_b21 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB21 top bottom_b21 21f
XMB21 bottom_b21 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB21 bottom_b21 vss 14f
XCB22 top bottom_b22 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB22 top bottom_b22 21f
XMB22 bottom_b22 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB22 bottom_b22 vss 14f
XCB23 top bottom_b23 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB23 top bottom_b23 21f
XMB23 bottom_b23 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB23 bottom_b23 vss 14f
XCB24 top bottom_b24 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB24 top bottom_b24 21f
XMB24 bottom_b24 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB24 bottom_b24 vss 14f
XCB25 top bottom_b25 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB25 top bottom_b25 21f
XMB25 bottom_b25 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB25 bottom_b25 vss 14f
XCB26 top bottom_b26 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB26 top bottom_b26 21f
XMB26 bottom_b26 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB26 bottom_b26 vss 14f
XCB27 top bottom_b27 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB27 top bottom_b27 21f
XMB27 bottom_b27 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB27 bottom_b27 vss 14f
XCB28 top bottom_b28 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB28 top bottom_b28 21f
XMB28 bottom_b28 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB28 bottom_b28 vss 14f
XCB29 top bottom_b29 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB29 top bottom_b29 21f
XMB29 bottom_b29 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB29 bottom_b29 vss 14f
XCB30 top bottom_b30 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB30 top bottom_b30 21f
XMB30 bottom_b30 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB30 bottom_b30 vss 14f
XCB31 top bottom_b31 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB31 top bottom_b31 21f
XMB31 bottom_b31 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB31 bottom_b31 vss 14f
XCB32 top bottom_b32 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTB32 top bottom_b32 21f
XMB32 bottom_b32 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPB32 bottom_b32 vss 14f

* 46 units in at code 3, both fc2 pins high
XCC1 top bottom_c1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC1 top bottom_c1 21f
XMC1P bottom_c1 fc2_0 middle_c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1Q middle_c1 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC1 bottom_c1 vss 14f
XCC2 top bottom_c2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC2 top bottom_c2 21f
XMC2P bottom_c2 fc2_0 middle_c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2Q middle_c2 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC2 bottom_c2 vss 14f
XCC3 top bottom_c3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC3 top bottom_c3 21f
XMC3P bottom_c3 fc2_0 middle_c3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3Q middle_c3 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC3 bottom_c3 vss 14f
XCC4 top bottom_c4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC4 top bottom_c4 21f
XMC4P bottom_c4 fc2_0 middle_c4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4Q middle_c4 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC4 bottom_c4 vss 14f
XCC5 top bottom_c5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC5 top bottom_c5 21f
XMC5P bottom_c5 fc2_0 middle_c5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC5Q middle_c5 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC5 bottom_c5 vss 14f
XCC6 top bottom_c6 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC6 top bottom_c6 21f
XMC6P bottom_c6 fc2_0 middle_c6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6Q middle_c6 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC6 bottom_c6 vss 14f
XCC7 top bottom_c7 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC7 top bottom_c7 21f
XMC7P bottom_c7 fc2_0 middle_c7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC7Q middle_c7 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC7 bottom_c7 vss 14f
XCC8 top bottom_c8 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC8 top bottom_c8 21f
XMC8P bottom_c8 fc2_0 middle_c8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8Q middle_c8 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC8 bottom_c8 vss 14f
XCC9 top bottom_c9 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC9 top bottom_c9 21f
XMC9P bottom_c9 fc2_0 middle_c9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC9Q middle_c9 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC9 bottom_c9 vss 14f
XCC10 top bottom_c10 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC10 top bottom_c10 21f
XMC10P bottom_c10 fc2_0 middle_c10 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC10Q middle_c10 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC10 bottom_c10 vss 14f
XCC11 top bottom_c11 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC11 top bottom_c11 21f
XMC11P bottom_c11 fc2_0 middle_c11 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC11Q middle_c11 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC11 bottom_c11 vss 14f
XCC12 top bottom_c12 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC12 top bottom_c12 21f
XMC12P bottom_c12 fc2_0 middle_c12 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC12Q middle_c12 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC12 bottom_c12 vss 14f
XCC13 top bottom_c13 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC13 top bottom_c13 21f
XMC13P bottom_c13 fc2_0 middle_c13 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC13Q middle_c13 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC13 bottom_c13 vss 14f
XCC14 top bottom_c14 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC14 top bottom_c14 21f
XMC14P bottom_c14 fc2_0 middle_c14 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC14Q middle_c14 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC14 bottom_c14 vss 14f
XCC15 top bottom_c15 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC15 top bottom_c15 21f
XMC15P bottom_c15 fc2_0 middle_c15 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC15Q middle_c15 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC15 bottom_c15 vss 14f
XCC16 top bottom_c16 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC16 top bottom_c16 21f
XMC16P bottom_c16 fc2_0 middle_c16 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC16Q middle_c16 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC16 bottom_c16 vss 14f
XCC17 top bottom_c17 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC17 top bottom_c17 21f
XMC17P bottom_c17 fc2_0 middle_c17 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC17Q middle_c17 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC17 bottom_c17 vss 14f
XCC18 top bottom_c18 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC18 top bottom_c18 21f
XMC18P bottom_c18 fc2_0 middle_c18 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC18Q middle_c18 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC18 bottom_c18 vss 14f
XCC19 top bottom_c19 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC19 top bottom_c19 21f
XMC19P bottom_c19 fc2_0 middle_c19 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC19Q middle_c19 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC19 bottom_c19 vss 14f
XCC20 top bottom_c20 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC20 top bottom_c20 21f
XMC20P bottom_c20 fc2_0 middle_c20 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC20Q middle_c20 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC20 bottom_c20 vss 14f
XCC21 top bottom_c21 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC21 top bottom_c21 21f
XMC21P bottom_c21 fc2_0 middle_c21 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC21Q middle_c21 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC21 bottom_c21 vss 14f
XCC22 top bottom_c22 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC22 top bottom_c22 21f
XMC22P bottom_c22 fc2_0 middle_c22 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC22Q middle_c22 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC22 bottom_c22 vss 14f
XCC23 top bottom_c23 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC23 top bottom_c23 21f
XMC23P bottom_c23 fc2_0 middle_c23 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC23Q middle_c23 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC23 bottom_c23 vss 14f
XCC24 top bottom_c24 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC24 top bottom_c24 21f
XMC24P bottom_c24 fc2_0 middle_c24 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC24Q middle_c24 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC24 bottom_c24 vss 14f
XCC25 top bottom_c25 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC25 top bottom_c25 21f
XMC25P bottom_c25 fc2_0 middle_c25 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC25Q middle_c25 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC25 bottom_c25 vss 14f
XCC26 top bottom_c26 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC26 top bottom_c26 21f
XMC26P bottom_c26 fc2_0 middle_c26 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC26Q middle_c26 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC26 bottom_c26 vss 14f
XCC27 top bottom_c27 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC27 top bottom_c27 21f
XMC27P bottom_c27 fc2_0 middle_c27 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC27Q middle_c27 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC27 bottom_c27 vss 14f
XCC28 top bottom_c28 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC28 top bottom_c28 21f
XMC28P bottom_c28 fc2_0 middle_c28 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC28Q middle_c28 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC28 bottom_c28 vss 14f
XCC29 top bottom_c29 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC29 top bottom_c29 21f
XMC29P bottom_c29 fc2_0 middle_c29 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC29Q middle_c29 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC29 bottom_c29 vss 14f
XCC30 top bottom_c30 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC30 top bottom_c30 21f
XMC30P bottom_c30 fc2_0 middle_c30 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC30Q middle_c30 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC30 bottom_c30 vss 14f
XCC31 top bottom_c31 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC31 top bottom_c31 21f
XMC31P bottom_c31 fc2_0 middle_c31 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC31Q middle_c31 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC31 bottom_c31 vss 14f
XCC32 top bottom_c32 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC32 top bottom_c32 21f
XMC32P bottom_c32 fc2_0 middle_c32 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC32Q middle_c32 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC32 bottom_c32 vss 14f
XCC33 top bottom_c33 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC33 top bottom_c33 21f
XMC33P bottom_c33 fc2_0 middle_c33 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC33Q middle_c33 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC33 bottom_c33 vss 14f
XCC34 top bottom_c34 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC34 top bottom_c34 21f
XMC34P bottom_c34 fc2_0 middle_c34 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC34Q middle_c34 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC34 bottom_c34 vss 14f
XCC35 top bottom_c35 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC35 top bottom_c35 21f
XMC35P bottom_c35 fc2_0 middle_c35 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC35Q middle_c35 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC35 bottom_c35 vss 14f
XCC36 top bottom_c36 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC36 top bottom_c36 21f
XMC36P bottom_c36 fc2_0 middle_c36 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC36Q middle_c36 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC36 bottom_c36 vss 14f
XCC37 top bottom_c37 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC37 top bottom_c37 21f
XMC37P bottom_c37 fc2_0 middle_c37 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC37Q middle_c37 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC37 bottom_c37 vss 14f
XCC38 top bottom_c38 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC38 top bottom_c38 21f
XMC38P bottom_c38 fc2_0 middle_c38 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC38Q middle_c38 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC38 bottom_c38 vss 14f
XCC39 top bottom_c39 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC39 top bottom_c39 21f
XMC39P bottom_c39 fc2_0 middle_c39 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC39Q middle_c39 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC39 bottom_c39 vss 14f
XCC40 top bottom_c40 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC40 top bottom_c40 21f
XMC40P bottom_c40 fc2_0 middle_c40 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC40Q middle_c40 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC40 bottom_c40 vss 14f
XCC41 top bottom_c41 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC41 top bottom_c41 21f
XMC41P bottom_c41 fc2_0 middle_c41 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC41Q middle_c41 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC41 bottom_c41 vss 14f
XCC42 top bottom_c42 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC42 top bottom_c42 21f
XMC42P bottom_c42 fc2_0 middle_c42 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC42Q middle_c42 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC42 bottom_c42 vss 14f
XCC43 top bottom_c43 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC43 top bottom_c43 21f
XMC43P bottom_c43 fc2_0 middle_c43 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC43Q middle_c43 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC43 bottom_c43 vss 14f
XCC44 top bottom_c44 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC44 top bottom_c44 21f
XMC44P bottom_c44 fc2_0 middle_c44 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC44Q middle_c44 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC44 bottom_c44 vss 14f
XCC45 top bottom_c45 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC45 top bottom_c45 21f
XMC45P bottom_c45 fc2_0 middle_c45 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC45Q middle_c45 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC45 bottom_c45 vss 14f
XCC46 top bottom_c46 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
CTC46 top bottom_c46 21f
XMC46P bottom_c46 fc2_0 middle_c46 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC46Q middle_c46 fc2_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPC46 bottom_c46 vss 14f

.ends section2_c2
