* Biquad core
.subckt biquad vdd vss in out nbias pbias
XLOSSY vdd vss in b nbias int_lossy
XLOSSLESS vdd vss b out pbias int_lossless

.ends biquad
