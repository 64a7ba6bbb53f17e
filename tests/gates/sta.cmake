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

# Gate b: ABC maps tests/cases/yosys/isolated_bus.v onto a test Liberty, Yosys proves the mapped
# netlist equivalent to the design, each cell class whose function is some output bit's is
# instantiated, and OpenSTA reads the netlist. --mapped judges a given netlist instead of ABC's.
set(YOSYS_CASES ${CMAKE_CURRENT_SOURCE_DIR}/cases/yosys)
set(YOSYS_LIB ${YOSYS_CASES}/wulk_yosys_test.lib)
sta_case(yosys_map_abc_pass pass "Yosys check: PASS \\(netlist .*/yosys_abc/mapped.v, mapped by abc\\)"
         yosys-check --liberty ${YOSYS_LIB} --run ${STA_RUNS}/yosys_abc)
# Three cell classes, the fewest ABC maps onto (pass), and two (an error before Yosys runs, exit 1):
# three cells of which two share one function, and the two-cell buffer/inverter library.
sta_case(yosys_map_three_classes_pass pass "Yosys check: PASS"
         yosys-check --liberty ${YOSYS_CASES}/wulk_yosys_test_three_classes.lib --run ${STA_RUNS}/yosys_three_classes)
wulk_expect_case(yosys_map_two_classes_error "gate;sta" 1
                 "wulk yosys-check: error: in .*/wulk_yosys_test_two_classes.lib: library wulk_yosys_test_two_classes has 2 cell class\\(es\\) .*ABC maps onto 3 or more, so gate b cannot run"
                 yosys-check --liberty ${YOSYS_CASES}/wulk_yosys_test_two_classes.lib --run ${STA_RUNS}/yosys_two_classes)
wulk_expect_case(yosys_map_two_cells_error "gate;sta" 1
                 "wulk yosys-check: error: in .*/wulk_sta_test.lib: library wulk_sta_test has 2 cell class\\(es\\)"
                 yosys-check --liberty ${STA_LIB} --run ${STA_RUNS}/yosys_two_cells)
# A class the design needs is absent. Without the OR-type cell ABC warns that the library has no
# AND2, NAND2, OR2 or NOR2, and the warning fails the gate; the netlist that builds OR from the
# inverter and the A&!SLEEP cell passes on that library (no class of it has OR's function). Without
# an A&!SLEEP cell ABC builds it from the inverter and the OR-type cell (yosys_map_three_classes_pass).
# Without a buffer ABC stops.
sta_case(yosys_map_fail_no_or fail
         "Yosys check: FAIL yosys log line [0-9]+: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate"
         yosys-check --liberty ${YOSYS_CASES}/wulk_yosys_test_no_or.lib --run ${STA_RUNS}/yosys_no_or)
sta_case(yosys_mapped_or_built_no_or_pass pass "Yosys check: PASS \\(netlist .*isolated_bus_or_built.v, given with --mapped\\)"
         yosys-check --liberty ${YOSYS_CASES}/wulk_yosys_test_no_or.lib --mapped ${YOSYS_CASES}/isolated_bus_or_built.v
         --run ${STA_RUNS}/yosys_no_or_built)
sta_case(yosys_map_fail_no_buffer fail "Yosys check: FAIL yosys log line [0-9]+: .*(ABC failed|cannot detect the buffer gate)"
         yosys-check --liberty ${YOSYS_CASES}/wulk_yosys_test_no_buffer.lib --run ${STA_RUNS}/yosys_no_buffer)
# One table of 8 x 7 entries under a 7 x 7 lu_table_template, which ABC's Liberty reader stops on:
# named with file and line before Yosys runs.
sta_case(yosys_map_fail_table_shape fail
         "Yosys check: FAIL in .*/wulk_yosys_test_table_shape.lib, line [0-9]+, cell\\(sky130_fd_sc_hd__lpflow_isobufsrc_1\\)/pin\\(X\\)/timing\\(related_pin A\\)/cell_rise: index_1 and index_2 have 8 and 7 entries, those of its lu_table_template del_1_7_7 7 and 7; ABC"
         yosys-check --liberty ${YOSYS_CASES}/wulk_yosys_test_table_shape.lib --run ${STA_RUNS}/yosys_table_shape)
# Netlists planted with one fault each, all else as ABC wrote it.
sta_case(yosys_mapped_pass pass "Yosys check: PASS \\(netlist .*isolated_bus_mapped.v, given with --mapped\\)"
         yosys-check --liberty ${YOSYS_LIB} --mapped ${YOSYS_CASES}/isolated_bus_mapped.v --run ${STA_RUNS}/yosys_mapped)
sta_case(yosys_mapped_fail_swapped_pins fail
         "Yosys check: FAIL equivalence proof of the mapped netlist against the design .*: sat found input values"
         yosys-check --liberty ${YOSYS_LIB} --mapped ${YOSYS_CASES}/isolated_bus_swapped_pins.v --run ${STA_RUNS}/yosys_swapped_pins)
sta_case(yosys_mapped_fail_class_unused fail
         "Yosys check: FAIL cell class \\(A\\) \\| \\(SLEEP\\) \\(sky130_fd_sc_hd__lpflow_inputiso1p_1\\) is the function of design output z\\[0\\], z\\[1\\], but the mapped netlist instantiates none of its cells"
         yosys-check --liberty ${YOSYS_LIB} --mapped ${YOSYS_CASES}/isolated_bus_or_built.v --run ${STA_RUNS}/yosys_class_unused)
sta_case(yosys_mapped_fail_assign fail "Yosys check: FAIL the mapped netlist still holds 1 assign statement"
         yosys-check --liberty ${YOSYS_LIB} --mapped ${YOSYS_CASES}/isolated_bus_assign.v --run ${STA_RUNS}/yosys_assign)
sta_case(yosys_mapped_fail_foreign_cell fail
         "Yosys check: FAIL the mapped netlist instantiates sky130_fd_sc_hd__lpflow_inputiso1p_1, which is not a cell of library wulk_yosys_test_no_or"
         yosys-check --liberty ${YOSYS_CASES}/wulk_yosys_test_no_or.lib --mapped ${YOSYS_CASES}/isolated_bus_mapped.v
         --run ${STA_RUNS}/yosys_foreign_cell)
# Inputs removed or garbled.
sta_case(yosys_map_fail_garbled_design fail "Yosys check: FAIL yosys log line [0-9]+: .*ERROR: syntax error"
         yosys-check --liberty ${YOSYS_LIB} --design ${YOSYS_CASES}/garbled.v --run ${STA_RUNS}/yosys_garbled)
sta_case(yosys_map_fail_missing_design fail "Yosys check: FAIL file missing: .*absent.v"
         yosys-check --liberty ${YOSYS_LIB} --design ${YOSYS_CASES}/absent.v --run ${STA_RUNS}/yosys_missing)
sta_case(yosys_map_fail_missing_liberty fail "Yosys check: FAIL file missing: .*absent.lib"
         yosys-check --liberty ${YOSYS_CASES}/absent.lib --run ${STA_RUNS}/yosys_missing_liberty)
sta_case(yosys_map_fail_missing_mapped fail "Yosys check: FAIL file missing: .*absent_mapped.v"
         yosys-check --liberty ${YOSYS_LIB} --mapped ${YOSYS_CASES}/absent_mapped.v --run ${STA_RUNS}/yosys_missing_mapped)
wulk_expect_case(yosys_map_garbled_liberty "gate;sta" 1 "wulk yosys-check: error: .*bad_syntax.lib, line [0-9]+"
                 yosys-check --liberty ${STA_CASES}/bad_syntax.lib --run ${STA_RUNS}/yosys_garbled_liberty)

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
