* Leakage circuit: {{TITLE}}
* One copy of the cell per input state, each with its own supply and input sources, so that every
* source's DC current belongs to one state and one pin.
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuit: {{CELL_NETLIST_FROM}} with the {{SHORTED_R}} resistors inside one net shorted. At DC
* they carry only leakage; kept, a 41 ohm wire joining two pieces of a node held by about 1e-15 S
* (off transistors and gmin at -40 degC) left that node's conductance with two or three digits in a
* double, and the op failed.
.include {{CELL_NETLIST}}
* Corner and solver options (gmin and abstol set for fA currents)
.temp {{TEMP_C}}
.options gmin={{GMIN}} abstol={{ABSTOL}}
* Copies of the cell
{{COPIES}}
.end
