* Timed path control: {{TITLE}}
.control
set num_threads=1
source {{CIRCUIT}}
rusage netloadtime netpreptime netparsetime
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
