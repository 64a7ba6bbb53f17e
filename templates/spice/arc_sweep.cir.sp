* Arc sweep circuit: {{TITLE}}
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuit
.include {{CELL_NETLIST}}
* Corner and solver options
.temp {{TEMP_C}}
.options gmin={{GMIN}} abstol={{ABSTOL}}
* Supplies, one source per pg_pin
{{SUPPLIES}}
* Side inputs held at values that let the output follow the related pin
{{SIDE_INPUTS}}
* Input ramp on the related pin (PWL points replaced by each run through alter)
VIN {{IN_NODE}} 0 PWL({{PWL}})
* Cell under test
XDUT {{PORTS}} {{SUBCKT}}
* Output load (replaced by each run through alter)
CLOAD {{OUT_NODE}} 0 {{LOAD}}
.end
