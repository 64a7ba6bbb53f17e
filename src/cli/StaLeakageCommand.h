#pragma once
/// @file StaLeakageCommand.h
/// @brief `wulk sta-leakage`: OpenSTA's leakage (W) of one instance of a cell held in one state.

#include <string>
#include <vector>

/// @brief Prints "OpenSTA leakage: <W> W"; with --expect W and --tol-pct P also compares and prints
/// "STA leakage check: PASS|FAIL ..." (returns 1 on FAIL). Returns 0 otherwise.
int cmdStaLeakage(const std::vector<std::string> &args);
