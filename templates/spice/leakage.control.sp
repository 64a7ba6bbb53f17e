* Leakage control: {{TITLE}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* The circuit and its models, then the CPU used so far (NgspiceRunner reads it as model loading)
source {{CIRCUIT}}
shell sh {{NGSPICE_CPU_PROBE}}
op
wrdata {{OUTFILE}} {{VECTORS}}
quit 0
.endc
.end
