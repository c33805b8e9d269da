* prism-biquad fourth-order cascade
.subckt prism_biquad4 vdd vss iin iout trim0 trim1 trim2 trim3 order4 fc2_0 fc2_1
XMACRO vdd vss iin s1out trim0 trim1 trim2 trim3 iref_p pbias2 prism_biquad
XMODE vdd vss order4 on on_b mode_control
XSTEER vdd vss s1out iout s2in s2out on on_b mode_steering
XBIAS2 vdd vss iref_p pbias2 nbias2 pcbias2 on on_b section2_bias
XSEC2 vdd vss s2in s2out nbias2 pbias2 pcbias2 on on_b fc2_0 fc2_1 section2
.ends prism_biquad4
