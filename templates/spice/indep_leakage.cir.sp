* Independent leakage check circuit, one input state: {{TITLE}}
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuit
.include {{CELL_NETLIST}}
* Corner and solver options
.temp {{TEMP_C}}
.options gmin={{GMIN}} abstol={{ABSTOL}}
* Supplies and inputs, one source each
{{SOURCES}}
* Cell under test
XDUT {{PORTS}} {{SUBCKT}}
.end
