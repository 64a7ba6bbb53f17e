* Independent leakage check: one op, each source current printed
.control
set num_threads=1
source {{CIRCUIT}}
op
set numdgt=12
{{PRINTS}}
quit 0
.endc
.end
