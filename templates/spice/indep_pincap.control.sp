* Independent pin capacitance check, charge from ngspice's own integral of the input current inside the input's slew window: {{TITLE}}
.control
set num_threads=1
* The circuit and its models, then the CPU used so far (NgspiceRunner reads it as model loading)
source {{CIRCUIT}}
shell sh {{NGSPICE_CPU_PROBE}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* The slew window: the input's crossings of its edge's first and second slew threshold
meas tran t_from when v({{IN_NODE}})={{FROM_LEVEL}} {{IN_EDGE}}=1
meas tran t_to when v({{IN_NODE}})={{TO_LEVEL}} {{IN_EDGE}}=1
* Charge through the input source inside the window (from= and to= name the two results above)
meas tran q_in integ i(vin) from=t_from to=t_to
meas tran v_end find v({{OUT_NODE}}) at={{T_CHECK}}
meas tran temp_used find v(n_temper) at={{T_CHECK}}
set numdgt=12
print t_from > {{OUTFILE}}
print t_to >> {{OUTFILE}}
print q_in >> {{OUTFILE}}
print v_end >> {{OUTFILE}}
print temp_used >> {{OUTFILE}}
* Self-check: a window that does not run forward, an output off its rail at the end, or a run at
* another temperature, fails
if t_to <= t_from
  echo "error: the input's slew window does not run forward: from $&t_from s to $&t_to s"
  quit 1
end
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
