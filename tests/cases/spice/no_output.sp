* Runs, but writes no output file
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
quit 0
.endc
.end
