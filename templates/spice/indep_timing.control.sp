* Independent timing check with ngspice's own measure: {{TITLE}}
.control
set num_threads=1
* The circuit and its models, then the CPU used so far (NgspiceRunner reads it as model loading)
source {{CIRCUIT}}
shell sh {{NGSPICE_CPU_PROBE}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* Input crossing of its threshold, output's last crossing of its threshold and slew thresholds
meas tran t_in when v({{IN_NODE}})={{IN_LEVEL}} {{IN_EDGE}}=1
meas tran t_out when v({{OUT_NODE}})={{OUT_LEVEL}} {{OUT_EDGE}}=LAST
meas tran t_first when v({{OUT_NODE}})={{FIRST_LEVEL}} {{OUT_EDGE}}=LAST
meas tran t_second when v({{OUT_NODE}})={{SECOND_LEVEL}} {{OUT_EDGE}}=LAST
meas tran v_end find v({{OUT_NODE}}) at={{T_CHECK}}
meas tran temp_used find v(n_temper) at={{T_CHECK}}
let delay = t_out - t_in
let transition = (t_second - t_first) / {{DERATE}}
set numdgt=12
print delay > {{OUTFILE}}
print transition >> {{OUTFILE}}
print v_end >> {{OUTFILE}}
print temp_used >> {{OUTFILE}}
* Self-check: an output off its rail at the end, or a run at another temperature, fails
if abs(v_end - {{RAIL}}) > {{SETTLE_TOL}}
  echo "error: output did not settle: $&v_end V at the end, rail {{RAIL}} V"
  quit 1
end
if abs(temp_used - {{TEMP_C}}) > 1e-9
  echo "error: ngspice ran at $&temp_used degC, not at {{TEMP_C}} degC"
  quit 1
end
quit 0
.endc
.end
