* Section 2 of the fourth-order cascade
.subckt section2 vdd vss in out nbias2 pbias2 pcbias2 on on_b fc2_0 fc2_1
XIN vss in a section2_input
XLOSSY vdd vss a b nbias2 on_b fc2_0 fc2_1 section2_lossy
XLOSSLESS vdd vss b c pbias2 on_b fc2_0 fc2_1 section2_lossless
XADD vdd vss c a out pcbias2 on on_b section2_adder
.ends section2
