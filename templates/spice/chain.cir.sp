* Timed path circuit (gate e): {{TITLE}}
* Models
.lib {{MODEL_LIB}} {{MODEL_SECTION}}
* Cell subcircuits ({{NETLIST_KIND}})
{{INCLUDES}}* Corner and solver options
.temp {{TEMP_C}}
.options gmin={{GMIN}}
* Supplies, one source per pg_pin of the cells, at the voltage of its voltage_map
{{SUPPLIES}}
* Side inputs, each held by a DC source at its related power or ground pin's voltage
{{TIES}}* Input: normalized ramp rising then falling, its full swing lasting transition / (slew upper - lower)
VIN {{IN_NODE}} 0 PWL({{PWL}})
* Stages and the wire RC between them (the same ladders as the SPEF)
{{STAGES}}
* Output load (set_load of the SDC)
CLOAD {{OUT_NODE}} 0 {{LOAD}}
.end
