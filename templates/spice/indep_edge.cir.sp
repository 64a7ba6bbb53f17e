* Independent check circuit, one input edge: {{TITLE}}
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuit
.include {{CELL_NETLIST}}
* Corner and solver options
.temp {{TEMP_C}}
.options gmin={{GMIN}} abstol={{ABSTOL}}
* Supplies, one source per pg_pin
{{SUPPLIES}}
* Side inputs
{{SIDE_INPUTS}}
* The one input edge
VIN {{IN_NODE}} 0 PWL({{PWL}})
* Cell under test
XDUT {{PORTS}} {{SUBCKT}}
* Output load
CLOAD {{OUT_NODE}} 0 {{LOAD}}
.end
