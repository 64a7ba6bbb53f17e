* Circuit deck of a deck temperature case (never simulated): no .temp, so ngspice would run at 27 degC.
.lib models.lib tt
.options gmin=1e-15 abstol=1e-12
R1 a 0 1k
.end
