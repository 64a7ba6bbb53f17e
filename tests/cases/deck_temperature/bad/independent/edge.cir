* Circuit deck of a deck temperature case (never simulated): the same temperature written otherwise.
.TEMP 25.0
.options gmin=1e-15 tnom=27
R1 a 0 1k
.end
