#pragma once
/// @file StaSpecCheckCommand.h
/// @brief `wulk sta-spec-check`: check 6, the SDC, derates, case analysis, limit, wire RC and cells a
/// timed-path run used against the specification's keys of the path (`--path KEY`, default
/// timed_path).

#include <string>
#include <vector>

/// @brief Prints every difference and "Timed path spec check: PASS|FAIL"; returns 0 on PASS, 1 on FAIL.
int cmdStaSpecCheck(const std::vector<std::string> &args);
