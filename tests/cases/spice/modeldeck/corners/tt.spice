* Typical MOSFETs: loads the shared files, then its own parameters.
.option scale=1.0u
.include "../params/deep.spice"
.include "../params/base.spice"
.param
+ corner_shift = {base_shift * 2}  ; Units: volt
+ unused_shift = 7
.param lonely = 3
.include "../models/nfet_wrap.spice"
.include ../models/nfet_core.spice
.include "../models/nfet_bins.spice"
.include '../models/pfet.spice'
.include "../models/unused_fet.spice"
