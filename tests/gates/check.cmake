# Gate verdict cases of `wulk gate` and `wulk unmet` on inputs in tests/cases/check/: for each gate a
# case just inside the limit that passes (exit 0), cases just past it that fail (exit 3), and garbled
# input that is an error (exit 1). Limits come from tests/cases/check/spec.json: the project's limits
# plus leakage_abs_nW and the self-check tolerances.
set(WULK_CHECK_CASES ${CMAKE_CURRENT_SOURCE_DIR}/cases/check)

include(${CMAKE_CURRENT_SOURCE_DIR}/cases/expect.cmake)

function(wulk_check_case name expect_rc expect_regex)
  wulk_expect_case(${name} "gate;check" ${expect_rc} "${expect_regex}" ${ARGN})
endfunction()

function(wulk_gate_case gate input expect_rc expect_regex)
  wulk_check_case(check.gate.${input} ${expect_rc} "${expect_regex}"
                  gate ${gate} --input ${WULK_CHECK_CASES}/${input}.json --spec ${WULK_CHECK_CASES}/spec.json)
endfunction()

wulk_gate_case(kit-median kit_median_pass 0 "GATE kit_median: PASS \\(2 of 2 tables")
wulk_gate_case(kit-median kit_median_fail_high 3 "FAIL [^\n]*cell_rise \\(extracted\\): median \\|err\\| 10\\.010 %")
wulk_gate_case(kit-median kit_median_fail_low 3 "FAIL [^\n]*cell_rise \\(extracted\\): median \\|err\\| 10\\.010 %")
wulk_gate_case(kit-median kit_median_plain_pass 0 "GATE kit_median: PASS")
wulk_gate_case(kit-median kit_median_plain_fail 3 "FAIL [^\n]*cell_rise \\(plain\\): median \\|err\\| 25\\.010 %")
wulk_gate_case(kit-median kit_median_grid_differs 1 "grids differ at index_2\\[1\\]")
wulk_gate_case(kit-median kit_median_garbled 1 "the kit's table has 4 values|our table has 3 values for a grid of 4")
wulk_gate_case(unseen unseen_pass 0 "GATE unseen_points: PASS \\(4 of 4 points")
wulk_gate_case(unseen unseen_fail_rel 3 "FAIL [^\n]*error \\+5\\.010 ps \\(\\+5\\.010 %\\)")
wulk_gate_case(unseen unseen_fail_abs 3 "FAIL [^\n]*error -2\\.010 ps")
wulk_gate_case(unseen unseen_garbled 1 "points\\[0\\]\\.ours: expected a number")
wulk_gate_case(timed-path timed_path_pass 0 "GATE timed_path: PASS \\(2 of 2 paths")
wulk_gate_case(timed-path timed_path_fail 3 "FAIL [^\n]*error -10\\.010 %")
wulk_gate_case(timed-path timed_path_garbled 1 "is not positive, a relative error needs a positive reference")
wulk_gate_case(leakage leakage_pass 0 "GATE leakage: PASS \\(4 of 4 entries")
wulk_gate_case(leakage leakage_fail 3 "FAIL [^\n]*pg_pin KAPWR[^\n]*error -0\\.010010 nW")
wulk_gate_case(leakage leakage_garbled 1 "input: missing \"states\"")
wulk_gate_case(self-check self_check_pass 0 "GATE self_check: PASS \\(4 of 4 entries")
wulk_gate_case(self-check self_check_fail 3 "FAIL [^\n]*cell_rise\\[0,0\\] \\(time\\)[^\n]*\\(-1\\.010 %\\)")
wulk_gate_case(self-check self_check_garbled 1 "'negative' is not a timing_sense")

wulk_check_case(check.gate.missing_input 1 "cannot|no such|No such"
                gate kit-median --input ${WULK_CHECK_CASES}/no_such_input.json --spec ${WULK_CHECK_CASES}/spec.json)
wulk_check_case(check.gate.unknown_gate 1 "unknown gate 'median'"
                gate median --input ${WULK_CHECK_CASES}/kit_median_pass.json --spec ${WULK_CHECK_CASES}/spec.json)
wulk_check_case(check.unmet.static 0 "UNMET LIST \\([0-9]+ rows\\)\n  cell   sky130_fd_sc_hd__lpflow_inputisolatch_1 \\|" unmet)
wulk_check_case(check.unmet.run 0 "  arc    sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise \\(extracted\\) \\| kit median gate"
                unmet --run ${WULK_CHECK_CASES}/run)
wulk_check_case(check.unmet.missing_run 1 "unmet\\.json" unmet --run ${WULK_CHECK_CASES}/no_such_run)

# A gate run with --run saves its misses in the run folder's unmet.json, and `wulk unmet --run`
# prints them: a fresh folder first, then the failing gate, then the list.
set(WULK_CHECK_RUN ${CMAKE_BINARY_DIR}/runs-check/gate-run)
add_test(NAME check.run.clean COMMAND ${CMAKE_COMMAND} -E rm -rf ${WULK_CHECK_RUN})
set_tests_properties(check.run.clean PROPERTIES LABELS "gate;check" FIXTURES_SETUP check_run_clean)
wulk_check_case(check.run.gate_saves_misses 3 "1 miss\\(es\\) added to [^\n]*gate-run/unmet\\.json"
                gate kit-median --input ${WULK_CHECK_CASES}/kit_median_fail_high.json
                --spec ${WULK_CHECK_CASES}/spec.json --run ${WULK_CHECK_RUN})
set_tests_properties(check.run.gate_saves_misses PROPERTIES FIXTURES_REQUIRED check_run_clean
                     FIXTURES_SETUP check_run_rows)
wulk_check_case(check.run.unmet_prints_saved_rows 0
                "\n  arc    sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise \\(extracted\\) \\| kit median gate: median \\|err\\| 10\\.010 %"
                unmet --run ${WULK_CHECK_RUN})
set_tests_properties(check.run.unmet_prints_saved_rows PROPERTIES FIXTURES_REQUIRED check_run_rows)
