* A stand-in model library for the bad-input test: section tt defines the cells' devices, but each
* nfet holds two voltage sources in parallel with different values, so no operating point exists and
* every ngspice run of a cell fails (singular matrix).
.lib tt
.subckt sky130_fd_pr__nfet_01v8 d g s b
V1 d s 0
V2 d s 1
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b
R1 d s 1e12
.ends
.endl tt
