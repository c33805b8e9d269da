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
