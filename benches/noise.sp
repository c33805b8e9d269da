prism-biquad output noise
.include fixture.spice
isensor vpin iin dc 10u ac 1

* load current as a voltage, 1 V per A
hsense sense 0 vload 1
* no .save, because ngspice then keeps no noise vectors

.control
set num_threads=1

op
if v(xdut.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end
let vpin_op = v(iin)
alter vpin dc = vpin_op

noise v(sense) isensor dec 20 1k 10meg
setplot noise2
let out_na = onoise_total * 1e9
echo "out_na = $&out_na"

* write the output density, 1 A per V through hsense
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
