* Leakage circuit: {{TITLE}}
* One copy of the cell per input state, each with its own supply and input sources, so that every
* source's DC current belongs to one state and one pin.
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuit
.include {{CELL_NETLIST}}
* Corner and solver options (gmin and abstol set for fA currents)
.temp {{TEMP_C}}
.options gmin={{GMIN}} abstol={{ABSTOL}}
* Copies of the cell
{{COPIES}}
.end
