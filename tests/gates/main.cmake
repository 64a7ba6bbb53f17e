# The main job as a CTest fixture, then the sign-off gates on what it wrote.
# Each gate: a case on the run's files (must pass) and a case with its input removed or garbled
# (must fail with the stated status and message). Gate math edge cases are unit tests in
# tests/unit/check/.
set(WULK_EXPECT ${CMAKE_CURRENT_SOURCE_DIR}/gates/expect.sh)

add_test(NAME main_run COMMAND ${CMAKE_CURRENT_SOURCE_DIR}/gates/main_run.sh $<TARGET_FILE:wulk> ${WULK_CI_RUN})
set_tests_properties(main_run PROPERTIES FIXTURES_SETUP ci_run LABELS main TIMEOUT 3000 COST 500)

foreach(g kit-median unseen leakage self-check sta-leakage)
  add_test(NAME gate_${g} COMMAND $<TARGET_FILE:wulk> check ${g} --run ${WULK_CI_RUN})
  set_tests_properties(gate_${g} PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)
  # Input removed: no measurements file.
  add_test(NAME gate_${g}_input_missing
           COMMAND ${WULK_EXPECT} 1 "cannot read file .*/nonexistent.json" --
                   $<TARGET_FILE:wulk> check ${g} --run ${WULK_CI_RUN} --measurements ${WULK_CI_RUN}/nonexistent.json)
  set_tests_properties(gate_${g}_input_missing PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)
  # Input garbled: a truncated measurements file.
  add_test(NAME gate_${g}_input_garbled
           COMMAND ${WULK_EXPECT} 1 "not a complete measurements file" --
                   $<TARGET_FILE:wulk> check ${g} --run ${WULK_CI_RUN}
                   --measurements ${CMAKE_CURRENT_SOURCE_DIR}/cases/main/garbled_measurements.json)
  set_tests_properties(gate_${g}_input_garbled PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)
  # Library garbled: a Liberty with a syntax error.
  add_test(NAME gate_${g}_liberty_garbled
           COMMAND ${WULK_EXPECT} 1 "garbled_library.lib, line [0-9]+" --
                   $<TARGET_FILE:wulk> check ${g} --run ${WULK_CI_RUN}
                   --liberty ${CMAKE_CURRENT_SOURCE_DIR}/cases/main/garbled_library.lib)
  set_tests_properties(gate_${g}_liberty_garbled PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)
endforeach()

add_test(NAME gate_sample_library
         COMMAND $<TARGET_FILE:wulk> check sample --run ${WULK_CI_RUN}
                 --sample ${CMAKE_SOURCE_DIR}/samples/${WULK_LIB_NAME}.lib)
set_tests_properties(gate_sample_library PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)

# Gates a, b and e on the library the main job wrote.
add_test(NAME gate_a_sta_reads_library
         COMMAND $<TARGET_FILE:wulk> sta-check --liberty ${WULK_CI_LIB} --run ${WULK_CI_RUN}/gate_a)
add_test(NAME gate_b_yosys_maps_with_library
         COMMAND $<TARGET_FILE:wulk> yosys-check --liberty ${WULK_CI_LIB} --run ${WULK_CI_RUN}/gate_b)
add_test(NAME gate_e_timed_path
         COMMAND $<TARGET_FILE:wulk> timed-path --liberty ${WULK_CI_LIB} --netlist-kind extracted
                 --extracted ${WULK_CI_RUN}/layout/sky130_fd_sc_hd__lpflow_clkbufkapwr_1/sky130_fd_sc_hd__lpflow_clkbufkapwr_1.pex.spice
                 --extracted ${WULK_CI_RUN}/layout/sky130_fd_sc_hd__lpflow_clkinvkapwr_1/sky130_fd_sc_hd__lpflow_clkinvkapwr_1.pex.spice
                 --run ${WULK_CI_RUN}/gate_e)
set_tests_properties(gate_a_sta_reads_library gate_b_yosys_maps_with_library gate_e_timed_path
                     PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)
# The SDC, derates and RC that gate e used, against the specification (must pass), and against a
# keys file with another wire RC (must fail).
set_tests_properties(gate_e_timed_path PROPERTIES FIXTURES_SETUP gate_e_run)
add_test(NAME gate_e_spec_check COMMAND $<TARGET_FILE:wulk> sta-spec-check --run ${WULK_CI_RUN}/gate_e)
add_test(NAME gate_e_spec_check_other_rc
         COMMAND ${WULK_EXPECT} 1 "Timed path spec check: FAIL" --
                 $<TARGET_FILE:wulk> sta-spec-check --run ${WULK_CI_RUN}/gate_e
                 --timed-path-keys ${CMAKE_CURRENT_SOURCE_DIR}/cases/sta/timed_path_spec_other_rc.json)
set_tests_properties(gate_e_spec_check gate_e_spec_check_other_rc PROPERTIES FIXTURES_REQUIRED "ci_run;gate_e_run" LABELS gate)

# Gate e's second path (timed_path_isolation): buf, inputiso0p, inv, isobufsrc, buf, each SLEEP held
# by set_case_analysis (a DC source in ngspice), on the library the main job wrote and its extracted
# netlists. Then check 6 on the files it used (must pass) and against a keys file with stage 4's
# case value changed (must fail); then the planted stage: one isolation cell's cell_rise and
# cell_fall scaled so that this path misses by just over the limit (+10.5 %, -10.5 %) while the
# first path, on the same Liberty, passes.
set(_gate_e_cells sky130_fd_sc_hd__lpflow_clkbufkapwr_1 sky130_fd_sc_hd__lpflow_inputiso0p_1
    sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_isobufsrc_1)
set(_gate_e_extracted)
foreach(c ${_gate_e_cells})
  list(APPEND _gate_e_extracted --extracted ${WULK_CI_RUN}/layout/${c}/${c}.pex.spice)
endforeach()
add_test(NAME gate_e_timed_path_isolation
         COMMAND $<TARGET_FILE:wulk> timed-path --liberty ${WULK_CI_LIB} --path timed_path_isolation
                 --netlist-kind extracted ${_gate_e_extracted} --run ${WULK_CI_RUN}/gate_e_isolation)
set_tests_properties(gate_e_timed_path_isolation PROPERTIES FIXTURES_REQUIRED ci_run FIXTURES_SETUP gate_e_isolation_run
                     LABELS gate)
add_test(NAME gate_e_spec_check_isolation
         COMMAND $<TARGET_FILE:wulk> sta-spec-check --path timed_path_isolation --run ${WULK_CI_RUN}/gate_e_isolation)
add_test(NAME gate_e_spec_check_isolation_other_case
         COMMAND ${WULK_EXPECT} 1 "^DIFF .*stage 4 \\(u4\\): side input SLEEP held at 0 .*case_analysis 1$" --
                 $<TARGET_FILE:wulk> sta-spec-check --path timed_path_isolation --run ${WULK_CI_RUN}/gate_e_isolation
                 --timed-path-keys ${CMAKE_CURRENT_SOURCE_DIR}/cases/sta/timed_path_isolation_other_case.json)
foreach(side slow fast)
  if(side STREQUAL "slow")
    set(_cell sky130_fd_sc_hd__lpflow_inputiso0p_1)
    set(_pct 10.5)
  else()
    set(_cell sky130_fd_sc_hd__lpflow_isobufsrc_1)
    set(_pct -10.5)
  endif()
  add_test(NAME gate_e_planted_stage_${side}
           COMMAND ${WULK_EXPECT} 1 "^Timed paths: FAIL \\(timed_path PASS, timed_path_isolation FAIL\\)$" --
                   ${CMAKE_CURRENT_SOURCE_DIR}/cases/sta/planted_stage.sh $<TARGET_FILE:wulk> ${WULK_CI_LIB}
                   ${WULK_CI_RUN}/gate_e_isolation ${_cell} ${_pct} ${WULK_CI_RUN}/gate_e_planted_${side} --
                   --path timed_path --path timed_path_isolation --netlist-kind extracted ${_gate_e_extracted})
endforeach()
set_tests_properties(gate_e_spec_check_isolation gate_e_spec_check_isolation_other_case gate_e_planted_stage_slow
                     gate_e_planted_stage_fast PROPERTIES FIXTURES_REQUIRED "ci_run;gate_e_isolation_run" LABELS gate)

# Bad input to the main job: a clear error naming what and where, exit 1, no Liberty written.
foreach(c nokit wrong_root missing_kit_liberty malformed_kit_liberty model_section_missing failed_ngspice jobs_not_a_number jobs_zero
          run_folder_not_makeable stale_liberty)
  add_test(NAME main_bad_input_${c}
           COMMAND ${CMAKE_CURRENT_SOURCE_DIR}/cases/main/bad_input.sh $<TARGET_FILE:wulk>
                   ${CMAKE_BINARY_DIR}/bad_input/${c} ${c})
  set_tests_properties(main_bad_input_${c} PROPERTIES LABELS main)
endforeach()
add_test(NAME gate_sample_library_garbled
         COMMAND ${WULK_EXPECT} 1 "garbled_library.lib, line [0-9]+" --
                 $<TARGET_FILE:wulk> check sample --run ${WULK_CI_RUN}
                 --sample ${CMAKE_CURRENT_SOURCE_DIR}/cases/main/garbled_library.lib)
set_tests_properties(gate_sample_library_garbled PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)

# The fixture's own verdict (tests/gates/main_run.sh) on stand-in runs: a leakage state's total
# against the kit, left out and listed, passes; any other miss, a miss missing from unmet.json, or an
# error fails.
set(WULK_MAIN_RUN_CASES ${CMAKE_CURRENT_SOURCE_DIR}/cases/main/main_run)
add_test(NAME main_run_verdict_listed_leakage_passes
         COMMAND ${WULK_EXPECT} 0 "main_run: PASS with 1 listed misses" --
                 ${CMAKE_CURRENT_SOURCE_DIR}/gates/main_run.sh ${WULK_MAIN_RUN_CASES}/fake_wulk.sh ${WULK_MAIN_RUN_CASES}/listed)
add_test(NAME main_run_verdict_other_miss_fails
         COMMAND ${WULK_EXPECT} 1 "main_run: FAIL: misses other than a leakage state's total against the kit" --
                 ${CMAKE_CURRENT_SOURCE_DIR}/gates/main_run.sh ${WULK_MAIN_RUN_CASES}/fake_wulk.sh ${WULK_MAIN_RUN_CASES}/other)
add_test(NAME main_run_verdict_unlisted_miss_fails
         COMMAND ${WULK_EXPECT} 1 "main_run: FAIL: 'leakage cellx when \"A&!B\" total' is not in" --
                 ${CMAKE_CURRENT_SOURCE_DIR}/gates/main_run.sh ${WULK_MAIN_RUN_CASES}/fake_wulk.sh ${WULK_MAIN_RUN_CASES}/unlisted)
add_test(NAME main_run_verdict_error_fails
         COMMAND ${WULK_EXPECT} 1 "main_run: FAIL: wulk run ended with exit status 1" --
                 ${CMAKE_CURRENT_SOURCE_DIR}/gates/main_run.sh ${WULK_MAIN_RUN_CASES}/fake_wulk.sh ${WULK_MAIN_RUN_CASES}/error)
set_tests_properties(main_run_verdict_listed_leakage_passes main_run_verdict_other_miss_fails
                     main_run_verdict_unlisted_miss_fails main_run_verdict_error_fails PROPERTIES LABELS gate)

# Gate c on the plain tables: with the plain limit lowered to 5 % in a copy of the specification,
# plain tables lie beyond it that the run's unmet.json does not list, and the check must fail.
add_test(NAME gate_kit-median_plain_miss_unlisted
         COMMAND sh -c "rm -rf \"$1\" && mkdir -p \"$1\" && cp \"$2/measurements.json\" \"$2/$3.lib\" \"$1/\" && sed 's/\"kit_median_plain_pct\": 25.0/\"kit_median_plain_pct\": 5.0/' \"$4\" > \"$1/spec.json\" && grep -q '\"kit_median_plain_pct\": 5.0' \"$1/spec.json\" && exec \"$5\" 3 ' [1-9][0-9]* beyond it and not listed' -- \"$6\" check kit-median --run \"$1\" --spec \"$1/spec.json\""
                 sh ${WULK_CI_RUN}/kit_median_unlisted ${WULK_CI_RUN} ${WULK_LIB_NAME} ${CMAKE_SOURCE_DIR}/spec/spec.json
                 ${WULK_EXPECT} $<TARGET_FILE:wulk>)
set_tests_properties(gate_kit-median_plain_miss_unlisted PROPERTIES FIXTURES_REQUIRED ci_run LABELS gate)
