* An instance of a subcircuit that does not exist
V1 a 0 1
X1 a b nosuchcell
R1 b 0 1k
.control
set num_threads=1
op
quit 0
.endc
.end
