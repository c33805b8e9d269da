prism-biquad4 mode change while running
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

* order4 from a CMOS driver with 10 ns edges through 1 kohm, high, low at 10 us, high again at 100 us
.param fc2_code=0
vmode drive 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 100u 0 100.01u {vdd})
rmode drive order4 1k
vfc2_1 fc2_1 0 {vdd*floor(fc2_code/2)}
vfc2_0 fc2_0 0 {vdd*(fc2_code-2*floor(fc2_code/2))}

* prism_biquad4 and its macro wired at the top level
* The core is then a top-level instance, so signoff renames its inner nets (xcore.xlossless.x2)
* to their extracted names, which it does not do inside prism_biquad4.
XBIAS vdd 0 trim0 trim1 trim2 trim3 nbias pbias iref_p pbias2 bias_cgm
XIN 0 iin a input_buffer
XCORE vdd 0 a c nbias pbias biquad
XADD vdd 0 c a s1out pbias out_adder
XMODE vdd 0 order4 on on_b mode_control
XSTEER vdd 0 s1out iout s2in s2out on on_b mode_steering
XBIAS2 vdd 0 iref_p pbias2 nbias2 pcbias2 on on_b section2_bias
XSEC2 vdd 0 s2in s2out nbias2 pbias2 pcbias2 on on_b fc2_0 fc2_1 section2

* wire loads as in the cascade's fixture
.include wires.spice
XWIRES a c nbias pbias 0 wires
XSECTION2_WIRES s1out s2in xsec2.a xsec2.b xsec2.c xsec2.xlossy.x1
+ xsec2.xlossless.x2 s2out iout iref_p nbias2 pbias2 pcbias2
+ on on_b 0 section2_wires
.include load.spice

* sensor bias alone
isensor vpin iin dc 10u

* replicas of section 1's reference and X2 diode
* The macro is extracted and its devices renumbered, so one drawn gate of the nbias master
* and of the X2 diode is held at the voltages of their nets by ideal copies. Each carries
* one gate's share of the current (the master has two, the X2 diode four).
ecopy_nbias copy_nbias 0 nbias 0 1
vsense_ref copy_nbias drain_ref 0
XREPLICA_REF drain_ref copy_nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecopy_x2 copy_x2 0 xcore.xlossless.x2 0 1
vsense_x2 copy_x2 drain_x2 0
XREPLICA_X2 drain_x2 copy_x2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.375 l=12 ad=1.849 as=1.849 pd=13.33 ps=13.33

.save i(vload) v(iin) v(order4) v(xbias.ref) i(vsense_ref) i(vsense_x2) v(xsec2.xadd.share) v(xsec2.c)

* Gear integration, because the trapezoidal rule leaves a point-to-point ringing of some
* 50 nA on i(vload) after each edge, about half the settling band.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refuse a dead bias
op
if v(xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end

* return the sensor resistor to the pin voltage, twice as the ac bench does
repeat 2
  let vpin_op = v(iin)
  alter vpin dc = vpin_op
  op
end

* toggle order4 down and up, 90 us in each state
tran 10n 190u 0 10n
let iload = i(vload)
let vref = v(xbias.ref)
let iref = 2 * i(vsense_ref)
let ix2 = 4 * i(vsense_x2)
let order4 = v(order4)
wrdata mode_change.dat iload vref iref ix2 order4

* compare the share gate's offset from node C, 40 us after the rise, with its settled value
* The share copy settles through up to 140 Mohm, far slower than iout, which the loop holds.
let share_gap = v(xsec2.xadd.share) - v(xsec2.c)
meas tran gap_settled find share_gap at=9.9u
meas tran gap_after find share_gap at=140u
let share_shift_mv = 1e3 * (gap_after - gap_settled)
echo "share_shift_mv = $&share_shift_mv"
.endc
.end
