* prism-biquad blocks at the top level
* The blocks are wired here as in prism_biquad, so that the core is a top-level
* instance. signoff then renames its inner nets (xcore.xlossy.x1) to their
* extracted names (xcore.xlossy_x1) once the core is drawn.
XBIAS vdd 0 trim0 trim1 trim2 trim3 nbias pbias iref_p iref_n bias_cgm
XIN 0 iin a input_buffer
XCORE vdd 0 a c nbias pbias biquad
XADD vdd 0 c a iout pbias out_adder

* wire loads
.include wires.spice
XWIRES a c nbias pbias 0 wires
