# The VDD sweep (spec vdd_fit) as a CTest fixture, then the gates on the library it wrote at the
# target voltage, the must-fail cases of its inputs and the planted fault of the fit.
set(WULK_CI_VDD ${CMAKE_BINARY_DIR}/ci-vdd)
set(WULK_VDD_LIB_NAME wulk_sky130_fd_sc_hd__ss_n40C_1v50)
set(WULK_VDD_LIB ${WULK_CI_VDD}/${WULK_VDD_LIB_NAME}.lib)
set(WULK_VDD_GATES ${CMAKE_CURRENT_SOURCE_DIR}/gates)

add_test(NAME vdd_run COMMAND ${WULK_VDD_GATES}/vdd_run.sh $<TARGET_FILE:wulk> ${WULK_CI_VDD})
# The longest case starts first (CTest starts higher COST first on a fresh build with no timing
# data): on 2 cores the others fill the time beside it instead of delaying its start.
set_tests_properties(vdd_run PROPERTIES FIXTURES_SETUP ci_vdd LABELS main TIMEOUT 3300 COST 1000)

# Gates a and b, the round trip and the committed sample, on the written library.
add_test(NAME gate_vdd_a_sta_reads_library
         COMMAND $<TARGET_FILE:wulk> sta-check --liberty ${WULK_VDD_LIB} --run ${WULK_CI_VDD}/gate_a)
add_test(NAME gate_vdd_b_yosys_maps_with_library
         COMMAND $<TARGET_FILE:wulk> yosys-check --liberty ${WULK_VDD_LIB} --run ${WULK_CI_VDD}/gate_b)
add_test(NAME vdd_library_roundtrip
         COMMAND $<TARGET_FILE:wulk> liberty-roundtrip ${WULK_VDD_LIB} --out ${WULK_CI_VDD}/roundtrip.lib)
add_test(NAME gate_vdd_sample_library
         COMMAND $<TARGET_FILE:wulk> check sample --run ${WULK_CI_VDD} --liberty ${WULK_VDD_LIB}
                 --sample ${CMAKE_SOURCE_DIR}/samples/${WULK_VDD_LIB_NAME}.lib)
# Check 6 on the timed path at the target: the SDC, derates, RC and cells it used against the
# specification.
add_test(NAME gate_vdd_e_spec_check COMMAND $<TARGET_FILE:wulk> sta-spec-check --run ${WULK_CI_VDD}/timed_path)
set_tests_properties(gate_vdd_a_sta_reads_library gate_vdd_b_yosys_maps_with_library vdd_library_roundtrip
                     gate_vdd_sample_library gate_vdd_e_spec_check PROPERTIES FIXTURES_REQUIRED ci_vdd LABELS gate)

# Input removed or garbled: the rebuild from measurements must fail with the file named.
add_test(NAME vdd_measurements_missing
         COMMAND ${WULK_EXPECT} 1 "cannot read file .*/nonexistent.json" --
                 $<TARGET_FILE:wulk> vdd --measurements ${WULK_CI_VDD}/nonexistent.json --run ${CMAKE_BINARY_DIR}/vdd_cases/missing)
add_test(NAME vdd_measurements_garbled
         COMMAND ${WULK_EXPECT} 1 "garbled_vdd_measurements.json: not a complete VDD-sweep measurements file" --
                 $<TARGET_FILE:wulk> vdd --measurements ${CMAKE_CURRENT_SOURCE_DIR}/cases/vdd/garbled_vdd_measurements.json
                 --run ${CMAKE_BINARY_DIR}/vdd_cases/garbled)
set_tests_properties(vdd_measurements_missing vdd_measurements_garbled PROPERTIES LABELS gate)

# No extrapolation, and no fit with fewer samples than parameters: refused before anything runs,
# naming the range; nothing is written.
add_test(NAME vdd_target_outside_range_refused
         COMMAND ${WULK_VDD_GATES}/vdd_refused.sh $<TARGET_FILE:wulk> ${CMAKE_SOURCE_DIR}/spec/spec.json target_1v80
                 ${CMAKE_BINARY_DIR}/vdd_cases/target_1v80 "1.8 V lies outside the fitted range 1.28 V - 1.76 V")
add_test(NAME vdd_unseen_outside_range_refused
         COMMAND ${WULK_VDD_GATES}/vdd_refused.sh $<TARGET_FILE:wulk> ${CMAKE_SOURCE_DIR}/spec/spec.json unseen_1v20
                 ${CMAKE_BINARY_DIR}/vdd_cases/unseen_1v20 "1.2 V lies outside the fitted range 1.28 V - 1.76 V")
add_test(NAME vdd_two_samples_refused
         COMMAND ${WULK_VDD_GATES}/vdd_refused.sh $<TARGET_FILE:wulk> ${CMAKE_SOURCE_DIR}/spec/spec.json two_samples
                 ${CMAKE_BINARY_DIR}/vdd_cases/two_samples
                 "holds 2 voltages \\(1.28 V - 1.44 V\\), fewer than the 3 parameters")
set_tests_properties(vdd_target_outside_range_refused vdd_unseen_outside_range_refused vdd_two_samples_refused
                     PROPERTIES LABELS gate)

# Planted fault 12: the VDD fit inverted (voltage axis reversed), caught at the unseen voltages.
add_test(NAME fault_vdd_fit_inverted
         COMMAND ${CMAKE_CURRENT_SOURCE_DIR}/faults/run_vdd_fault.sh ${CMAKE_SOURCE_DIR} ${WULK_CI_VDD}
                 ${CMAKE_BINARY_DIR}/faults/vdd_inverted ${CMAKE_CURRENT_SOURCE_DIR}/faults/vdd_fit_inverted.patch
                 unseen-voltage "ss_n40C_1v(36|68) ")
set_tests_properties(fault_vdd_fit_inverted PROPERTIES FIXTURES_REQUIRED "ci_vdd;fault_cache" LABELS fault)

# The fixture's verdict on planted run outputs (a stand-in for wulk prints each folder's log and
# exit status): fit misses of arcs that lost voltages to gate c, listed, pass; a fit miss of an arc
# that kept every voltage, another gate's miss, or an error fails.
set(WULK_VDD_RUN_CASES ${CMAKE_CURRENT_SOURCE_DIR}/cases/vdd/vdd_run)
set(WULK_FAKE_WULK ${CMAKE_CURRENT_SOURCE_DIR}/cases/main/main_run/fake_wulk.sh)
add_test(NAME vdd_run_verdict_listed_passes
         COMMAND ${WULK_EXPECT} 0 "vdd_run: PASS with 2 listed misses" --
                 ${WULK_VDD_GATES}/vdd_run.sh ${WULK_FAKE_WULK} ${WULK_VDD_RUN_CASES}/listed)
add_test(NAME vdd_run_verdict_fit_miss_on_all_voltages_fails
         COMMAND ${WULK_EXPECT} 1 "vdd_run: FAIL: 'cellx/B->Y' missed the fit on every sample voltage" --
                 ${WULK_VDD_GATES}/vdd_run.sh ${WULK_FAKE_WULK} ${WULK_VDD_RUN_CASES}/all_voltages)
add_test(NAME vdd_run_verdict_other_miss_fails
         COMMAND ${WULK_EXPECT} 1 "vdd_run: FAIL: misses other than fits of arcs that lost sample voltages" --
                 ${WULK_VDD_GATES}/vdd_run.sh ${WULK_FAKE_WULK} ${WULK_VDD_RUN_CASES}/other)
add_test(NAME vdd_run_verdict_error_fails
         COMMAND ${WULK_EXPECT} 1 "vdd_run: FAIL: wulk vdd ended with exit status 1" --
                 ${WULK_VDD_GATES}/vdd_run.sh ${WULK_FAKE_WULK} ${WULK_VDD_RUN_CASES}/error)
set_tests_properties(vdd_run_verdict_listed_passes vdd_run_verdict_fit_miss_on_all_voltages_fails
                     vdd_run_verdict_other_miss_fails vdd_run_verdict_error_fails PROPERTIES LABELS gate)
