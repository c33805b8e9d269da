// prism-biquad behavioural model
`include "constants.vams"
`include "disciplines.vams"

module prism_biquad(iin, iout);
  inout iin, iout;
  electrical iin, iout;

  // Nodes a, b and c carry the lagged mirror currents and are scaled to 1 V
  // per uA, so that ngspice's voltage tolerance does not swamp them.
  electrical a, b, c;
  // state nodes, the diode gate voltages about their operating points
  electrical x1, x2;

  // input pin and input mirror
  parameter real i_sensor = 10e-6 from (0:inf);
  parameter real v_pin = 1.0;
  parameter real g_in = 80e-6 from (0:inf);
  parameter real c_in = 0.3e-12 from [0:inf);
  parameter real k_in = 1.0;

  // node A, the int_lossy input diode and its loads
  parameter real rho_a = 1.0 from (0:inf);
  parameter real tau_a = 15e-9 from [0:inf);

  // state X1, lossy integrator
  parameter real c1 = 7.9e-12 from (0:inf);
  parameter real c1_par = 1.5e-12 from [0:inf);
  parameter real gm1 = 100e-6 from (0:inf);
  parameter real i1 = 20e-6 from (0:inf);

  // node B and state X2, lossless integrator
  parameter real e = 0.0;
  parameter real tau_b = 15e-9 from [0:inf);
  parameter real c2 = 47.5e-12 from (0:inf);
  parameter real c2_par = 1.5e-12 from [0:inf);
  parameter real gm2 = 110e-6 from (0:inf);
  parameter real i2 = 25e-6 from (0:inf);

  // node C and the adder ratios
  parameter real rho_c = 1.0 from (0:inf);
  parameter real tau_c = 15e-9 from [0:inf);
  parameter real k_f = 2.0 from (0:inf);
  parameter real k_o = 2.0;

  // output copy into the load
  parameter real i_out = 10e-6;
  parameter real v_out = 0.8;
  parameter real g_out = 0.0 from [0:inf);
  parameter real c_out = 0.1e-12 from [0:inf);

  real scale, t1, t2, vov_in, vov1, vov2, drive, i_diode, i_x1, i_x2, i_c;

  analog function real square_law;
    input current, overdrive, gate;
    real current, overdrive, gate, drive;
    begin
      drive = 1.0 + gate / overdrive;
      square_law = drive > 0.0 ? current * drive * drive : 0.0;
    end
  endfunction

  analog begin
    scale = 1e6;

    // time constants of the two states
    t1 = (c1 + c1_par) / gm1;
    t2 = (c2 + c2_par) / gm2;

    // square-law overdrive of each diode from its DC current and gm
    vov_in = 2.0 * i_sensor / g_in;
    vov1 = 2.0 * i1 / gm1;
    vov2 = 2.0 * i2 / gm2;

    // input diode at the pin
    i_diode = square_law(i_sensor, vov_in, V(iin) - v_pin);
    I(iin) <+ i_diode + ddt(c_in * V(iin));

    // node A: sensor copy less the feedback copy, lagged into X1
    I(a) <+ V(a) - rho_a * scale * (k_in * (i_diode - i_sensor) - k_f * V(c) / scale);
    I(a) <+ ddt(tau_a * V(a));

    // lossy integrator state
    i_x1 = square_law(i1, vov1, V(x1));
    I(x1) <+ i_x1 - (i1 + V(a) / scale);
    I(x1) <+ ddt(t1 * gm1 * V(x1));

    // node B: X1 copy plus the loss-cancelling copy of X2, lagged into X2
    i_x2 = square_law(i2, vov2, V(x2));
    I(b) <+ V(b) - scale * ((i_x1 - i1) + (1.0 - e) * (i_x2 - i2));
    I(b) <+ ddt(tau_b * V(b));

    // lossless integrator state
    I(x2) <+ i_x2 - (i2 + V(b) / scale);
    I(x2) <+ ddt(t2 * gm2 * V(x2));

    // node C: the core's output copy into the adder diode
    I(c) <+ V(c) - rho_c * scale * (i_x2 - i2);
    I(c) <+ ddt(tau_c * V(c));

    // output copy sources its current into the load
    i_c = V(c) / scale;
    I(iout) <+ -(i_out + k_o * i_c) + g_out * (V(iout) - v_out) + ddt(c_out * V(iout));
  end
endmodule
