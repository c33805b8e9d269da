* prism-biquad4 model cards, slow_cold
* Written by 'make cards' (model/cards.py) from the cascade model bench runs in build/cards/spec/mode4_model; do not edit.
* Each model is the Verilog-A module prism_biquad4 of model/prism_biquad4.va at one fc2 code, with
* section 1's and section 2's parameters from their own block runs on transistors at this corner.
* It needs only ngspice and the compiled model: 'pre_osdi build/model/prism_biquad4.osdi' (make model).
*
* nfilter iin iout order4 prism_biquad4_slow_cold_code0
* Feed iin with the sensor's 10 uA bias and signal, drive order4 low (0 V) for second order or
* high (vdd) for fourth order, and sink iout into a load near v_out, as the next stage's diode.
* In second order the model holds section 2 at its operating point, so it does not show the
* restart of section 2 after order4 rises.
*
* corner slow_cold: -40 C, 2.97 V, trim code 2
* Supply currents from the transistor runs, cascade f0 from the model and from the transistors:
*
* fc2 code  ratio  supply_mode2_ua  supply_mode4_ua  model_f0_khz  transistor_f0_khz
*        0   1.00           192.31           357.10         843.5              847.4
*        1   0.71           192.31           357.10         692.0              692.0
*        2   0.50           192.31           357.10         523.0              521.5
*        3   0.35           192.31           357.10         376.2              374.8

* fc2 code 0
.model prism_biquad4_slow_cold_code0 prism_biquad4
+ i_sensor=1e-05 v_pin=0.95163 g_in=0.00019327866 c_in=2.3538707e-12 k_in=1.0032763 rho_a=0.99743401
+ tau_a=1.2268881e-08 c1=7.1161978e-12 c1_par=1.5705006e-12 gm1=0.0001160522 i1=2.1925198e-05
+ e=0.010078398 tau_b=2.0258807e-08 c2=5.3371484e-11 c2_par=2.8269298e-12 gm2=0.0001224229
+ i2=2.6948e-05 rho_c=0.99575178 tau_c=1.5020747e-08 rho_cb=0.027967356 tau_cb=6.586195e-07
+ rho_cs=9.9533476e-07 tau_cs=1 k_f=1.9693583 k_o=1.9776832 i_out=1.02077e-05 v_out=1.04175
+ g_out=1.4631193e-07 c_out=3.4687654e-14 s2_i_in=1.01245e-05 s2_v_pin=1.04166 s2_g_in=0.0001230243
+ s2_c_in=6.0673958e-13 s2_k_in=1.0018553 s2_rho_a=0.99755619 s2_tau_a=1.02985e-08
+ s2_c1=7.5281495e-12 s2_c1_par=2.6815753e-12 s2_gm1=0.00018046361 s2_i1=2.18844e-05
+ s2_e=0.0099297455 s2_tau_b=2.3917367e-08 s2_c2=1.1145661e-10 s2_c2_par=2.3075276e-12
+ s2_gm2=0.00012121994 s2_i2=2.62418e-05 s2_rho_c=0.99144964 s2_tau_c=2.4026295e-08
+ s2_rho_cb=0.010903739 s2_tau_cb=2.4920563e-06 s2_rho_cs=0.6165665 s2_tau_cs=0.0023004735
+ s2_k_f=3.885953 s2_k_o=3.8768166 s2_i_out=1.02579e-05 s2_v_out=1.04217 s2_g_out=1.7533917e-07
+ s2_c_out=5.2801326e-14

* fc2 code 1
.model prism_biquad4_slow_cold_code1 prism_biquad4
+ i_sensor=1e-05 v_pin=0.95163 g_in=0.00019327866 c_in=2.3538707e-12 k_in=1.0032763 rho_a=0.99743401
+ tau_a=1.2268881e-08 c1=7.1161978e-12 c1_par=1.5705006e-12 gm1=0.0001160522 i1=2.1925198e-05
+ e=0.010078398 tau_b=2.0258807e-08 c2=5.3371484e-11 c2_par=2.8269298e-12 gm2=0.0001224229
+ i2=2.6948e-05 rho_c=0.99575178 tau_c=1.5020747e-08 rho_cb=0.027967356 tau_cb=6.586195e-07
+ rho_cs=9.9533476e-07 tau_cs=1 k_f=1.9693583 k_o=1.9776832 i_out=1.02077e-05 v_out=1.04175
+ g_out=1.4631193e-07 c_out=3.4687654e-14 s2_i_in=1.01245e-05 s2_v_pin=1.04166 s2_g_in=0.0001230243
+ s2_c_in=6.0673958e-13 s2_k_in=1.0018553 s2_rho_a=0.99755613 s2_tau_a=1.0294406e-08
+ s2_c1=1.653547e-11 s2_c1_par=3.2114842e-12 s2_gm1=0.00018046366 s2_i1=2.18844e-05
+ s2_e=0.0099172777 s2_tau_b=2.0376586e-08 s2_c2=1.5294134e-10 s2_c2_par=3.1397148e-12
+ s2_gm2=0.00012121994 s2_i2=2.62418e-05 s2_rho_c=0.99159013 s2_tau_c=2.4030031e-08
+ s2_rho_cb=0.010905284 s2_tau_cb=2.4920563e-06 s2_rho_cs=0.61665387 s2_tau_cs=0.0023004735
+ s2_k_f=3.885953 s2_k_o=3.8768166 s2_i_out=1.02579e-05 s2_v_out=1.04217 s2_g_out=1.7533917e-07
+ s2_c_out=5.2801326e-14

* fc2 code 2
.model prism_biquad4_slow_cold_code2 prism_biquad4
+ i_sensor=1e-05 v_pin=0.95163 g_in=0.00019327866 c_in=2.3538707e-12 k_in=1.0032763 rho_a=0.99743401
+ tau_a=1.2268881e-08 c1=7.1161978e-12 c1_par=1.5705006e-12 gm1=0.0001160522 i1=2.1925198e-05
+ e=0.010078398 tau_b=2.0258807e-08 c2=5.3371484e-11 c2_par=2.8269298e-12 gm2=0.0001224229
+ i2=2.6948e-05 rho_c=0.99575178 tau_c=1.5020747e-08 rho_cb=0.027967356 tau_cb=6.586195e-07
+ rho_cs=9.9533476e-07 tau_cs=1 k_f=1.9693583 k_o=1.9776832 i_out=1.02077e-05 v_out=1.04175
+ g_out=1.4631193e-07 c_out=3.4687654e-14 s2_i_in=1.01245e-05 s2_v_pin=1.04166 s2_g_in=0.0001230243
+ s2_c_in=6.0673958e-13 s2_k_in=1.0018553 s2_rho_a=0.99755609 s2_tau_a=1.0292984e-08
+ s2_c1=2.7133723e-11 s2_c1_par=3.3828052e-12 s2_gm1=0.0001804637 s2_i1=2.18844e-05
+ s2_e=0.0099017409 s2_tau_b=1.9165191e-08 s2_c2=2.0948756e-10 s2_c2_par=3.8392182e-12
+ s2_gm2=0.00012121994 s2_i2=2.62418e-05 s2_rho_c=0.99170075 s2_tau_c=2.4032893e-08
+ s2_rho_cb=0.0109065 s2_tau_cb=2.4920563e-06 s2_rho_cs=0.61672267 s2_tau_cs=0.0023004735
+ s2_k_f=3.885953 s2_k_o=3.8768166 s2_i_out=1.02579e-05 s2_v_out=1.04217 s2_g_out=1.7533917e-07
+ s2_c_out=5.2801326e-14

* fc2 code 3
.model prism_biquad4_slow_cold_code3 prism_biquad4
+ i_sensor=1e-05 v_pin=0.95163 g_in=0.00019327866 c_in=2.3538707e-12 k_in=1.0032763 rho_a=0.99743401
+ tau_a=1.2268881e-08 c1=7.1161978e-12 c1_par=1.5705006e-12 gm1=0.0001160522 i1=2.1925198e-05
+ e=0.010078398 tau_b=2.0258807e-08 c2=5.3371484e-11 c2_par=2.8269298e-12 gm2=0.0001224229
+ i2=2.6948e-05 rho_c=0.99575178 tau_c=1.5020747e-08 rho_cb=0.027967356 tau_cb=6.586195e-07
+ rho_cs=9.9533476e-07 tau_cs=1 k_f=1.9693583 k_o=1.9776832 i_out=1.02077e-05 v_out=1.04175
+ g_out=1.4631193e-07 c_out=3.4687654e-14 s2_i_in=1.01245e-05 s2_v_pin=1.04166 s2_g_in=0.0001230243
+ s2_c_in=6.0673958e-13 s2_k_in=1.0018553 s2_rho_a=0.99755605 s2_tau_a=1.0292236e-08
+ s2_c1=4.3174749e-11 s2_c1_par=3.4433894e-12 s2_gm1=0.00018046379 s2_i1=2.18844e-05
+ s2_e=0.0098772531 s2_tau_b=1.8805009e-08 s2_c2=2.9147181e-10 s2_c2_par=4.6495706e-12
+ s2_gm2=0.00012121994 s2_i2=2.62418e-05 s2_rho_c=0.99179052 s2_tau_c=2.4035136e-08
+ s2_rho_cb=0.010907487 s2_tau_cb=2.4920563e-06 s2_rho_cs=0.61677849 s2_tau_cs=0.0023004735
+ s2_k_f=3.885953 s2_k_o=3.8768166 s2_i_out=1.02579e-05 s2_v_out=1.04217 s2_g_out=1.7533917e-07
+ s2_c_out=5.2801326e-14
