prism-biquad 100 kHz tone
.include fixture.spice
isensor vpin iin dc 10u sin(10u 5u 100k)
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

* settle for 3 periods, then keep 10 whole periods for the post script
tran 10n 130u 0 10n
let iload = i(vload)
wrdata tran.dat iload
.endc
.end
