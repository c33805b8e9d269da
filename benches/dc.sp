prism-biquad output offset, supply current and headroom
.include sources.spice
.include blocks.spice
.include load.spice
.include headroom.spice
isensor vpin iin dc 10u
.save i(vload) i(vdd) v(iin) v(xbias.ref)

.control
set num_threads=1

op
if v(xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end

* headroom of the bias sources and signal copies, vds - vdsat
* Every device is read through its replica, because the blocks are extracted.
let margin_na_v = abs(@m.xhead_lossy_mna.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xhead_lossy_mna.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_pb_v = abs(@m.xhead_lossless_mpb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xhead_lossless_mpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_pc_v = abs(@m.xhead_adder_mpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xhead_adder_mpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let copy = vector(9)
let copy[0] = abs(@m.xhead_buffer_mc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xhead_buffer_mc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let copy[1] = abs(@m.xhead_lossy_mpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xhead_lossy_mpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let copy[2] = abs(@m.xhead_lossy_mnc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xhead_lossy_mnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let copy[3] = abs(@m.xhead_lossless_mpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xhead_lossless_mpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let copy[4] = abs(@m.xhead_lossless_mnf.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xhead_lossless_mnf.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let copy[5] = abs(@m.xhead_lossless_mno.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xhead_lossless_mno.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let copy[6] = abs(@m.xhead_adder_mpf.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xhead_adder_mpf.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let copy[7] = abs(@m.xhead_adder_mpo.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xhead_adder_mpo.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let copy[8] = abs(@m.xhead_lossy_mpd.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xhead_lossy_mpd.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_copy_v = vecmin(copy)
let margins = vector(4)
let margins[0] = margin_copy_v
let margins[1] = margin_na_v
let margins[2] = margin_pb_v
let margins[3] = margin_pc_v
let margin_v = vecmin(margins)
echo "margin_na_v = $&margin_na_v"
echo "margin_pb_v = $&margin_pb_v"
echo "margin_pc_v = $&margin_pc_v"
echo "margin_copy_v = $&margin_copy_v"
echo "margin_v = $&margin_v"

* settle from the operating point, then average
let vpin_op = v(iin)
alter vpin dc = vpin_op
tran 20n 60u
if v(xbias.ref)[length(time) - 1] < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end
meas tran iload_avg avg i(vload) from=50u to=60u
meas tran idd_avg avg i(vdd) from=50u to=60u
let offset_na = (iload_avg - 10u) * 1e9
let idd_ua = -idd_avg * 1e6
echo "offset_na = $&offset_na"
echo "idd_ua = $&idd_ua"
.endc
.end
