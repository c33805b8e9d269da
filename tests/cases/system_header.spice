* tt temp=27 vdd=3.3
* The PDK model files that a run header includes are left out, because only the conditions are read.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.option seed=1 
.temp 27
.param vdd=3.3
