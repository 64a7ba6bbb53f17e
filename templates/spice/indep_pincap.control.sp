* Independent pin capacitance check, charge from ngspice's own integral of the input current: {{TITLE}}
.control
set num_threads=1
source {{CIRCUIT}}
rusage netloadtime netpreptime netparsetime
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* Charge through the input source over the edge and the settling time after it
meas tran q_in integ i(vin) from={{FROM}} to={{TSTOP}}
meas tran v_end find v({{OUT_NODE}}) at={{T_CHECK}}
meas tran temp_used find v(n_temper) at={{T_CHECK}}
set numdgt=12
print q_in > {{OUTFILE}}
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
