* Node c has no DC path: op fails with a singular matrix, ngspice still exits 0
V1 a 0 1
C1 a b 1p
C2 b c 1p
.control
set num_threads=1
op
quit 0
.endc
.end
