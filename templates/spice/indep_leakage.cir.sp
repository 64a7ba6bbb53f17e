* Independent leakage check circuit, one input state: {{TITLE}}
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
* Supplies and inputs, one source each
{{SOURCES}}
* Cell under test
XDUT {{PORTS}} {{SUBCKT}}
.end
