prism-biquad4 tone at a tenth of the second cutoff
.include cascade_fixture.spice

* 5 uA peak at a tenth of the nominal second cutoff of a 1 MHz first cutoff
.param tone_hz = {fc2_code < 0.5 ? 100k : fc2_code < 1.5 ? 71k : fc2_code < 2.5 ? 50k : 35k}
isensor vpin iin dc 10u sin(10u 5u {tone_hz})
vtone tone 0 {tone_hz}
.save i(vload) v(iin) v(tone) v(xdut.xmacro.xbias.ref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refuse a dead bias
op
if v(xdut.xmacro.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end

* return the sensor resistor to the pin voltage, twice as the ac bench does
repeat 2
  let vpin_op = v(iin)
  alter vpin dc = vpin_op
  op
end

* settle for 3 periods, then keep 10 whole periods for the post script
* The step is a thousandth of a period, as the second-order tone bench takes at 100 kHz.
let period = 1 / v(tone)
let stop = 13 * period
let step = period / 1000
set stop = "$&stop"
set step = "$&step"
tran $step $stop 0 $step
let iload = i(vload)
wrdata cascade_tone.dat iload
.endc
.end
