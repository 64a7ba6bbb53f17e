# Liberty core gates: the kit's Liberty files read, written and read back give equal models
# (exact comparison, extras included); Wulk, OpenSTA and Yosys all read the kit's Liberty; every
# malformed input and every missing file, kit or tool fails with its message and line.
# Written files go under runs/ of the source tree (ignored by git), one folder per build folder.
get_filename_component(_lib_build_name ${CMAKE_BINARY_DIR} NAME)
set(_lib_run ${CMAKE_SOURCE_DIR}/runs/ctest-${_lib_build_name}/liberty)
set(_lib_cases ${CMAKE_CURRENT_SOURCE_DIR}/cases/liberty)
set(_lib_kit_dir libs.ref/sky130_fd_sc_hd/lib)

foreach(_corner tt_025C_1v80 ff_n40C_1v95_ccsnoise)
  add_test(NAME liberty_roundtrip_kit_${_corner}
           COMMAND $<TARGET_FILE:wulk> liberty-roundtrip --kit-file ${_lib_kit_dir}/sky130_fd_sc_hd__${_corner}.lib
                   --out ${_lib_run}/roundtrip_${_corner}.lib)
  set_tests_properties(liberty_roundtrip_kit_${_corner} PROPERTIES LABELS "gate;liberty"
                       PASS_REGULAR_EXPRESSION "liberty round trip: PASS")
endforeach()

add_test(NAME liberty_parse_time_kit_tt
         COMMAND $<TARGET_FILE:wulk> parse-time --kit-file ${_lib_kit_dir}/sky130_fd_sc_hd__tt_025C_1v80.lib
                 --run ${_lib_run}/parse_time_tt)
set_tests_properties(liberty_parse_time_kit_tt PROPERTIES LABELS "gate;liberty")

foreach(_case small tolerance/semicolon_before_brace tolerance/semicolon_at_line_end
              tolerance/semicolon_after_brace tolerance/line_comments)
  string(REPLACE "/" "_" _name ${_case})
  add_test(NAME liberty_roundtrip_case_${_name}
           COMMAND $<TARGET_FILE:wulk> liberty-roundtrip ${_lib_cases}/${_case}.lib --out ${_lib_run}/${_name}.lib)
  set_tests_properties(liberty_roundtrip_case_${_name} PROPERTIES LABELS "liberty"
                       PASS_REGULAR_EXPRESSION "liberty round trip: PASS")
endforeach()

# Malformed inputs: each must fail with its file and line (the full messages are checked by the
# unit tests in tests/unit/liberty/).
set(_lib_errors
    "unterminated_string|4|expected '\"' to close the string"
    "missing_brace|9|expected '}' to close group library\\(e2\\)"
    "values_row_length|13|inside library\\(e3\\)/cell\\(c1\\)/pin\\(Y\\)/timing\\(related_pin A\\)/cell_rise: values has 3 columns in row 3, index_2 has 4"
    "values_row_count|9|values has 2 rows, index_1 has 3"
    "values_not_number|11|values row 2, entry 2: 'x4' is not a number"
    "unknown_unit|5|unknown unit 'parsec'"
    "empty|1|expected a library group, found end of file"
    "unterminated_comment|3|expected '\\*/' to close the comment"
    "missing_value|2|expected a value for attribute time_unit"
    "two_values|3|after attribute area, found word '3.5'")
foreach(_e ${_lib_errors})
  string(REPLACE "|" ";" _parts "${_e}")
  list(GET _parts 0 _name)
  list(GET _parts 1 _line)
  list(GET _parts 2 _msg)
  add_test(NAME liberty_error_${_name}
           COMMAND $<TARGET_FILE:wulk> liberty-roundtrip ${_lib_cases}/errors/${_name}.lib --out ${_lib_run}/error_${_name}.lib)
  set_tests_properties(liberty_error_${_name} PROPERTIES LABELS "liberty"
                       PASS_REGULAR_EXPRESSION "error: in [^\n]*/errors/${_name}\\.lib, line ${_line}[:,][^\n]*${_msg}")
endforeach()

add_test(NAME liberty_error_missing_file
         COMMAND $<TARGET_FILE:wulk> liberty-roundtrip ${_lib_cases}/errors/no_such_file.lib)
set_tests_properties(liberty_error_missing_file PROPERTIES LABELS "liberty"
                     PASS_REGULAR_EXPRESSION "error: cannot read Liberty file [^\n]*no_such_file\\.lib: no such file")

add_test(NAME liberty_error_nokit
         COMMAND $<TARGET_FILE:wulk> liberty-roundtrip --pdk nokit --kit-file ${_lib_kit_dir}/sky130_fd_sc_hd__tt_025C_1v80.lib)
set_tests_properties(liberty_error_nokit PROPERTIES LABELS "liberty"
                     PASS_REGULAR_EXPRESSION "error: kit 'nokit' not found")

add_test(NAME liberty_error_no_pdk_root
         COMMAND $<TARGET_FILE:wulk> liberty-roundtrip --kit-file ${_lib_kit_dir}/sky130_fd_sc_hd__tt_025C_1v80.lib)
set_tests_properties(liberty_error_no_pdk_root PROPERTIES LABELS "liberty" ENVIRONMENT "PDK_ROOT="
                     PASS_REGULAR_EXPRESSION "error: PDK_ROOT is not set")

# parse-time fails when a reader fails or is missing.
add_test(NAME liberty_parse_time_garbled
         COMMAND $<TARGET_FILE:wulk> parse-time ${_lib_cases}/errors/missing_brace.lib --run ${_lib_run}/parse_time_garbled)
set_tests_properties(liberty_parse_time_garbled PROPERTIES LABELS "liberty"
                     PASS_REGULAR_EXPRESSION "wulk +[0-9.]+  FAIL +in [^\n]*missing_brace\\.lib, line 9")
add_test(NAME liberty_parse_time_no_tools
         COMMAND $<TARGET_FILE:wulk> parse-time ${_lib_cases}/small.lib --run ${_lib_run}/parse_time_no_tools)
set_tests_properties(liberty_parse_time_no_tools PROPERTIES LABELS "liberty" ENVIRONMENT "PATH=/nonexistent"
                     PASS_REGULAR_EXPRESSION "sta +[0-9.]+  FAIL +sta not found on PATH[^\n]*\nyosys +[0-9.]+  FAIL +yosys not found on PATH")
# parse-time writes its logs and table under --run only: without it, exit 1 naming the option.
add_test(NAME liberty_parse_time_no_run
         COMMAND ${CMAKE_CURRENT_SOURCE_DIR}/gates/expect.sh 1 "wulk parse-time: error: option --run is required" --
                 $<TARGET_FILE:wulk> parse-time ${_lib_cases}/small.lib)
set_tests_properties(liberty_parse_time_no_run PROPERTIES LABELS "liberty")

# liberty-compare: one cell_rise entry differs, 0.31 against 0.3255 (0.0155, 4.76 % of the larger).
# Tolerances just above the difference pass and just below fail, with either file first.
set(_lib_small ${_lib_cases}/small.lib)
set(_lib_changed ${_lib_cases}/compare/small_cell_rise_changed.lib)
set(_lib_cmp_line "cell\\(inv_a\\)/pin\\(Y\\)/timing\\(related_pin A\\)/cell_rise values\\[1\\]\\[2\\]: ")
add_test(NAME liberty_compare_same COMMAND $<TARGET_FILE:wulk> liberty-compare ${_lib_small} ${_lib_small})
set_tests_properties(liberty_compare_same PROPERTIES LABELS "liberty" PASS_REGULAR_EXPRESSION "liberty compare: PASS")
add_test(NAME liberty_compare_exact_fails COMMAND $<TARGET_FILE:wulk> liberty-compare ${_lib_small} ${_lib_changed})
set_tests_properties(liberty_compare_exact_fails PROPERTIES LABELS "liberty"
                     PASS_REGULAR_EXPRESSION "${_lib_cmp_line}0.31 vs 0.3255 \\(5 %\\)\nliberty compare: FAIL 1 differences")
foreach(_order ab ba)
  if(_order STREQUAL ab)
    set(_files ${_lib_small} ${_lib_changed})
    set(_vals "0.31 vs 0.3255")
  else()
    set(_files ${_lib_changed} ${_lib_small})
    set(_vals "0.3255 vs 0.31")
  endif()
  foreach(_t "rel|time=0.0477|PASS" "rel|time=0.0475|FAIL" "abs|time=0.0156|PASS" "abs|time=0.0154|FAIL")
    string(REPLACE "|" ";" _p "${_t}")
    list(GET _p 0 _opt)
    list(GET _p 1 _val)
    list(GET _p 2 _verdict)
    string(REPLACE "time=" "" _num ${_val})
    set(_name liberty_compare_${_order}_${_opt}_${_num}_${_verdict})
    add_test(NAME ${_name} COMMAND $<TARGET_FILE:wulk> liberty-compare ${_files} --${_opt} ${_val})
    if(_verdict STREQUAL PASS)
      set_tests_properties(${_name} PROPERTIES LABELS "liberty" PASS_REGULAR_EXPRESSION "liberty compare: PASS")
    else()
      set_tests_properties(${_name} PROPERTIES LABELS "liberty"
                           PASS_REGULAR_EXPRESSION "${_lib_cmp_line}${_vals}[^\n]*\nliberty compare: FAIL 1 differences")
    endif()
  endforeach()
endforeach()
add_test(NAME liberty_compare_garbled
         COMMAND $<TARGET_FILE:wulk> liberty-compare ${_lib_small} ${_lib_cases}/errors/values_row_length.lib)
set_tests_properties(liberty_compare_garbled PROPERTIES LABELS "liberty"
                     PASS_REGULAR_EXPRESSION "error: in [^\n]*values_row_length\\.lib, line 13, inside")
add_test(NAME liberty_parse_time_sta_warning
         COMMAND $<TARGET_FILE:wulk> parse-time ${_lib_cases}/faults/sta_warning.lib --run ${_lib_run}/parse_time_sta_warning)
set_tests_properties(liberty_parse_time_sta_warning PROPERTIES LABELS "liberty"
                     PASS_REGULAR_EXPRESSION "sta +[0-9.]+  FAIL +2 warning\\(s\\), the first: Warning 1294: [^\n]*line 12, port Z not found")
