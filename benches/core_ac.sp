prism-biquad ac response around the drawn core
* The core's own configuration lists only biquad, so the other blocks are the schematics.
.include ../cells/bias_cgm.spice
.include ../cells/input_buffer.spice
.include ../cells/out_adder.spice
.include fixture.spice
.include ac_run.spice
.end
