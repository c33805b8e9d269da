prism-biquad step response
.include fixture.spice
isensor vpin iin dc 10u pulse(10u 11u 20u 10n 10n 1 2)
.save i(vload) v(iin) v(xdut.xbias.ref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
if v(xdut.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end
let vpin_op = v(iin)
alter vpin dc = vpin_op

* 1 uA step with 10 ns edges at 20 us
tran 5n 30u 0 5n
let iload = i(vload)
wrdata step.dat iload
.endc
.end
