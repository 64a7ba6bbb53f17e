* Run {{INDEX}}: input transition {{TRANSITION}} s (ramp {{RAMP}} s), load {{LOAD}} F, settle {{SETTLE}} s after the first ramp, {{TAIL}} s after the second
alter @vin[pwl] = [ {{PWL}} ]
alter cload = {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
wrdata {{OUTFILE}} v({{IN_NODE}}) v({{OUT_NODE}}) i(vin)
destroy all
