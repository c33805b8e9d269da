prism-biquad bias block start-up from a supply ramp
.param trim_code=7
XBIAS vdd 0 trim0 trim1 trim2 trim3 nbias pbias iref_p iref_n bias_cgm

* next stage: the gates of N_A on nbias and of P_B and P_C on pbias, with their drains
* on the opposite rail so that each conducts as a source does, and the estimated wire loads
XLNA1 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLNA2 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLNA3 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLNA4 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLNA5 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLNA6 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLNA7 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLNA8 vdd nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLPB1 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB2 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB3 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB4 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB5 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB6 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB7 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB8 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB9 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB10 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB11 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB12 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB13 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB14 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB15 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPB16 0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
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
