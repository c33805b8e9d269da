prism-biquad4 supply current in both modes and output noise
.include cascade_fixture.spice
isensor vpin iin dc 10u ac 1

* load current as a voltage, 1 V per A
hsense sense 0 vload 1

.control
set num_threads=1

* refuse a dead bias
op
if v(xdut.xmacro.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state in fourth order"
  quit 1
end

* return the sensor resistor to the pin voltage
* One pass leaves about 20 nA in the resistor, because the pin moves by some 4 mV as the
* resistor's current changes, so the pin is followed twice.
repeat 2
  let vpin_op = v(iin)
  alter vpin dc = vpin_op
  op
end

* fourth order, settled from the operating point
tran 20n 40u
if v(xdut.xmacro.xbias.ref)[length(time) - 1] < 5e-3
  echo "error: bias reference is in its zero state in fourth order"
  quit 1
end
meas tran idd_avg avg i(vdd) from=30u to=40u
let mode4_idd_ua = -idd_avg * 1e6
set mode4_idd_ua = "$&mode4_idd_ua"

* output noise of the cascade, 1 kHz to 10 MHz, with each device's share for the post script
* Plot numbers run on across analyses, so the integrated plot is taken as the current one.
noise v(sense) isensor dec 20 1k 10meg 1
let noise_na = onoise_total * 1e9
set noise_na = "$&noise_na"
print all > cascade_noise.txt

* second order, settled from the operating point
alter vorder4 dc = 0
op
if v(xdut.xmacro.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state in second order"
  quit 1
end
tran 20n 40u
if v(xdut.xmacro.xbias.ref)[length(time) - 1] < 5e-3
  echo "error: bias reference is in its zero state in second order"
  quit 1
end
meas tran idd_avg avg i(vdd) from=30u to=40u
let mode2_idd_ua = -idd_avg * 1e6

echo "mode4_idd_ua = $mode4_idd_ua"
echo "mode2_idd_ua = $&mode2_idd_ua"
echo "noise_na = $noise_na"
.endc
.end
