* Fast MOSFETs: only the p-channel device.
.option scale=1.0u
.include "../models/pfet.spice"
