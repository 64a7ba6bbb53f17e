* Circuit deck of a deck temperature case (never simulated): .temp 27, not the kit's 25.
.lib models.lib tt
.temp 27
R1 a 0 1k
.end
