# SDC of a timed path (gate e), filled by wulk from the specification's keys of the path.
# A virtual clock times the path from input port to output port; no other clock exists.
create_clock -name vclk -period {{CLOCK_PERIOD_NS}}
set_input_delay {{INPUT_DELAY_NS}} -clock vclk [get_ports {{IN_PORT}}]
set_output_delay {{OUTPUT_DELAY_NS}} -clock vclk [get_ports {{OUT_PORT}}]
set_input_transition {{INPUT_TRANSITION_NS}} [get_ports {{IN_PORT}}]
set_load {{OUTPUT_LOAD_PF}} [get_ports {{OUT_PORT}}]
set_timing_derate -early {{DERATE}}
set_timing_derate -late {{DERATE}}
# Side inputs of the stages, each held at the value that makes its stage's output follow the path
{{CASE_ANALYSIS}}
