prism-biquad4 ac response in second and fourth order
.include cascade_fixture.spice
isensor vpin iin dc 10u ac 1
.save i(vload) v(iin) vdd v(xdut.xmacro.xbias.ref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run second order, section 1 alone into the load
alter vorder4 dc = 0
op
if v(xdut.xmacro.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state in second order"
  quit 1
end
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"

* return the sensor resistor to the pin voltage
* One pass leaves about 20 nA in the resistor, because the pin moves by some 4 mV as the
* resistor's current changes, so the pin is followed twice.
repeat 2
  let vpin_op = v(iin)
  alter vpin dc = vpin_op
  op
end

* read the offset from the operating point
* The loop is stable and the reference is alive, so the operating point is the settled state.
* A 300 us transient from it at tt held iout within 10 pA.
let mode2_offset_na = (i(vload) - 10u) * 1e9
set mode2_offset_na = "$&mode2_offset_na"
ac dec 50 100 100meg
let iload = i(vload)
wrdata cascade_mode2.dat iload

* run fourth order, the cascade
alter vorder4 dc = $vdd_v
op
if v(xdut.xmacro.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state in fourth order"
  quit 1
end
repeat 2
  let vpin_op = v(iin)
  alter vpin dc = vpin_op
  op
end
let mode4_offset_na = (i(vload) - 10u) * 1e9
set mode4_offset_na = "$&mode4_offset_na"
ac dec 50 100 100meg
let iload = i(vload)
wrdata cascade_mode4.dat iload

echo "mode2_offset_na = $mode2_offset_na"
echo "mode4_offset_na = $mode4_offset_na"
.endc
.end
