* A netlist that instantiates a device the library does not define.
.subckt cell_b A Y VDD VSS
XN0 Y A VSS VSS nfet_missing w=1 l=1
.ends
