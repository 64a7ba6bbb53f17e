* Control deck of a deck temperature case (never simulated): sources its circuit.
.control
set num_threads=1
source sweep.cir
rusage netloadtime netpreptime netparsetime
tran 1p 2n
quit 0
.endc
.end
