* prism-biquad bench fixture
.include ../cells/biquad.spice
.include ../cells/prism_biquad.spice

* supply and default trim code 0111
vdd vdd 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* sensor source impedance, returned to the pin voltage
rsensor iin vpin 200k
csensor iin vpin 1p
vpin vpin 0 1

XDUT vdd 0 iin iout trim0 trim1 trim2 trim3 prism_biquad

* next-stage diode load, sized as the input diode
vload iout load 0
XLOAD load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
