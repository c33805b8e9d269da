* prism-biquad ac run
isensor vpin iin dc 10u ac 1
.save i(vload) v(iin) v(xdut.xbias.ref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refuse a dead bias, which would still pass the sensor current
op
if v(xdut.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end

* return the sensor resistor to the pin voltage
let vpin_op = v(iin)
alter vpin dc = vpin_op

ac dec 50 100 100meg
let iload = i(vload)
wrdata ac.dat iload
.endc
