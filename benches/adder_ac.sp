prism-biquad ac response around the drawn output adder
* This configuration lists only out_adder, so the other blocks are the schematics.
.include ../cells/bias_cgm.spice
.include ../cells/input_buffer.spice
.include ../cells/biquad.spice
.include ../cells/int_lossy.spice
.include ../cells/int_lossless.spice
.include fixture.spice
.include ac_run.spice
.end
