* Netlist with the p-channel device alone.
.subckt cell_p A Y VDD
MP0 Y A VDD VDD pfet_hvt w=1 l=0.15
.ends
