# Gate h: the fixed list of planted faults, run on every CI run. Each is a patch under tests/faults/
# (its first lines say it is a deliberate test bug) applied to a copy; each case passes only when
# the patched copy's `wulk run` ends with a miss of the named gate (exit 3, 'MISS gate <gate>: ...')
# on the arc or cell the fault touches (the pattern after the gate name).
set(WULK_FAULTS ${CMAKE_CURRENT_SOURCE_DIR}/faults)
set(WULK_FAULT_WORK ${CMAKE_BINARY_DIR}/faults)

# The pristine copy, built first: it fills the compiler cache that every patched copy then draws on
# for the files its patch leaves alone (build_copy.sh).
add_test(NAME fault_build_cache
         COMMAND sh -c "\"$1\" \"$2\" \"$3\" - && \"$4\" \"$3\"" sh ${WULK_FAULTS}/build_copy.sh ${CMAKE_SOURCE_DIR}
                 ${WULK_FAULT_WORK}/pristine ${WULK_FAULTS}/drop_copy.sh)
set_tests_properties(fault_build_cache PROPERTIES FIXTURES_SETUP fault_cache LABELS fault)

add_test(NAME fault_leakage_power_unit_off_by_1000
         COMMAND ${WULK_FAULTS}/run_code_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_CI_RUN} ${WULK_FAULT_WORK}/leakage_unit
                 ${WULK_FAULTS}/leakage_unit_off_by_1000.patch self-check "leakage")
add_test(NAME fault_rise_fall_swapped
         COMMAND ${WULK_FAULTS}/run_code_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_CI_RUN} ${WULK_FAULT_WORK}/rise_fall
                 ${WULK_FAULTS}/rise_fall_swapped.patch self-check "clkbufkapwr_1.*cell_(rise|fall)")
add_test(NAME fault_timing_sense_wrong
         COMMAND ${WULK_FAULTS}/run_code_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_CI_RUN} ${WULK_FAULT_WORK}/sense
                 ${WULK_FAULTS}/timing_sense_wrong.patch self-check "clkbufkapwr_1.*timing_sense")
add_test(NAME fault_when_strings_swapped
         COMMAND ${WULK_FAULTS}/run_code_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_CI_RUN} ${WULK_FAULT_WORK}/when
                 ${WULK_FAULTS}/when_strings_swapped.patch self-check "cell\\(sky130_fd_sc_hd__lpflow_clkinvkapwr_1\\)/leakage\\(")
# The same on a four-state isolation cell: two of its states swapped.
add_test(NAME fault_when_swapped_four_state
         COMMAND ${WULK_FAULTS}/run_code_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_CI_RUN} ${WULK_FAULT_WORK}/when4
                 ${WULK_FAULTS}/when_swapped_four_state.patch self-check
                 "cell\\(sky130_fd_sc_hd__lpflow_inputiso1p_1\\)/leakage\\(")
add_test(NAME fault_transistor_length_doubled
         COMMAND ${WULK_FAULTS}/run_netlist_fault.sh $<TARGET_FILE:wulk> ${WULK_FAULT_WORK}/double_length
                 sky130_fd_sc_hd__lpflow_clkbufkapwr_1 ${WULK_FAULTS}/double_length.patch unseen
                 "clkbufkapwr_1/A->X" ngspice)
set_tests_properties(fault_leakage_power_unit_off_by_1000 fault_rise_fall_swapped fault_timing_sense_wrong
                     fault_when_strings_swapped fault_when_swapped_four_state
                     PROPERTIES FIXTURES_REQUIRED "ci_run;fault_cache" LABELS fault)
set_tests_properties(fault_transistor_length_doubled PROPERTIES LABELS fault)

# Planted faults in the characterisation itself, caught by the independent runs (gates d and g),
# which read temperature and thresholds from the kit Liberty themselves and measure with ngspice's
# meas. Each case copies the source tree, applies the patch, builds the copy's wulk and runs a fresh
# `wulk run` of one cell; it passes only when that run exits 3 with a MISS line on the gate and arc
# or cell named (run_char_fault.sh).
set(WULK_INV sky130_fd_sc_hd__lpflow_clkinvkapwr_1)
add_test(NAME fault_char_decks_without_temp
         COMMAND ${WULK_FAULTS}/run_char_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_FAULT_WORK}/no_temp
                 ${WULK_FAULTS}/char_decks_without_temp.patch ${WULK_INV} ngspice 3
                 "^MISS gate self-check: [^:]*clkinvkapwr_1[^:]*: ")
add_test(NAME fault_output_threshold_40_pct
         COMMAND ${WULK_FAULTS}/run_char_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_FAULT_WORK}/threshold_40
                 ${WULK_FAULTS}/output_threshold_40_pct.patch ${WULK_INV} ngspice 3
                 "^MISS gate (self-check|unseen): [^:]*clkinvkapwr_1[^:]*A->Y[^:]*: ")
set_tests_properties(fault_char_decks_without_temp fault_output_threshold_40_pct PROPERTIES
                     FIXTURES_REQUIRED fault_cache LABELS fault TIMEOUT 3000)
