* A device no netlist uses.
.model unused_fet nmos level=54 vth0={0.3 + lonely}
