prism-biquad4 start-up from a supply ramp in fourth order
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

* prism_biquad4 and its macro wired at the top level, so that the kick reaches nbias
* Default trim code 0111, order4 and fc2 code 0 strapped to the rails.
XBIAS vdd 0 vdd vdd vdd 0 nbias pbias iref_p pbias2 bias_cgm
XIN 0 iin a input_buffer
XCORE vdd 0 a c nbias pbias biquad
XADD vdd 0 c a s1out pbias out_adder
XMODE vdd 0 vdd on on_b mode_control
XSTEER vdd 0 s1out iout s2in s2out on on_b mode_steering
XBIAS2 vdd 0 iref_p pbias2 nbias2 pcbias2 on on_b section2_bias
XSEC2 vdd 0 s2in s2out nbias2 pbias2 pcbias2 on on_b 0 0 section2

* wire loads as in the cascade's fixture
.include wires.spice
XWIRES a c nbias pbias 0 wires
XSECTION2_WIRES s1out s2in xsec2.a xsec2.b xsec2.c xsec2.xlossy.x1
+ xsec2.xlossless.x2 s2out iout iref_p nbias2 pbias2 pcbias2
+ on on_b 0 section2_wires

* two supply ramps of 100 us
vdd vdd 0 pwl(0 0 100u {vdd} 200u {vdd} 210u 0 260u 0 360u {vdd} 460u {vdd})

* kick of the second ramp only
ikick 0 nbias pulse(0 2u 360u 100n 100n 5u 1)

* sensor and load
isensor vpin iin dc 10u
rsensor iin vpin 200k
csensor iin vpin 1p
vpin vpin 0 1
vload iout load 0
XLOAD load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58

.save v(xbias.ref) i(vload)

.control
set num_threads=1
tran 50n 460u uic
meas tran vref_ramp find v(xbias.ref) at=200u
meas tran vref_kicked find v(xbias.ref) at=460u
meas tran iload_ramp find i(vload) at=200u
let iload_ramp_ua = iload_ramp * 1e6
echo "iload_ramp_ua = $&iload_ramp_ua"
if vref_kicked < 5e-3
  echo "error: the kicked ramp left the bias dead"
  quit 1
end
let iref_pct = 100 * vref_ramp / vref_kicked
echo "iref_pct = $&iref_pct"
.endc
.end
