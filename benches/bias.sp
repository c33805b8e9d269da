prism-biquad bias block start-up from a supply ramp
.param trim_code=7
XBIAS vdd 0 trim0 trim1 trim2 trim3 nbias pbias bias_cgm

* wire load as in prism_biquad
CWN nbias 0 20f
CWP pbias 0 20f

* two supply ramps of 100 us
vdd vdd 0 pwl(0 0 100u {vdd} 200u {vdd} 210u 0 260u 0 360u {vdd} 460u {vdd})

* trim pins follow the ramped supply
etrim3 trim3 0 vdd 0 {floor(trim_code/8)}
etrim2 trim2 0 vdd 0 {floor(trim_code/4)-2*floor(trim_code/8)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim0 trim0 0 vdd 0 {trim_code-2*floor(trim_code/2)}

* kick of the second ramp only
ikick 0 nbias pulse(0 2u 360u 100n 100n 5u 1)

.save v(xbias.ref)

.control
set num_threads=1
tran 50n 460u uic

* reference 100 us after each ramp, the second one kicked alive
meas tran vref_ramp find v(xbias.ref) at=200u
meas tran vref_kicked find v(xbias.ref) at=460u
if vref_kicked < 5e-3
  echo "error: the kicked ramp left the bias dead"
  quit 1
end
let vref_mv = vref_kicked * 1e3
let iref_pct = 100 * vref_ramp / vref_kicked
echo "vref_mv = $&vref_mv"
echo "iref_pct = $&iref_pct"
.endc
.end
