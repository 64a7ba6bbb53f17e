* Control deck of a deck temperature case (never simulated): its circuit has .temp 25, but the
* control block sets temp=27 over it.
.control
set num_threads=1
source edge.cir
option temp=27
op
quit 0
.endc
.end
