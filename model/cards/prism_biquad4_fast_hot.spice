* prism-biquad4 model cards, fast_hot
* Written by 'make cards' (model/cards.py) from the cascade model bench runs in build/cards/spec/mode4_model; do not edit.
* Each model is the Verilog-A module prism_biquad4 of model/prism_biquad4.va at one fc2 code, with
* section 1's and section 2's parameters from their own block runs on transistors at this corner.
* It needs only ngspice and the compiled model: 'pre_osdi build/model/prism_biquad4.osdi' (make model).
*
* nfilter iin iout order4 prism_biquad4_fast_hot_code0
* Feed iin with the sensor's 10 uA bias and signal, drive order4 low (0 V) for second order or
* high (vdd) for fourth order, and sink iout into a load near v_out, as the next stage's diode.
* In second order the model holds section 2 at its operating point, so it does not show the
* restart of section 2 after order4 rises.
*
* corner fast_hot: 125 C, 3.63 V, trim code 12
* Supply currents from the transistor runs, cascade f0 from the model and from the transistors:
*
* fc2 code  ratio  supply_mode2_ua  supply_mode4_ua  model_f0_khz  transistor_f0_khz
*        0   1.00           187.63           353.44         697.3              699.6
*        1   0.71           187.63           353.44         568.0              566.7
*        2   0.50           187.63           353.44         427.6              425.1
*        3   0.35           187.63           353.44         305.4              303.3

* fc2 code 0
.model prism_biquad4_fast_hot_code0 prism_biquad4
+ i_sensor=1e-05 v_pin=0.706993 g_in=0.00011942654 c_in=2.2819389e-12 k_in=1.0106716
+ rho_a=0.99627777 tau_a=1.6198387e-08 c1=5.6040311e-12 c1_par=1.3980632e-12 gm1=7.1164865e-05
+ i1=2.0400776e-05 e=0.0016154987 tau_b=2.8552375e-08 c2=4.2030234e-11 c2_par=1.9509701e-12
+ gm2=7.708886e-05 i2=2.64487e-05 rho_c=0.99698179 tau_c=1.891514e-08 rho_cb=0.02917407
+ tau_cb=7.9263596e-07 rho_cs=9.9632137e-07 tau_cs=1 k_f=1.9649398 k_o=2.0014077 i_out=1.13392e-05
+ v_out=0.866029 g_out=1.3623816e-07 c_out=3.4240909e-14 s2_i_in=1.12243e-05 s2_v_pin=0.863191
+ s2_g_in=8.3650816e-05 s2_c_in=5.9501924e-13 s2_k_in=1.007865 s2_rho_a=0.99608133
+ s2_tau_a=1.3544612e-08 s2_c1=6.0350241e-12 s2_c1_par=2.3530134e-12 s2_gm1=0.00011126238
+ s2_i1=2.08141e-05 s2_e=0.0093789371 s2_tau_b=3.4195214e-08 s2_c2=8.8492369e-11
+ s2_c2_par=8.3652134e-13 s2_gm2=7.7073964e-05 s2_i2=2.65559e-05 s2_rho_c=0.99406084
+ s2_tau_c=2.9215584e-08 s2_rho_cb=0.047232882 s2_tau_cb=7.0890092e-08 s2_rho_cs=0.60964618
+ s2_tau_cs=3.7828623e-05 s2_k_f=3.789369 s2_k_o=3.8415341 s2_i_out=1.22224e-05 s2_v_out=0.876297
+ s2_g_out=1.5480743e-07 s2_c_out=5.1530636e-14

* fc2 code 1
.model prism_biquad4_fast_hot_code1 prism_biquad4
+ i_sensor=1e-05 v_pin=0.706993 g_in=0.00011942654 c_in=2.2819389e-12 k_in=1.0106716
+ rho_a=0.99627777 tau_a=1.6198387e-08 c1=5.6040311e-12 c1_par=1.3980632e-12 gm1=7.1164865e-05
+ i1=2.0400776e-05 e=0.0016154987 tau_b=2.8552375e-08 c2=4.2030234e-11 c2_par=1.9509701e-12
+ gm2=7.708886e-05 i2=2.64487e-05 rho_c=0.99698179 tau_c=1.891514e-08 rho_cb=0.02917407
+ tau_cb=7.9263596e-07 rho_cs=9.9632137e-07 tau_cs=1 k_f=1.9649398 k_o=2.0014077 i_out=1.13392e-05
+ v_out=0.866029 g_out=1.3623816e-07 c_out=3.4240909e-14 s2_i_in=1.12243e-05 s2_v_pin=0.863191
+ s2_g_in=8.3650816e-05 s2_c_in=5.9501924e-13 s2_k_in=1.007865 s2_rho_a=0.99608119
+ s2_tau_a=1.3540378e-08 s2_c1=1.3146681e-11 s2_c1_par=2.8028111e-12 s2_gm1=0.00011126121
+ s2_i1=2.08141e-05 s2_e=0.008795391 s2_tau_b=2.8846302e-08 s2_c2=1.2125627e-10
+ s2_c2_par=1.0700271e-12 s2_gm2=7.7073964e-05 s2_i2=2.65559e-05 s2_rho_c=0.9942028
+ s2_tau_c=2.9220162e-08 s2_rho_cb=0.047239627 s2_tau_cb=7.0890092e-08 s2_rho_cs=0.60973324
+ s2_tau_cs=3.7828623e-05 s2_k_f=3.789369 s2_k_o=3.8415341 s2_i_out=1.22224e-05 s2_v_out=0.876297
+ s2_g_out=1.5480743e-07 s2_c_out=5.1530636e-14

* fc2 code 2
.model prism_biquad4_fast_hot_code2 prism_biquad4
+ i_sensor=1e-05 v_pin=0.706993 g_in=0.00011942654 c_in=2.2819389e-12 k_in=1.0106716
+ rho_a=0.99627777 tau_a=1.6198387e-08 c1=5.6040311e-12 c1_par=1.3980632e-12 gm1=7.1164865e-05
+ i1=2.0400776e-05 e=0.0016154987 tau_b=2.8552375e-08 c2=4.2030234e-11 c2_par=1.9509701e-12
+ gm2=7.708886e-05 i2=2.64487e-05 rho_c=0.99698179 tau_c=1.891514e-08 rho_cb=0.02917407
+ tau_cb=7.9263596e-07 rho_cs=9.9632137e-07 tau_cs=1 k_f=1.9649398 k_o=2.0014077 i_out=1.13392e-05
+ v_out=0.866029 g_out=1.3623816e-07 c_out=3.4240909e-14 s2_i_in=1.12243e-05 s2_v_pin=0.863191
+ s2_g_in=8.3650816e-05 s2_c_in=5.9501924e-13 s2_k_in=1.007865 s2_rho_a=0.99608109
+ s2_tau_a=1.3538957e-08 s2_c1=2.147742e-11 s2_c1_par=2.9065026e-12 s2_gm1=0.00011126045
+ s2_i1=2.08141e-05 s2_e=0.005975258 s2_tau_b=2.7090077e-08 s2_c2=1.6570779e-10
+ s2_c2_par=9.3080778e-13 s2_gm2=7.7073964e-05 s2_i2=2.65559e-05 s2_rho_c=0.99430986
+ s2_tau_c=2.9223538e-08 s2_rho_cb=0.047244714 s2_tau_cb=7.0890092e-08 s2_rho_cs=0.6097989
+ s2_tau_cs=3.7828623e-05 s2_k_f=3.789369 s2_k_o=3.8415341 s2_i_out=1.22224e-05 s2_v_out=0.876297
+ s2_g_out=1.5480743e-07 s2_c_out=5.1530636e-14

* fc2 code 3
.model prism_biquad4_fast_hot_code3 prism_biquad4
+ i_sensor=1e-05 v_pin=0.706993 g_in=0.00011942654 c_in=2.2819389e-12 k_in=1.0106716
+ rho_a=0.99627777 tau_a=1.6198387e-08 c1=5.6040311e-12 c1_par=1.3980632e-12 gm1=7.1164865e-05
+ i1=2.0400776e-05 e=0.0016154987 tau_b=2.8552375e-08 c2=4.2030234e-11 c2_par=1.9509701e-12
+ gm2=7.708886e-05 i2=2.64487e-05 rho_c=0.99698179 tau_c=1.891514e-08 rho_cb=0.02917407
+ tau_cb=7.9263596e-07 rho_cs=9.9632137e-07 tau_cs=1 k_f=1.9649398 k_o=2.0014077 i_out=1.13392e-05
+ v_out=0.866029 g_out=1.3623816e-07 c_out=3.4240909e-14 s2_i_in=1.12243e-05 s2_v_pin=0.863191
+ s2_g_in=8.3650816e-05 s2_c_in=5.9501924e-13 s2_k_in=1.007865 s2_rho_a=0.99608101
+ s2_tau_a=1.3538242e-08 s2_c1=3.4104504e-11 s2_c1_par=2.9037122e-12 s2_gm1=0.0001112595
+ s2_i1=2.08141e-05 s2_e=0.0014751372 s2_tau_b=2.6425189e-08 s2_c2=2.3024328e-10
+ s2_c2_par=4.7095333e-13 s2_gm2=7.7073964e-05 s2_i2=2.65559e-05 s2_rho_c=0.99439816
+ s2_tau_c=2.9226257e-08 s2_rho_cb=0.04724891 s2_tau_cb=7.0890092e-08 s2_rho_cs=0.60985305
+ s2_tau_cs=3.7828623e-05 s2_k_f=3.789369 s2_k_o=3.8415341 s2_i_out=1.22224e-05 s2_v_out=0.876297
+ s2_g_out=1.5480743e-07 s2_c_out=5.1530636e-14
