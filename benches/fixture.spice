* prism-biquad bench fixture
.include ../cells/prism_biquad.spice
.include sources.spice

XDUT vdd 0 iin iout trim0 trim1 trim2 trim3 iref_p iref_n prism_biquad

.include wires.spice
XWIRES xdut.a xdut.c xdut.nbias xdut.pbias 0 wires
.include load.spice
