* Model deck check control: {{TITLE}}
* rusage right after source prints how long ngspice took to load the circuit with its models
* ("Netlist loading time="), to expand subcircuits and parameters, and to parse it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
source {{CIRCUIT}}
rusage netloadtime netpreptime netparsetime
tran 1p 4n
wrdata {{OUTFILE}} {{VECTORS}}
quit 0
.endc
.end
