* A deck that ends with quit 3
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
quit 3
.endc
.end
