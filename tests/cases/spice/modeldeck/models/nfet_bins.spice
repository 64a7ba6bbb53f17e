* Binned n-channel model: two bins (lengths in metres, after the section's scale).
.model nfet_bin.0 nmos
* Bin limits
+ lmin = 0.1e-6 lmax = 1e-6 wmin = 0.1e-6 wmax = 1e-3
+ level = 54 vth0 = {0.4 + corner_shift + Mc_Switch*0.01}
.model nfet_bin.1 nmos
+ lmin = 1e-6 lmax = 1e-3 wmin = 0.1e-6 wmax = 1e-3
+ level = 54 vth0 = {0.41 + corner_shift}
