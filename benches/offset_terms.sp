prism-biquad systematic offset terms, schematic only
* This deck probes devices inside the core, so it runs on the schematic only
* (signoff sim --schematic).
.include fixture.spice
isensor vpin iin dc 10u
.save i(vload) v(iin) v(xdut.xbias.ref)

.control
set num_threads=1

op
if v(xdut.xbias.ref) < 5e-3
  echo "error: bias reference is in its zero state"
  quit 1
end

* return the sensor resistor to the pin voltage, so that the sensor diode carries 10 uA
let vpin_op = v(iin)
alter vpin dc = vpin_op
op

* device currents
let i_ref = abs(@m.xdut.xbias.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xbias.xmp2b.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_nbias = abs(@m.xdut.xbias.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xbias.xm1b.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_na = abs(@m.xdut.xcore.xlossy.xmna1a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossy.xmna1b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossy.xmna2a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossy.xmna2b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossy.xmna3a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossy.xmna3b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossy.xmna4a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossy.xmna4b.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_pb = abs(@m.xdut.xcore.xlossless.xmpb1a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossless.xmpb1b.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossless.xmpb2a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossless.xmpb2b.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossless.xmpb3a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossless.xmpb3b.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossless.xmpb4a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xcore.xlossless.xmpb4b.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_sensor = abs(@m.xdut.xin.xmd1a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd1b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd2a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd2b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd3a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd3b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd4a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd4b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd5a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd5b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd6a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd6b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd7a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd7b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd8a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmd8b.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_sensor_copy = abs(@m.xdut.xin.xmc1a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc1b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc2a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc2b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc3a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc3b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc4a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc4b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc5a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc5b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc6a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc6b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc7a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc7b.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc8a.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xin.xmc8b.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_a = abs(@m.xdut.xcore.xlossy.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_x1_copy = abs(@m.xdut.xcore.xlossy.xmpc.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_x1 = abs(@m.xdut.xcore.xlossy.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_b_copy = abs(@m.xdut.xcore.xlossy.xmnc.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_b = abs(@m.xdut.xcore.xlossless.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_x2_copy = abs(@m.xdut.xcore.xlossless.xmpc.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_x2 = abs(@m.xdut.xcore.xlossless.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_cancel = abs(@m.xdut.xcore.xlossless.xmnf.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_c = abs(@m.xdut.xadd.xmpda.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xadd.xmpdb.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_fb = abs(@m.xdut.xadd.xmpf1a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xadd.xmpf1b.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xadd.xmpf2a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xadd.xmpf2b.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_out = abs(@m.xdut.xadd.xmpo1a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xadd.xmpo1b.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xadd.xmpo2a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xadd.xmpo2b.msky130_fd_pr__pfet_g5v0d10v5[id])
* Vds of each copy over that of its diode or master
let dv_nbias_mv = 1e3 * (abs(@m.xdut.xbias.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[vds]))
let dv_na_mv = 1e3 * (abs(@m.xdut.xcore.xlossy.xmna1a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xm1a.msky130_fd_pr__nfet_g5v0d10v5[vds]))
let dv_pb_mv = 1e3 * (abs(@m.xdut.xcore.xlossless.xmpb1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[vds]))
let dv_sensor_mv = 1e3 * (abs(@m.xdut.xin.xmc1a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xin.xmd1a.msky130_fd_pr__nfet_g5v0d10v5[vds]))
let dv_x1_mv = 1e3 * (abs(@m.xdut.xcore.xlossy.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xlossy.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vds]))
let dv_b_mv = 1e3 * (abs(@m.xdut.xcore.xlossy.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xlossy.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vds]))
let dv_x2_mv = 1e3 * (abs(@m.xdut.xcore.xlossless.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xlossless.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vds]))
let dv_cancel_mv = 1e3 * (abs(@m.xdut.xcore.xlossless.xmnf.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xlossless.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vds]))
let dv_fb_mv = 1e3 * (abs(@m.xdut.xadd.xmpf1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xadd.xmpda.msky130_fd_pr__pfet_g5v0d10v5[vds]))
let dv_out_mv = 1e3 * (abs(@m.xdut.xadd.xmpo1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xadd.xmpda.msky130_fd_pr__pfet_g5v0d10v5[vds]))

* copy errors against the diode or master
let e_nbias = i_nbias / i_ref - 1
let e_na = i_na / (4 * i_nbias) - 1
let e_pb = i_pb / (4 * i_ref) - 1
let e_sensor = i_sensor_copy / i_sensor - 1
let e_x1 = i_x1_copy / i_a - 1
let e_b = i_b_copy / i_x1 - 1
let e_cancel = (i_x2_copy / i_b) * (i_cancel / i_x2) - 1
let e_adder = i_out / i_fb - 1

* first-order share of each error in the output offset
* The loop holds the lossy copy into B at P_B, so the errors inside the loop
* after B (X2 to C and P_C) cancel at DC and have no term.
let offset_nbias_na = 4e9 * i_ref * e_nbias
let offset_na_sink_na = 4e9 * i_nbias * e_na
let offset_pb_source_na = -4e9 * i_ref * e_pb
let offset_sensor_na = 1e9 * i_sensor * e_sensor
let offset_x1_na = 1e9 * i_pb * e_x1
let offset_b_na = 1e9 * i_pb * e_b
let offset_cancel_na = 1e9 * i_b * e_cancel
let offset_adder_na = 1e9 * i_fb * e_adder
let offset_sum_na = offset_nbias_na + offset_na_sink_na + offset_pb_source_na + offset_sensor_na + offset_x1_na + offset_b_na + offset_cancel_na + offset_adder_na
let offset_op_na = (i(vload) - 10u) * 1e9

foreach term nbias na pb sensor x1 b cancel fb out
  let value = dv_{$term}_mv
  echo "dv_{$term}_mv = $&value"
end
foreach term nbias na_sink pb_source sensor x1 b cancel adder sum op
  let value = offset_{$term}_na
  echo "offset_{$term}_na = $&value"
end
.endc
.end
