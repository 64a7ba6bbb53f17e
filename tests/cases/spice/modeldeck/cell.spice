* Netlist in the kit's style: X lines with sizes after the device name, spaces around '='.
.subckt cell_a A Y VDD VSS
XN0 Y A VSS VSS nfet_wrap w=520000u l=150000u
MP0 Y A VDD VDD Pfet_Hvt w = 790000u l = 150000u
R1 A Amid res_poly l=2 w=1
D1 VSS A dfast
.ends
