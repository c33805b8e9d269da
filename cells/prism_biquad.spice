* prism-biquad filter
.subckt prism_biquad vdd vss iin iout trim0 trim1 trim2 trim3 iref_p iref_n
XBIAS vdd vss trim0 trim1 trim2 trim3 nbias pbias iref_p iref_n bias_cgm
XIN vss iin a input_buffer
XCORE vdd vss a c nbias pbias biquad
XADD vdd vss c a iout pbias out_adder
.ends prism_biquad
