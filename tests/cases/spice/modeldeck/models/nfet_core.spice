* The core device: a subcircuit around a binned model.
.subckt nfet_core d g s b l=1 w=1
Mcore d g s b NFET_BIN l={l} w={w}
.ends nfet_core
