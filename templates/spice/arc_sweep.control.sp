* Arc sweep control: {{TITLE}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
source {{CIRCUIT}}
rusage netloadtime netpreptime netparsetime
{{RUNS}}
quit 0
.endc
.end
