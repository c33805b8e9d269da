* prism-biquad4 bench fixture
.include ../cells/prism_biquad4.spice
.include ../cells/prism_biquad.spice
.include ../cells/mode_control.spice
.include ../cells/mode_steering.spice
.include ../cells/section2_bias.spice
.include ../cells/section2.spice
.include ../cells/section2_input.spice
.include ../cells/section2_lossy.spice
.include ../cells/section2_lossless.spice
.include ../cells/section2_adder.spice
.include ../cells/section2_capacitors.spice
.include sources.spice

* mode and second-cutoff pins, fourth order and code 0 unless a run sets them
.param order4=1 fc2_code=0
vorder4 order4 0 {vdd*order4}
vfc2_1 fc2_1 0 {vdd*floor(fc2_code/2)}
vfc2_0 fc2_0 0 {vdd*(fc2_code-2*floor(fc2_code/2))}

XDUT vdd 0 iin iout trim0 trim1 trim2 trim3 order4 fc2_0 fc2_1 prism_biquad4

.include wires.spice
XWIRES xdut.xmacro.a xdut.xmacro.c xdut.xmacro.nbias xdut.xmacro.pbias 0 wires
XSECTION2_WIRES xdut.s1out xdut.s2in xdut.xsec2.a xdut.xsec2.b xdut.xsec2.c xdut.xsec2.xlossy.x1
+ xdut.xsec2.xlossless.x2 xdut.s2out iout xdut.iref_p xdut.nbias2 xdut.pbias2 xdut.pcbias2
+ xdut.on xdut.on_b 0 section2_wires
.include load.spice
