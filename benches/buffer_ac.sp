prism-biquad ac response around the drawn input buffer
* This configuration lists only input_buffer, so the other blocks are the schematics.
.include ../cells/bias_cgm.spice
.include ../cells/biquad.spice
.include ../cells/int_lossy.spice
.include ../cells/int_lossless.spice
.include ../cells/out_adder.spice
.include fixture.spice
.include ac_run.spice
.end
