* A wrapper subcircuit around the core device.
.subckt Nfet_Wrap d g s b
+ l=1 w=1
Xcore d g s b nfet_core l = {l} w = {w}
.ends Nfet_Wrap
