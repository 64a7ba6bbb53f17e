* Independent check circuit, one input edge: {{TITLE}}
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuit
.include {{CELL_NETLIST}}
* Corner: the temperature the check read from the kit Liberty ({{TEMP_FROM}})
.temp {{TEMP_C}}
* Solver options
.options gmin={{GMIN}} abstol={{ABSTOL}}
* The temperature ngspice runs at, as a voltage the control block reads back
BTEMPER n_temper 0 V=temper
* Supplies, one source per pg_pin
{{SUPPLIES}}
* Side inputs
{{SIDE_INPUTS}}
* The one input edge: a linear ramp over the full swing
VIN {{IN_NODE}} 0 PWL({{PWL}})
* Cell under test
XDUT {{PORTS}} {{SUBCKT}}
* Output load
CLOAD {{OUT_NODE}} 0 {{LOAD}}
.end
