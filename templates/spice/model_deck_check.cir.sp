* Model deck check circuit: {{TITLE}}
* One transient of one cell, run once on the kit's whole model section and once on the deck that
* spice::ModelDeck trimmed from it; the two runs differ only in the file of the .lib line below.
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuit, cut from the kit's netlist
.include {{CELL_NETLIST}}
* Corner
.temp {{TEMP_C}}
* Supplies, each pg_pin at its voltage
{{SUPPLIES}}
* Input: a 100 ps rise at 0.1 ns and a 100 ps fall at 2.1 ns
VIN_{{INPUT}} {{INPUT}} 0 PWL(0 {{LOW}} 0.1n {{LOW}} 0.2n {{HIGH}} 2.1n {{HIGH}} 2.2n {{LOW}})
* Other inputs held at values for which the output follows the driven one
{{SIDE_INPUTS}}
* Load
CLOAD {{OUTPUT}} 0 5f
* The cell
XDUT {{PORTS}} {{SUBCKT}}
.end
