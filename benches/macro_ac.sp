prism-biquad ac response of the drawn macro
* The macro's extraction holds the wires between the blocks, so the estimated
* wire loads of wires.spice are left out.
.include sources.spice

XDUT vdd 0 iin iout trim0 trim1 trim2 trim3 iref_p iref_n prism_biquad

.include load.spice
.include ac_run.spice
.end
