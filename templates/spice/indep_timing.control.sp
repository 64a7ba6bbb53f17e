* Independent timing check with ngspice's own measure: {{TITLE}}
.control
set num_threads=1
source {{CIRCUIT}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* Input crossing of its threshold, output's last crossing of its threshold and slew thresholds
meas tran t_in when v({{IN_NODE}})={{IN_LEVEL}} {{IN_EDGE}}=1
meas tran t_out when v({{OUT_NODE}})={{OUT_LEVEL}} {{OUT_EDGE}}=LAST
meas tran t_first when v({{OUT_NODE}})={{FIRST_LEVEL}} {{OUT_EDGE}}=LAST
meas tran t_second when v({{OUT_NODE}})={{SECOND_LEVEL}} {{OUT_EDGE}}=LAST
meas tran v_end find v({{OUT_NODE}}) at={{T_CHECK}}
let delay = t_out - t_in
let transition = (t_second - t_first) / {{DERATE}}
set numdgt=12
print delay > {{OUTFILE}}
print transition >> {{OUTFILE}}
print v_end >> {{OUTFILE}}
quit 0
.endc
.end
