# Runs one wulk command and checks its exit code and output, so a crash (a signal, not an exit code)
# or a wrong result fails the CTest case. Variables: WULK (the binary), ARGS (arguments separated by
# '|'), EXPECT_RC (the exit code wanted), EXPECT_REGEX (a regular expression the output must match).
string(REPLACE "|" ";" arg_list "${ARGS}")
execute_process(COMMAND "${WULK}" ${arg_list} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
message("${out}${err}")
if(NOT "${rc}" STREQUAL "${EXPECT_RC}")
  message(FATAL_ERROR "wulk ${arg_list}: exit '${rc}', expected ${EXPECT_RC}")
endif()
if(NOT "${out}${err}" MATCHES "${EXPECT_REGEX}")
  message(FATAL_ERROR "wulk ${arg_list}: output does not match '${EXPECT_REGEX}'")
endif()
