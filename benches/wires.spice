* prism-biquad wire loads between blocks
* Each block is extracted alone in the models configuration, so the nets that
* join the blocks keep an estimated load here. The macro's own extraction has
* the real ones, and its decks leave this file out.
.subckt wires a c nbias pbias vss
CWA a vss 20f
CWC c vss 20f
CWN nbias vss 20f
CWP pbias vss 20f
.ends wires

* Section 2 of the fourth-order cascade stays a schematic, so each of its nets keeps an
* estimate here: 20 fF on a net between devices, as between the macro's blocks. Its X1 and
* X2 leads leave an array about 1.75 times the side of the macro's 8 by 8 array, whose
* drawn leads and transistor wiring extract about 120 fF (x1) and 180 fF (x2) beyond the
* units' own straps, so they take 200 fF and 300 fF. The straps go with each MIM unit.
.subckt section2_wires s1out s2in a b c x1 x2 s2out iout iref_p nbias2 pbias2 pcbias2 on on_b vss
CWS1 s1out vss 20f
CWIN s2in vss 20f
CWA a vss 20f
CWB b vss 20f
CWC c vss 20f
CWX1 x1 vss 200f
CWX2 x2 vss 300f
CWS2 s2out vss 20f
CWO iout vss 20f
CWR iref_p vss 20f
CWN nbias2 vss 20f
CWP pbias2 vss 20f
CWPC pcbias2 vss 20f
CWON on vss 20f
CWOFF on_b vss 20f
.ends section2_wires
