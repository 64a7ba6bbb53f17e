# Runs one wulk command and checks its exit code and output, so a crash (a signal, not an exit code)
# or a wrong result fails the CTest case. Variables: WULK (the binary), ARGS (arguments separated by
# '|'), EXPECT_RC (the exit code wanted, or "nonzero" for any exit code but 0), EXPECT_REGEX (a
# regular expression the output, stdout and stderr together, must match).
# A gate file includes this file for wulk_expect_case(NAME LABELS EXPECT_RC EXPECT_REGEX ARGS...),
# which adds a CTest case that runs this file as a script with those variables.
if(NOT CMAKE_SCRIPT_MODE_FILE)
  function(wulk_expect_case name labels expect_rc expect_regex)
    string(REPLACE ";" "|" joined "${ARGN}")
    add_test(NAME ${name}
             COMMAND ${CMAKE_COMMAND} -DWULK=$<TARGET_FILE:wulk> "-DARGS=${joined}" -DEXPECT_RC=${expect_rc}
                     "-DEXPECT_REGEX=${expect_regex}" -P ${CMAKE_CURRENT_FUNCTION_LIST_FILE})
    set_tests_properties(${name} PROPERTIES LABELS "${labels}")
  endfunction()
  return()
endif()
if(NOT DEFINED WULK OR NOT DEFINED ARGS OR NOT DEFINED EXPECT_RC OR NOT DEFINED EXPECT_REGEX)
  message(FATAL_ERROR "expect.cmake needs WULK, ARGS, EXPECT_RC and EXPECT_REGEX")
endif()
string(REPLACE "|" ";" arg_list "${ARGS}")
execute_process(COMMAND "${WULK}" ${arg_list} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
message("${out}${err}")
if(EXPECT_RC STREQUAL "nonzero")
  if(NOT rc MATCHES "^[0-9]+$" OR rc EQUAL 0)
    message(FATAL_ERROR "wulk ${arg_list}: exit '${rc}', expected a non-zero exit code (not a crash)")
  endif()
elseif(NOT "${rc}" STREQUAL "${EXPECT_RC}")
  message(FATAL_ERROR "wulk ${arg_list}: exit '${rc}', expected ${EXPECT_RC}")
endif()
if(NOT "${out}${err}" MATCHES "${EXPECT_REGEX}")
  message(FATAL_ERROR "wulk ${arg_list}: output does not match '${EXPECT_REGEX}'")
endif()
