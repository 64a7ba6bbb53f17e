# Planted fault in the leakage characterisation: a supply's term enters a state's total with the
# wrong sign (tests/faults/leakage_sign_flipped.patch, applied to a copy). The characterisation must
# stop with the negative-leakage error naming cell, state and value; no gate is needed to see it.
set(WULK_LEAKAGE_FAULT_CELL sky130_fd_sc_hd__lpflow_clkinvkapwr_1)
add_test(NAME fault_leakage_sign_flipped
         COMMAND ${CMAKE_CURRENT_SOURCE_DIR}/faults/run_char_fault.sh ${CMAKE_SOURCE_DIR}
                 ${CMAKE_BINARY_DIR}/faults/leakage_sign ${CMAKE_CURRENT_SOURCE_DIR}/faults/leakage_sign_flipped.patch
                 ${WULK_LEAKAGE_FAULT_CELL} ngspice 1
                 "leakage of ${WULK_LEAKAGE_FAULT_CELL} when \"A\": total -[0-9.e+-]+ W is below zero by more than the solver floor")
set_tests_properties(fault_leakage_sign_flipped PROPERTIES FIXTURES_REQUIRED fault_cache LABELS fault TIMEOUT 3000)
