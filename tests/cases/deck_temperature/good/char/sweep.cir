* Circuit deck of a deck temperature case (never simulated): the temperature once, as the kit's.
.lib models.lib tt
.temp 25
.options gmin=1e-15 abstol=1e-12
VIN a 0 PWL(0 0 1n 1.8)
R1 a 0 1k
.end
