* Fake model library for the ModelDeck unit tests: two sections, nested includes, a .lib call of a
* section of another file, parameters that refer to parameters, a wrapper subcircuit around a
* subcircuit that uses a binned model, a large unused file, mixed-case names, continuation lines.

* Typical corner
.lib TT
.param Mc_Switch=0
.param top_unused=5
.include "corners/tt.spice"
.lib "extra.lib.spice" extra_tt
.lib extra.lib.spice diode_tt
.include big_unused.spice
.endl TT

* Fast corner
.lib ff
.param Mc_Switch=0
.include "corners/ff.spice"
.endl ff
