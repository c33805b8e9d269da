prism-biquad4 output voltage range
.include cascade_fixture.spice

* sensor at its 10 uA bias, the load node forced instead of left to the load diode
isensor vpin iin dc 10u
vforce load 0 dc 0.8

* replica of the load diode at the peak output current of 15 uA, for its voltage
ireplica vdd replica dc 15u
XREPLICA replica replica 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
.save i(vload) v(iin) vdd v(replica) v(xdut.xmacro.xbias.ref)

.control
set num_threads=1

* operating point, then the sensor resistor returned to the pin
op
if v(xdut.xmacro.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end
let vpin_op = v(iin)
alter vpin dc = vpin_op
let v_diode_v = v(replica)
set v_diode_v = "$&v_diode_v"

* sweep iout from 0 V to vdd and compare with the current at 0.8 V
let top = v(vdd)
dc vforce 0 $&top 10m
let iout = i(vload)
let reference = iout[80]
let low = 0.99 * reference
meas dc vhigh when iout=low fall=last
meas dc izero find iout at=0
let i_zero_ua = 1e6 * izero
let v_high_v = vhigh
let i_reference_ua = 1e6 * reference
echo "i_reference_ua = $&i_reference_ua"
echo "i_zero_ua = $&i_zero_ua"
echo "v_high_v = $&v_high_v"
echo "v_diode_v = $v_diode_v"
.endc
.end
