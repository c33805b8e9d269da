prism-biquad reference pins, open and loaded
.include fixture.spice
isensor vpin iin dc 10u ac 1

* section 2's bias masters: an N_A unit diode fed from iref_p, a P_B unit diode sinking into iref_n
* Each pin's link starts open and is closed by alter, so both states run on one netlist.
rlinkp iref_p linkp 1e15
vsensep linkp dn 0
XSNA dn dn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSNB dn dn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
rlinkn iref_n linkn 1e15
vsensen dp linkn 0
XSPA dp dp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSPB dp dp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

.save vdd i(vload) i(vdd) i(vsensep) i(vsensen) v(iin) v(iref_p) v(iref_n) v(xdut.xbias.ref)

.control
set num_threads=1

* refuse a dead bias
op
if v(xdut.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end
let vpin_op = v(iin)
alter vpin dc = vpin_op

* pins open
* Each plot's vectors vanish with the next analysis, so figures are kept as variables.
op
let supply_open_ua = -1e6 * i(vdd)
let iout_open = i(vload)
let p_open_mv = 1e3 * (v(vdd) - v(iref_p))
let n_open_mv = 1e3 * v(iref_n)
set supply_open_ua = "$&supply_open_ua"
set iout_open = "$&iout_open"
set p_open_mv = "$&p_open_mv"
set n_open_mv = "$&n_open_mv"
ac dec 50 100 100meg
meas ac gain_open find vdb(vload#branch) at=1e3
let edge_open = gain_open - 3
meas ac f0_open when vdb(vload#branch)=edge_open cross=last
set gain_open = "$&gain_open"
set f0_open = "$&f0_open"

* pins loaded by the two diodes
alter rlinkp = 1m
alter rlinkn = 1m
op
let supply_loaded_ua = -1e6 * i(vdd)
let iout_shift_na = 1e9 * (i(vload) - $iout_open)
let p_ua = 1e6 * i(vsensep)
let n_ua = 1e6 * i(vsensen)
set supply_loaded_ua = "$&supply_loaded_ua"
set iout_shift_na = "$&iout_shift_na"
set p_ua = "$&p_ua"
set n_ua = "$&n_ua"
ac dec 50 100 100meg
meas ac gain_loaded find vdb(vload#branch) at=1e3
let edge_loaded = gain_loaded - 3
meas ac f0_loaded when vdb(vload#branch)=edge_loaded cross=last

* figures
let f0_open_khz = $f0_open / 1e3
let f0_shift_pct = 100 * (f0_loaded / $f0_open - 1)
let gain_shift_db = gain_loaded - $gain_open
echo "p_ua = $p_ua"
echo "n_ua = $n_ua"
echo "p_open_mv = $p_open_mv"
echo "n_open_mv = $n_open_mv"
echo "supply_open_ua = $supply_open_ua"
echo "supply_loaded_ua = $supply_loaded_ua"
echo "iout_shift_na = $iout_shift_na"
echo "f0_open_khz = $&f0_open_khz"
echo "f0_shift_pct = $&f0_shift_pct"
echo "gain_shift_db = $&gain_shift_db"
.endc
.end
