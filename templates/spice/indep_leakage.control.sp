* Independent leakage check, one op, each source current printed: {{TITLE}}
.control
set num_threads=1
* The circuit and its models, then the CPU used so far (NgspiceRunner reads it as model loading)
source {{CIRCUIT}}
shell sh {{NGSPICE_CPU_PROBE}}
op
let temp_used = v(n_temper)
set numdgt=12
print temp_used > {{OUTFILE}}
{{PRINTS}}
* Self-check: a run at another temperature than the library's fails
if abs(temp_used - {{TEMP_C}}) > 1e-9
  echo "error: ngspice ran at $&temp_used degC, not at {{TEMP_C}} degC"
  quit 1
end
quit 0
.endc
.end
