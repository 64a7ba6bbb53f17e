* A large file with forty models that no netlist uses; the deck must leave it out.
.model big_unused_0 nmos
+ level = 54 vth0 = 0.300 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_1 nmos
+ level = 54 vth0 = 0.301 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_2 nmos
+ level = 54 vth0 = 0.302 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_3 nmos
+ level = 54 vth0 = 0.303 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_4 nmos
+ level = 54 vth0 = 0.304 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_5 nmos
+ level = 54 vth0 = 0.305 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_6 nmos
+ level = 54 vth0 = 0.306 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_7 nmos
+ level = 54 vth0 = 0.307 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_8 nmos
+ level = 54 vth0 = 0.308 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_9 nmos
+ level = 54 vth0 = 0.309 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_10 nmos
+ level = 54 vth0 = 0.310 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_11 nmos
+ level = 54 vth0 = 0.311 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_12 nmos
+ level = 54 vth0 = 0.312 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_13 nmos
+ level = 54 vth0 = 0.313 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_14 nmos
+ level = 54 vth0 = 0.314 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_15 nmos
+ level = 54 vth0 = 0.315 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_16 nmos
+ level = 54 vth0 = 0.316 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_17 nmos
+ level = 54 vth0 = 0.317 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_18 nmos
+ level = 54 vth0 = 0.318 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_19 nmos
+ level = 54 vth0 = 0.319 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_20 nmos
+ level = 54 vth0 = 0.320 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_21 nmos
+ level = 54 vth0 = 0.321 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_22 nmos
+ level = 54 vth0 = 0.322 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_23 nmos
+ level = 54 vth0 = 0.323 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_24 nmos
+ level = 54 vth0 = 0.324 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_25 nmos
+ level = 54 vth0 = 0.325 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_26 nmos
+ level = 54 vth0 = 0.326 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_27 nmos
+ level = 54 vth0 = 0.327 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_28 nmos
+ level = 54 vth0 = 0.328 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_29 nmos
+ level = 54 vth0 = 0.329 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_30 nmos
+ level = 54 vth0 = 0.330 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_31 nmos
+ level = 54 vth0 = 0.331 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_32 nmos
+ level = 54 vth0 = 0.332 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_33 nmos
+ level = 54 vth0 = 0.333 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_34 nmos
+ level = 54 vth0 = 0.334 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_35 nmos
+ level = 54 vth0 = 0.335 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_36 nmos
+ level = 54 vth0 = 0.336 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_37 nmos
+ level = 54 vth0 = 0.337 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_38 nmos
+ level = 54 vth0 = 0.338 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
.model big_unused_39 nmos
+ level = 54 vth0 = 0.339 k1 = 0.5
+ u0 = 0.03 vsat = 8e4
