prism-biquad ac response
.include fixture.spice
.include ac_run.spice
.end
