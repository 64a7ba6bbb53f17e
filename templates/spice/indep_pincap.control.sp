* Independent pin capacitance check: charge from ngspice's own integral of the input current
.control
set num_threads=1
source {{CIRCUIT}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* Charge through the input source over the edge and the settling time after it
meas tran q_in integ i(vin) from={{FROM}} to={{TSTOP}}
meas tran v_end find v({{OUT_NODE}}) at={{T_CHECK}}
set numdgt=12
print q_in > {{OUTFILE}}
print v_end >> {{OUTFILE}}
quit 0
.endc
.end
