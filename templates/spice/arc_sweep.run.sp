* Run {{INDEX}}, input {{EDGE}}: transition {{TRANSITION}} s (ramp {{RAMP}} s), load {{LOAD}} F, {{SETTLE}} s after the ramp; from the DC operating point at the input's starting value
alter @vin[pwl] = [ {{PWL}} ]
alter cload = {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
wrdata {{OUTFILE}} v({{IN_NODE}}) v({{OUT_NODE}}) i(vin)
destroy all
