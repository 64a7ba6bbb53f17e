# Gate cases of the STA module: gate a (OpenSTA read check), gate b (Yosys), gate e (timed path),
# check 6 (spec against the files a timed-path run used) and OpenSTA's leakage for gate g.
# Each runs the wulk command through tests/cases/expect.cmake, which checks the exit status (0 for
# pass; for fail any exit code but 0, not a crash) and the verdict line.
set(STA_CASES ${CMAKE_CURRENT_SOURCE_DIR}/cases/sta)
set(STA_RUNS ${CMAKE_BINARY_DIR}/sta_runs)
set(STA_LIB ${STA_CASES}/wulk_sta_test.lib)
set(STA_KEYS ${STA_CASES}/timed_path_spec.json)
set(STA_INV sky130_fd_sc_hd__lpflow_clkinvkapwr_1)

include(${CMAKE_CURRENT_SOURCE_DIR}/cases/expect.cmake)

function(sta_case name expect regex)
  if(expect STREQUAL "pass")
    set(rc 0)
  elseif(expect STREQUAL "fail")
    set(rc nonzero)
  else()
    message(FATAL_ERROR "sta_case ${name}: expect is '${expect}', not pass or fail")
  endif()
  wulk_expect_case(${name} "gate;sta" ${rc} "${regex}" ${ARGN})
endfunction()

# Gate a.
sta_case(sta_read_liberty_pass pass "STA read check: PASS"
         sta-check --liberty ${STA_LIB} --run ${STA_RUNS}/read_pass)
sta_case(sta_read_netlist_pass pass "STA read check: PASS"
         sta-check --liberty ${STA_LIB} --verilog ${STA_CASES}/two_stage.v --top top --run ${STA_RUNS}/read_netlist)
sta_case(sta_read_fail_warning fail "STA read check: FAIL sta stdout line [0-9]+: Warning 1294:"
         sta-check --liberty ${STA_CASES}/bad_related_pin.lib --run ${STA_RUNS}/read_warning)
sta_case(sta_read_fail_syntax fail "STA read check: FAIL .*syntax error"
         sta-check --liberty ${STA_CASES}/bad_syntax.lib --run ${STA_RUNS}/read_syntax)
sta_case(sta_read_fail_duplicate_pin fail "STA read check: FAIL .*has pin A more than once"
         sta-check --liberty ${STA_CASES}/bad_duplicate_pin.lib --run ${STA_RUNS}/read_duplicate)
sta_case(sta_read_fail_crash fail "STA read check: FAIL sta crashed: killed by signal 11"
         sta-check --liberty ${STA_CASES}/bad_function_pin.lib --run ${STA_RUNS}/read_crash)
sta_case(sta_read_fail_missing fail "STA read check: FAIL Liberty file missing: .*absent.lib"
         sta-check --liberty ${STA_CASES}/absent.lib --run ${STA_RUNS}/read_missing)
sta_case(sta_read_fail_unlinked_netlist fail "STA read check: FAIL .*(Warning|Error)"
         sta-check --liberty ${STA_LIB} --verilog ${STA_CASES}/two_stage.v --top nokit_top --run ${STA_RUNS}/read_unlinked)

# Every file of sta-check, yosys-check, timed-path and sta-leakage goes under --run: without it each
# stops with exit 1 naming the option (no default folder, never one in the source tree).
wulk_expect_case(sta_read_no_run "sta" 1 "wulk sta-check: error: option --run is required"
                 sta-check --liberty ${STA_LIB})
wulk_expect_case(yosys_map_no_run "sta" 1 "wulk yosys-check: error: option --run is required"
                 yosys-check --liberty ${STA_LIB})
wulk_expect_case(timed_path_no_run "sta" 1 "wulk timed-path: error: option --run is required"
                 timed-path --liberty ${STA_LIB} --timed-path-keys ${STA_KEYS})
wulk_expect_case(sta_leakage_no_run "sta" 1 "wulk sta-leakage: error: option --run is required"
                 sta-leakage --liberty ${STA_CASES}/leakage/encoding_current.lib --cell ${STA_INV} --state A=0)

# Gate b.
sta_case(yosys_map_bufinv_pass pass "Yosys check: PASS"
         yosys-check --liberty ${STA_LIB} --run ${STA_RUNS}/yosys_bufinv)
sta_case(yosys_map_abc_refuses_two_cells fail "Yosys check: FAIL yosys log line [0-9]+: ABC: Error: Current library is not available"
         yosys-check --liberty ${STA_LIB} --mapper abc --run ${STA_RUNS}/yosys_abc)
sta_case(yosys_map_fail_garbled_design fail "Yosys check: FAIL yosys log line [0-9]+: .*ERROR: syntax error"
         yosys-check --liberty ${STA_LIB} --design ${CMAKE_CURRENT_SOURCE_DIR}/cases/yosys/garbled.v
         --run ${STA_RUNS}/yosys_garbled)
sta_case(yosys_map_fail_missing_design fail "Yosys check: FAIL file missing"
         yosys-check --liberty ${STA_LIB} --design ${CMAKE_CURRENT_SOURCE_DIR}/cases/yosys/absent.v
         --run ${STA_RUNS}/yosys_missing)

# Gate e on the test Liberty (made-up values: the figures say nothing of a real library), then
# check 6 on the files that run used.
# The timed path with the library the main job wrote, and the spec check on the files it used, are
# gate_e_* in main.cmake; here the must-fail cases on Liberties made for the test.
sta_case(timed_path_fail_missing_liberty fail "Timed path: FAIL cannot read Liberty file .*absent.lib"
         timed-path --liberty ${STA_CASES}/absent.lib --timed-path-keys ${STA_KEYS} --run ${STA_RUNS}/timed_path_missing)
sta_case(timed_path_fail_slow_liberty fail "GATE timed_path: FAIL"
         timed-path --liberty ${STA_CASES}/wulk_sta_test_slow.lib --timed-path-keys ${STA_KEYS}
         --run ${STA_RUNS}/timed_path_slow)
sta_case(timed_path_fail_fast_liberty fail "GATE timed_path: FAIL"
         timed-path --liberty ${STA_CASES}/wulk_sta_test_fast.lib --timed-path-keys ${STA_KEYS}
         --run ${STA_RUNS}/timed_path_fast)

# The second path (timed_path_isolation of spec/spec.json) on a test Liberty with the isolation cells
# (made-up values) and the kit's plain netlists: without the isolation cells in the Liberty it stops
# naming the stage; with a keys file whose case value of stage 4 is not the one the cell's function
# gives, the run's check 6 fails; an unknown path key stops naming it.
set(STA_ISO_LIB ${STA_CASES}/wulk_sta_test_iso.lib)
sta_case(timed_path_isolation_fail_cell_missing fail
         "Timed path: FAIL timed path timed_path_isolation stage 2: cell sky130_fd_sc_hd__lpflow_inputiso0p_1 is not in library wulk_sta_test"
         timed-path --liberty ${STA_LIB} --path timed_path_isolation --run ${STA_RUNS}/timed_path_iso_missing)
sta_case(timed_path_isolation_fail_other_case fail
         "spec check DIFF .*stage 4 \\(u4\\): side input SLEEP held at 0 .*case_analysis 1"
         timed-path --liberty ${STA_ISO_LIB} --path timed_path_isolation
         --timed-path-keys ${STA_CASES}/timed_path_isolation_other_case.json --run ${STA_RUNS}/timed_path_iso_other_case)
sta_case(timed_path_fail_unknown_path fail "Timed path: FAIL .*the specification has no key 'nokit_path.cells'"
         timed-path --liberty ${STA_ISO_LIB} --path nokit_path --run ${STA_RUNS}/timed_path_unknown)

# OpenSTA's leakage for gate g: the proposed encoding gives the state total; a Liberty whose
# groups OpenSTA drops (related_pg_pin KAPWR) makes the comparison fail.
sta_case(sta_leakage_encoding_pass pass "STA leakage check: PASS"
         sta-leakage --liberty ${STA_CASES}/leakage/encoding_current.lib --cell ${STA_INV} --state A=0
         --expect 6.4e-8 --tol-pct 0.01 --run ${STA_RUNS}/leak_encoding)
sta_case(sta_leakage_fail_dropped_group fail "STA leakage check: FAIL"
         sta-leakage --liberty ${STA_CASES}/leakage/when_kapwr.lib --cell ${STA_INV} --state A=0
         --expect 2e-9 --tol-pct 0.01 --run ${STA_RUNS}/leak_dropped)
# Just past a 1 % tolerance on each side of OpenSTA's 64 nW (state A=0 of encoding_current.lib).
sta_case(sta_leakage_fail_sta_above fail "STA leakage check: FAIL"
         sta-leakage --liberty ${STA_CASES}/leakage/encoding_current.lib --cell ${STA_INV} --state A=0
         --expect 63.36e-9 --tol-pct 1 --run ${STA_RUNS}/leak_above)
sta_case(sta_leakage_fail_sta_below fail "STA leakage check: FAIL"
         sta-leakage --liberty ${STA_CASES}/leakage/encoding_current.lib --cell ${STA_INV} --state A=0
         --expect 64.65e-9 --tol-pct 1 --run ${STA_RUNS}/leak_below)
sta_case(sta_leakage_inside_tolerance pass "STA leakage check: PASS"
         sta-leakage --liberty ${STA_CASES}/leakage/encoding_current.lib --cell ${STA_INV} --state A=0
         --expect 64.64e-9 --tol-pct 1 --run ${STA_RUNS}/leak_inside)
