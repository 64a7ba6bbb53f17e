# Runs one wulk command for a gate CTest case and checks both its exit status and its output:
#   cmake -DCMD=<;-list> -DEXPECT=pass|fail -DREGEX=<regex> -P expect_run.cmake
# EXPECT=fail needs a non-zero exit, not a crash, and REGEX in stdout+stderr (so a case that fails
# for another reason than the one planted does not count); EXPECT=pass needs exit 0 and REGEX.
if(NOT DEFINED CMD OR NOT DEFINED EXPECT OR NOT DEFINED REGEX)
  message(FATAL_ERROR "expect_run.cmake needs CMD, EXPECT and REGEX")
endif()
execute_process(COMMAND ${CMD} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
message("${out}${err}")
if(NOT rc MATCHES "^[0-9]+$")
  message(FATAL_ERROR "command did not exit normally: ${rc}")
endif()
if(EXPECT STREQUAL "pass" AND NOT rc EQUAL 0)
  message(FATAL_ERROR "expected exit 0, got ${rc}")
endif()
if(EXPECT STREQUAL "fail" AND rc EQUAL 0)
  message(FATAL_ERROR "expected a non-zero exit (a planted failure), got 0")
endif()
if(NOT "${out}${err}" MATCHES "${REGEX}")
  message(FATAL_ERROR "output does not match: ${REGEX}")
endif()
