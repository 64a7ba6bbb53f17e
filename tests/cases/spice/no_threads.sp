* Does not set the thread count
V1 a 0 1
R1 a 0 1k
.control
op
quit 0
.endc
.end
