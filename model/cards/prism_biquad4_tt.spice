* prism-biquad4 model cards, tt
* Written by 'make cards' (model/cards.py) from the cascade model bench runs in build/cards/spec/mode4_model; do not edit.
* Each model is the Verilog-A module prism_biquad4 of model/prism_biquad4.va at one fc2 code, with
* section 1's and section 2's parameters from their own block runs on transistors at this corner.
* It needs only ngspice and the compiled model: 'pre_osdi build/model/prism_biquad4.osdi' (make model).
*
* nfilter iin iout order4 prism_biquad4_tt_code0
* Feed iin with the sensor's 10 uA bias and signal, drive order4 low (0 V) for second order or
* high (vdd) for fourth order, and sink iout into a load near v_out, as the next stage's diode.
* In second order the model holds section 2 at its operating point, so it does not show the
* restart of section 2 after order4 rises.
*
* corner tt: 27 C, 3.3 V, trim code 7
* Supply currents from the transistor runs, cascade f0 from the model and from the transistors:
*
* fc2 code  ratio  supply_mode2_ua  supply_mode4_ua  model_f0_khz  transistor_f0_khz
*        0   1.00           201.14           375.96         809.0              811.6
*        1   0.71           201.14           375.96         661.1              659.4
*        2   0.50           201.14           375.96         498.8              495.4
*        3   0.35           201.14           375.96         357.4              354.4

* fc2 code 0
.model prism_biquad4_tt_code0 prism_biquad4
+ i_sensor=1e-05 v_pin=0.849223 g_in=0.00015404348 c_in=2.3262163e-12 k_in=1.0068318
+ rho_a=0.99724798 tau_a=1.3746517e-08 c1=6.33938e-12 c1_par=1.4944897e-12 gm1=9.5818297e-05
+ i1=2.2705421e-05 e=0.0059043741 tau_b=2.3340296e-08 c2=4.754535e-11 c2_par=2.3608267e-12
+ gm2=0.00010177237 i2=2.82608e-05 rho_c=0.99644447 tau_c=1.6807643e-08 rho_cb=0.029061645
+ tau_cb=7.1866131e-07 rho_cs=9.9594777e-07 tau_cs=1 k_f=1.9679151 k_o=1.9875665 i_out=1.0785e-05
+ v_out=0.967795 g_out=1.3729173e-07 c_out=3.4471256e-14 s2_i_in=1.06949e-05 s2_v_pin=0.966587
+ s2_g_in=0.00010310712 s2_c_in=6.0192785e-13 s2_k_in=1.0047696 s2_rho_a=0.99724657
+ s2_tau_a=1.1522311e-08 s2_c1=6.7514579e-12 s2_c1_par=2.5623067e-12 s2_gm1=0.00014930907
+ s2_i1=2.29058e-05 s2_e=0.0058736874 s2_tau_b=2.7610401e-08 s2_c2=9.9610749e-11
+ s2_c2_par=1.4303779e-12 s2_gm2=0.00010136215 s2_i2=2.79944e-05 s2_rho_c=0.9928474
+ s2_tau_c=2.6438382e-08 s2_rho_cb=0.029788841 s2_tau_cb=1.298763e-07 s2_rho_cs=0.62090083
+ s2_tau_cs=7.1737493e-05 s2_k_f=3.8328601 s2_k_o=3.8500762 s2_i_out=1.127e-05 s2_v_out=0.972407
+ s2_g_out=1.5864913e-07 s2_c_out=5.2144811e-14

* fc2 code 1
.model prism_biquad4_tt_code1 prism_biquad4
+ i_sensor=1e-05 v_pin=0.849223 g_in=0.00015404348 c_in=2.3262163e-12 k_in=1.0068318
+ rho_a=0.99724798 tau_a=1.3746517e-08 c1=6.33938e-12 c1_par=1.4944897e-12 gm1=9.5818297e-05
+ i1=2.2705421e-05 e=0.0059043741 tau_b=2.3340296e-08 c2=4.754535e-11 c2_par=2.3608267e-12
+ gm2=0.00010177237 i2=2.82608e-05 rho_c=0.99644447 tau_c=1.6807643e-08 rho_cb=0.029061645
+ tau_cb=7.1866131e-07 rho_cs=9.9594777e-07 tau_cs=1 k_f=1.9679151 k_o=1.9875665 i_out=1.0785e-05
+ v_out=0.967795 g_out=1.3729173e-07 c_out=3.4471256e-14 s2_i_in=1.06949e-05 s2_v_pin=0.966587
+ s2_g_in=0.00010310712 s2_c_in=6.0192785e-13 s2_k_in=1.0047696 s2_rho_a=0.99724649
+ s2_tau_a=1.1518024e-08 s2_c1=1.4786071e-11 s2_c1_par=3.0449746e-12 s2_gm1=0.00014930913
+ s2_i1=2.29058e-05 s2_e=0.0058456952 s2_tau_b=2.3501514e-08 s2_c2=1.3661967e-10
+ s2_c2_par=1.9396652e-12 s2_gm2=0.00010136215 s2_i2=2.79944e-05 s2_rho_c=0.99300403
+ s2_tau_c=2.644298e-08 s2_rho_cb=0.029793541 s2_tau_cb=1.298763e-07 s2_rho_cs=0.62099879
+ s2_tau_cs=7.1737493e-05 s2_k_f=3.8328601 s2_k_o=3.8500762 s2_i_out=1.127e-05 s2_v_out=0.972407
+ s2_g_out=1.5864913e-07 s2_c_out=5.2144811e-14

* fc2 code 2
.model prism_biquad4_tt_code2 prism_biquad4
+ i_sensor=1e-05 v_pin=0.849223 g_in=0.00015404348 c_in=2.3262163e-12 k_in=1.0068318
+ rho_a=0.99724798 tau_a=1.3746517e-08 c1=6.33938e-12 c1_par=1.4944897e-12 gm1=9.5818297e-05
+ i1=2.2705421e-05 e=0.0059043741 tau_b=2.3340296e-08 c2=4.754535e-11 c2_par=2.3608267e-12
+ gm2=0.00010177237 i2=2.82608e-05 rho_c=0.99644447 tau_c=1.6807643e-08 rho_cb=0.029061645
+ tau_cb=7.1866131e-07 rho_cs=9.9594777e-07 tau_cs=1 k_f=1.9679151 k_o=1.9875665 i_out=1.0785e-05
+ v_out=0.967795 g_out=1.3729173e-07 c_out=3.4471256e-14 s2_i_in=1.06949e-05 s2_v_pin=0.966587
+ s2_g_in=0.00010310712 s2_c_in=6.0192785e-13 s2_k_in=1.0047696 s2_rho_a=0.99724644
+ s2_tau_a=1.1516543e-08 s2_c1=2.4222912e-11 s2_c1_par=3.1746973e-12 s2_gm1=0.00014930918
+ s2_i1=2.29058e-05 s2_e=0.0058145418 s2_tau_b=2.2127436e-08 s2_c2=1.8697111e-10
+ s2_c2_par=2.2073457e-12 s2_gm2=0.00010136215 s2_i2=2.79944e-05 s2_rho_c=0.9931245
+ s2_tau_c=2.6446438e-08 s2_rho_cb=0.029797155 s2_tau_cb=1.298763e-07 s2_rho_cs=0.62107413
+ s2_tau_cs=7.1737493e-05 s2_k_f=3.8328601 s2_k_o=3.8500762 s2_i_out=1.127e-05 s2_v_out=0.972407
+ s2_g_out=1.5864913e-07 s2_c_out=5.2144811e-14

* fc2 code 3
.model prism_biquad4_tt_code3 prism_biquad4
+ i_sensor=1e-05 v_pin=0.849223 g_in=0.00015404348 c_in=2.3262163e-12 k_in=1.0068318
+ rho_a=0.99724798 tau_a=1.3746517e-08 c1=6.33938e-12 c1_par=1.4944897e-12 gm1=9.5818297e-05
+ i1=2.2705421e-05 e=0.0059043741 tau_b=2.3340296e-08 c2=4.754535e-11 c2_par=2.3608267e-12
+ gm2=0.00010177237 i2=2.82608e-05 rho_c=0.99644447 tau_c=1.6807643e-08 rho_cb=0.029061645
+ tau_cb=7.1866131e-07 rho_cs=9.9594777e-07 tau_cs=1 k_f=1.9679151 k_o=1.9875665 i_out=1.0785e-05
+ v_out=0.967795 g_out=1.3729173e-07 c_out=3.4471256e-14 s2_i_in=1.06949e-05 s2_v_pin=0.966587
+ s2_g_in=0.00010310712 s2_c_in=6.0192785e-13 s2_k_in=1.0047696 s2_rho_a=0.99724639
+ s2_tau_a=1.1515772e-08 s2_c1=3.8516835e-11 s2_c1_par=3.1871573e-12 s2_gm1=0.00014930921
+ s2_i1=2.29058e-05 s2_e=0.0057636504 s2_tau_b=2.1663841e-08 s2_c2=2.6002611e-10
+ s2_c2_par=2.410669e-12 s2_gm2=0.00010136215 s2_i2=2.79944e-05 s2_rho_c=0.99322015
+ s2_tau_c=2.6449104e-08 s2_rho_cb=0.029800025 s2_tau_cb=1.298763e-07 s2_rho_cs=0.62113394
+ s2_tau_cs=7.1737493e-05 s2_k_f=3.8328601 s2_k_o=3.8500762 s2_i_out=1.127e-05 s2_v_out=0.972407
+ s2_g_out=1.5864913e-07 s2_c_out=5.2144811e-14
