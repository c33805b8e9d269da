// prism-biquad4 behavioural model
`include "constants.vams"
`include "disciplines.vams"

// Section 1 repeats the module prism_biquad, and section 2 is the same loop with parameters of
// its own, driven at its input diode by section 1's output copy.
module prism_biquad4(iin, iout, order4);
  inout iin, iout;
  input order4;
  electrical iin, iout, order4;

  electrical a, b, c, cb, cs, x1, x2;
  electrical s2_in, s2_a, s2_b, s2_c, s2_cb, s2_cs, s2_x1, s2_x2;

  // mode pin threshold and width
  parameter real v_mode = 1.5;
  parameter real v_mode_width = 0.05 from (0:inf);

  // section 1, as prism_biquad, with node C as below
  parameter real i_sensor = 10e-6 from (0:inf);
  parameter real v_pin = 1.0;
  parameter real g_in = 80e-6 from (0:inf);
  parameter real c_in = 0.3e-12 from [0:inf);
  parameter real k_in = 1.0;
  parameter real rho_a = 1.0 from (0:inf);
  parameter real tau_a = 15e-9 from [0:inf);
  parameter real c1 = 7.9e-12 from (0:inf);
  parameter real c1_par = 1.5e-12 from [0:inf);
  parameter real gm1 = 100e-6 from (0:inf);
  parameter real i1 = 20e-6 from (0:inf);
  parameter real e = 0.0;
  parameter real tau_b = 15e-9 from [0:inf);
  parameter real c2 = 47.5e-12 from (0:inf);
  parameter real c2_par = 1.5e-12 from [0:inf);
  parameter real gm2 = 110e-6 from (0:inf);
  parameter real i2 = 25e-6 from (0:inf);
  parameter real rho_c = 1.0 from (0:inf);
  parameter real tau_c = 15e-9 from [0:inf);
  parameter real rho_cb = 0.0 from [0:inf);
  parameter real tau_cb = 0.0 from [0:inf);
  parameter real rho_cs = 0.0 from [0:inf);
  parameter real tau_cs = 0.0 from [0:inf);
  parameter real k_f = 2.0 from (0:inf);
  parameter real k_o = 2.0;
  parameter real i_out = 10e-6;
  parameter real v_out = 0.8;
  parameter real g_out = 0.0 from [0:inf);
  parameter real c_out = 0.1e-12 from [0:inf);

  // section 2, its input diode fed with section 1's output current i_in
  parameter real s2_i_in = 10e-6 from (0:inf);
  parameter real s2_v_pin = 0.8;
  parameter real s2_g_in = 80e-6 from (0:inf);
  parameter real s2_c_in = 0.2e-12 from [0:inf);
  parameter real s2_k_in = 1.0;
  parameter real s2_rho_a = 1.0 from (0:inf);
  parameter real s2_tau_a = 15e-9 from [0:inf);
  parameter real s2_c1 = 6.3e-12 from (0:inf);
  parameter real s2_c1_par = 1.5e-12 from [0:inf);
  parameter real s2_gm1 = 100e-6 from (0:inf);
  parameter real s2_i1 = 20e-6 from (0:inf);
  parameter real s2_e = 0.0;
  parameter real s2_tau_b = 15e-9 from [0:inf);
  parameter real s2_c2 = 95e-12 from (0:inf);
  parameter real s2_c2_par = 1.5e-12 from [0:inf);
  parameter real s2_gm2 = 110e-6 from (0:inf);
  parameter real s2_i2 = 25e-6 from (0:inf);
  parameter real s2_rho_c = 1.0 from (0:inf);
  parameter real s2_tau_c = 25e-9 from [0:inf);
  parameter real s2_rho_cb = 0.0 from [0:inf);
  parameter real s2_tau_cb = 0.0 from [0:inf);
  parameter real s2_rho_cs = 0.0 from [0:inf);
  parameter real s2_tau_cs = 0.0 from [0:inf);
  parameter real s2_k_f = 4.0 from (0:inf);
  parameter real s2_k_o = 4.0;
  parameter real s2_i_out = 10e-6;
  parameter real s2_v_out = 0.8;
  parameter real s2_g_out = 0.0 from [0:inf);
  parameter real s2_c_out = 0.1e-12 from [0:inf);

  real scale, on, t1, t2, vov_in, vov1, vov2, i_diode, i_x1, i_x2, i_copy;
  real s2_t1, s2_t2, s2_vov_in, s2_vov1, s2_vov2, s2_i_diode, s2_i_x1, s2_i_x2, s2_i_copy;

  // Below cut-off a diode keeps a millionth of its current per unit drive, so that s2_in, which
  // nothing else ties, stays defined in the first iterations of an operating point.
  analog function real square_law;
    input current, overdrive, gate;
    real current, overdrive, gate, drive;
    begin
      drive = 1.0 + gate / overdrive;
      square_law = drive > 0.0 ? current * drive * drive : 1e-6 * current * drive;
    end
  endfunction

  analog begin
    scale = 1e6;

    // share of each output copy steered by order4, 1 in fourth order
    on = 0.5 * (1.0 + tanh((V(order4) - v_mode) / v_mode_width));

    // section 1
    t1 = (c1 + c1_par) / gm1;
    t2 = (c2 + c2_par) / gm2;
    vov_in = 2.0 * i_sensor / g_in;
    vov1 = 2.0 * i1 / gm1;
    vov2 = 2.0 * i2 / gm2;

    i_diode = square_law(i_sensor, vov_in, V(iin) - v_pin);
    I(iin) <+ i_diode + ddt(c_in * V(iin));

    I(a) <+ V(a) - rho_a * scale * (k_in * (i_diode - i_sensor) - k_f * V(c) / scale);
    I(a) <+ ddt(tau_a * V(a));

    i_x1 = square_law(i1, vov1, V(x1));
    I(x1) <+ i_x1 - (i1 + V(a) / scale);
    I(x1) <+ ddt(t1 * gm1 * V(x1));

    i_x2 = square_law(i2, vov2, V(x2));
    I(b) <+ V(b) - scale * ((i_x1 - i1) + (1.0 - e) * (i_x2 - i2));
    I(b) <+ ddt(tau_b * V(b));

    I(x2) <+ i_x2 - (i2 + V(b) / scale);
    I(x2) <+ ddt(t2 * gm2 * V(x2));

    // Node C's conductance rises above 1 / (2 pi tau_cb), where the adder's bias source couples
    // into its own bias line, and falls above 1 / (2 pi tau_cs), where a copy whose gate follows
    // C through a low-pass stops sharing the diode's current. Each is a fraction rho of the
    // node's conductance, lagged at cb or cs.
    I(c) <+ V(c) + rho_cb * (V(c) - V(cb)) + rho_cs * V(cs) - rho_c * scale * (i_x2 - i2);
    I(c) <+ ddt(tau_c * V(c));
    I(cb) <+ V(cb) - V(c) + ddt(tau_cb * V(cb));
    I(cs) <+ V(cs) - V(c) + ddt(tau_cs * V(cs));

    // section 1's output copy into iout, or into section 2's input diode
    i_copy = i_out + k_o * V(c) / scale;
    I(iout) <+ (1.0 - on) * (g_out * (V(iout) - v_out) - i_copy + ddt(c_out * V(iout)));
    I(s2_in) <+ on * (g_out * (V(s2_in) - v_out) - i_copy + ddt(c_out * V(s2_in)));

    // Section 2 rests at its operating point in second order, fed with its own input current,
    // so the model does not show its restart after order4 rises.
    I(s2_in) <+ -(1.0 - on) * s2_i_in;

    // section 2
    s2_t1 = (s2_c1 + s2_c1_par) / s2_gm1;
    s2_t2 = (s2_c2 + s2_c2_par) / s2_gm2;
    s2_vov_in = 2.0 * s2_i_in / s2_g_in;
    s2_vov1 = 2.0 * s2_i1 / s2_gm1;
    s2_vov2 = 2.0 * s2_i2 / s2_gm2;

    s2_i_diode = square_law(s2_i_in, s2_vov_in, V(s2_in) - s2_v_pin);
    I(s2_in) <+ s2_i_diode + ddt(s2_c_in * V(s2_in));

    I(s2_a) <+ V(s2_a) - s2_rho_a * scale * (s2_k_in * (s2_i_diode - s2_i_in) - s2_k_f * V(s2_c) / scale);
    I(s2_a) <+ ddt(s2_tau_a * V(s2_a));

    s2_i_x1 = square_law(s2_i1, s2_vov1, V(s2_x1));
    I(s2_x1) <+ s2_i_x1 - (s2_i1 + V(s2_a) / scale);
    I(s2_x1) <+ ddt(s2_t1 * s2_gm1 * V(s2_x1));

    s2_i_x2 = square_law(s2_i2, s2_vov2, V(s2_x2));
    I(s2_b) <+ V(s2_b) - scale * ((s2_i_x1 - s2_i1) + (1.0 - s2_e) * (s2_i_x2 - s2_i2));
    I(s2_b) <+ ddt(s2_tau_b * V(s2_b));

    I(s2_x2) <+ s2_i_x2 - (s2_i2 + V(s2_b) / scale);
    I(s2_x2) <+ ddt(s2_t2 * s2_gm2 * V(s2_x2));

    I(s2_c) <+ V(s2_c) + s2_rho_cb * (V(s2_c) - V(s2_cb)) + s2_rho_cs * V(s2_cs)
               - s2_rho_c * scale * (s2_i_x2 - s2_i2);
    I(s2_c) <+ ddt(s2_tau_c * V(s2_c));
    I(s2_cb) <+ V(s2_cb) - V(s2_c) + ddt(s2_tau_cb * V(s2_cb));
    I(s2_cs) <+ V(s2_cs) - V(s2_c) + ddt(s2_tau_cs * V(s2_cs));

    // section 2's output copy into iout, cut in second order
    s2_i_copy = s2_i_out + s2_k_o * V(s2_c) / scale;
    I(iout) <+ on * (s2_g_out * (V(iout) - s2_v_out) - s2_i_copy + ddt(s2_c_out * V(iout)));
  end
endmodule
