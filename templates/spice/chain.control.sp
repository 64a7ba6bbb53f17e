* Timed path control: {{TITLE}}
.control
set num_threads=1
* The circuit and its models, then the CPU used so far (NgspiceRunner reads it as model loading)
source {{CIRCUIT}}
shell sh {{NGSPICE_CPU_PROBE}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* Each pin's arrival: its last crossing of the library's output threshold in the edge's window,
* less the input's crossing of the input threshold; and each node's value at the window's end
{{MEASURES}}
set numdgt=12
{{PRINTS}}
* Self-check: every node ends each window on the rail its edge leads to
{{CHECKS}}
quit 0
.endc
.end
